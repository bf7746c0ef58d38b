# Threshold re-measurement

from dataclasses import dataclass

import numpy as np
from scipy.interpolate import PchipInterpolator


class MeasureError(Exception):
    """A threshold or point that the store can't answer."""


def share(percent, edge):
    """Position along the transition at which a signal of this edge crosses percent of VDD."""
    if not 0 < percent < 100:
        raise MeasureError(f"threshold {percent}% is not inside (0, 100)")
    if edge == "rise":
        return percent / 100.0
    if edge == "fall":
        return 1.0 - percent / 100.0
    raise MeasureError(f"edge {edge!r} is neither rise nor fall")


@dataclass(frozen=True)
class Thresholds:
    """Delay and slew thresholds in percent of VDD, per edge."""
    input_rise: float
    input_fall: float
    output_rise: float
    output_fall: float
    lower_rise: float
    lower_fall: float
    upper_rise: float
    upper_fall: float
    derate: float = 1.0

    @classmethod
    def from_header(cls, values):
        return cls(values["input_threshold_pct_rise"], values["input_threshold_pct_fall"],
                   values["output_threshold_pct_rise"], values["output_threshold_pct_fall"],
                   values["slew_lower_threshold_pct_rise"],
                   values["slew_lower_threshold_pct_fall"],
                   values["slew_upper_threshold_pct_rise"],
                   values["slew_upper_threshold_pct_fall"],
                   values.get("slew_derate_from_library", 1.0))

    def input(self, edge):
        return self.input_rise if edge == "rise" else self.input_fall

    def output(self, edge):
        return self.output_rise if edge == "rise" else self.output_fall

    def slew(self, edge):
        if edge == "rise":
            return self.lower_rise, self.upper_rise
        return self.lower_fall, self.upper_fall

    def with_delay(self, input_pct, output_pct):
        return Thresholds(input_pct, input_pct, output_pct, output_pct, self.lower_rise,
                          self.lower_fall, self.upper_rise, self.upper_fall, self.derate)


def input_time(ramp_start, duration, position):
    """Time at which a straight input ramp reaches a position along its transition."""
    return ramp_start + position * duration


def output_time(shares, times, position):
    """Crossing time of an output at a position, by monotone cubic through stored shares."""
    shares = np.asarray(shares, dtype=float)
    times = np.asarray(times, dtype=float)
    if not np.all(np.isfinite(times)):
        raise MeasureError("stored crossings hold a failed point")
    if np.any(np.diff(times) <= 0):
        raise MeasureError("stored crossing times do not rise with the share")
    position = np.asarray(position, dtype=float)
    if np.any(position < shares[0]) or np.any(position > shares[-1]):
        raise MeasureError(f"position {position} lies outside the stored shares "
                           f"{shares[0]:g} to {shares[-1]:g}")
    return PchipInterpolator(shares, times, extrapolate=False)(position)


def delay(shares, times, ramp_start, duration, in_edge, out_edge, input_pct, output_pct):
    start = input_time(ramp_start, duration, share(input_pct, in_edge))
    return output_time(shares, times, share(output_pct, out_edge)) - start


def slew(shares, times, out_edge, thresholds):
    lower, upper = thresholds.slew(out_edge)
    first, second = output_time(shares, times, [share(lower, out_edge), share(upper, out_edge)])
    return abs(second - first) / thresholds.derate


def arc_tables(record, arc_index, thresholds, in_edge, out_edge):
    """Delay and slew tables (seconds) of one stored arc at the given thresholds."""
    shares = record["shares"]
    crossing = record["crossings"][arc_index]
    starts = record["ramp_start"][arc_index]
    durations = record["ramp_duration"][arc_index]
    rows, columns = crossing.shape[:2]
    delays = np.empty((rows, columns))
    slews = np.empty((rows, columns))
    for i in range(rows):
        for j in range(columns):
            delays[i, j] = delay(shares, crossing[i, j], starts[i, j], durations[i, j], in_edge,
                                 out_edge, thresholds.input(in_edge),
                                 thresholds.output(out_edge))
            slews[i, j] = slew(shares, crossing[i, j], out_edge, thresholds)
    return delays, slews


def bilinear(x_axis, y_axis, table, x, y):
    """Bilinear interpolation inside a table, as OpenSTA reads NLDM; no extrapolation."""
    x_axis = np.asarray(x_axis, dtype=float)
    y_axis = np.asarray(y_axis, dtype=float)
    table = np.asarray(table, dtype=float)
    if table.shape != (x_axis.size, y_axis.size):
        raise MeasureError(f"table shape {table.shape} does not match its axes")
    if np.any(np.diff(x_axis) <= 0) or np.any(np.diff(y_axis) <= 0):
        raise MeasureError("table axes must rise strictly")
    if not (x_axis[0] <= x <= x_axis[-1] and y_axis[0] <= y <= y_axis[-1]):
        raise MeasureError(f"point ({x:g}, {y:g}) lies outside the table")
    i = min(int(np.searchsorted(x_axis, x, side="right")) - 1, x_axis.size - 2)
    j = min(int(np.searchsorted(y_axis, y, side="right")) - 1, y_axis.size - 2)
    u = (x - x_axis[i]) / (x_axis[i + 1] - x_axis[i])
    v = (y - y_axis[j]) / (y_axis[j + 1] - y_axis[j])
    return ((1 - u) * (1 - v) * table[i, j] + u * (1 - v) * table[i + 1, j]
            + (1 - u) * v * table[i, j + 1] + u * v * table[i + 1, j + 1])


def allowed(reference, percent=5.0, picoseconds=2.0):
    """Allowed error of a time: percent of it or an absolute floor, whichever is larger."""
    return max(abs(reference) * percent / 100.0, picoseconds * 1e-12)


def worst_miss(pairs, percent=5.0, picoseconds=2.0):
    """The pair (label, value, reference) whose error uses most of its allowance."""
    if not pairs:
        raise MeasureError("no values to compare")
    worst, worst_ratio = None, -1.0
    for label, value, reference in pairs:
        if not (np.isfinite(value) and np.isfinite(reference)):
            raise MeasureError(f"{label}: value {value} or reference {reference} is not finite")
        ratio = abs(value - reference) / allowed(reference, percent, picoseconds)
        if ratio > worst_ratio:
            worst, worst_ratio = (label, value, reference), ratio
    return worst, worst_ratio
