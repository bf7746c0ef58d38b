# Cell characterisation in ngspice

from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import logic, ngspice, store
from .kit import KitError
from .measure import Thresholds, ramp_duration
from .netlist import classify_ports, find_outputs, read_subckt, write_subckt
from .ngspice import NgspiceError, number

# Simulator options of every cell deck
OPTIONS = "method=gear reltol=1e-4 abstol=1e-13 vntol=1e-7 chgtol=1e-17"

# Input ramp start, and the window a survey allows the output to settle in
RAMP_START = 20e-12
SURVEY_SETTLE = 20e-9
SURVEY_STEPS = 400

# Steps per faster edge (input ramp or output 10%-90% time) in the stored runs
STEPS_PER_EDGE = 40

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


def ramp(setup, pin, start, duration, low, high):
    return (f"alter @{setup.source(pin)}[pwl] = [ 0 {low:g} {number(start)} {low:g} "
            f"{number(start + duration)} {high:g} 1 {high:g} ]")


# Truth tables

def truth_tables(kit, corner, setups, folder):
    """Run every input vector of every cell in DC and derive functions and arcs."""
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
    text = ngspice.render("truth_table.sp", runs="\n".join(runs),
                          **deck_values(kit, corner, setups))
    write_cells(kit, setups, folder)
    log = ngspice.run_deck(kit, folder, "truth", text)
    values = ngspice.echoed(log, "truth")
    for setup in setups:
        for pin in setup.outputs:
            table = {}
            for vector in logic.vectors(setup.inputs):
                key = f"{setup.index}:{''.join(map(str, vector))}:{pin}"
                if key not in values:
                    raise NgspiceError(f"{folder}: no DC value for {setup.name} {key}")
                try:
                    table[vector] = logic.logic_level(values[key], corner.vdd)
                except logic.LogicError as error:
                    raise logic.LogicError(f"{setup.name} {pin} at {vector}: {error}") from None
            setup.tables[pin] = table
            setup.functions[pin] = logic.function_string(setup.inputs, table)
            setup.arcs.extend(logic.arcs_of(setup.inputs, pin, table))


# Transients

def point_runs(setup, point, index, corner, thresholds, start, step, stop):
    arc = point.arc
    duration = ramp_duration(point.slew, thresholds, arc.in_edge)
    low, high = (0.0, corner.vdd) if arc.in_edge == "rise" else (corner.vdd, 0.0)
    lines = [ramp(setup, arc.related_pin, start, duration, low, high)]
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


def run_points(kit, corner, setups, points, plans, folder, name):
    """Run one session of transients; plans gives (step, stop) per point."""
    thresholds = Thresholds.from_header(kit.thresholds)
    runs = []
    for index, (point, plan) in enumerate(zip(points, plans)):
        if plan is None:
            continue
        setup = setups[point.cell]
        runs += point_runs(setup, point, index, corner, thresholds, RAMP_START, *plan)
    for setup in setups:
        for pin in setup.inputs:
            runs.append(hold(setup, pin, 0))
    values = deck_values(kit, corner, setups)
    text = ngspice.render("cell_transient.sp", runs="\n".join(runs), **values)
    write_cells(kit, setups, folder)
    ngspice.run_deck(kit, folder, name, text)
    return ngspice.deck_hash(text)


def extract(setups, points, plans, folder, vdd, thresholds):
    """Crossings of every planned point, or the reason it failed."""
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
            times = store.crossings(traces["time"], traces[f"v({setup.node(arc.pin)})"], vdd,
                                    arc.out_edge, RAMP_START)
            results.append(times)
        except (store.CrossingError, NgspiceError) as error:
            results.append(str(error))
    return results


def chunks(items, count):
    count = max(1, min(count, len(items)))
    return [list(range(k, len(items), count)) for k in range(count)]


def simulate(kit, corner, setups, points, folder, workers=1, steps_per_edge=STEPS_PER_EDGE):
    """Survey then store every point; return crossings (or failure text) and ramps."""
    thresholds = Thresholds.from_header(kit.thresholds)
    folder = Path(folder)

    def session(label, plans):
        groups = chunks(points, workers)

        def work(worker):
            indices = groups[worker]
            sub_points = [points[i] for i in indices]
            sub_plans = [plans[i] for i in indices]
            sub_folder = folder / f"{label}{worker}"
            digest = run_points(kit, corner, setups, sub_points, sub_plans, sub_folder, label)
            return indices, extract(setups, sub_points, sub_plans, sub_folder, corner.vdd,
                                    thresholds), digest

        results = [None] * len(points)
        digests = []
        with ThreadPoolExecutor(max_workers=len(groups)) as pool:
            for indices, found, digest in pool.map(work, range(len(groups))):
                digests.append(digest)
                for i, value in zip(indices, found):
                    results[i] = value
        return results, digests

    # Survey each point with a coarse step over a long window
    durations = [ramp_duration(p.slew, thresholds, p.arc.in_edge) for p in points]
    survey_plans = [(SURVEY_SETTLE / SURVEY_STEPS, RAMP_START + d + SURVEY_SETTLE)
                    for d in durations]
    survey, _ = session("survey", survey_plans)

    # Store each point with the step of its faster edge
    plans = []
    for duration, found in zip(durations, survey):
        if isinstance(found, str):
            plans.append(None)
            continue
        edge = np.interp(0.9, store.SHARES, found) - np.interp(0.1, store.SHARES, found)
        step = min(duration, edge) / steps_per_edge
        finish = max(RAMP_START + duration, found[-1])
        plans.append((step, finish + 0.5 * (finish - RAMP_START)))
    stored, digests = session("store", plans)

    results = []
    for found_survey, found in zip(survey, stored):
        results.append(found if found is not None else f"survey: {found_survey}")
    return results, durations, digests


# Input capacitance

def input_capacitance(kit, corner, setups, folder):
    """Charge over swing of every input, for a rising and a falling ramp."""
    thresholds = Thresholds.from_header(kit.thresholds)
    runs, jobs = [], []
    for setup in setups:
        for pin in setup.inputs:
            arcs = [arc for arc in setup.arcs if arc.related_pin == pin]
            if not arcs:
                raise logic.LogicError(f"{setup.name}: input {pin} has no arc")
            for edge in ("rise", "fall"):
                arc = next(a for a in arcs if a.in_edge == edge)
                point = Point(setup.index, arc, CAPACITANCE_SLEW, IDLE_LOAD)
                duration = ramp_duration(CAPACITANCE_SLEW, thresholds, edge)
                index = len(jobs)
                lines = point_runs(setup, point, index, corner, thresholds, RAMP_START,
                                   duration / 100, RAMP_START + duration + 2e-9)
                lines[-2] = (f"write r{index:05d}.raw v({setup.node(pin)}) "
                             f"i({setup.source(pin)})")
                runs += lines
                jobs.append((setup, pin, edge))
        for pin in setup.inputs:
            runs.append(hold(setup, pin, 0))
    text = ngspice.render("input_capacitance.sp", runs="\n".join(runs),
                          **deck_values(kit, corner, setups))
    write_cells(kit, setups, folder)
    ngspice.run_deck(kit, folder, "capacitance", text)
    result = {}
    for index, (setup, pin, edge) in enumerate(jobs):
        traces = ngspice.read_raw(Path(folder) / f"r{index:05d}.raw", [f"i({setup.source(pin)})"])
        charge = np.trapezoid(traces[f"i({setup.source(pin)})"], traces["time"])
        result[(setup.name, pin, edge)] = abs(charge) / corner.vdd
    return result


# Whole corner

def arcs_record(setup):
    keys = [arc.key for arc in setup.arcs]
    return {"arc_keys": np.array(keys), "arc_related": np.array([a.related_pin for a in setup.arcs]),
            "arc_pin": np.array([a.pin for a in setup.arcs]),
            "arc_in_edge": np.array([a.in_edge for a in setup.arcs]),
            "arc_out_edge": np.array([a.out_edge for a in setup.arcs])}


def characterise(kit, corner_name, cells, grids, build, workers=1, log=print):
    """Simulate every grid point of every arc of the cells and write their stores."""
    corner = kit.corner(corner_name)
    for cell in cells:
        if cell not in kit.cells:
            raise KitError(f"{kit.limits_name()}: cell {cell} is not in the specification")
        if cell not in grids:
            raise KitError(f"kits/{kit.name}.grids.toml: no grid for {cell}")
    folder = Path(build) / "runs" / kit.name / corner.name
    setups = setup_cells(kit, cells)

    log(f"{kit.name} {corner.name}: truth tables of {len(setups)} cells")
    truth_tables(kit, corner, setups, folder / "truth")

    points = []
    for setup in setups:
        slews, loads = grids[setup.name]
        for arc in setup.arcs:
            points += [Point(setup.index, arc, s, c) for s in slews for c in loads]
    log(f"{kit.name} {corner.name}: {len(points)} transients in {workers} session(s)")
    with ThreadPoolExecutor(max_workers=2) as pool:
        capacitance_job = pool.submit(input_capacitance, kit, corner, setups,
                                      folder / "capacitance")
        results, durations, digests = simulate(kit, corner, setups, points, folder, workers)
        capacitance = capacitance_job.result()

    # Assemble one store per cell
    version = ngspice.version()
    written = []
    cursor = 0
    for setup in setups:
        slews, loads = grids[setup.name]
        shape = (len(setup.arcs), len(slews), len(loads))
        crossing = np.full(shape + (len(store.SHARES),), np.nan)
        starts = np.full(shape, RAMP_START)
        ramps = np.empty(shape)
        failures = []
        for a, arc in enumerate(setup.arcs):
            for i, slew in enumerate(slews):
                for j, load in enumerate(loads):
                    found = results[cursor]
                    ramps[a, i, j] = durations[cursor]
                    cursor += 1
                    if isinstance(found, str):
                        failures.append(f"{arc.key} slew {slew * 1e12:.1f} ps load "
                                        f"{load * 1e15:.2f} fF: {found}")
                    else:
                        crossing[a, i, j] = found
        record = {"slews": np.array(slews), "loads": np.array(loads), "shares": store.SHARES,
                  "crossings": crossing, "ramp_start": starts, "ramp_duration": ramps,
                  "cap_pins": np.array(setup.inputs),
                  "cap_rise": np.array([capacitance[(setup.name, p, "rise")] for p in setup.inputs]),
                  "cap_fall": np.array([capacitance[(setup.name, p, "fall")] for p in setup.inputs]),
                  **arcs_record(setup),
                  "meta": {"kit": kit.name, "corner": corner.name, "cell": setup.name,
                           "vdd": corner.vdd, "temperature": corner.temperature,
                           "process": corner.process, "extrapolated": corner.extrapolated,
                           "engine": "ngspice", "ngspice": version, "deck_hashes": digests,
                           "functions": setup.functions, "inputs": setup.inputs,
                           "outputs": setup.outputs, "failures": failures,
                           "thresholds": kit.thresholds}}
        path = store.store_path(build, kit.name, corner.name, setup.name)
        store.save(path, record)
        state = f"{len(failures)} failed points" if failures else "all points stored"
        log(f"{kit.name} {corner.name}: {setup.name} -> {path} ({state})")
        written.append(path)
    return written
