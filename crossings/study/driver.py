# Current-source driver

import bisect

import numpy as np
from scipy.interpolate import PchipInterpolator

from ..store import SHARES

# Levels of the precomputed trajectories between the lowest used share and the last share
LEVELS = 1000

# Time by which a point may pass the unloaded or the heaviest trajectory and still count as on
# it, so that an integration along the heaviest stored load is not failed by its own rounding
REACH = 0.05e-12


# Relative distance from a grid end within which a slew is taken as that end, because the
# grids file keeps six digits in ns
ROUNDING = 1e-9


class DriverError(Exception):
    """A driver point outside the region that the stored trajectories cover."""


def picoseconds(value):
    return f"{value * 1e12:.3f} ps"


def at_slew(slews, crossings, bands, slew):
    """Crossing times (l, h) and dip bands (l,) of one arc at an input slew.

    crossings (s, l, h) and bands (s, l) lie on the grid slews. Both are taken
    linearly between the two neighbouring grid slews, and the band is the larger
    of the two. A slew on a grid line takes that slew's row alone.
    """
    slews = np.asarray(slews, dtype=float)
    crossings = np.asarray(crossings, dtype=float)
    bands = np.asarray(bands, dtype=float)
    if slews.ndim != 1 or slews.size == 0 or np.any(np.diff(slews) <= 0) \
            or not np.all(np.isfinite(slews)):
        raise DriverError(f"grid slews {slews * 1e12} ps are not finite and increasing")
    if crossings.ndim != 3 or crossings.shape[0] != slews.size \
            or bands.shape != crossings.shape[:2]:
        raise DriverError(f"crossings of shape {crossings.shape} and bands of shape "
                          f"{bands.shape} do not fit {slews.size} grid slews")
    # Take a slew within rounding of a grid end as that end
    if np.isfinite(slew):
        for end in (slews[0], slews[-1]):
            if abs(slew - end) <= ROUNDING * end:
                slew = float(end)
    if not np.isfinite(slew) or slew < slews[0] or slew > slews[-1]:
        raise DriverError(f"slew {slew * 1e12:.3f} ps lies outside the grid "
                          f"{slews[0] * 1e12:.3f} to {slews[-1] * 1e12:.3f} ps")

    # Pick the grid interval and the weight of its upper slew
    upper = min(int(np.searchsorted(slews, slew, side="right")), slews.size - 1)
    lower = max(upper - 1, 0)
    weight = 0.0 if upper == lower else (slew - slews[lower]) / (slews[upper] - slews[lower])
    rows = [lower] if weight == 0.0 else [upper] if weight == 1.0 else [lower, upper]

    # Refuse a failed point in a row that is used
    for row in rows:
        if not np.all(np.isfinite(crossings[row])) or not np.all(np.isfinite(bands[row])):
            loads = np.nonzero(~np.all(np.isfinite(crossings[row]), axis=-1)
                               | ~np.isfinite(bands[row]))[0]
            raise DriverError(f"grid slew {slews[row] * 1e12:.3f} ps has no crossings at load "
                              f"index(es) {loads.tolist()}, needed at slew "
                              f"{slew * 1e12:.3f} ps")

    times = crossings[rows[0]] if len(rows) == 1 else \
        (1.0 - weight) * crossings[lower] + weight * crossings[upper]
    band = np.max(bands[rows], axis=0)
    return times, band


class CurrentSource:
    """Output current of a driver, I(t, v) in farad-shares a second, from its trajectories.

    Each trajectory (the unloaded one, then the stored loads) gives share against time
    through its shares above the highest dip band, and its current (C + own) dv/dt,
    where own is the output's own capacitance. The net that the source drives must
    carry own at the driver pin. Between the lowest used share (low) and the last
    share the current is taken linearly in time between the two trajectories that
    reach the level before and after t.

    Below low the driver is a current source of time alone. Its charge passes through
    (C + own) times low at each trajectory's crossing of low, by a monotone cubic in
    time, and through zero where the unloaded trajectory's slope at low, drawn back,
    meets the start rail (at the unloaded crossing itself where own is zero). The
    current is the slope of that charge (zero before the first point). Above the last
    share the driver
    is a conductance G(t) (1 - v), with G from each stored load's current at the last
    share over its distance to the rail, taken linearly in time between loads and held
    beyond the lightest and the heaviest.
    """

    def __init__(self, loads, times, free_times, bands, free_band, shares=SHARES, own=0.0):
        loads = np.asarray(loads, dtype=float)
        times = np.asarray(times, dtype=float)
        free_times = np.asarray(free_times, dtype=float)
        bands = np.asarray(bands, dtype=float)
        shares = np.asarray(shares, dtype=float)
        self.check(loads, times, free_times, bands, free_band, shares)
        if not np.isfinite(own) or own < 0:
            raise DriverError(f"own capacitance {own:g} F is negative or not finite")
        self.loads = loads
        self.own = float(own)

        # Keep the shares above every dip band
        band = max(float(np.max(bands)), float(free_band))
        used = shares > band
        if np.count_nonzero(used) < 2 or shares[used][0] >= shares[-1]:
            raise DriverError(f"dip band {band:g} leaves under two shares in use")
        self.band = band
        self.low = float(shares[used][0])
        self.top = float(shares[-1])
        rows = np.vstack([free_times, times])
        capacitance = np.concatenate(([0.0], loads)) + self.own
        self.capacitance = capacitance
        self.curves = [PchipInterpolator(shares[used], row[used]) for row in rows]

        # Sample every trajectory on a uniform grid of levels
        self.levels = np.linspace(self.low, self.top, LEVELS)
        self.scale = (LEVELS - 1) / (self.top - self.low)
        level_times = np.array([curve(self.levels) for curve in self.curves]).T
        rates = np.array([curve(self.levels, 1) for curve in self.curves]).T
        if np.any(rates <= 0):
            trajectory, level = self.first_fault(rates.T <= 0)
            raise DriverError(f"trajectory {trajectory} does not rise monotonically near "
                              f"share {level:.4f}")
        order = np.diff(level_times, axis=1)
        if np.any(order <= 0):
            level_index, pair = np.argwhere(order <= 0)[0]
            raise DriverError(f"times at share {self.levels[level_index]:.4f} do not rise "
                              f"with the load: {self.name(pair)} at "
                              f"{picoseconds(level_times[level_index, pair])}, "
                              f"{self.name(pair + 1)} at "
                              f"{picoseconds(level_times[level_index, pair + 1])}")
        level_currents = capacitance[None, :] / rates
        self.level_times = level_times.tolist()
        self.level_currents = level_currents.tolist()
        self.time_steps = np.diff(level_times, axis=0).tolist()
        self.current_steps = np.diff(level_currents, axis=0).tolist()
        self.count = len(rows)

        # Build the band charge through the crossings of low, from zero where the unloaded
        # trajectory's slope at low, drawn back, meets the start rail
        low_times = level_times[0]
        band_times, band_charges = low_times, capacitance * self.low
        if self.own > 0:
            zero = low_times[0] - self.low * rates[0, 0]
            band_times = np.concatenate(([zero], low_times))
            band_charges = np.concatenate(([0.0], band_charges))
        self.start = float(band_times[0])
        self.band_end = float(low_times[-1])
        charge = PchipInterpolator(band_times, band_charges)
        self.band_breaks = charge.x.tolist()
        self.band_coefficients = charge.c.T.tolist()

        # Take the conductance of each stored load at the last share
        top_times = level_times[-1, 1:]
        self.conductance_times = top_times.tolist()
        self.conductances = (level_currents[-1, 1:] / (1.0 - self.top)).tolist()

    @staticmethod
    def check(loads, times, free_times, bands, free_band, shares):
        if loads.ndim != 1 or loads.size == 0 or not np.all(np.isfinite(loads)) \
                or np.any(loads <= 0) or np.any(np.diff(loads) <= 0):
            raise DriverError(f"loads {loads * 1e15} fF are not positive and ascending")
        if shares.ndim != 1 or shares.size < 2 or np.any(np.diff(shares) <= 0) \
                or shares[0] <= 0 or shares[-1] >= 1:
            raise DriverError(f"shares {shares} do not rise inside (0, 1)")
        if times.shape != (loads.size, shares.size) or free_times.shape != shares.shape \
                or bands.shape != loads.shape:
            raise DriverError(f"times {times.shape}, unloaded times {free_times.shape} and "
                              f"bands {bands.shape} do not fit {loads.size} loads and "
                              f"{shares.size} shares")
        for label, values in (("times", times), ("unloaded times", free_times),
                              ("bands", bands), ("unloaded band", np.asarray(free_band))):
            if not np.all(np.isfinite(values)):
                raise DriverError(f"{label} hold a value that is not finite")
        if np.any(bands < 0) or free_band < 0:
            raise DriverError("a dip band is negative")

    def first_fault(self, mask):
        trajectory, level = np.argwhere(mask)[0]
        return self.name(trajectory), float(self.levels[level])

    def name(self, trajectory):
        if trajectory == 0:
            return "the unloaded trajectory"
        return f"load {(self.capacitance[trajectory] - self.own) * 1e15:.4g} fF"

    def evaluate(self, t, v):
        """Current, its slope in v and the region of a point (0 inside, 1 faster than the
        unloaded trajectory, -1 heavier than the heaviest load); never raises inside the rails."""
        if not 0.0 <= v <= 1.0:
            raise DriverError(f"point t = {picoseconds(t)}, v = {v:.6f} lies outside the rails")

        # Conductance above the last share
        if v > self.top:
            gain = self.conductance(t)
            return gain * (1.0 - v), -gain, 0

        # Band below the lowest used share
        if v < self.low:
            if t > self.band_end + REACH:
                return 0.0, 0.0, -1
            if t <= self.start:
                return 0.0, 0.0, 0
            k = min(bisect.bisect_right(self.band_breaks, t) - 1, len(self.band_breaks) - 2)
            a, b, c, _ = self.band_coefficients[k]
            dt = t - self.band_breaks[k]
            return (3.0 * a * dt + 2.0 * b) * dt + c, 0.0, 0

        # Find the level interval and the trajectories either side of t
        x = (v - self.low) * self.scale
        m = min(int(x), LEVELS - 2)
        f = x - m
        row, step = self.level_times[m], self.time_steps[m]
        first = row[0] + f * step[0]
        if t < first - REACH:
            return 0.0, 0.0, 1
        last = row[-1] + f * step[-1]
        if t > last + REACH:
            return 0.0, 0.0, -1
        j = bisect.bisect_right(range(self.count), t, key=lambda k: row[k] + f * step[k]) - 1
        j = min(max(j, 0), self.count - 2)
        currents, current_steps = self.level_currents[m], self.current_steps[m]
        time_a = row[j] + f * step[j]
        time_b = row[j + 1] + f * step[j + 1]
        current_a = currents[j] + f * current_steps[j]
        current_b = currents[j + 1] + f * current_steps[j + 1]
        span = time_b - time_a
        w = (t - time_a) / span
        current = current_a + w * (current_b - current_a)

        # Differentiate along the level at fixed time
        slope_a, slope_b = step[j] * self.scale, step[j + 1] * self.scale
        rate_a = current_steps[j] * self.scale
        rate_b = current_steps[j + 1] * self.scale
        w_slope = (-slope_a - w * (slope_b - slope_a)) / span
        slope = rate_a + w * (rate_b - rate_a) + w_slope * (current_b - current_a)
        return current, slope, 0

    def band_charge(self, t):
        """Charge delivered in the band below low by time t (the band current's integral)."""
        if t <= self.start:
            return 0.0
        if t >= self.band_end:
            return self.capacitance[-1] * self.low
        k = min(bisect.bisect_right(self.band_breaks, t) - 1, len(self.band_breaks) - 2)
        a, b, c, d = self.band_coefficients[k]
        dt = t - self.band_breaks[k]
        return ((a * dt + b) * dt + c) * dt + d

    def conductance(self, t):
        times, values = self.conductance_times, self.conductances
        if t <= times[0]:
            return values[0]
        if t >= times[-1]:
            return values[-1]
        k = bisect.bisect_right(times, t) - 1
        return values[k] + (t - times[k]) / (times[k + 1] - times[k]) * (values[k + 1] - values[k])

    def times_at(self, v):
        """Times at which every trajectory (unloaded first) reaches level v."""
        return [float(curve(v)) for curve in self.curves]

    def refuse(self, t, v, region):
        if region == 0:
            return
        if v < self.low:
            raise DriverError(f"point t = {picoseconds(t)}, v = {v:.4f} below share "
                              f"{self.low:g} is heavier than the heaviest stored load "
                              f"({self.name(self.count - 1)} reaches {self.low:g} at "
                              f"{picoseconds(self.band_end)})")
        times = self.times_at(v)
        if region < 0:
            raise DriverError(f"point t = {picoseconds(t)}, v = {v:.4f} is heavier than the "
                              f"heaviest stored load ({self.name(self.count - 1)} reaches v at "
                              f"{picoseconds(times[-1])}, {self.name(self.count - 2)} at "
                              f"{picoseconds(times[-2])})")
        raise DriverError(f"point t = {picoseconds(t)}, v = {v:.4f} is faster than the unloaded "
                          f"trajectory (which reaches v at {picoseconds(times[0])}, "
                          f"{self.name(1)} at {picoseconds(times[1])})")

    def current(self, t, v):
        current, _, region = self.evaluate(t, v)
        self.refuse(t, v, region)
        return current

    def slope(self, t, v):
        """dI/dv at fixed time, from the same interpolation as the current."""
        _, slope, region = self.evaluate(t, v)
        self.refuse(t, v, region)
        return slope

    def edge(self, load):
        """10%-90% time of the trajectory taken linearly in load at an external load."""
        if not 0.0 <= load <= self.loads[-1]:
            raise DriverError(f"load {load * 1e15:.4g} fF lies outside 0 to the heaviest "
                              f"stored load {self.loads[-1] * 1e15:.4g} fF")
        lower, upper = max(0.1, self.low), 0.9
        spans = [float(curve(upper) - curve(lower)) for curve in self.curves]
        return float(np.interp(load, self.capacitance - self.own, spans))


def source_from_store(record, arc_key, slew, free_crossings, free_bands, own=0.0):
    """The current source of one stored arc at an input slew.

    free_crossings (s, h) and free_bands (s,) are the arc's unloaded trajectories
    on the store's grid slews.
    """
    keys = [str(key) for key in record["arc_keys"]]
    if arc_key not in keys:
        raise DriverError(f"{record['meta']['cell']} has no arc {arc_key} (arcs {keys})")
    a = keys.index(arc_key)
    free_crossings = np.asarray(free_crossings, dtype=float)
    free_bands = np.asarray(free_bands, dtype=float)
    if free_crossings.shape != (record["slews"].size, record["shares"].size) \
            or free_bands.shape != (record["slews"].size,):
        raise DriverError(f"unloaded trajectories of shape {free_crossings.shape} and bands "
                          f"{free_bands.shape} do not fit the store's {record['slews'].size} "
                          f"slews and {record['shares'].size} shares")
    times, bands = at_slew(record["slews"], record["crossings"][a], record["dip_band"][a], slew)
    free_times, free_band = at_slew(record["slews"], free_crossings[:, None, :],
                                    free_bands[:, None], slew)
    return CurrentSource(record["loads"], times, free_times[0], bands, float(free_band[0]),
                         record["shares"], own)
