# Hashes of what a cell group is made from

import functools
import hashlib
import json
import os
import re
from pathlib import Path

import numpy as np

from .kit import ROOT, KitError

# Deck templates behind every stored waveform
GROUP_DECKS = ("cell_transient.sp", "truth_table.sp")

# Kit entries that do not shape a cell's tables
KIT_KEYS_NOT_HASHED = ("built", "sweep", "devices")

# Hashes that a store records when its cell is simulated, besides those of its modules
STORE_HASHES = ("decks", "kit", "grid", "pdk")

# Package modules behind a store's waveforms, checked with the store
SIMULATION_MODULES = ("kit", "netlist", "logic", "characterise", "ngspice", "store")

# Package modules that measure a store and write its Liberty text, checked with the cell group
WRITER_MODULES = ("measure", "liberty")

# Modules that the hashed ones may use without being hashed: they move no number into a
# store or a table (hashing, whole-file writes, and the grids file read for its axes)
UNHASHED_HELPERS = ("provenance", "files", "grid")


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


# Lines that pull another file into a model deck: .include FILE, .inc FILE, .lib FILE SECTION
PULLS = re.compile(r"^[ \t]*\.(?:include|inc|lib)[ \t]+['\"]?([^'\"\s]+)['\"]?([ \t]+\S+)?",
                   re.I | re.M)


def spiceinit_paths(spiceinit, pdk):
    """Source path folders and OSDI files that an ngspice start-up file names."""
    if spiceinit is None:
        return [], []
    pdk = pdk or os.environ.get("PDK", "")

    def expand(word):
        word = word.strip("'\"").replace("$PDK_ROOT", os.environ.get("PDK_ROOT", "$PDK_ROOT"))
        return os.path.expandvars(word.replace("$PDK", pdk))

    folders, osdi = [], []
    for line in Path(spiceinit).read_text(errors="replace").splitlines():
        words = line.split()
        if words[:2] == ["setcs", "sourcepath"]:
            folders += [Path(expand(w)) for w in words[4:-1] if w != "$sourcepath"]
        elif words[:1] == ["osdi"] and len(words) > 1:
            osdi.append(Path(expand(words[1])))
    return folders, osdi


def model_files(models, spiceinit=None, pdk=""):
    """A model file, every file it pulls in, and the OSDI files of the start-up file.

    Returns the files found and the names of pulled-in files that do not exist.
    """
    folders, osdi = spiceinit_paths(spiceinit, pdk)
    start = Path(models)
    if not start.is_absolute():
        start = next((folder / start for folder in folders if (folder / start).is_file()), start)
    found, queue, missing = [], [start], []
    while queue:
        path = queue.pop()
        if path in found:
            continue
        if not path.is_file():
            missing.append(str(path))
            continue
        found.append(path)
        for match in PULLS.finditer(path.read_text(errors="replace")):
            if match.group(0).lstrip().lower().startswith(".lib") and not match.group(2):
                continue
            name = Path(match.group(1))
            candidates = [name] if name.is_absolute() else \
                [path.parent / name] + [folder / name for folder in folders]
            queue.append(next((c for c in candidates if c.is_file()), candidates[0]))
    return sorted(found) + osdi, sorted(set(missing))


# Walk each kit's model files once a process; their contents are hashed on every call
reached_files = functools.lru_cache(maxsize=None)(model_files)


def module_file(name):
    return f"crossings/{name}.py"


def module_keys(names):
    return [module_file(name) for name in names]


def module_hashes(names, root=ROOT):
    """Hash of each package module, keyed by its path in the repository."""
    found = {}
    for name in names:
        path = Path(root) / module_file(name)
        try:
            found[module_file(name)] = digest(path.read_bytes())
        except OSError as error:
            raise KitError(f"{path}: can't read the module to hash it ({error})") from None
    return found


def hashes(kit, corner, slews, loads, settings, root=ROOT):
    """Hashes of the decks and settings, kit entries, grid, PDK files and simulation modules."""
    root = Path(root)
    decks = "".join((root / "decks" / name).read_text() for name in GROUP_DECKS)
    entries = {key: value for key, value in kit.raw.items() if key not in KIT_KEYS_NOT_HASHED}
    kit_text = json.dumps([entries, [corner.name, corner.process, corner.vdd,
                                     corner.temperature]], sort_keys=True)
    return {"decks": digest(decks + settings), "kit": digest(kit_text),
            "grid": grid_hash(axes_entry(slews, loads)), "pdk": pdk_hash(kit),
            **module_hashes(SIMULATION_MODULES, root)}


def pdk_hash(kit):
    models, missing = reached_files(kit.models, kit.spiceinit, kit.pdk)
    paths = [kit.netlist, kit.header, kit.lef] + ([kit.spiceinit] if kit.spiceinit else [])
    paths += models
    stamps = tuple((str(p), os.stat(p).st_size, os.stat(p).st_mtime_ns) for p in paths)
    return stamped_hash(stamps, tuple(missing))


@functools.lru_cache(maxsize=None)
def stamped_hash(stamps, missing):
    """Hash of the files named in stamps, read again whenever a size or time changes."""
    pdk = hashlib.sha256()
    for path, _, _ in stamps:
        pdk.update(Path(path).read_bytes())
    for name in missing:
        pdk.update(f"missing {name}".encode())
    return pdk.hexdigest()[:16]


def store_digest(record):
    """Hash of a store's waveforms, ramps and capacitances."""
    parts = [np.ascontiguousarray(record[key], dtype=float).tobytes()
             for key in ("crossings", "ramp_duration", "cap_rise", "cap_fall")]
    return digest(b"".join(parts))
