# Receiver charge curves

import json
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import characterise as ch
from .. import files, ngspice, provenance, store
from ..kit import ROOT, KitError
from ..liberty import check_store_current, grids_file
from ..measure import share
from .curves import LEVELS, ReceiverError, check, receiver_key
from .draws import arcs_of

# Receiver grid: slews and loads picked from the cell's own NLDM axes, and one slew below
# them, because a strong driver on a light net gives its load pin a faster edge than any
# NLDM slew (sg13g2_inv_4 into a 1 fF net: 4.1 ps)
RECEIVER_SLEWS = 6
RECEIVER_LOADS = 4
FASTEST_SLEW = 1e-12

# Ramp segments, largest step and time after the ramp of a charge run. The segment corners
# are breakpoints that ngspice never steps over, so the ramp needs no step limit of its own.
SEGMENTS = 40
MAX_STEP = 20e-12
SETTLE = 10e-9

# Largest part of the total charge that may still flow in the last tenth of a run
SETTLED_PART = 1e-3

# Ramps of the output-capacitance runs: two rail-to-rail durations whose charges differ by
# the driver's own current alone, and the resistor that joins the output to its ramp source
# in those runs and keeps it off in every other
OWN_RAMPS = (2e-12, 6e-12)
DRIVE_ON = 1e-3
DRIVE_OFF = 1e12

# Load of an unloaded run
NO_LOAD = 0.0


@dataclass(frozen=True)
class Job:
    arc: object
    slew: float
    load: float


def pick(axis, count):
    """Values of an axis nearest to a geometric spread of count, its ends included."""
    axis = np.asarray(axis, dtype=float)
    wanted = np.geomspace(axis[0], axis[-1], min(count, axis.size))
    chosen = sorted({int(np.argmin(np.abs(np.log(axis / value)))) for value in wanted})
    return axis[chosen]


def receiver_arcs(setup):
    """One arc of each input pin, edge and side state, the first output's where there are more."""
    found = {}
    for arc in setup.arcs:
        found.setdefault((arc.related_pin, arc.in_edge, arc.side), arc)
    return list(found.values())


def ramp_levels(corner, edge):
    return (0.0, corner.vdd) if edge == "rise" else (corner.vdd, 0.0)


def charge_lines(setup, job, index, corner, header):
    """Runs that ramp one pin with its side state held and write its voltage and current."""
    arc = job.arc
    duration = ch.ramp_duration(job.slew, header, arc.in_edge)
    low, high = ramp_levels(corner, arc.in_edge)
    stop = ch.RAMP_START + duration + SETTLE
    lines = [ch.ramp(setup, arc.related_pin, ch.RAMP_START, duration, low, high, SEGMENTS)]
    for pin, level in arc.side:
        lines.append(ch.hold(setup, pin, level * corner.vdd))
    for pin in setup.outputs:
        value = job.load if pin == arc.pin else ch.IDLE_LOAD
        lines.append(f"alter {setup.load(pin)} capacitance={ngspice.number(value)}")
    lines.append(f"tran {ngspice.number(MAX_STEP)} {ngspice.number(stop)} 0 "
                 f"{ngspice.number(MAX_STEP)}")
    lines.append(f"write q{index:05d}.raw v({setup.node(arc.related_pin)}) "
                 f"i({setup.source(arc.related_pin)})")
    lines.append("destroy all")
    return lines, duration


def delivered_charge(time_axis, current):
    """Charge that an ngspice source delivers to its node from the run's start, by trapezoids.

    ngspice gives a source's current into its positive node, so the charge delivered
    to the circuit is the negated integral.
    """
    return -np.concatenate(([0.0], np.cumsum(0.5 * (current[1:] + current[:-1])
                                             * np.diff(time_axis))))


def charge_curve(time_axis, current, vdd, edge, duration, start=None):
    """Charge into a ramped pin at every level of its own transition, in farad-shares.

    A falling pin gives charge up, and its curve is counted along the transition so
    that it rises too.
    The last level is the settled charge at the end of the run, which fails
    unless the last tenth of the run adds at most SETTLED_PART of it.
    """
    start = ch.RAMP_START if start is None else start
    time_axis = np.asarray(time_axis, dtype=float)
    current = np.asarray(current, dtype=float)
    if time_axis.shape != current.shape or time_axis.size < 3 \
            or not np.all(np.isfinite(current)) or np.any(np.diff(time_axis) <= 0):
        raise ReceiverError("a charge run's time and current are short, unequal or not finite")
    if time_axis[-1] < start + duration:
        raise ReceiverError("the charge run ends before its ramp does")
    sign = 1.0 if edge == "rise" else -1.0
    along = sign * delivered_charge(time_axis, current) / vdd
    along -= np.interp(start, time_axis, along)
    levels = start + store.SHARES * duration
    curve = np.concatenate(([0.0], np.interp(levels, time_axis, along), [along[-1]]))

    # Check the charge has settled
    tenth = time_axis[-1] - 0.1 * (time_axis[-1] - start)
    tail = along[-1] - np.interp(tenth, time_axis, along)
    if curve[-1] <= 0:
        raise ReceiverError(f"the settled charge is {curve[-1] * vdd * 1e15:.4f} fC, not "
                            f"positive along the pin's transition")
    if abs(tail) > SETTLED_PART * curve[-1]:
        raise ReceiverError(f"charge not settled: {abs(tail) / curve[-1] * 100:.3f}% of the "
                            f"total flows in the last tenth of the run, more than "
                            f"{SETTLED_PART * 100:g}%")
    return curve


def capacitances(curve, threshold):
    """Liberty receiver_capacitance1 and 2: charge to the delay threshold and after it, each
    over its swing, from a curve at LEVELS in farad-shares (so farads come out)."""
    curve = np.asarray(curve, dtype=float)
    if curve.shape != LEVELS.shape or not np.all(np.isfinite(curve)):
        raise ReceiverError("a receiver curve needs a finite charge at every level")
    if not 0 < threshold < 1:
        raise ReceiverError(f"delay threshold share {threshold} is not inside (0, 1)")
    at = float(np.interp(threshold, LEVELS, curve))
    return at / threshold, (curve[-1] - at) / (1.0 - threshold)


def own_lines(setup, arc, index, corner, duration):
    """A run that holds a driver at the end state of an arc and ramps its output from a source.

    The source sees the output's own capacitance and the driver's current against
    the ramp. Its charge is written for the ramp alone.
    """
    low, high = ramp_levels(corner, arc.out_edge)
    end = ramp_levels(corner, arc.in_edge)[1]
    lines = [ch.hold(setup, arc.related_pin, end)]
    for pin, level in arc.side:
        lines.append(ch.hold(setup, pin, level * corner.vdd))
    for pin in setup.outputs:
        lines.append(f"alter {setup.load(pin)} capacitance=0")
    lines.append(f"alter {drive_resistor(setup, arc.pin)} resistance={ngspice.number(DRIVE_ON)}")
    lines.append(ch.ramp(setup, arc.pin, ch.RAMP_START, duration, low, high, SEGMENTS))
    stop = ch.RAMP_START + duration
    step = duration / SEGMENTS
    lines.append(f"tran {ngspice.number(step)} {ngspice.number(stop)} 0 {ngspice.number(step)}")
    lines.append(f"write o{index:05d}.raw i({setup.source(arc.pin)})")
    lines.append("destroy all")
    lines.append(f"alter {drive_resistor(setup, arc.pin)} resistance="
                 f"{ngspice.number(DRIVE_OFF)}")
    return lines


def own_capacitance(charges, durations, vdd):
    """Own capacitance of an output from the ramp charges of two durations (along the edge).

    Each charge is C_own VDD less the driver's mean current times the duration, so
    the two give both. A result that is not positive fails.
    """
    (first, second), (short, long) = charges, durations
    if not (np.isfinite(first) and np.isfinite(second)) or not 0 < short < long:
        raise ReceiverError("own capacitance needs two finite charges of rising durations")
    own = (first * long - second * short) / (long - short) / vdd
    if own <= 0:
        raise ReceiverError(f"own capacitance comes out at {own * 1e15:.4f} fF, not positive")
    return own


def ramp_charge(time_axis, current, edge, start, duration):
    """Charge delivered by an output's ramp source along its edge, over the ramp alone."""
    sign = 1.0 if edge == "rise" else -1.0
    span = np.interp([start, start + duration], time_axis,
                     sign * delivered_charge(time_axis, current))
    return float(span[1] - span[0])


def free_points(setup, slews):
    return [ch.Point(0, arc, slew, NO_LOAD) for arc in setup.arcs for slew in slews]


def drive_resistor(setup, pin):
    return f"rdrive{setup.index}_{pin.lower()}"


def run_session(kit, corner, setups, name, lines, folder):
    """Run one session of lines, with a ramp source behind DRIVE_OFF on every output.

    Each output's source takes the source name of a pin, so the characterisation's
    ramp and hold lines drive it.
    """
    values = ch.deck_values(kit, corner, setups)
    drives = []
    for setup in setups:
        for pin in setup.outputs:
            node = setup.node(pin)
            drives += [f"{drive_resistor(setup, pin)} {node} {node}_drive "
                       f"{ngspice.number(DRIVE_OFF)}",
                       f"{setup.source(pin)} {node}_drive 0 pwl(0 0 1 0)"]
    values["instances"] += "\n" + "\n".join(drives)
    text = ngspice.render("receiver.sp", runs="\n".join(lines), **values)
    ch.write_cells(kit, setups, folder)
    ngspice.run_deck(kit, folder, name, text)
    return ngspice.deck_hash(text)


def measure(kit, corner, setups, jobs, points, folder, header=None, log=print, guides=None):
    """Charge curves of the jobs, unloaded output edges of the points and own capacitances.

    The first session runs every charge job, ramps each arc's output from a source
    to find its own capacitance, and runs every unloaded point: planned from its
    guide where guides gives one (a store.Edge of the same arc and slew at a load),
    else surveyed. A guided point takes twice the store's steps of its guide's edge,
    and it is run again from a survey unless the unloaded edge it finds is at least
    half the guide's, which keeps the store's own count of steps an edge. The second
    session stores each surveyed point with the step of its surveyed edge, as the
    characterisation stores a grid point. Returns curves, edges (store.Edge), own
    capacitances (each a failure text where it failed) and the deck hashes.
    """
    header = header or kit.thresholds
    guides = guides or [None] * len(points)
    folder = Path(folder)
    setup = setups[0]
    lines, durations = [], []
    for index, job in enumerate(jobs):
        found, duration = charge_lines(setup, job, index, corner, header)
        lines += found
        durations.append(duration)
    for index, arc in enumerate(setup.arcs):
        for turn, duration in enumerate(OWN_RAMPS):
            lines += own_lines(setup, arc, 2 * index + turn, corner, duration)
    ramps = [ch.ramp_duration(p.slew, header, p.arc.in_edge) for p in points]
    first_plans = [ch.survey_plan(duration) if guide is None
                   else ch.plan_from(duration, [guide], 2 * ch.STEPS_PER_EDGE)
                   for guide, duration in zip(guides, ramps)]
    for index, (point, plan) in enumerate(zip(points, first_plans)):
        lines += ch.point_runs(setup, point, index, corner, header, ch.RAMP_START, *plan)
    first = folder / "charge"
    digests = [run_session(kit, corner, setups, "charge", lines, first)]

    # Read every charge run
    curves = []
    for index, (job, duration) in enumerate(zip(jobs, durations)):
        source = f"i({setup.source(job.arc.related_pin)})"
        try:
            traces = ngspice.read_raw(first / f"q{index:05d}.raw", [source])
            curves.append(charge_curve(traces["time"], traces[source], corner.vdd,
                                       job.arc.in_edge, duration))
        except (ReceiverError, ngspice.NgspiceError) as error:
            curves.append(str(error))

    # Read the own capacitance of each arc's output
    owns = []
    for index, arc in enumerate(setup.arcs):
        source = f"i({setup.source(arc.pin)})"
        try:
            charges = []
            for turn, duration in enumerate(OWN_RAMPS):
                traces = ngspice.read_raw(first / f"o{2 * index + turn:05d}.raw", [source])
                charges.append(ramp_charge(traces["time"], traces[source], arc.out_edge,
                                           ch.RAMP_START, duration))
            owns.append(own_capacitance(charges, OWN_RAMPS, corner.vdd))
        except (ReceiverError, ngspice.NgspiceError) as error:
            owns.append(str(error))

    # Keep the guided points whose edge the guide's step covers, and survey the rest
    found = ch.extract(setups, points, first_plans, first, corner.vdd)
    edges, surveyed = {}, {}
    for index, (guide, result) in enumerate(zip(guides, found)):
        if guide is not None and not isinstance(result, str) \
                and 2 * edge_time(result.times) >= edge_time(guide.times):
            edges[index] = result
        elif guide is None:
            surveyed[index] = result
    again = [i for i in range(len(points)) if i not in edges and i not in surveyed]
    if again:
        log(f"  {len(again)} guided unloaded runs surveyed again")
        plans = [ch.survey_plan(ramps[i]) for i in again]
        lines = []
        for i, plan in zip(again, plans):
            lines += ch.point_runs(setup, points[i], i, corner, header, ch.RAMP_START, *plan)
        digests.append(run_session(kit, corner, setups, "survey", lines, folder / "survey"))
        full = [None] * len(points)
        for i, plan in zip(again, plans):
            full[i] = plan
        results = ch.extract(setups, points, full, folder / "survey", corner.vdd)
        surveyed.update((i, results[i]) for i in again)

    # Store each surveyed point from its survey
    plans = {i: ch.plan_from(ramps[i], [result], ch.STEPS_PER_EDGE)
             for i, result in surveyed.items() if not isinstance(result, str)}
    for i, result in surveyed.items():
        if isinstance(result, str):
            edges[i] = f"survey: {result}"
    if plans:
        lines = []
        for i, plan in plans.items():
            lines += ch.point_runs(setup, points[i], i, corner, header, ch.RAMP_START, *plan)
        second = folder / "free"
        digests.append(run_session(kit, corner, setups, "free", lines, second))
        stored = ch.extract(setups, points, [plans.get(i) for i in range(len(points))],
                            second, corner.vdd)
        edges.update((i, stored[i]) for i in plans)
    return curves, [edges[i] for i in range(len(points))], owns, digests


def edge_time(times):
    """10%-90% time of crossings of the stored shares."""
    return float(np.interp(0.9, store.SHARES, times) - np.interp(0.1, store.SHARES, times))


# Files

def receiver_path(build, kit, corner, cell):
    return Path(build) / "store" / kit / corner / f"{cell}.receiver.npz"


def settings():
    return json.dumps([ch.settings(), RECEIVER_SLEWS, RECEIVER_LOADS, FASTEST_SLEW, SEGMENTS,
                       MAX_STEP, SETTLE, SETTLED_PART, LEVELS.tolist(), OWN_RAMPS, DRIVE_ON,
                       DRIVE_OFF])


def current_hashes(kit, corner, slews, loads, root=ROOT):
    """Hashes of the decks, settings, kit, grid, PDK files and modules behind a receiver file."""
    found = provenance.hashes(kit, corner, slews, loads, settings(), root)
    found["decks"] = provenance.digest((Path(root) / "decks" / "receiver.sp").read_text()
                                       + settings())
    found.update(provenance.module_hashes(["study/receiver"], root))
    return found


def build_record(kit, corner, setup, slews, loads, grid_slews, header=None, folder=None,
                 log=print, guides=None):
    """Measure a cell's receiver curves and unloaded edges into a record for save.

    guides maps an arc key to its stored edges at the lightest load on the grid
    slews, which plan the unloaded runs without a survey.
    """
    header = header or kit.thresholds
    arcs = receiver_arcs(setup)
    jobs = [Job(arc, s, c) for arc in arcs for s in slews for c in loads]
    points = free_points(setup, grid_slews)
    log(f"{kit.name} {corner.name} {setup.name}: {len(jobs)} charge runs of {len(arcs)} "
        f"pin states and {len(points)} unloaded runs")
    started = time.time()
    guided = [guides[p.arc.key][list(grid_slews).index(p.slew)] if guides else None
              for p in points]
    curves, edges, owns, digests = measure(kit, corner, [setup], jobs, points, folder, header,
                                           log, guided)

    failures = []
    charge = np.full((len(arcs), len(slews), len(loads), LEVELS.size), np.nan)
    first = np.full(charge.shape[:3], np.nan)
    second = np.full(charge.shape[:3], np.nan)
    for cursor, (job, curve) in enumerate(zip(jobs, curves)):
        a, i, j = np.unravel_index(cursor, charge.shape[:3])
        if isinstance(curve, str):
            failures.append(f"{receiver_key(job.arc.related_pin, job.arc.in_edge, job.arc.side)}"
                            f" slew {job.slew * 1e12:.1f} ps load {job.load * 1e15:.2f} fF: "
                            f"{curve}")
            continue
        charge[a, i, j] = curve
        pct = header[f"input_threshold_pct_{job.arc.in_edge}"]
        first[a, i, j], second[a, i, j] = capacitances(curve, share(pct, job.arc.in_edge))
    free = np.full((len(setup.arcs), len(grid_slews), store.SHARES.size), np.nan)
    band = np.full(free.shape[:2], np.nan)
    for cursor, (point, edge) in enumerate(zip(points, edges)):
        a, i = np.unravel_index(cursor, free.shape[:2])
        if isinstance(edge, str):
            failures.append(f"unloaded {point.arc.key} slew {point.slew * 1e12:.1f} ps: {edge}")
            continue
        free[a, i], band[a, i] = edge
    own = np.full(len(setup.arcs), np.nan)
    for a, (arc, found) in enumerate(zip(setup.arcs, owns)):
        if isinstance(found, str):
            failures.append(f"own capacitance {arc.key}: {found}")
        else:
            own[a] = found
    log(f"{kit.name} {corner.name} {setup.name}: {len(jobs) + len(points)} runs in "
        f"{time.time() - started:.0f} s, {len(failures)} failed")
    return {"slews": np.array(slews), "loads": np.array(loads), "levels": LEVELS,
            "keys": np.array([receiver_key(a.related_pin, a.in_edge, a.side) for a in arcs]),
            "charge": charge, "capacitance1": first, "capacitance2": second,
            "grid_slews": np.array(grid_slews), "arc_keys": np.array([a.key for a in setup.arcs]),
            "free_crossings": free, "free_band": band, "own_capacitance": own,
            "meta": {"kit": kit.name, "corner": corner.name, "cell": setup.name,
                     "vdd": corner.vdd, "failures": failures, "deck_hashes": digests,
                     "wall_seconds": time.time() - started}}


def save(path, record):
    check(path, record)
    arrays = {key: np.asarray(value) for key, value in record.items() if key != "meta"}
    arrays["meta"] = np.array(json.dumps(record["meta"], sort_keys=True))
    return files.write_whole(path, lambda handle: np.savez_compressed(handle, **arrays), "wb")


# Command

def stored_guides(kit, corner, setup, axes, build, grids_path):
    """Arcs and lightest-load edges of a cell's current store, or None where it has none.

    A store made from other files, or with a failed point at the lightest load,
    gives none, and the cell is then run from its truth table and surveys.
    """
    path = store.store_path(build, kit.name, corner.name, setup.name)
    try:
        record = store.load(path)
        check_store_current(kit, corner.name, record, path, grids_path)
    except store.StoreError:
        return None
    if list(record["meta"]["inputs"]) != setup.inputs \
            or list(record["meta"]["outputs"]) != setup.outputs \
            or not np.allclose(record["slews"], axes[0], rtol=1e-9):
        return None
    lightest = record["crossings"][:, :, 0]
    if np.isnan(lightest).any():
        return None
    arcs = arcs_of(record["arc_keys"], record["arc_out_edge"])
    guides = {arc.key: [store.Edge(times, float(band)) for times, band
                        in zip(lightest[a], record["dip_band"][a, :, 0])]
              for a, arc in enumerate(arcs)}
    return arcs, guides


def build_cell(kit, corner, cell, axes, build, log=print, grids_path=None):
    """Measure and write one cell's receiver file; return its path and failures.

    The cell's arcs and the plans of its unloaded runs come from its store where
    that is current, which saves the truth-table session and the surveys.
    """
    grid_slews, grid_loads = axes
    setups = ch.setup_cells(kit, [cell])
    folder = Path(build) / "runs" / kit.name / corner.name / f"receiver_{cell}"
    found = stored_guides(kit, corner, setups[0], axes, build, grids_path or grids_file(kit))
    guides = None
    if found is None:
        log(f"{kit.name} {corner.name} {cell}: no current store, arcs from a truth table")
        ch.truth_tables(kit, corner, setups, folder / "truth")
    else:
        setups[0].arcs, guides = found
    slews = np.concatenate(([FASTEST_SLEW], pick(grid_slews, RECEIVER_SLEWS)))
    record = build_record(kit, corner, setups[0], slews, pick(grid_loads, RECEIVER_LOADS),
                          grid_slews, folder=folder, log=log, guides=guides)
    record["meta"]["planned_from"] = "store" if guides else "surveys"
    record["meta"]["hashes"] = current_hashes(kit, corner, grid_slews, grid_loads)
    path = save(receiver_path(build, kit.name, corner.name, cell), record)
    return path, record["meta"]["failures"]


def check_current(kit, corner_name, cell, grids, grids_path, record, path):
    """Fail unless a receiver file was made from the current files."""
    if (cell, corner_name) not in grids:
        raise KitError(f"{grids_path}: no grid for {cell} at {corner_name}")
    slews, loads = grids[(cell, corner_name)]
    current = current_hashes(kit, kit.corner(corner_name), slews, loads)
    recorded = record["meta"].get("hashes", {})
    changed = [key for key in current if recorded.get(key) != current[key]]
    if changed:
        raise ReceiverError(f"{path}: made from other files ({', '.join(changed)} changed); "
                            f"run python -m crossings receiver --kit {kit.name} --corner "
                            f"{corner_name} --cells {cell}")
