# Hashes of what a cell group is made from

import hashlib
import json
from pathlib import Path

import numpy as np

from .kit import ROOT

# Deck templates behind every stored waveform
GROUP_DECKS = ("cell_transient.sp", "truth_table.sp")

# Kit entries that do not shape a cell's tables
KIT_KEYS_NOT_HASHED = ("built", "sweep", "devices")


def digest(data):
    if isinstance(data, str):
        data = data.encode()
    return hashlib.sha256(data).hexdigest()[:16]


def axes_entry(slews, loads):
    """Grid axes in seconds and farads as the grids file writes them, in ns and pF."""
    return {"slews_ns": [float(f"{v * 1e9:.6g}") for v in slews],
            "loads_pf": [float(f"{v * 1e12:.6g}") for v in loads]}


def grid_hash(entry):
    """Hash of a grid entry's axes as the grids file writes them."""
    return digest(json.dumps([entry["slews_ns"], entry["loads_pf"]]))


def pdk_files(kit):
    """The kit's netlist, header, LEF and start-up file, and its model file where named by path."""
    files = [kit.netlist, kit.header, kit.lef]
    if kit.spiceinit is not None:
        files.append(kit.spiceinit)
    if Path(kit.models).is_absolute():
        files.append(Path(kit.models))
    return files


def hashes(kit, corner, slews, loads, settings, root=ROOT):
    """Hashes of the decks and simulator settings, the kit entries, the grid and the PDK files."""
    root = Path(root)
    decks = "".join((root / "decks" / name).read_text() for name in GROUP_DECKS)
    entries = {key: value for key, value in kit.raw.items() if key not in KIT_KEYS_NOT_HASHED}
    kit_text = json.dumps([entries, [corner.name, corner.process, corner.vdd,
                                     corner.temperature]], sort_keys=True)
    pdk = hashlib.sha256()
    for path in pdk_files(kit):
        pdk.update(Path(path).read_bytes())
    return {"decks": digest(decks + settings), "kit": digest(kit_text),
            "grid": grid_hash(axes_entry(slews, loads)), "pdk": pdk.hexdigest()[:16]}


def store_digest(record):
    """Hash of a store's waveforms, ramps and capacitances."""
    parts = [np.ascontiguousarray(record[key], dtype=float).tobytes()
             for key in ("crossings", "ramp_duration", "cap_rise", "cap_fall")]
    return digest(b"".join(parts))
