# Cell characterisation in ngspice

import json
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import logic, ngspice, provenance, store
from .kit import KitError, supply_pins
from .netlist import classify_ports, find_outputs, read_subckt, write_subckt
from .ngspice import NgspiceError, number

# Simulator options of every cell deck
OPTIONS = "method=gear reltol=1e-4 abstol=1e-13 vntol=1e-7 chgtol=1e-17"

# Input ramp start, and the window a survey allows the output to settle in
RAMP_START = 20e-12
SURVEY_SETTLE = 20e-9
SURVEY_STEPS = 400

# Steps per output 10%-90% time, and segments of the input ramp, in the stored runs
STEPS_PER_EDGE = 40

# Largest move of a crossing when the stored step is halved: 0.1 ps or 0.1%
STEP_CHECK_PICOSECONDS = 0.1
STEP_CHECK_SHARE = 1e-3

# Load of an output while another pin is measured
IDLE_LOAD = 1e-15

# Table slew of the input-capacitance runs
CAPACITANCE_SLEW = 50e-12


@dataclass
class CellSetup:
    index: int
    name: str
    subckt: object
    inputs: list
    outputs: list
    functions: dict = field(default_factory=dict)
    tables: dict = field(default_factory=dict)
    arcs: list = field(default_factory=list)

    def node(self, port):
        return f"c{self.index}_{port.lower()}"

    def source(self, port):
        return f"vc{self.index}_{port.lower()}"

    def load(self, port):
        return f"cc{self.index}_{port.lower()}"


@dataclass(frozen=True)
class Point:
    cell: int
    arc: object
    slew: float
    load: float


def setup_cells(kit, names):
    setups = []
    for index, name in enumerate(names):
        subckt = read_subckt(kit.netlist, name)
        missing = [pin for pin in kit.supplies if pin not in subckt.ports]
        if missing:
            raise KitError(f"{kit.netlist}: subckt {name} lacks supply pins {missing}")
        unnamed = [pin for pin in supply_pins(kit.lef, name)
                   if pin in subckt.ports and pin not in kit.supplies]
        if unnamed:
            raise KitError(f"{kit.path}: [supplies] lacks {', '.join(unnamed)}, which "
                           f"{kit.lef.name} gives {name} as a supply or well pin")
        outputs = find_outputs(subckt, kit.supplies)
        inputs, outputs = classify_ports(subckt, kit.supplies, outputs)
        setups.append(CellSetup(index, name, subckt, inputs, outputs))
    return setups


def deck_values(kit, corner, setups):
    """Model line, conditions and instances shared by every deck of a kit and corner."""
    lines = []
    for setup in setups:
        nets = []
        for port in setup.subckt.ports:
            if port in kit.supplies:
                nets.append("nvdd" if kit.supplies[port]["level"] == "vdd" else "0")
            else:
                nets.append(setup.node(port))
        lines.append(f"x{setup.index} {' '.join(nets)} {setup.name}")
        for pin in setup.inputs:
            lines.append(f"{setup.source(pin)} {setup.node(pin)} 0 pwl(0 0 1m 0 2m 0 1 0)")
        for pin in setup.outputs:
            lines.append(f"{setup.load(pin)} {setup.node(pin)} 0 {number(IDLE_LOAD)}")
    return {"kit": kit.name, "corner": corner.name, "models": kit.model_line(corner),
            "temperature": f"{corner.temperature:g}", "vdd": f"{corner.vdd:g}",
            "options": OPTIONS, "instances": "\n".join(lines)}


def write_cells(kit, setups, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    text = []
    for setup in setups:
        path = folder / f"{setup.name}.sub"
        write_subckt(setup.subckt, path)
        text.append(path.read_text())
    (folder / "cells.sp").write_text("\n".join(text))


def hold(setup, pin, level):
    return f"alter @{setup.source(pin)}[pwl] = [ 0 {level:g} 1m {level:g} 2m {level:g} 1 {level:g} ]"


def ramp(setup, pin, start, duration, low, high, segments=1):
    """A straight ramp, written as equal segments whose corners ngspice never steps over."""
    corners = [f"{number(start + k * duration / segments)} "
               f"{low + (high - low) * k / segments:.9g}" for k in range(segments + 1)]
    return (f"alter @{setup.source(pin)}[pwl] = [ 0 {low:g} {' '.join(corners)} "
            f"1 {high:g} ]")


# Truth tables

def truth_runs(corner, setups):
    """Operating points of every input vector of every cell, each output echoed as truth."""
    runs = []
    for setup in setups:
        for vector in logic.vectors(setup.inputs):
            for pin, bit in zip(setup.inputs, vector):
                runs.append(hold(setup, pin, bit * corner.vdd))
            runs.append("op")
            key = "".join(map(str, vector))
            for pin in setup.outputs:
                runs.append(f'echo "truth {setup.index}:{key}:{pin} $&v({setup.node(pin)})"')
            runs.append("destroy all")
        for pin in setup.inputs:
            runs.append(hold(setup, pin, 0))
    return runs


def fill_truth(setup, voltage_of, vdd):
    """Functions and arcs of a cell from each output's DC voltage at every input vector.

    voltage_of(vector, pin) gives the voltage.
    """
    for pin in setup.outputs:
        table = {}
        for vector in logic.vectors(setup.inputs):
            try:
                table[vector] = logic.logic_level(voltage_of(vector, pin), vdd)
            except logic.LogicError as error:
                raise logic.LogicError(f"{setup.name} {pin} at {vector}: {error}") from None
        setup.tables[pin] = table
        setup.functions[pin] = logic.function_string(setup.inputs, table)
        setup.arcs.extend(logic.arcs_of(setup.inputs, pin, table))


def echoed_truth(setup, text, where):
    """voltage_of for fill_truth from the truth lines of an ngspice log."""
    values = ngspice.echoed(text, "truth")

    def voltage_of(vector, pin):
        key = f"{setup.index}:{''.join(map(str, vector))}:{pin}"
        if key not in values:
            raise NgspiceError(f"{where}: no DC value for {setup.name} {key}")
        return values[key]
    return voltage_of


def truth_tables(kit, corner, setups, folder):
    """Run every input vector of every cell in DC and derive functions and arcs."""
    text = ngspice.render("truth_table.sp", runs="\n".join(truth_runs(corner, setups)),
                          **deck_values(kit, corner, setups))
    write_cells(kit, setups, folder)
    log = ngspice.run_deck(kit, folder, "truth", text)
    for setup in setups:
        fill_truth(setup, echoed_truth(setup, log, folder), corner.vdd)


# Transients

def ramp_duration(slew, header, edge):
    """Rail-to-rail time of a straight input ramp whose table slew is slew.

    header holds the kit's slew thresholds and derating. The simulation reads them
    here, apart from the measurement code, so that every input ramp is covered by
    the hashes that a store records.
    """
    lower = header[f"slew_lower_threshold_pct_{edge}"]
    upper = header[f"slew_upper_threshold_pct_{edge}"]
    if not 0 < lower < upper < 100:
        raise KitError(f"slew thresholds {lower}% and {upper}% of a {edge} edge do not "
                       f"rise inside (0, 100)")
    return slew * header["slew_derate_from_library"] * 100.0 / (upper - lower)


def point_runs(setup, point, index, corner, header, start, step, stop, segments=1):
    arc = point.arc
    duration = ramp_duration(point.slew, header, arc.in_edge)
    low, high = (0.0, corner.vdd) if arc.in_edge == "rise" else (corner.vdd, 0.0)
    lines = [ramp(setup, arc.related_pin, start, duration, low, high, segments)]
    for pin, level in arc.side:
        lines.append(hold(setup, pin, level * corner.vdd))
    for pin in setup.outputs:
        value = point.load if pin == arc.pin else IDLE_LOAD
        lines.append(f"alter {setup.load(pin)} capacitance={number(value)}")
    lines.append(f"tran {number(step)} {number(stop)} 0 {number(step)}")
    lines.append(f"write r{index:05d}.raw v({setup.node(arc.related_pin)}) "
                 f"v({setup.node(arc.pin)})")
    lines.append("destroy all")
    return lines


def run_points(kit, corner, setups, points, plans, folder, name, first_runs=()):
    """Run one session of transients after first_runs; plans gives (step, stop, segments)."""
    runs = list(first_runs)
    for index, (point, plan) in enumerate(zip(points, plans)):
        if plan is None:
            continue
        setup = setups[point.cell]
        runs += point_runs(setup, point, index, corner, kit.thresholds, RAMP_START, *plan)
    for setup in setups:
        for pin in setup.inputs:
            runs.append(hold(setup, pin, 0))
    values = deck_values(kit, corner, setups)
    text = ngspice.render("cell_transient.sp", runs="\n".join(runs), **values)
    write_cells(kit, setups, folder)
    ngspice.run_deck(kit, folder, name, text)
    return ngspice.deck_hash(text)


def extract(setups, points, plans, folder, vdd):
    """Crossings and dip band (store.Edge) of every planned point, or the reason it failed."""
    results = []
    for index, (point, plan) in enumerate(zip(points, plans)):
        if plan is None:
            results.append(None)
            continue
        setup = setups[point.cell]
        arc = point.arc
        try:
            traces = ngspice.read_raw(Path(folder) / f"r{index:05d}.raw",
                                      [f"v({setup.node(arc.pin)})"])
            results.append(store.edge(traces["time"], traces[f"v({setup.node(arc.pin)})"], vdd,
                                      arc.out_edge, RAMP_START))
        except (store.CrossingError, NgspiceError) as error:
            results.append(str(error))
    return results


def finished(future):
    """Result of a session's future, waking twice a second.

    A signal can be taken by a worker thread, and that does not wake the main
    thread from a plain wait. The short waits let the main thread run the signal
    handler, which ends the ngspice processes. They put no limit on the session.
    """
    while True:
        try:
            return future.result(timeout=0.5)
        except TimeoutError:
            continue


def chunks(items, count):
    count = max(1, min(count, len(items)))
    return [list(range(k, len(items), count)) for k in range(count)]


def neighbours(points, keys=None):
    """For each point, the surveyed points whose output edges give its plan.

    Where the points of an arc (and key) fill a grid of at least 3 by 3, every other
    slew and load (and the last of each axis) is surveyed, and every other point
    takes its plan from the surveyed corners of the grid cell around it. Any other
    point is surveyed itself.
    """
    keys = keys or [None] * len(points)
    groups = {}
    for index, point in enumerate(points):
        groups.setdefault((point.cell, point.arc, keys[index]), []).append(index)
    found = {}
    for indices in groups.values():
        slews = sorted({points[i].slew for i in indices})
        loads = sorted({points[i].load for i in indices})
        at = {(points[i].slew, points[i].load): i for i in indices}
        if len(slews) < 3 or len(loads) < 3 or len(at) != len(slews) * len(loads) \
                or len(at) != len(indices):
            found.update({i: [i] for i in indices})
            continue

        def around(axis, k):
            if k % 2 == 0 or k == len(axis) - 1:
                return [k]
            return [k - 1, min(k + 1, len(axis) - 1)]

        for i in indices:
            a, b = slews.index(points[i].slew), loads.index(points[i].load)
            found[i] = [at[(slews[x], loads[y])] for x in around(slews, a)
                        for y in around(loads, b)]
    return found


def survey_plan(duration):
    return SURVEY_SETTLE / SURVEY_STEPS, RAMP_START + duration + SURVEY_SETTLE, 1


def plan_from(duration, surveyed, steps_per_edge):
    """Step limit, stop time and ramp segments of a stored run from surveyed crossings.

    The step limit follows the fastest output edge among them. The input ramp is
    cut into as many segments as there are steps an edge, so the step is no longer
    than its share of the ramp while the ramp lasts, and no shorter than needed after.
    """
    edges = [np.interp(0.9, store.SHARES, f.times) - np.interp(0.1, store.SHARES, f.times)
             for f in surveyed]
    finish = max([RAMP_START + duration] + [f.times[-1] for f in surveyed])
    return min(edges) / steps_per_edge, finish + 0.5 * (finish - RAMP_START), steps_per_edge


def simulate(kit, corner, setups, points, folder, workers=1, steps_per_edge=STEPS_PER_EDGE,
             log=None, blocks=None, first_runs=()):
    """Survey then store every point; return store.Edge (or failure text) and ramps.

    steps_per_edge is one count for every point or a list with one count a point.
    blocks, one label a point, keeps apart the grids that plan from neighbours.
    first_runs go ahead of the first survey session's points, in its folder.
    """
    folder = Path(folder)
    if np.ndim(steps_per_edge) == 0:
        steps_per_edge = [steps_per_edge] * len(points)

    def session(label, wanted, plans, first=()):
        groups = chunks(wanted, workers)

        def work(worker):
            indices = [wanted[k] for k in groups[worker]]
            sub_points = [points[i] for i in indices]
            sub_plans = [plans[i] for i in indices]
            sub_folder = folder / f"{label}{worker}"
            digest = run_points(kit, corner, setups, sub_points, sub_plans, sub_folder, label,
                                first if worker == 0 else ())
            return indices, extract(setups, sub_points, sub_plans, sub_folder, corner.vdd), \
                digest

        results, digests = {}, []
        if not wanted:
            return results, digests
        with ThreadPoolExecutor(max_workers=len(groups)) as pool:
            for future in [pool.submit(work, worker) for worker in range(len(groups))]:
                indices, found, digest = finished(future)
                digests.append(digest)
                results.update(zip(indices, found))
        return results, digests

    # Survey the points that plan their own runs and those of their neighbours
    durations = [ramp_duration(p.slew, kit.thresholds, p.arc.in_edge) for p in points]
    blocks = blocks or [None] * len(points)
    around = neighbours(points, list(zip(steps_per_edge, blocks)))
    surveyed = sorted({i for group in around.values() for i in group})
    survey_plans = {i: survey_plan(durations[i]) for i in surveyed}
    survey, _ = session("survey", surveyed, survey_plans, first_runs)

    # Store each point with the step of the fastest edge around it
    plans, reasons = {}, {}
    for i in range(len(points)):
        failed = [survey[k] for k in around[i] if isinstance(survey[k], str)]
        if failed:
            reasons[i] = f"survey: {failed[0]}"
            continue
        plans[i] = plan_from(durations[i], [survey[k] for k in around[i]], steps_per_edge[i])
    stored, digests = session("store", sorted(plans), plans)

    # Survey and store again, on its own, a point that its neighbours could not plan
    retry = [i for i in range(len(points)) if around[i] != [i]
             and (i in reasons or isinstance(stored[i], str))]
    if retry:
        if log:
            log(f"  {len(retry)} points planned from neighbours run again with their own survey")
        again, _ = session("resurvey", retry, {i: survey_plan(durations[i]) for i in retry})
        for i in retry:
            if isinstance(again[i], str):
                reasons[i] = f"survey: {again[i]}"
                stored.pop(i, None)
            else:
                plans[i] = plan_from(durations[i], [again[i]], steps_per_edge[i])
        rerun = [i for i in retry if not isinstance(again[i], str)]
        restored, more = session("restore", rerun, plans)
        stored.update(restored)
        digests += more

    results = []
    for i in range(len(points)):
        results.append(stored[i] if i in stored else reasons[i])
    return results, durations, digests


# Input capacitance

def capacitance_runs(corner, setups, header):
    """Runs that ramp every input rising and falling, and the (setup, pin, edge) of each."""
    runs, jobs = [], []
    for setup in setups:
        for pin in setup.inputs:
            arcs = [arc for arc in setup.arcs if arc.related_pin == pin]
            if not arcs:
                raise logic.LogicError(f"{setup.name}: input {pin} has no arc")
            for edge in ("rise", "fall"):
                arc = next(a for a in arcs if a.in_edge == edge)
                point = Point(setup.index, arc, CAPACITANCE_SLEW, IDLE_LOAD)
                duration = ramp_duration(CAPACITANCE_SLEW, header, edge)
                index = len(jobs)
                lines = point_runs(setup, point, index, corner, header, RAMP_START,
                                   duration / 100, RAMP_START + duration + 2e-9)
                lines[-2] = (f"write c{index:03d}.raw v({setup.node(pin)}) "
                             f"i({setup.source(pin)})")
                runs += lines
                jobs.append((setup, pin, edge))
        for pin in setup.inputs:
            runs.append(hold(setup, pin, 0))
    return runs, jobs


def read_capacitance(folder, jobs, vdd):
    """Charge over swing of each capacitance run."""
    result = {}
    for index, (setup, pin, edge) in enumerate(jobs):
        traces = ngspice.read_raw(Path(folder) / f"c{index:03d}.raw", [f"i({setup.source(pin)})"])
        charge = np.trapezoid(traces[f"i({setup.source(pin)})"], traces["time"])
        result[(setup.name, pin, edge)] = abs(charge) / vdd
    return result


def input_capacitance(kit, corner, setups, folder):
    """Charge over swing of every input, in a session of its own."""
    runs, jobs = capacitance_runs(corner, setups, kit.thresholds)
    text = ngspice.render("cell_transient.sp", runs="\n".join(runs),
                          **deck_values(kit, corner, setups))
    write_cells(kit, setups, folder)
    ngspice.run_deck(kit, folder, "capacitance", text)
    return read_capacitance(folder, jobs, corner.vdd)


# Whole corner

def arcs_record(setup):
    keys = [arc.key for arc in setup.arcs]
    return {"arc_keys": np.array(keys), "arc_related": np.array([a.related_pin for a in setup.arcs]),
            "arc_pin": np.array([a.pin for a in setup.arcs]),
            "arc_in_edge": np.array([a.in_edge for a in setup.arcs]),
            "arc_out_edge": np.array([a.out_edge for a in setup.arcs])}


def settings():
    """Simulator settings and version that shape every stored waveform, as text."""
    return json.dumps([OPTIONS, RAMP_START, SURVEY_SETTLE, SURVEY_STEPS, STEPS_PER_EDGE,
                       IDLE_LOAD, CAPACITANCE_SLEW, store.SHARES.tolist(), ngspice.version()])


def store_record(kit, corner, setup, grid, points, results, durations, capacitance, meta):
    """A cell's store from the crossings (or failure texts) of its grid points.

    points run arc by arc, slew by slew and load by load. capacitance maps
    (pin, edge) to farads, and meta adds the engine's own entries.
    """
    slews, loads = grid
    shape = (len(setup.arcs), len(slews), len(loads))
    crossing = np.full(shape + (len(store.SHARES),), np.nan)
    band = np.full(shape, np.nan)
    ramps = np.empty(shape)
    failures = []
    for cursor, (point, found, duration) in enumerate(zip(points, results, durations)):
        a, i, j = np.unravel_index(cursor, shape)
        ramps[a, i, j] = duration
        if isinstance(found, str):
            failures.append(f"{point.arc.key} slew {point.slew * 1e12:.1f} ps load "
                            f"{point.load * 1e15:.2f} fF: {found}")
        else:
            crossing[a, i, j], band[a, i, j] = found
    return {"slews": np.array(slews), "loads": np.array(loads), "shares": store.SHARES,
            "crossings": crossing, "dip_band": band, "ramp_start": np.full(shape, RAMP_START),
            "ramp_duration": ramps, "cap_pins": np.array(setup.inputs),
            "cap_rise": np.array([capacitance[(p, "rise")] for p in setup.inputs]),
            "cap_fall": np.array([capacitance[(p, "fall")] for p in setup.inputs]),
            **arcs_record(setup),
            "meta": {"kit": kit.name, "corner": corner.name, "cell": setup.name,
                     "vdd": corner.vdd, "temperature": corner.temperature,
                     "process": corner.process, "extrapolated": corner.extrapolated,
                     "functions": setup.functions, "inputs": setup.inputs,
                     "outputs": setup.outputs, "failures": failures,
                     "thresholds": kit.thresholds, **meta}}


def characterise_cell(kit, corner, cell, grid, build, workers=1, log=print):
    """Simulate every grid point of every arc of one cell, in sessions of that cell alone."""
    folder = Path(build) / "runs" / kit.name / corner.name / cell
    setups = setup_cells(kit, [cell])
    setup = setups[0]
    started = time.time()
    slews, loads = grid
    made_from = provenance.hashes(kit, corner, slews, loads, settings())

    log(f"{kit.name} {corner.name} {cell}: truth table")
    truth_tables(kit, corner, setups, folder / "truth")
    capacitance_lines, capacitance_jobs = capacitance_runs(corner, setups, kit.thresholds)

    points = [Point(0, arc, s, c) for arc in setup.arcs for s in slews for c in loads]
    log(f"{kit.name} {corner.name} {cell}: input capacitance, {len(setup.arcs)} arcs and "
        f"{len(points)} transients in {workers} session(s)")
    transient_start = time.time()
    results, durations, digests = simulate(kit, corner, setups, points, folder, workers,
                                           log=log, first_runs=capacitance_lines)
    per_point = (time.time() - transient_start) / len(points)
    capacitance = read_capacitance(folder / "survey0", capacitance_jobs, corner.vdd)

    record = store_record(kit, corner, setup, grid, points, results, durations,
                          {(p, edge): capacitance[(cell, p, edge)] for p in setup.inputs
                           for edge in ("rise", "fall")},
                          {"engine": "ngspice", "ngspice": ngspice.version(),
                           "deck_hashes": digests, "wall_seconds_per_point": per_point,
                           "hashes": made_from})
    failures = record["meta"]["failures"]
    path = store.store_path(build, kit.name, corner.name, cell)
    store.save(path, record)
    state = f"{len(failures)} failed points" if failures else "all points stored"
    log(f"{kit.name} {corner.name} {cell}: {len(points)} points in {time.time() - started:.0f} s, "
        f"{per_point * 1e3:.0f} ms a point of wall time -> {path} ({state})")
    return path, record


def characterise(kit, corner_name, cells, grids, build, workers=1, log=print):
    """Characterise each cell at a corner, one cell at a time, and write their stores."""
    corner = kit.corner(corner_name)
    for cell in cells:
        if cell not in kit.cells:
            raise KitError(f"{kit.limits_name()}: cell {cell} is not in the specification")
        if (cell, corner.name) not in grids:
            raise KitError(f"kits/{kit.name}.grids.toml: no grid for {cell} at {corner.name} "
                           f"(run python -m crossings grid --kit {kit.name} "
                           f"--corner {corner.name} --cells {cell})")
    return [characterise_cell(kit, corner, cell, grids[(cell, corner.name)], build, workers,
                              log)[0] for cell in cells]


# Step check

def halving_move(normal, halved):
    """Largest move of a crossing between two runs as a share of its limit, its share and
    move, and the dip band below which shares were left out.

    normal and halved are store.Edge results. Only the shares above the dip band
    of both runs are compared, because a share inside a band has no stable crossing.
    """
    band = max(normal.band, halved.band)
    normal, halved = np.asarray(normal.times, dtype=float), np.asarray(halved.times, dtype=float)
    if normal.shape != store.SHARES.shape or halved.shape != store.SHARES.shape \
            or not np.all(np.isfinite(normal)) or not np.all(np.isfinite(halved)):
        raise NgspiceError("a step check needs finite crossings of every share in both runs")
    compared = store.above_band(store.SHARES, band)
    limit = np.maximum(STEP_CHECK_PICOSECONDS * 1e-12, STEP_CHECK_SHARE * (halved - RAMP_START))
    ratio = np.where(compared, np.abs(normal - halved) / limit, -1.0)
    worst = int(np.argmax(ratio))
    return (float(ratio[worst]), float(store.SHARES[worst]), float(abs(normal - halved)[worst]),
            band)


def step_points(setup, grid):
    """Points of every arc at which the step is halved, and the block of each.

    The corners, the middle, the middle slew at the last load and the last slew at
    the middle load are planned from their own surveys. A 3 by 3 block around the
    middle is planned as the store plans its grid, so five of its points take their
    step from neighbours.
    """
    slews, loads = grid
    m, n = len(slews) // 2, len(loads) // 2
    singles = [(slews[0], loads[0]), (slews[0], loads[-1]), (slews[-1], loads[0]),
               (slews[-1], loads[-1]), (slews[m], loads[n]), (slews[m], loads[-1]),
               (slews[-1], loads[n])]
    block = [(s, c) for s in slews[m - 1:m + 2] for c in loads[n - 1:n + 2]]
    points, blocks = [], []
    for arc in setup.arcs:
        points += [Point(0, arc, s, c) for s, c in singles + block]
        blocks += ["single"] * len(singles) + ["block"] * len(block)
    return points, blocks


def step_moves(kit, corner, setups, points, folder, steps_per_edge=STEPS_PER_EDGE, blocks=None):
    """Move of each point's crossings when its stored step is halved, in one pair of sessions."""
    count = len(points)
    blocks = blocks or ["single"] * count
    results, _, _ = simulate(kit, corner, setups, points + points, folder, 1,
                             [steps_per_edge] * count + [2 * steps_per_edge] * count,
                             blocks=blocks + blocks)
    moves = []
    for point, normal, halved in zip(points, results[:count], results[count:]):
        for found in (normal, halved):
            if isinstance(found, str):
                raise NgspiceError(f"{point.arc.key} slew {point.slew * 1e12:.1f} ps load "
                                   f"{point.load * 1e15:.2f} fF failed: {found}")
        moves.append((point, *halving_move(normal, halved)))
    return moves
