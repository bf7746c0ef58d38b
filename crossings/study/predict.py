# Two-stage prediction from the store

import time
from dataclasses import dataclass

import numpy as np

from .. import characterise as ch
from .. import store
from ..measure import MeasureError, Thresholds, output_time, share
from ..measure import slew as table_slew
from . import circuit, curves, driver, receiver

# Rounds that read the receiver curve again at the load pin's slew of the round before
ROUNDS = 3

# Ways of finding the load pin's waveform: the current source into the charge curve, the
# same source into the two Liberty receiver capacitances, and the stored waveform read out
# at the net plus the pin's charge over swing
METHODS = ("curve", "two-value", "plain")

# Reported figures and the delay thresholds they use, in percent
FIGURES = ("load 20%", "load 50%", "load 80%", "load slew 20-80", "net 20-50", "net 50-20")

# Bound of every figure: 5% of its reference or 2 ps, whichever is larger
BOUND_PERCENT = 5.0
BOUND_PICOSECONDS = 2.0


class PredictError(Exception):
    """A chain whose prediction can't be made, with the reason."""


@dataclass
class Prediction:
    method: str
    driver: np.ndarray
    load: np.ndarray
    load_slews: list
    seconds: float


def readout(record, arc_key, slew, load):
    """Stored crossings of an arc at an input slew and an external load, linear in both."""
    keys = [str(key) for key in record["arc_keys"]]
    if arc_key not in keys:
        raise PredictError(f"{record['meta']['cell']} has no arc {arc_key}")
    a = keys.index(arc_key)
    times, _ = driver.at_slew(record["slews"], record["crossings"][a], record["dip_band"][a],
                              slew)
    loads = np.asarray(record["loads"], dtype=float)
    if not loads[0] <= load <= loads[-1]:
        raise PredictError(f"{record['meta']['cell']} {arc_key}: load {load * 1e15:.4g} fF "
                           f"lies outside the stored loads {loads[0] * 1e15:.4g} to "
                           f"{loads[-1] * 1e15:.4g} fF")
    j = min(int(np.searchsorted(loads, load, side="right")) - 1, loads.size - 2)
    w = (load - loads[j]) / (loads[j + 1] - loads[j])
    return (1 - w) * times[j] + w * times[j + 1]


def pin_slew(times, edge, thresholds):
    """Table slew of a pin from its crossings, at the kit's slew thresholds and derating."""
    try:
        return float(table_slew(store.SHARES, times, edge, thresholds))
    except MeasureError as error:
        raise PredictError(f"load pin slew: {error}") from None


def pin_charge(load_receiver, chain, slew, method, header):
    """Levels and charge of the load pin at a slew: its curve, or its two capacitances."""
    arc = chain.load_arc
    curve = curves.curve_at(load_receiver, arc.related_pin, arc.in_edge, arc.side, slew,
                              chain.out_load)
    if method == "curve":
        return curves.LEVELS, curve
    threshold = share(header[f"input_threshold_pct_{arc.in_edge}"], arc.in_edge)
    first, second = receiver.capacitances(curve, threshold)
    levels = np.array([0.0, threshold, 1.0])
    return levels, np.array([0.0, first * threshold, first * threshold
                             + second * (1.0 - threshold)])


def net_response(source, chain, charge):
    if chain.net == "lumped":
        return circuit.lumped(source, chain.c_near, charge)
    return circuit.pi(source, chain.c_near, chain.resistance, chain.c_far, charge)


def predict(chain, driver_record, driver_receiver, load_receiver, header, method="curve"):
    """Crossings of every stored share at the driver pin and the load pin of a chain."""
    if method not in METHODS:
        raise PredictError(f"method {method!r} is not one of {', '.join(METHODS)}")
    started = time.process_time()
    thresholds = Thresholds.from_header(header)
    edge = chain.driver_arc.out_edge
    if not np.allclose(driver_receiver["grid_slews"], driver_record["slews"], rtol=1e-9):
        raise PredictError(f"{chain.driver}: the unloaded runs were made on other grid slews "
                           f"than the store's")
    try:
        # Read the stored waveform at the net plus the pin's charge over swing
        net = chain.c_near + chain.c_far
        first_slew = pin_slew(readout(driver_record, chain.driver_arc.key, chain.slew, net),
                              edge, thresholds)
        total = pin_charge(load_receiver, chain, first_slew, "curve", header)[1][-1]
        plain = readout(driver_record, chain.driver_arc.key, chain.slew, net + total)
        if method == "plain":
            return Prediction(method, plain, plain, [pin_slew(plain, edge, thresholds)],
                              time.process_time() - started)

        # Drive the net from the source, reading the pin again at each round's slew
        source = driver.source_from_store(driver_record, chain.driver_arc.key, chain.slew,
                                          *curves.free_of(driver_receiver,
                                                          chain.driver_arc.key),
                                          curves.own_of(driver_receiver, chain.driver_arc.key))
        slews = [pin_slew(plain, edge, thresholds)]
        for _ in range(ROUNDS):
            charge = pin_charge(load_receiver, chain, slews[-1], method, header)
            driver_times, load_times = net_response(source, chain, charge).crossings()
            slews.append(pin_slew(load_times, edge, thresholds))
    except (driver.DriverError, circuit.CircuitError, curves.ReceiverError) as error:
        raise PredictError(f"{chain.label}: {method}: {error}") from None
    return Prediction(method, driver_times, load_times, slews, time.process_time() - started)


# Figures of a chain

def at_share(times, position):
    return float(output_time(store.SHARES, times, position))


def figures(driver_times, load_times, edge):
    """Load pin crossings at 20, 50 and 80%, its 20-80 slew and the two net delays (s)."""
    low, middle, high = (share(p, edge) for p in (20.0, 50.0, 80.0))
    load = {p: at_share(load_times, s) for p, s in ((20, low), (50, middle), (80, high))}
    return {"load 20%": load[20], "load 50%": load[50], "load 80%": load[80],
            "load slew 20-80": abs(load[80] - load[20]),
            "net 20-50": load[50] - at_share(driver_times, low),
            "net 50-20": load[20] - at_share(driver_times, middle)}


def input_middle(kit, chain):
    """Time at which the driver's input ramp passes 50%."""
    return ch.RAMP_START + 0.5 * ch.ramp_duration(chain.slew, kit.thresholds,
                                                  chain.driver_arc.in_edge)


def allowance(name, reference, origin):
    """Allowed error of a figure: 5% of its span or 2 ps, whichever is larger.

    A crossing's span runs from the driver input's 50% point, a slew's and a net
    delay's are their own values.
    """
    span = reference - origin if name.startswith("load ") and name.endswith("%") else reference
    return max(abs(span) * BOUND_PERCENT / 100.0, BOUND_PICOSECONDS * 1e-12)


def errors(predicted, reference, origin):
    """Each figure's error (s) and its share of the allowance."""
    found = {}
    for name in FIGURES:
        value, wanted = predicted[name], reference[name]
        if not (np.isfinite(value) and np.isfinite(wanted)):
            raise PredictError(f"{name}: value {value} or reference {wanted} is not finite")
        error = value - wanted
        found[name] = (error, abs(error) / allowance(name, wanted, origin))
    return found


def worst(rows):
    """The row whose error uses most of its allowance; rows are (label, error, ratio)."""
    if not rows:
        raise PredictError("no errors to pick the worst of")
    best = None
    for row in rows:
        if not np.isfinite(row[2]):
            raise PredictError(f"{row[0]}: ratio {row[2]} is not finite")
        if best is None or row[2] > best[2]:
            best = row
    return best
