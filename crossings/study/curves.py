# Receiver files and their curves

import json
import zipfile
import zlib
from pathlib import Path

import numpy as np

from .. import store

# Levels of a curve: the start rail, the stored shares and the settled end
LEVELS = np.concatenate(([0.0], store.SHARES, [1.0]))

# Relative distance from a grid end within which a value is taken as that end
ROUNDING = 1e-9


class ReceiverError(Exception):
    """A receiver curve that is missing, stale, damaged or asked outside its grid."""


def receiver_key(pin, edge, side):
    """Key of a pin's curve: pin, its own edge and the side state, as 'B1:rise:A1=0,A2=1'."""
    state = ",".join(f"{name}={level}" for name, level in side) or "-"
    return f"{pin}:{edge}:{state}"


# Arrays of a receiver file and their axes: r pin states, s and l its grid, k levels,
# a arcs, g the cell's grid slews, h shares
SHAPES = {"slews": "s", "loads": "l", "levels": "k", "keys": "r", "charge": "rslk",
          "capacitance1": "rsl", "capacitance2": "rsl", "grid_slews": "g", "arc_keys": "a",
          "free_crossings": "agh", "free_band": "ag", "own_capacitance": "a"}


def check(path, record):
    """Fail unless every array fits its axes and its NaNs stand at its listed failures."""
    try:
        missing = [key for key in SHAPES if key not in record]
        if missing or "meta" not in record:
            raise ReceiverError(f"{path}: receiver file lacks {', '.join(missing) or 'meta'}")
        sizes = {"s": record["slews"].size, "l": record["loads"].size, "k": LEVELS.size,
                 "r": record["keys"].size, "a": record["arc_keys"].size,
                 "g": record["grid_slews"].size, "h": store.SHARES.size}
        for key, axes in SHAPES.items():
            wanted = tuple(sizes[axis] for axis in axes)
            if record[key].shape != wanted:
                raise ReceiverError(f"{path}: {key} has shape {record[key].shape}, its axes "
                                    f"give {wanted}")
        if not np.allclose(record["levels"], LEVELS):
            raise ReceiverError(f"{path}: levels differ from the shares of this code")
        for key in ("slews", "loads", "grid_slews"):
            values = np.asarray(record[key], dtype=float)
            if values.size < 2 or np.any(values <= 0) or np.any(np.diff(values) <= 0):
                raise ReceiverError(f"{path}: {key} are not positive and increasing")
        failures = record["meta"]["failures"]
        empty = np.isnan(record["charge"]).any(axis=-1)
        free_empty = np.isnan(record["free_crossings"]).any(axis=-1)
        own = np.asarray(record["own_capacitance"], dtype=float)
        count = int(empty.sum() + free_empty.sum() + np.isnan(own).sum())
        if count != len(failures):
            raise ReceiverError(f"{path}: {count} empty curves, edges and own capacitances "
                                f"but {len(failures)} listed failures")
        if np.any(own[~np.isnan(own)] <= 0):
            raise ReceiverError(f"{path}: an own capacitance is not positive")
        if np.any(record["charge"][..., 0][~empty] != 0) \
                or np.any(record["charge"][..., -1][~empty] <= 0):
            raise ReceiverError(f"{path}: a curve does not start at 0 and end above it")
        done = record["free_crossings"][~free_empty]
        if np.any(np.diff(done, axis=-1) < 0):
            raise ReceiverError(f"{path}: unloaded crossings fall back along the shares")
    except (ValueError, TypeError, KeyError, IndexError, AttributeError) as error:
        raise ReceiverError(f"{path}: damaged receiver file ({type(error).__name__}: "
                            f"{error})") from None


def load(path):
    """Read a receiver file and check it; receiver.check_current compares its hashes."""
    path = Path(path)
    if not path.is_file():
        raise ReceiverError(f"{path}: no receiver curves (run python -m crossings receiver "
                            f"first)")
    try:
        with np.load(path, allow_pickle=False) as data:
            record = {key: data[key] for key in data.files if key != "meta"}
            record["meta"] = json.loads(str(data["meta"]))
    except (OSError, EOFError, ValueError, KeyError, TypeError, zipfile.BadZipFile,
            zlib.error) as error:
        raise ReceiverError(f"{path}: damaged receiver file ({type(error).__name__}: "
                            f"{error})") from None
    check(path, record)
    return record


# Reading a curve

def index_of(record, pin, edge, side):
    key = receiver_key(pin, edge, side)
    keys = [str(k) for k in record["keys"]]
    if key not in keys:
        raise ReceiverError(f"{record['meta']['cell']}: no receiver curve {key} (curves: "
                            f"{', '.join(keys)})")
    return keys.index(key)


def bracket(axis, value, name):
    """Lower index and weight of value between two axis points, in log; outside fails.

    The charge at a level follows the log of the slew and the load far more closely
    than either axis itself, so the weight is taken in log.
    """
    axis = np.asarray(axis, dtype=float)
    for end in (axis[0], axis[-1]):
        if abs(value - end) <= ROUNDING * end:
            value = float(end)
    if not axis[0] <= value <= axis[-1]:
        raise ReceiverError(f"{name} {value:.4g} lies outside the receiver grid "
                            f"{axis[0]:.4g} to {axis[-1]:.4g}")
    i = min(int(np.searchsorted(axis, value, side="right")) - 1, axis.size - 2)
    return i, np.log(value / axis[i]) / np.log(axis[i + 1] / axis[i])


def curve_at(record, pin, edge, side, slew, load):
    """Charge of a pin at every level, bilinear in the log of the pin's slew and of the cell's
    output load."""
    r = index_of(record, pin, edge, side)
    i, u = bracket(record["slews"], slew, "input slew")
    j, w = bracket(record["loads"], load, "output load")
    table = record["charge"][r]
    corners = table[i:i + 2, j:j + 2]
    if np.isnan(corners).any():
        raise ReceiverError(f"{record['meta']['cell']} {receiver_key(pin, edge, side)}: a "
                            f"failed charge run stands next to slew {slew * 1e12:.1f} ps, load "
                            f"{load * 1e15:.2f} fF")
    return ((1 - u) * (1 - w) * corners[0, 0] + u * (1 - w) * corners[1, 0]
            + (1 - u) * w * corners[0, 1] + u * w * corners[1, 1])


def own_of(record, arc_key):
    """Own output capacitance (F) of one arc's driver."""
    keys = [str(k) for k in record["arc_keys"]]
    if arc_key not in keys:
        raise ReceiverError(f"{record['meta']['cell']}: no own capacitance of {arc_key}")
    value = float(record["own_capacitance"][keys.index(arc_key)])
    if not np.isfinite(value):
        raise ReceiverError(f"{record['meta']['cell']}: the own capacitance run of {arc_key} "
                            f"failed")
    return value


def free_of(record, arc_key):
    """Unloaded crossings (g, h) and bands (g,) of one arc on the cell's grid slews."""
    keys = [str(k) for k in record["arc_keys"]]
    if arc_key not in keys:
        raise ReceiverError(f"{record['meta']['cell']}: no unloaded runs of {arc_key}")
    a = keys.index(arc_key)
    if np.isnan(record["free_crossings"][a]).any():
        raise ReceiverError(f"{record['meta']['cell']}: an unloaded run of {arc_key} failed")
    return record["free_crossings"][a], record["free_band"][a]
