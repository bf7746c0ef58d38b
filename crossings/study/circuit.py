# Net integration

import bisect

import numpy as np

from .. import store
from ..store import SHARES

# Steps over the driver's 10%-90% edge at the lightest load it sees
STEPS_PER_EDGE = 200

# Largest number of time steps of one integration
STEP_LIMIT = 100000

# Level both pins pass before the integration stops, past the last share
FINAL_SHARE = 0.99

# Newton iterations a step, and the level change that ends them
ITERATIONS = 100
TOLERANCE = 1e-11

# Halvings that place a lumped net's crossing of the band's top within a step
HALVINGS = 60

# Backward Euler for the first step, then Gear-2
EULER = (1.0, -1.0, 0.0)
GEAR = (1.5, -2.0, 0.5)


class CircuitError(Exception):
    """A net integration that cannot finish or leaves the rails."""


class Receiver:
    """Charge of the load pin in farad-shares against its level, linear between levels."""

    def __init__(self, levels, charge):
        levels = np.asarray(levels, dtype=float)
        charge = np.asarray(charge, dtype=float)
        if levels.ndim != 1 or levels.shape != charge.shape or levels.size < 2:
            raise CircuitError(f"receiver levels {levels.shape} and charge {charge.shape} "
                               f"differ or hold under two values")
        if not np.all(np.isfinite(levels)) or not np.all(np.isfinite(charge)):
            raise CircuitError("receiver levels or charge hold a value that is not finite")
        if levels[0] != 0.0 or levels[-1] != 1.0 or np.any(np.diff(levels) <= 0):
            raise CircuitError(f"receiver levels run from {levels[0]:g} to {levels[-1]:g}, "
                               f"not rising from 0 to 1")
        if charge[0] != 0.0:
            raise CircuitError(f"receiver charge at level 0 is {charge[0]:g}, not 0")
        self.levels = levels
        self.charge = charge

    @classmethod
    def of(cls, receiver):
        """A Receiver from a Receiver, a (levels, charge) pair, or None for no charge."""
        if receiver is None:
            return cls([0.0, 1.0], [0.0, 0.0])
        if isinstance(receiver, cls):
            return receiver
        levels, charge = receiver
        return cls(levels, charge)


class Node:
    """A capacitor C plus a receiver charge, as charge Q(v) = C v + q(v) in farad-shares.

    The tables of the combined charge are kept as lists so that one step costs no NumPy call.
    """

    def __init__(self, capacitance, receiver, label):
        if not np.isfinite(capacitance) or capacitance < 0:
            raise CircuitError(f"{label} capacitance {capacitance:g} F is negative or not finite")
        levels = receiver.levels
        charge = capacitance * levels + receiver.charge
        rise = np.diff(charge)
        if np.any(rise <= 0):
            k = int(np.argmax(rise <= 0))
            raise CircuitError(f"{label} charge does not rise between levels {levels[k]:g} and "
                               f"{levels[k + 1]:g} ({charge[k]:.4g} to {charge[k + 1]:.4g})")
        self.levels = levels.tolist()
        self.values = charge.tolist()
        self.slopes = (rise / np.diff(levels)).tolist()
        self.total = float(charge[-1])

    def segment(self, v):
        return min(max(bisect.bisect_right(self.levels, v) - 1, 0), len(self.slopes) - 1)

    def charge(self, v):
        k = self.segment(v)
        return self.values[k] + (v - self.levels[k]) * self.slopes[k]

    def capacitance(self, v):
        return self.slopes[self.segment(v)]

    def level(self, charge):
        """Level that holds a charge, read along the end segments beyond the table."""
        k = min(max(bisect.bisect_right(self.values, charge) - 1, 0), len(self.slopes) - 1)
        return self.levels[k] + (charge - self.values[k]) / self.slopes[k]


class Response:
    """Waveforms of an integrated net, in shares against absolute time."""

    def __init__(self, time, driver, load, step, steps):
        self.time = np.asarray(time)
        self.driver = np.asarray(driver)
        self.load = np.asarray(load)
        self.step = step
        self.steps = steps

    def edges(self, shares=SHARES):
        """store.Edge of the driver pin and the load pin: the last crossing of every share."""
        found = []
        for label, wave in (("driver pin", self.driver), ("load pin", self.load)):
            try:
                found.append(store.edge(self.time, wave, 1.0, "rise", self.time[0], shares))
            except store.CrossingError as error:
                raise CircuitError(f"{label}: {error}") from None
        return tuple(found)

    def crossings(self, shares=SHARES):
        """Last crossing times of every share at the driver pin and at the load pin."""
        driver, load = self.edges(shares)
        return driver.times, load.times


def solve(residual, guess, lo, hi, where):
    """Root of residual(x) -> (value, slope, region) inside [lo, hi], by Newton held in a bracket.

    A point whose region is 1 counts as above the root and one whose region is -1
    as below it. Returns the root and 0, or, where the bracket closed on the
    region -1, its upper end and -1. A bracket that closes on an end never
    evaluated has no root inside and fails.
    """
    lo_region, lo_seen, hi_seen = 0, False, False
    x = min(max(guess, lo), hi)
    for _ in range(ITERATIONS):
        value, slope, region = residual(x)
        if region > 0 or (region == 0 and value > 0):
            hi, hi_seen = x, True
        else:
            lo, lo_region, lo_seen = x, region, True
        if region == 0:
            if value == 0.0:
                return x, 0
            if slope > 0:
                step = -value / slope
                target = x + step
                if abs(step) < TOLERANCE and lo <= target <= hi:
                    return target, 0
                if lo < target < hi:
                    x = target
                    continue
        if hi - lo < TOLERANCE:
            if not (lo_seen and hi_seen):
                raise CircuitError(f"{where}: no level between the rails solves the step "
                                   f"(closed at {0.5 * (lo + hi):.6f})")
            return (hi, lo_region) if lo_region else (0.5 * (lo + hi), 0)
        x = 0.5 * (lo + hi)
    raise CircuitError(f"{where}: a step did not converge in {ITERATIONS} iterations "
                       f"(bracket {lo:.6g} to {hi:.6g})")


def band_term(source, coefficients, times, h):
    """Source term of a step for a level in the driver's band, or None where it has none.

    In the band the driver delivers a charge of time alone, so the step takes the
    same difference of that charge as of the node's own charge. A point current
    there would put an error of half a step into the charge at each load's
    crossing of the band's top, and that error shifts the whole edge.
    """
    if not hasattr(source, "band_charge"):
        return None
    charges = [source.band_charge(t) for t in times]
    return sum(a * q for a, q in zip(coefficients, charges)) / h


def own_capacitance(source):
    """The driver's own output capacitance, which the driver pin carries beside the net."""
    own = getattr(source, "own", 0.0)
    if not np.isfinite(own) or own < 0:
        raise CircuitError(f"own capacitance {own:g} F is negative or not finite")
    return own


def time_step(source, lightest, steps_per_edge):
    return source.edge(lightest) / steps_per_edge


def check_limit(count, limit, t, levels):
    if count >= limit:
        raise CircuitError(f"the integration reached its limit of {limit} steps at "
                           f"{t * 1e12:.3f} ps with the pins at "
                           f"{' and '.join(f'{v:.4f}' for v in levels)}")


def refuse(source, t, v, region, label):
    """Raise the driver's own error at a point outside its region, or fail at a rail."""
    if region:
        source.refuse(t, v, region)
    if not 0.0 <= v <= 1.0:
        raise CircuitError(f"{label} leaves the rails at {t * 1e12:.3f} ps (v = {v:.6f})")


def driver_current(source, t, band):
    """Current of the driver pin at time t: the band term below the band's top, if any."""
    low = source.low

    def current(v):
        value, slope, region = source.evaluate(t, v)
        if band is not None and v < low and not region:
            return band, 0.0, 0
        return value, slope, region
    return current


def band_current(band):
    return lambda v: (band, 0.0, 0)


def coefficients_of(count):
    return EULER if count < 2 else GEAR


def history_of(coefficients, values):
    _, a1, a2 = coefficients
    return a1 * values[-1] + (a2 * values[-2] if a2 else 0.0)


def guess_of(values):
    return values[-1] if len(values) < 2 else min(2 * values[-1] - values[-2], 1.0)


def junction(source, previous, banded):
    """Share of a step spent in the band, where the band-only solution leaves it, else None.

    The driver's current jumps where the pin passes the band's top, so the step that
    crosses it is split there: the band's charge up to the crossing, then an Euler
    step on the rest. A whole step on either current would move the crossing of
    the band's top by up to half a step and carry that shift along the edge.
    """
    if banded < source.low - TOLERANCE:
        return None
    return min((source.low - previous) / (banded - previous), 1.0) if banded > previous else 1.0


def band_time(source, start, end, charge):
    """Time in [start, end] at which the band has delivered a charge, by halving."""
    for _ in range(HALVINGS):
        middle = 0.5 * (start + end)
        if source.band_charge(middle) < charge:
            start = middle
        else:
            end = middle
    return end


def lumped(source, capacitance, receiver=None, steps_per_edge=STEPS_PER_EDGE, limit=None):
    """Response of the driver pin into a lumped net: d/dt [(C + own) v + q(v)] = I(t, v),
    where own is the source's own output capacitance (0 where it has none).

    source gives start, low, edge(load), evaluate(t, v) -> (current, slope, region) and
    refuse(t, v, region), and band_charge(t) where it has a band below low. receiver is
    a Receiver, a (levels, charge) pair or None.
    """
    limit = STEP_LIMIT if limit is None else limit
    receiver = Receiver.of(receiver)
    node = Node(capacitance + own_capacitance(source), receiver, "net")
    h = time_step(source, capacitance + float(receiver.charge[-1]), steps_per_edge)

    def solve_level(t, step, a0, history, current_of, lo, guess):
        def residual(v):
            current, slope, region = current_of(v)
            if region:
                return 0.0, 0.0, region
            return ((a0 * node.charge(v) + history) / step - current,
                    a0 * node.capacitance(v) / step - slope, 0)
        v, region = solve(residual, guess, lo, 1.0, f"net at {t * 1e12:.3f} ps")
        refuse(source, t, v, region, "net")
        return v

    times, levels, charges = [source.start], [0.0], [0.0]
    count, restart = 0, 0
    while levels[-1] < FINAL_SHARE:
        check_limit(count, limit, times[-1], levels[-1:])
        count += 1
        t = source.start + count * h
        coefficients = coefficients_of(len(times) - restart)
        a0 = coefficients[0]
        history = history_of(coefficients, charges)
        band = band_term(source, coefficients, (t, *times[-2:][::-1]), h)
        previous = levels[-1]

        # Step on the band's charge alone while the pin sits below the band's top
        if band is not None and previous < source.low:
            banded = node.level((h * band - history) / a0)
            share = junction(source, previous, banded)
            if share is None:
                refuse(source, t, banded, source.evaluate(t, banded)[2], "net")
                v = banded
            else:
                # Keep the crossing of the band's top and restart Gear-2 after it
                crossing = band_time(source, times[-1], t, node.charge(source.low))
                if times[-1] < crossing < t:
                    times.append(crossing)
                    levels.append(source.low)
                    charges.append(node.charge(source.low))
                restart = len(times)
                v = source.low if crossing >= t else \
                    solve_level(t, t - times[-1], 1.0, -charges[-1],
                                driver_current(source, t, None), 0.0, levels[-1])
        else:
            v = solve_level(t, h, a0, history, driver_current(source, t, band), 0.0,
                            guess_of(levels))
        times.append(t)
        levels.append(v)
        charges.append(node.charge(v))
    return Response(times, levels, levels, h, count)


def pi(source, near, resistance, far, receiver=None, steps_per_edge=STEPS_PER_EDGE, limit=None):
    """Response of an RC pi net: (C_near + own) dVd/dt = I(t, Vd) - (Vd - Vl)/R and
    d/dt [C_far Vl + q(Vl)] = (Vd - Vl)/R, own being the source's own output capacitance.

    Each step solves the driver pin by Newton, and inside it the load pin exactly,
    because the load pin's charge is linear between the receiver's levels.
    """
    limit = STEP_LIMIT if limit is None else limit
    if not np.isfinite(resistance) or resistance <= 0:
        raise CircuitError(f"pi resistance {resistance:g} ohm is not positive")
    if not np.isfinite(near) or near <= 0:
        raise CircuitError(f"near capacitance {near:g} F is not positive")
    node = Node(far, Receiver.of(receiver), "far node")
    conductance = 1.0 / resistance
    h = time_step(source, near, steps_per_edge)
    near = near + own_capacitance(source)
    segments = len(node.slopes)

    tables = {}

    def solve_pins(t, step, a0, near_history, far_history, current_of, lo, guess):
        # Solve the load pin for a driver pin level: a0 Q(Vl)/step + Vl/R = Vd/R - history
        bounds = tables.get((a0, step))
        if bounds is None:
            bounds = [a0 * q / step + v * conductance for q, v in zip(node.values, node.levels)]
            if step == h:
                tables[(a0, step)] = bounds

        def far_level(vd):
            target = vd * conductance - far_history / step
            k = min(max(bisect.bisect_right(bounds, target) - 1, 0), segments - 1)
            gain = a0 * node.slopes[k] / step + conductance
            return node.levels[k] + (target - bounds[k]) / gain, conductance / gain

        def residual(vd):
            current, slope, region = current_of(vd)
            if region:
                return 0.0, 0.0, region
            vl, follow = far_level(vd)
            value = near * (a0 * vd + near_history) / step - current + (vd - vl) * conductance
            return value, near * a0 / step - slope + (1.0 - follow) * conductance, 0

        vd, region = solve(residual, guess, lo, 1.0, f"driver pin at {t * 1e12:.3f} ps")
        refuse(source, t, vd, region, "driver pin")
        vl = far_level(vd)[0]
        refuse(source, t, vl, 0, "load pin")
        return vd, vl

    times, driver, load, charges = [source.start], [0.0], [0.0], [0.0]
    count, restart = 0, 0
    while min(driver[-1], load[-1]) < FINAL_SHARE:
        check_limit(count, limit, times[-1], (driver[-1], load[-1]))
        count += 1
        t = source.start + count * h
        coefficients = coefficients_of(len(times) - restart)
        a0 = coefficients[0]
        near_history = history_of(coefficients, driver)
        far_history = history_of(coefficients, charges)
        band = band_term(source, coefficients, (t, *times[-2:][::-1]), h)
        previous = driver[-1]

        # Step on the band's charge alone while the driver pin sits below the band's top
        if band is not None and previous < source.low:
            banded = solve_pins(t, h, a0, near_history, far_history, band_current(band), 0.0,
                                previous)
            share = junction(source, previous, banded[0])
            if share is None:
                refuse(source, t, banded[0], source.evaluate(t, banded[0])[2], "driver pin")
                vd, vl = banded
            else:
                # Keep the crossing of the band's top and restart Gear-2 after it
                crossing = t - (1.0 - share) * h
                if times[-1] < crossing < t:
                    times.append(crossing)
                    driver.append(source.low)
                    load.append(load[-1] + share * (banded[1] - load[-1]))
                    charges.append(node.charge(load[-1]))
                restart = len(times)
                vd, vl = banded if crossing >= t else \
                    solve_pins(t, t - times[-1], 1.0, -driver[-1], -charges[-1],
                               driver_current(source, t, None), 0.0, driver[-1])
        else:
            vd, vl = solve_pins(t, h, a0, near_history, far_history,
                                driver_current(source, t, band), 0.0, guess_of(driver))
        times.append(t)
        driver.append(vd)
        load.append(vl)
        charges.append(node.charge(vl))
    return Response(times, driver, load, h, count)
