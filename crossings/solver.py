# Table solver

import json
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from numpy.lib.stride_tricks import sliding_window_view
from scipy.interpolate import BSpline, PPoly, make_interp_spline

from . import chargecheck, logic, provenance, store, sweep, tablecheck, tables
from . import characterise as ch
from .kit import KitError
from .netlist import read_subckt

# Limits of every run, all counts
RAMP_STEPS = 800         # steps over the input ramp, at least
SWING_STEPS = 200        # a step moves no node by more than VDD over this
NEWTON_ITERATIONS = 25   # Newton iterations of one step
STEP_CUTS = 12           # times one step may be cut before its run fails
RUN_STEPS = 20000        # step attempts of one batch, cut ones included
DC_ITERATIONS = 100      # Newton iterations of an operating point, after
PSEUDO_STEPS = 30        # these steps towards it, the first PSEUDO_START long
PSEUDO_START = 1e-12
PSEUDO_GROWTH = 4.0
NEWTON_MOVES = 8         # a Newton update moves no node by more than VDD over this

# Newton convergence: the last update moves no node by more than this
VOLTAGE_TOLERANCE = 1e-5

# Growth of the step from one step to the next
STEP_GROWTH = 2.0

# A watched output is done once it passes this share and then half its time again
FINISH_SHARE = 0.98

# Table quantities of the terminals d, g, s and b, in that order
CURRENTS = ("id", "ig", "is", "ib")
CHARGES = ("qd", "qg", "qs", "qb")
SPLINES = (*CURRENTS, *CHARGES, "vjd", "vjs")


# Name of the solver's build folder inside the project's
FOLDER = "solver"


class SolverError(Exception):
    """A circuit, run or table that the solver can't take."""


# Cubic B-spline basis

def basis_at(knots, index, x):
    """Values of the four cubic B-splines of knot interval index at x, by recursion."""
    values = np.ones(1)
    for degree in range(1, 4):
        below, values = values, np.zeros(degree + 1)
        for m in range(degree + 1):
            j = index + m - degree
            if m >= 1 and knots[j + degree] != knots[j]:
                values[m] += (x - knots[j]) / (knots[j + degree] - knots[j]) * below[m - 1]
            if m <= degree - 1 and knots[j + degree + 1] != knots[j + 1]:
                values[m] += ((knots[j + degree + 1] - x) / (knots[j + degree + 1] - knots[j + 1])
                              * below[m])
    return values


def interval_polynomials(axis, knots):
    """Cubic of each grid interval for each of its four B-splines, over u from 0 to 1.

    Returns the first B-spline index of each interval and (intervals, 4 powers,
    4 functions), so that evaluation needs no recursion. The not-a-knot knots
    join the first two and the last two grid intervals, so the knot interval is
    found from each grid interval's middle.
    """
    samples = np.array([0.0, 1 / 3, 2 / 3, 1.0])
    powers = np.vander(samples, 4, increasing=True)
    count = knots.size - 4
    firsts, polynomials = [], []
    for left, right in zip(axis[:-1], axis[1:]):
        index = int(np.clip(np.searchsorted(knots, 0.5 * (left + right), side="right") - 1,
                            3, count - 1))
        values = np.array([basis_at(knots, index, left + (right - left) * u) for u in samples])
        firsts.append(index - 3)
        polynomials.append(np.linalg.solve(powers, values))
    return np.array(firsts), np.array(polynomials)


def curve_polynomials(curve):
    """Breakpoints and cubic coefficients (highest power first) of a junction curve."""
    pieces = PPoly.from_spline(curve.spline)
    breaks, coefficients = pieces.x, pieces.c
    keep = np.flatnonzero(np.diff(breaks) > 0)
    return np.append(breaks[keep], breaks[keep[-1] + 1]), coefficients[:, keep]


# Device tables

class DeviceModel:
    """Every current and charge of one table, with its slopes, for many bias points at once.

    It gives what tables.Table.evaluate gives, quantity by quantity, from one
    gather of the spline coefficients. A point outside the table is marked, never
    clamped, and the caller fails its run.
    """

    def __init__(self, table):
        self.table = table
        self.axes = table.axes
        self.knots = [make_interp_spline(axis, np.zeros(axis.size), k=tables.DEGREE).t
                      for axis in self.axes]

        # Fit every quantity at once, one axis after the other, as tables.Interpolant does
        coefficients = np.stack([prepared(table, name) for name in SPLINES], axis=-1)
        for number, (axis, knots) in enumerate(zip(self.axes, self.knots)):
            collocation = BSpline.design_matrix(axis, knots, tables.DEGREE).toarray()
            inverse = np.linalg.inv(collocation)
            moved = np.tensordot(inverse, np.moveaxis(coefficients, number, 0), axes=(1, 0))
            coefficients = np.moveaxis(moved, 0, number)
        self.pieces = [interval_polynomials(axis, knots)
                       for axis, knots in zip(self.axes, self.knots)]
        self.shape = coefficients.shape[:3]
        first, second, third = self.shape
        self.coefficients = np.ascontiguousarray(coefficients.reshape(first * second, third,
                                                                      len(SPLINES)))

        # View each run of four coefficients along Vbs as one block, without a copy
        self.windows = sliding_window_view(self.coefficients, 4, axis=1).transpose(0, 1, 3, 2)
        self.planes = (np.arange(4)[:, None] * second + np.arange(4)[None, :]).ravel()
        self.curves = {name: table.curve(name) for name in tables.CURVES}
        self.pieces_1d = {name: curve_polynomials(curve) for name, curve in self.curves.items()}
        self.sign = table.sign
        self.name = table.path.name

    def outside(self, voltages):
        """Points outside the table's axes, its curves or its junction reach."""
        found = np.zeros(voltages.shape[0], dtype=bool)
        for number, axis in enumerate(self.axes):
            column = voltages[:, number]
            found |= (column < axis[0]) | (column > axis[-1]) | ~np.isfinite(column)
        vgs, vds, vbs = voltages.T
        found |= self.sign * (vbs - vds) > tables.JUNCTION_REACH + 1e-12
        for name, terminal in (("tjd", vbs - vds), ("tjs", vbs)):
            axis = self.curves[name].axis
            found |= (terminal < axis[0]) | (terminal > axis[-1])
        return found

    def describe(self, voltage):
        """Which limit a point passes, in words."""
        for number, axis in enumerate(self.axes):
            value = voltage[number]
            if not axis[0] <= value <= axis[-1]:
                return (f"{tables.AXES[number]} = {value:.4g} V is outside {axis[0]:.4g} to "
                        f"{axis[-1]:.4g} V of {self.name}")
        forward = self.sign * (voltage[2] - voltage[1])
        if forward > tables.JUNCTION_REACH + 1e-12:
            return (f"the drain junction is {forward:.4g} V forward, past the "
                    f"{tables.JUNCTION_REACH} V that {self.name} holds")
        return f"a junction voltage leaves the curves of {self.name}"

    def splines(self, voltages):
        """Values and slopes against (Vgs, Vds, Vbs) of every spline: (points, 4, splines)."""
        starts, values, slopes = [], [], []
        for number, (axis, (first, polynomials)) in enumerate(zip(self.axes, self.pieces)):
            x = voltages[:, number]
            interval = np.clip(np.searchsorted(axis, x, side="right") - 1, 0, axis.size - 2)
            width = axis[interval + 1] - axis[interval]
            u = (x - axis[interval]) / width
            powers = np.stack([np.ones_like(u), u, u * u, u * u * u], axis=1)
            rising = np.stack([np.zeros_like(u), np.ones_like(u), 2 * u, 3 * u * u], axis=1)
            chosen = polynomials[interval]
            starts.append(first[interval])
            values.append(np.einsum("pk,pkf->pf", powers, chosen))
            slopes.append(np.einsum("pk,pkf->pf", rising, chosen) / width[:, None])
        first, second, third = self.shape
        planes = (starts[0] * second + starts[1])[:, None] + self.planes
        count = voltages.shape[0]
        block = self.windows[planes, starts[2][:, None]].reshape(count, 64, len(SPLINES))

        # Weigh the block for the value and the three slopes at once
        inner = values[1][:, :, None] * values[2][:, None, :]
        outer = np.stack([values[0], slopes[0], values[0], values[0]], axis=1)
        planes_weights = np.stack([inner, inner, slopes[1][:, :, None] * values[2][:, None, :],
                                   values[1][:, :, None] * slopes[2][:, None, :]], axis=1)
        weights = (outer[:, :, :, None] * planes_weights.reshape(count, 4, 1, 16))
        return np.matmul(weights.reshape(count, 4, 64), block)

    def curve(self, name, voltage):
        """A junction curve and its slope; the caller has marked voltages off its axis."""
        breaks, coefficients = self.pieces_1d[name]
        index = np.clip(np.searchsorted(breaks, voltage, side="right") - 1, 0, breaks.size - 2)
        x = voltage - breaks[index]
        c = coefficients[:, index]
        return ((c[0] * x + c[1]) * x + c[2]) * x + c[3], (3 * c[0] * x + 2 * c[1]) * x + c[2]

    def evaluate(self, voltages):
        """Terminal currents and charges (d, g, s, b) and their slopes against Vgs, Vds, Vbs.

        voltages holds (Vgs, Vds, Vbs) a row. Returns values (points, 8), slopes
        (points, 8, 3) and the mask of points outside the table.
        """
        outside = self.outside(voltages)
        inside = np.where(outside[:, None], self.middle, voltages)
        result = self.splines(inside)
        values = result[:, 0, :8].copy()
        slopes = np.moveaxis(result[:, 1:, :8], 1, 2).copy()

        # Add the junction currents over the junction voltage of each point
        vgs, vds, vbs = inside.T
        for curve_name, terminal, column, chain in (("jd", vbs - vds, 8, (0.0, -1.0, 1.0)),
                                                    ("js", vbs, 9, (0.0, 0.0, 1.0))):
            base, base_slope = self.curve("t" + curve_name, terminal)
            junction = result[:, 0, column] + base
            junction_slopes = result[:, 1:, column] + base_slope[:, None] * np.array(chain)
            axis = self.curves[curve_name].axis
            outside |= (junction < axis[0]) | (junction > axis[-1])
            current, current_slope = self.curve(curve_name, junction)
            own = 0 if curve_name == "jd" else 2
            for quantity, sign in ((own, 1.0), (3, -1.0)):
                values[:, quantity] += sign * current
                slopes[:, quantity] += sign * current_slope[:, None] * junction_slopes
        return values, slopes, outside

    @property
    def middle(self):
        return np.array([0.5 * (axis[0] + axis[-1]) for axis in self.axes])


def prepared(table, name):
    """The grid values of a quantity that its spline holds: currents less their junction parts."""
    values = table.arrays[name]
    if name in ("id", "ib"):
        drain = table.grid_curve("jd", table.grid_junction("d"))
    if name in ("is", "ib"):
        source = table.grid_curve("js", table.grid_junction("s"))
    if name == "id":
        return values - drain
    if name == "is":
        return values - source
    if name == "ib":
        return values + drain + source
    return values


# Circuit

@dataclass
class Group:
    """Instances of one geometry: their model and terminal nodes (instances, 4)."""
    model: DeviceModel
    names: list
    terminals: np.ndarray
    currents: np.ndarray = None
    jacobian: np.ndarray = None


@dataclass
class Circuit:
    """A cell's nodes and devices: unknown nodes first, then supply and input nodes."""
    cell: str
    nodes: list
    unknown: int
    levels: dict
    inputs: list
    outputs: list
    groups: list = field(default_factory=list)

    def index(self, node):
        return self.nodes.index(node)


def device_lines(subckt):
    for line in subckt.lines:
        words = line.split()
        if words and words[0][0].upper() in "XM":
            yield words


def build_circuit(kit, corner, cell, models, inputs, outputs):
    """The nodes and device groups of a cell, each geometry on its own table.

    models maps each geometry name to its DeviceModel.
    """
    subckt = read_subckt(kit.netlist, cell)
    known = {(geometry.model, geometry.params): geometry for geometry in sweep.geometries(kit)}
    levels = {pin: corner.vdd if supply["level"] == "vdd" else 0.0
              for pin, supply in kit.supplies.items() if pin in subckt.ports}
    fixed = list(levels) + list(inputs)
    internal, placed = [], {}
    for words in device_lines(subckt):
        if len(words) < 6:
            raise KitError(f"{kit.netlist}: {cell}: device line {' '.join(words)!r} is too short")
        for node in words[1:5]:
            if node not in fixed and node not in outputs and node not in internal:
                internal.append(node)
        model, params = words[5], " ".join(words[6:])
        geometry = known.get((model, params))
        if geometry is None:
            raise KitError(f"{kit.netlist}: {cell} uses {model} {params}, which no table of "
                           f"{kit.name} holds")
        if geometry.name not in models:
            raise tables.TableError(f"{cell}: no table of {geometry.model} {geometry.params} "
                                    f"({geometry.name}) at {corner.process} "
                                    f"{corner.temperature:g} C was loaded")
        placed.setdefault(geometry.name, []).append((words[0], words[1:5]))
    nodes = list(outputs) + internal + fixed
    circuit = Circuit(cell, nodes, len(outputs) + len(internal), levels, list(inputs),
                      list(outputs))
    for name, instances in placed.items():
        terminals = np.array([[nodes.index(node) for node in four] for _, four in instances])
        circuit.groups.append(stamp_group(Group(models[name], [i for i, _ in instances],
                                                terminals), len(nodes), circuit.unknown))
    return circuit


def stamp_group(group, count, unknown):
    """Matrices that add a group's terminal currents and slopes into the node equations."""
    instances = group.terminals.shape[0]
    currents = np.zeros((instances * 4, count))
    jacobian = np.zeros((instances * 16, unknown * unknown))
    for k in range(instances):
        for t in range(4):
            row = group.terminals[k, t]
            currents[k * 4 + t, row] = 1.0
            if row >= unknown:
                continue
            for u in range(4):
                column = group.terminals[k, u]
                if column < unknown:
                    jacobian[k * 16 + t * 4 + u, row * unknown + column] = 1.0
    group.currents, group.jacobian = currents, jacobian
    return group


def evaluate(circuit, voltages):
    """Node currents and charges, their Jacobians over the unknowns, and runs off the tables.

    voltages holds one row of node voltages a run. Returns currents and charges
    (runs, nodes), both Jacobians (runs, unknown, unknown), and for each run
    off a table the text of its first such device, by run.
    """
    runs, unknown = voltages.shape[0], circuit.unknown
    currents = np.zeros((runs, len(circuit.nodes)))
    charges = np.zeros_like(currents)
    conductance = np.zeros((runs, unknown * unknown))
    capacitance = np.zeros_like(conductance)
    faults = {}
    for group in circuit.groups:
        instances = group.terminals.shape[0]
        terminal = voltages[:, group.terminals]
        drain, gate, source, body = (terminal[:, :, t] for t in range(4))
        bias = np.stack([gate - source, drain - source, body - source], axis=-1)
        values, slopes, outside = group.model.evaluate(bias.reshape(-1, 3))

        # Turn slopes against (Vgs, Vds, Vbs) into slopes against (Vd, Vg, Vs, Vb)
        by_node = np.stack([slopes[:, :, 1], slopes[:, :, 0], -slopes.sum(axis=2),
                            slopes[:, :, 2]], axis=-1).reshape(runs, instances, 8, 4)
        values = values.reshape(runs, instances, 8)
        currents += values[:, :, :4].reshape(runs, -1) @ group.currents
        charges += values[:, :, 4:].reshape(runs, -1) @ group.currents
        conductance += by_node[:, :, :4, :].reshape(runs, -1) @ group.jacobian
        capacitance += by_node[:, :, 4:, :].reshape(runs, -1) @ group.jacobian
        for point in np.flatnonzero(outside):
            run, instance = divmod(int(point), instances)
            faults.setdefault(run, f"{group.names[instance]} "
                                   f"{group.model.describe(bias.reshape(-1, 3)[point])}")
    shape = (runs, unknown, unknown)
    return currents, charges, conductance.reshape(shape), capacitance.reshape(shape), faults


# Runs

@dataclass(frozen=True)
class Run:
    """One run: a straight ramp on one input, levels on the others and output loads.

    A run with a watched output ends once that output is done, otherwise at stop.
    """
    pin: str
    start: float
    duration: float
    low: float
    high: float
    levels: tuple
    loads: tuple
    watch: tuple = None
    stop: float = None


@dataclass
class Result:
    time: np.ndarray = None
    voltages: np.ndarray = None
    charge: np.ndarray = None
    steps: int = 0
    newton: int = 0
    failure: str = None


def fixed_levels(circuit, run):
    """Supply and input node voltages of a run before its ramp, and the ramp's column."""
    values = dict(circuit.levels)
    values.update(dict(run.levels))
    values[run.pin] = run.low
    fixed = circuit.nodes[circuit.unknown:]
    missing = [node for node in fixed if node not in values]
    if missing:
        raise SolverError(f"{circuit.cell}: a run gives no level to {', '.join(missing)}")
    return np.array([values[node] for node in fixed]), fixed.index(run.pin)


class Sources:
    """Supply and input node voltages of every run at its own time."""

    def __init__(self, circuit, runs):
        found = [fixed_levels(circuit, run) for run in runs]
        self.base = np.array([levels for levels, _ in found])
        self.column = np.array([column for _, column in found])
        self.start = np.array([run.start for run in runs])
        self.duration = np.array([run.duration for run in runs])
        self.low = np.array([run.low for run in runs])
        self.high = np.array([run.high for run in runs])

    def at(self, which, time):
        levels = self.base[which].copy()
        fraction = np.clip((time - self.start[which]) / self.duration[which], 0.0, 1.0)
        levels[np.arange(which.size), self.column[which]] = \
            self.low[which] + (self.high[which] - self.low[which]) * fraction
        return levels


def load_capacitance(circuit, run):
    loads = np.zeros(circuit.unknown)
    for pin, value in run.loads:
        loads[circuit.index(pin)] = value
    return loads


def newton(circuit, guess, step, previous, previous_charge, loads, vdd, iterations):
    """Solve one backward-Euler step (or DC where step is None) for each run.

    Returns the voltages, and the currents and charges of the last evaluation
    (which the last update, under the tolerance, moved no further), the
    iterations taken, and for each run its failure text or None.
    """
    runs, unknown = guess.shape[0], circuit.unknown
    voltages = guess.copy()
    done = np.zeros(runs, dtype=bool)
    failed = np.zeros(runs, dtype=bool)
    failure = [None] * runs
    taken = np.zeros(runs, dtype=int)
    currents = np.zeros((runs, len(circuit.nodes)))
    charges = np.zeros_like(currents)
    largest = vdd / NEWTON_MOVES
    for _ in range(iterations):
        working = np.flatnonzero(~done & ~failed)
        if working.size == 0:
            break
        found, charge, conductance, capacitance, faults = evaluate(circuit, voltages[working])
        currents[working], charges[working] = found, charge
        taken[working] += 1
        residual = found[:, :unknown].copy()
        jacobian = conductance
        if step is not None:
            h = step[working][:, None]
            residual += (charge[:, :unknown] - previous_charge[working, :unknown]) / h
            residual += loads[working] * (voltages[working, :unknown]
                                          - previous[working, :unknown]) / h
            jacobian = jacobian + capacitance / h[:, :, None]
            jacobian[:, range(unknown), range(unknown)] += loads[working] / h
        try:
            update = np.linalg.solve(jacobian, -residual[:, :, None])[:, :, 0]
        except np.linalg.LinAlgError:
            update = np.stack([single_solve(j, -r) for j, r in zip(jacobian, residual)])

        # Fail a run off its tables or with a singular Jacobian, never clamp it
        singular = ~np.all(np.isfinite(update), axis=1)
        for position in np.flatnonzero(singular):
            failure[working[position]] = "singular Jacobian"
        for position, text in faults.items():
            failure[working[position]] = text
        failed[working[singular]] = True
        failed[working[list(faults)]] = True
        update[~np.isfinite(update)] = 0.0
        size = np.abs(update).max(axis=1)
        scale = np.minimum(1.0, largest / np.maximum(size, 1e-300))
        voltages[working, :unknown] += update * scale[:, None]
        done[working] = (size <= VOLTAGE_TOLERANCE) & ~failed[working]
    for run in range(runs):
        if failure[run] is None and not done[run]:
            failure[run] = f"Newton did not converge in {iterations} iterations"
    return voltages, currents, charges, taken, failure


def single_solve(matrix, vector):
    try:
        return np.linalg.solve(matrix, vector)
    except np.linalg.LinAlgError:
        return np.full(vector.shape, np.nan)


def operating_point(circuit, runs, vdd, sources=None):
    """DC node voltages of each run with its inputs at their levels before the ramp.

    Backward-Euler steps from mid-supply, each PSEUDO_GROWTH times longer than the
    last, carry every node close to its DC level before Newton solves DC itself.
    A node held only by leakage and gmin makes plain Newton cycle between two
    levels, and the steps' capacitance keeps it from doing so.
    """
    sources = sources or Sources(circuit, runs)
    count = len(runs)
    which = np.arange(count)
    voltages = np.zeros((count, len(circuit.nodes)))
    voltages[:, circuit.unknown:] = sources.at(which, np.full(count, -np.inf))
    voltages[:, :circuit.unknown] = 0.5 * vdd
    charges = evaluate(circuit, voltages)[1]
    loads = np.zeros((count, circuit.unknown))
    step = np.full(count, PSEUDO_START)
    taken = np.zeros(count, dtype=int)
    for _ in range(PSEUDO_STEPS):
        solved, _, charge, iterations, failure = newton(
            circuit, voltages, step, voltages, charges, loads, vdd, NEWTON_ITERATIONS)
        taken += iterations
        good = np.array([text is None for text in failure])
        voltages[good], charges[good] = solved[good], charge[good]
        step = np.where(good, step * PSEUDO_GROWTH, step / PSEUDO_GROWTH)
    voltages, currents, charges, iterations, failure = newton(
        circuit, voltages, None, None, None, None, vdd, DC_ITERATIONS)
    return voltages, currents, charges, taken + iterations, failure


def output_share(voltage, vdd, edge):
    return voltage / vdd if edge == "rise" else 1.0 - voltage / vdd


def transient(circuit, runs, vdd):
    """Advance every run together, one step index for all, each on its own time axis.

    Each run's step is the last one grown by up to STEP_GROWTH, held to the
    largest node move of SWING_STEPS, and no longer than a RAMP_STEPS-th of its
    ramp while the ramp lasts. A step that fails Newton or moves a node too far
    is cut and tried again, at most STEP_CUTS times in a row.
    """
    count, unknown = len(runs), circuit.unknown
    results = [Result() for _ in runs]
    sources = Sources(circuit, runs)
    voltages, currents, charges, taken, failure = operating_point(circuit, runs, vdd, sources)
    for number, text in enumerate(failure):
        if text is not None:
            results[number].failure = f"operating point: {text}"
    loads = np.array([load_capacitance(circuit, run) for run in runs])
    swing = vdd / SWING_STEPS
    watch_node = np.array([-1 if run.watch is None else circuit.index(run.watch[0])
                           for run in runs])
    rising = np.array([run.watch is not None and run.watch[1] == "rise" for run in runs])
    stop = np.array([np.inf if run.stop is None else run.stop for run in runs])
    ramp_end = sources.start + sources.duration

    # Record the operating point at 0 and at the ramp start
    time = sources.start.copy()
    step = sources.duration / RAMP_STEPS
    delivered = np.zeros((count, len(circuit.nodes)))
    everyone = np.arange(count)
    history = [(everyone, np.zeros(count), voltages.copy()),
               (everyone, time.copy(), voltages.copy())]
    step_count = np.zeros(count, dtype=int)
    newton_count = np.array(taken, dtype=int)
    finish = np.full(count, np.nan)
    active = np.array([result.failure is None for result in results])
    cuts = np.zeros(count, dtype=int)
    last_move = np.zeros((count, unknown))
    last_step = np.ones(count)
    for _ in range(RUN_STEPS):
        working = np.flatnonzero(active)
        if working.size == 0:
            break

        # Land on the ramp's end and on the stop time
        now = time[working]
        h = step[working].copy()
        ramping = now < ramp_end[working] * (1 - 1e-12)
        h = np.where(ramping, np.minimum(h, np.minimum(sources.duration[working] / RAMP_STEPS,
                                                       ramp_end[working] - now)), h)
        h = np.minimum(h, stop[working] - now)
        target = now + h

        # Predict each unknown along its last slope
        guess = voltages[working].copy()
        ratio = (h / np.maximum(last_step[working], 1e-30))[:, None]
        guess[:, :unknown] += np.clip(ratio, 0.0, STEP_GROWTH) * last_move[working]
        guess[:, unknown:] = sources.at(working, target)
        solved, found, charge, iterations, trouble = newton(
            circuit, guess, h, voltages[working], charges[working], loads[working], vdd,
            NEWTON_ITERATIONS)
        move = np.abs(solved[:, :unknown] - voltages[working, :unknown]).max(axis=1)
        newton_count[working] += iterations

        # Cut a step that fails Newton or moves a node too far
        stuck = np.array([text is not None for text in trouble], dtype=bool)
        far = ~stuck & (move > swing * 1.0001)
        cut = stuck | far
        cuts[working[cut]] += 1
        for position in np.flatnonzero(cut & (cuts[working] > STEP_CUTS)):
            run = working[position]
            reason = trouble[position] or f"a step moves a node by {move[position]:.3g} V"
            results[run].failure = (f"at {time[run] * 1e12:.3f} ps the step was cut "
                                    f"{STEP_CUTS} times and still fails ({reason})")
            active[run] = False
        retry = cut & (cuts[working] <= STEP_CUTS)
        factor = np.where(stuck, 0.25, np.maximum(0.1, 0.9 * swing / np.maximum(move, 1e-300)))
        step[working[retry]] = h[retry] * factor[retry]

        # Accept the others
        accepted = ~cut
        moved = working[accepted]
        cuts[moved] = 0
        delivered[moved] += h[accepted, None] * found[accepted] + charge[accepted] - charges[moved]
        last_move[moved] = solved[accepted, :unknown] - voltages[moved, :unknown]
        last_step[moved] = h[accepted]
        voltages[moved], charges[moved] = solved[accepted], charge[accepted]
        time[moved] = target[accepted]
        history.append((moved, time[moved], solved[accepted]))
        step_count[moved] += 1
        growth = np.minimum(STEP_GROWTH, 0.9 * swing / np.maximum(move[accepted], 1e-300))
        step[moved] = h[accepted] * np.maximum(growth, 0.5)

        # End each run at its stop, or once its output is done
        watched = watch_node[moved] >= 0
        level = solved[accepted, np.maximum(watch_node[moved], 0)] / vdd
        share = np.where(rising[moved], level, 1.0 - level)
        reached = watched & np.isnan(finish[moved]) & (time[moved] >= ramp_end[moved]) \
            & (share >= FINISH_SHARE)
        finish[moved[reached]] = time[moved[reached]]
        settled = watched & (time[moved] >= finish[moved] + 0.5 * (finish[moved]
                                                                  - sources.start[moved]))
        active[moved[settled | (time[moved] >= stop[moved] * (1 - 1e-12))]] = False
    for run in np.flatnonzero(active):
        results[run].failure = (f"the run did not finish in {RUN_STEPS} step attempts "
                                f"(at {time[run] * 1e12:.3f} ps)")
    # Gather each run's waveform from the steps
    which = np.concatenate([moved for moved, _, _ in history])
    times = np.concatenate([t for _, t, _ in history])
    states = np.concatenate([v for _, _, v in history])
    order = np.argsort(which, kind="stable")
    bounds = np.searchsorted(which[order], np.arange(count + 1))
    for number, result in enumerate(results):
        chosen = order[bounds[number]:bounds[number + 1]]
        result.time, result.voltages = times[chosen], states[chosen]
        result.charge = delivered[number]
        result.steps, result.newton = int(step_count[number]), int(newton_count[number])
    return results


# Tables of a corner

def corner_models(kit, corner, build, cells, log=print):
    """Device models of every geometry the cells use, from the corner's checked set.

    The set must be whole, and its table check and charge check must have passed
    on these very tables.
    """
    sweep_set = sweep.find_set(kit, corner.process, corner.temperature)
    wanted = set()
    known = sweep.geometries(kit)
    for cell in cells:
        subckt = read_subckt(kit.netlist, cell)
        for words in device_lines(subckt):
            params = " ".join(words[6:])
            wanted.update(g.name for g in known if g.model == words[5] and g.params == params)
    table_set = sweep.load_set(kit, sweep_set, build, checked=True, keep=wanted)
    tablecheck.accept_check(kit, table_set)
    if not table_set.check.get("pass"):
        raise tables.TableError(f"{table_set.folder / 'check.json'}: the table check of "
                                f"{kit.name} {sweep_set.name} failed")
    charge = chargecheck.read_report(table_set.folder / "charge.json", kit, sweep_set,
                                     chargecheck.set_checksums(table_set))
    if not charge["pass"]:
        raise tables.TableError(f"{table_set.folder / 'charge.json'}: the charge check of "
                                f"{kit.name} {sweep_set.name} failed")
    log(f"{kit.name} {corner.name}: {len(wanted)} tables of {sweep_set.name}, checked")
    models = {name: DeviceModel(table) for name, table in table_set.tables.items()}
    return models, table_set


# Cell runs

def point_run(kit, corner, setup, point):
    """The run of one stored point: the same ramp, side levels and loads as its ngspice deck."""
    arc = point.arc
    duration = ch.ramp_duration(point.slew, kit.thresholds, arc.in_edge)
    low, high = (0.0, corner.vdd) if arc.in_edge == "rise" else (corner.vdd, 0.0)
    levels = tuple((pin, level * corner.vdd) for pin, level in arc.side)
    loads = tuple((pin, point.load if pin == arc.pin else ch.IDLE_LOAD) for pin in setup.outputs)
    return Run(arc.related_pin, ch.RAMP_START, duration, low, high, levels, loads,
               watch=(arc.pin, arc.out_edge))


def simulate_points(kit, corner, circuit, setup, points):
    """store.Edge of every point (or the reason it failed), ramp durations and run counts."""
    runs = [point_run(kit, corner, setup, point) for point in points]
    results = transient(circuit, runs, corner.vdd)
    found = []
    for point, run, result in zip(points, runs, results):
        if result.failure is not None:
            found.append(f"solver: {result.failure}")
            continue
        node = circuit.index(point.arc.pin)
        try:
            found.append(store.edge(result.time, result.voltages[:, node], corner.vdd,
                                    point.arc.out_edge, run.start))
        except store.CrossingError as error:
            found.append(str(error))
    durations = [run.duration for run in runs]
    counts = {"steps": sum(r.steps for r in results), "newton": sum(r.newton for r in results)}
    return found, durations, counts


def truth_tables(kit, corner, circuit, setup):
    """Functions and arcs of a cell from the solver's own operating point at every vector."""
    vectors = list(logic.vectors(setup.inputs))
    runs = []
    for vector in vectors:
        levels = tuple((pin, bit * corner.vdd) for pin, bit in zip(setup.inputs, vector))
        first = levels[0]
        runs.append(Run(first[0], 0.0, 1.0, first[1], first[1], levels[1:], ()))
    voltages, _, _, _, failure = operating_point(circuit, runs, corner.vdd)
    for vector, text in zip(vectors, failure):
        if text is not None:
            raise SolverError(f"{setup.name} at {vector}: operating point: {text}")
    rows = dict(zip(vectors, voltages))
    ch.fill_truth(setup, lambda vector, pin: rows[vector][circuit.index(pin)], corner.vdd)


def input_capacitance(kit, corner, circuit, setup):
    """Charge over swing of every input and edge, on the same ramps as the ngspice runs."""
    runs, jobs = [], []
    for pin in setup.inputs:
        arcs = [arc for arc in setup.arcs if arc.related_pin == pin]
        if not arcs:
            raise logic.LogicError(f"{setup.name}: input {pin} has no arc")
        for edge in ("rise", "fall"):
            arc = next(a for a in arcs if a.in_edge == edge)
            point = ch.Point(0, arc, ch.CAPACITANCE_SLEW, ch.IDLE_LOAD)
            run = point_run(kit, corner, setup, point)
            runs.append(Run(run.pin, run.start, run.duration, run.low, run.high, run.levels,
                            run.loads, stop=run.start + run.duration + 2e-9))
            jobs.append((pin, edge))
    results = transient(circuit, runs, corner.vdd)
    found = {}
    for (pin, edge), result in zip(jobs, results):
        if result.failure is not None:
            raise SolverError(f"{setup.name} {pin} {edge} capacitance run: {result.failure}")
        found[(pin, edge)] = abs(result.charge[circuit.index(pin)]) / corner.vdd
    return found


def settings():
    """Limits of the solver, as text for the hashes of its stores."""
    return json.dumps([RAMP_STEPS, SWING_STEPS, NEWTON_ITERATIONS, STEP_CUTS, RUN_STEPS,
                       DC_ITERATIONS, NEWTON_MOVES, VOLTAGE_TOLERANCE, STEP_GROWTH,
                       FINISH_SHARE])


def solver_hash(folder, names):
    """Hash of the solver module, its limits and the checksums of a set's tables.

    The checksums are read from the table files, which every load checks
    against their arrays, so that a store or check record of other tables is
    found without loading them.
    """
    checksums = {}
    for name in names:
        path = Path(folder) / f"{name}.npz"
        try:
            with np.load(path, allow_pickle=False) as handle:
                checksums[name] = str(handle["meta_checksum"])
        except (OSError, ValueError, KeyError) as error:
            raise tables.TableError(f"{path}: can't read the table's checksum "
                                    f"({type(error).__name__}: {error})") from None
    parts = [json.dumps(provenance.module_hashes(("solver",)), sort_keys=True), settings(),
             json.dumps(checksums, sort_keys=True)]
    return provenance.digest("\n".join(parts))


def set_hash(kit, corner, build):
    """The solver hash of the corner's table set as it stands in the build folder."""
    sweep_set = sweep.find_set(kit, corner.process, corner.temperature)
    folder = tables.table_folder(build, kit.name, sweep_set.name)
    return solver_hash(folder, [geometry.name for geometry in sweep.geometries(kit)])


def check_store(kit, record, path, build):
    """Fail unless a solver store was made by this solver from the tables in build."""
    corner = kit.corner(record["meta"]["corner"])
    recorded = record["meta"].get("hashes", {}).get("solver")
    current = set_hash(kit, corner, build)
    if recorded != current:
        raise store.StoreError(f"{path}: the solver store was made by other solver code, "
                               f"limits or tables (solver hash {recorded}, now {current}); "
                               f"characterise it again with --engine solver")


def build_folder(build):
    """The solver's own build folder, where its stores, groups and libraries go."""
    return Path(build) / FOLDER


def is_own_folder(build):
    """Whether a build folder is the solver's, whose tables sit in the folder above."""
    return Path(build).name == FOLDER


def characterise_cell(kit, corner, cell, grid, build, models, table_set, log=print):
    """Simulate every grid point of a cell with the solver into a store of the ngspice layout."""
    started = time.time()
    slews, loads = grid
    setups = ch.setup_cells(kit, [cell])
    setup = setups[0]
    circuit = build_circuit(kit, corner, cell, models, setup.inputs, setup.outputs)
    truth_tables(kit, corner, circuit, setup)
    capacitance = input_capacitance(kit, corner, circuit, setup)
    points = [ch.Point(0, arc, s, c) for arc in setup.arcs for s in slews for c in loads]
    log(f"{kit.name} {corner.name} {cell}: {len(setup.arcs)} arcs and {len(points)} solver "
        f"runs")
    transient_start = time.time()
    results, durations, counts = simulate_points(kit, corner, circuit, setup, points)
    per_point = (time.time() - transient_start) / len(points)

    made_from = provenance.hashes(kit, corner, slews, loads, ch.settings())
    made_from["solver"] = set_hash(kit, corner, build)
    record = ch.store_record(kit, corner, setup, grid, points, results, durations, capacitance,
                             {"engine": "solver", "ngspice": table_set.summary.get("ngspice"),
                              "deck_hashes": [], "wall_seconds_per_point": per_point,
                              "steps": counts["steps"], "newton_iterations": counts["newton"],
                              "hashes": made_from})
    failures = record["meta"]["failures"]
    path = store.store_path(build_folder(build), kit.name, corner.name, cell)
    store.save(path, record)
    state = f"{len(failures)} failed points" if failures else "all points stored"
    log(f"{kit.name} {corner.name} {cell}: {len(points)} points in {time.time() - started:.0f} s, "
        f"{per_point * 1e3:.0f} ms a point of wall time -> {path} ({state})")
    return path, record
