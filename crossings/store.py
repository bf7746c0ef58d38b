# Waveform store

import json
from pathlib import Path

import numpy as np

# Positions along an output transition that the store keeps
SHARES = np.round(np.concatenate(([0.02], np.arange(0.05, 0.951, 0.05), [0.98])), 4)


class CrossingError(Exception):
    """An output waveform that does not give clean crossings."""


def transition(voltage, vdd, edge):
    """Position of a waveform along its transition: 0 at the start rail, 1 at the end rail."""
    voltage = np.asarray(voltage, dtype=float)
    return voltage / vdd if edge == "rise" else 1.0 - voltage / vdd


def crossings(time, voltage, vdd, edge, start, shares=SHARES):
    """Times at which the output completes each share of its transition.

    A crossing is the first one of its level in the direction of the transition
    after the input ramp starts. A later crossing back against the transition,
    or a share never reached, fails the waveform.
    """
    time = np.asarray(time, dtype=float)
    position = transition(voltage, vdd, edge)
    if time.shape != position.shape or time.size < 2:
        raise CrossingError("time and voltage differ in length or hold under two samples")
    if np.any(np.diff(time) <= 0):
        raise CrossingError("time is not strictly increasing")
    first = int(np.searchsorted(time, start, side="left"))
    if first >= time.size - 1:
        raise CrossingError("the run ends before the input ramp starts")
    window_time, window = time[first:], position[first:]
    result = np.empty(len(shares))
    for index, share in enumerate(shares):
        below = window < share
        if not below[0]:
            raise CrossingError(f"output is already past share {share:g} when the input starts")
        upward = np.nonzero(below[:-1] & ~below[1:])[0]
        if upward.size == 0:
            raise CrossingError(f"output never reaches share {share:g} before the run ends")
        step = upward[0]
        if np.any(below[step + 1:]):
            back = window_time[step + 1 + np.argmax(below[step + 1:])]
            raise CrossingError(f"output crosses share {share:g} back against the transition "
                                f"at {back * 1e12:.2f} ps")
        t0, t1 = window_time[step], window_time[step + 1]
        p0, p1 = window[step], window[step + 1]
        result[index] = t0 + (share - p0) * (t1 - t0) / (p1 - p0)
    return result


def store_path(build, kit, corner, cell):
    return Path(build) / "store" / kit / corner / f"{cell}.npz"


def save(path, record):
    """Write one cell's store; record holds arrays and a 'meta' dict."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    arrays = {key: np.asarray(value) for key, value in record.items() if key != "meta"}
    arrays["meta"] = np.array(json.dumps(record["meta"], sort_keys=True))
    np.savez_compressed(path, **arrays)


def load(path):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no stored waveforms (run the characterisation first)")
    with np.load(path, allow_pickle=False) as data:
        record = {key: data[key] for key in data.files if key != "meta"}
        record["meta"] = json.loads(str(data["meta"]))
    for key in ("slews", "loads", "shares", "crossings", "ramp_start", "ramp_duration"):
        if key not in record:
            raise ValueError(f"{path}: store lacks {key}")
    return record
