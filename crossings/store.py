# Waveform store

import json
import zipfile
import zlib
from pathlib import Path
from typing import NamedTuple

import numpy as np

from . import files

# Positions along an output transition that the store keeps
SHARES = np.round(np.concatenate(([0.02], np.arange(0.05, 0.951, 0.05), [0.98])), 4)


class CrossingError(Exception):
    """An output waveform that does not give clean crossings."""


class StoreError(Exception):
    """A store that is missing, damaged, inconsistent or made from other files."""


def transition(voltage, vdd, edge):
    """Position of a waveform along its transition: 0 at the start rail, 1 at the end rail."""
    voltage = np.asarray(voltage, dtype=float)
    return voltage / vdd if edge == "rise" else 1.0 - voltage / vdd


# Lowest share from which the output must not return, and the return it may make there
GLITCH_SHARE = 0.1
GLITCH_VOLTS = 1e-3

# Margin of a dip band above the deepest share reached before the return
BAND_MARGIN = 0.01

# Touching a level counts as reaching it, within rounding of the share
TOUCH = 1e-9


class Edge(NamedTuple):
    """Crossing times of the stored shares, and the dip band below which they are unstable."""
    times: np.ndarray
    band: float


def edge(time, voltage, vdd, edge_name, start, shares=SHARES):
    """Crossings of an output transition after the input ramp starts, and its dip band.

    The crossing of a share is the last crossing of its level in the direction of
    the transition. Below GLITCH_SHARE the output may return against its edge
    first, and the band is the deepest share reached before such a return plus
    BAND_MARGIN (0 where there is none). Once the output has reached GLITCH_SHARE,
    a return of more than GLITCH_VOLTS fails the waveform, as does a share never
    reached or one already passed when the input starts.
    """
    time = np.asarray(time, dtype=float)
    position = transition(voltage, vdd, edge_name)
    if time.shape != position.shape or time.size < 2:
        raise CrossingError("time and voltage differ in length or hold under two samples")
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(position)):
        raise CrossingError("time or voltage holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise CrossingError("time is not strictly increasing")
    first = int(np.searchsorted(time, start, side="left"))
    if first >= time.size - 1:
        raise CrossingError("the run ends before the input ramp starts")
    window_time, window = time[first:], position[first:]

    # Find the first sample at the glitch share
    reached = np.nonzero(window >= GLITCH_SHARE - TOUCH)[0]
    if reached.size == 0:
        raise CrossingError(f"output never reaches share {GLITCH_SHARE:g} before the run ends")
    knee = int(reached[0])

    # Fail an output that ends short of the last share, whose crossings it never keeps
    if window[-1] < shares[-1] - TOUCH:
        reached_last = np.any(window >= shares[-1] - TOUCH)
        raise CrossingError(f"output ends short of share {shares[-1]:g}" if reached_last else
                            f"output never reaches share {shares[-1]:g} before the run ends")

    # Fail any return past the glitch share, up to the last stored share
    late = np.minimum(window[knee:], shares[-1])
    back = np.maximum.accumulate(late) - late
    if np.any(back * vdd > GLITCH_VOLTS):
        where = knee + int(np.argmax(back * vdd > GLITCH_VOLTS))
        raise CrossingError(f"output returns {back[where - knee] * vdd * 1e3:.2f} mV against "
                            f"the transition after reaching share {GLITCH_SHARE:g}, at "
                            f"{window_time[where] * 1e12:.2f} ps")

    # Record the dip band of any return before it
    early = window[:knee]
    deepest = np.maximum.accumulate(np.maximum(early, 0.0)) if knee else np.zeros(0)
    returned = (deepest - early > 0) & (deepest > 0)
    band = float(deepest[returned].max() + BAND_MARGIN) if np.any(returned) else 0.0

    result = np.empty(len(shares))
    for index, share in enumerate(shares):
        below = window < share - TOUCH
        if not below[0]:
            raise CrossingError(f"output is already past share {share:g} when the input starts")
        upward = np.nonzero(below[:-1] & ~below[1:])[0]
        if upward.size == 0:
            raise CrossingError(f"output never reaches share {share:g} before the run ends")
        step = upward[-1]
        t0, t1 = window_time[step], window_time[step + 1]
        p0, p1 = window[step], window[step + 1]
        result[index] = t0 + min(1.0, (share - p0) / (p1 - p0)) * (t1 - t0)
    return Edge(result, band)


def crossings(time, voltage, vdd, edge_name, start, shares=SHARES):
    """Crossing times of the stored shares alone; see edge."""
    return edge(time, voltage, vdd, edge_name, start, shares).times


def above_band(shares, band):
    """Mask of the shares above a dip band, whose crossings are stable."""
    return np.asarray(shares, dtype=float) > band


def store_path(build, kit, corner, cell):
    return Path(build) / "store" / kit / corner / f"{cell}.npz"


def failure_path(build, kit, corner, cell):
    """Marker of a characterisation that ended before it could store its cell."""
    return store_path(build, kit, corner, cell).with_suffix(".failed")


def save(path, record):
    """Write one cell's store whole; record holds arrays and a 'meta' dict."""
    arrays = {key: np.asarray(value) for key, value in record.items() if key != "meta"}
    arrays["meta"] = np.array(json.dumps(record["meta"], sort_keys=True))
    check(path, {**arrays, "meta": record["meta"]})
    return files.write_whole(path, lambda handle: np.savez_compressed(handle, **arrays), "wb")


# Arrays of a store and the axes that shape them: a arcs, s slews, l loads, h shares, p pins
SHAPES = {"slews": "s", "loads": "l", "shares": "h", "crossings": "aslh", "dip_band": "asl",
          "ramp_start": "asl",
          "ramp_duration": "asl", "cap_pins": "p", "cap_rise": "p", "cap_fall": "p",
          "arc_keys": "a", "arc_related": "a", "arc_pin": "a", "arc_in_edge": "a",
          "arc_out_edge": "a"}
META_KEYS = ("kit", "corner", "cell", "vdd", "failures", "inputs", "outputs", "functions")


def check(path, record):
    """Fail unless every array of a store fits its axes and its NaNs are its failed points."""
    try:
        check_contents(path, record)
    except (ValueError, TypeError, KeyError, IndexError, AttributeError) as error:
        raise StoreError(f"{path}: damaged store ({type(error).__name__}: {error})") from None


def text_list(value):
    return isinstance(value, list) and all(isinstance(item, str) for item in value)


def check_contents(path, record):
    missing = [key for key in SHAPES if key not in record]
    missing += [f"meta {key}" for key in META_KEYS if key not in record["meta"]]
    if missing:
        raise StoreError(f"{path}: store lacks {', '.join(missing)}")
    meta = record["meta"]
    cell = meta["cell"]
    for key in ("failures", "inputs", "outputs"):
        if not text_list(meta[key]):
            raise StoreError(f"{path}: {cell} meta {key} is not a list of names")
    if not isinstance(meta["functions"], dict) or sorted(meta["functions"]) \
            != sorted(meta["outputs"]):
        raise StoreError(f"{path}: {cell} functions do not name exactly the outputs "
                         f"{meta['outputs']}")
    if [str(pin) for pin in record["cap_pins"]] != meta["inputs"]:
        raise StoreError(f"{path}: {cell} capacitance pins differ from the inputs "
                         f"{meta['inputs']}")
    for key, allowed in (("arc_related", meta["inputs"]), ("arc_pin", meta["outputs"]),
                         ("arc_in_edge", ["rise", "fall"]),
                         ("arc_out_edge", ["rise", "fall"])):
        strays = sorted({str(v) for v in np.ravel(record[key])} - set(allowed))
        if strays:
            raise StoreError(f"{path}: {cell} {key} holds {strays}, not among {allowed}")
    sizes = {"s": record["slews"].size, "l": record["loads"].size, "h": record["shares"].size,
             "a": record["arc_keys"].size, "p": record["cap_pins"].size}
    for key, axes in SHAPES.items():
        wanted = tuple(sizes[axis] for axis in axes)
        if record[key].shape != wanted:
            raise StoreError(f"{path}: {cell} {key} has shape {record[key].shape}, its axes "
                             f"give {wanted}")

    # Check the axes
    for key in ("slews", "loads", "shares"):
        values = np.asarray(record[key], dtype=float)
        if values.size == 0 or not np.all(np.isfinite(values)) or np.any(values <= 0) \
                or np.any(np.diff(values) <= 0):
            raise StoreError(f"{path}: {cell} {key} are not positive and increasing")
    if record["shares"][-1] >= 1:
        raise StoreError(f"{path}: {cell} shares reach 1 or more")

    # Check that NaN crossings stand exactly at the failed points
    crossing = np.asarray(record["crossings"], dtype=float)
    empty = np.any(np.isnan(crossing), axis=-1)
    failures = record["meta"]["failures"]
    if int(empty.sum()) != len(failures):
        arc, slew, load = np.argwhere(empty)[0] if empty.any() else (0, 0, 0)
        where = (f", first at arc {record['arc_keys'][arc]} slew {slew} load {load}"
                 if empty.any() else "")
        raise StoreError(f"{path}: {cell} has {int(empty.sum())} points without crossings but "
                         f"lists {len(failures)} failed points{where}")
    done = crossing[~empty]
    if np.any(np.diff(done, axis=-1) < 0) or not np.all(np.isfinite(done)):
        raise StoreError(f"{path}: {cell} crossings fall back along the shares")

    # Check that each stored point has a band below the glitch share, and no failed one
    band = np.asarray(record["dip_band"], dtype=float)
    if not np.all(np.isnan(band[empty])):
        raise StoreError(f"{path}: {cell} has a dip band at a failed point")
    kept = band[~empty]
    if not np.all(np.isfinite(kept)) or np.any(kept < 0) \
            or np.any(kept >= GLITCH_SHARE + BAND_MARGIN):
        raise StoreError(f"{path}: {cell} dip_band holds a value outside 0 to "
                         f"{GLITCH_SHARE + BAND_MARGIN:g}")
    for key in ("ramp_start", "ramp_duration", "cap_rise", "cap_fall"):
        values = np.asarray(record[key], dtype=float)
        if not np.all(np.isfinite(values)):
            raise StoreError(f"{path}: {cell} {key} holds a value that is not finite")


def load(path):
    """Read one cell's store and check it, naming the file in every error."""
    path = Path(path)
    if not path.is_file():
        raise StoreError(f"{path}: no stored waveforms (run the characterisation first)")
    try:
        with np.load(path, allow_pickle=False) as data:
            record = {key: data[key] for key in data.files if key != "meta"}
            record["meta"] = json.loads(str(data["meta"]))
    except (OSError, EOFError, ValueError, KeyError, TypeError, zipfile.BadZipFile,
            zlib.error) as error:
        raise StoreError(f"{path}: damaged store ({type(error).__name__}: {error})") from None
    if not isinstance(record["meta"], dict):
        raise StoreError(f"{path}: damaged store (meta is not a table)")
    check(path, record)
    return record
