# Solver check against ngspice

import json
import os
import statistics
import time
from pathlib import Path

from . import characterise as ch
from . import files, grid, solver, store, sweep, tables
from .kit import KitError
from .liberty import grids_file
from .logic import LogicError
from .measure import MeasureError, Thresholds, allowed, delay, share, slew, worst_miss
from .ngspice import NgspiceError
from .store import CrossingError
from .pending import covers
from .remeasure import BOUND_PERCENT, BOUND_PICOSECONDS, off_grid_points

FORMAT = "icy-crossings solver check 2"
SEED = 20261221

# Random points between grid lines an arc, besides the one in the last interval
RANDOM_POINTS = 11

# Delay threshold checked besides the kit's own
TRIP = 20.0


class SolverCheckError(Exception):
    """A solver check that can't run, or a record of one that can't be read."""


def check_points(slews, loads, seed=SEED):
    """Points between grid lines, one in the last interval, and the fastest, lightest point."""
    return off_grid_points(slews, loads, RANDOM_POINTS, seed) + [(slews[0], loads[0])]


def labels(thresholds):
    """Delay pairs (input %, output %) and the slew compared, at the kit's and at 20%."""
    own_in, own_out = thresholds.input_rise, thresholds.output_rise
    pairs = list(dict.fromkeys([(own_in, own_out), (TRIP, TRIP), (own_in, TRIP),
                                (TRIP, own_out)]))
    lower, upper = thresholds.lower_rise, thresholds.upper_rise
    return pairs, f"slew {lower:g}-{upper:g}"


def point_values(times, duration, arc, thresholds, band=0.0):
    """Delays and slew of one point's crossings, keyed by label.

    Besides the trip points, every stored share above the dip band is compared as
    a delay from the input's own threshold, so the early and late shares that the
    store keeps are held to the bound as well.
    """
    pairs, slew_label = labels(thresholds)
    values = {f"delay {x:g}/{y:g}": delay(store.SHARES, times, ch.RAMP_START, duration,
                                          arc.in_edge, arc.out_edge, x, y) for x, y in pairs}
    values[slew_label] = slew(store.SHARES, times, arc.out_edge, thresholds)
    start = ch.RAMP_START + duration * share(thresholds.input(arc.in_edge), arc.in_edge)
    for position, crossing, kept in zip(store.SHARES, times,
                                        store.above_band(store.SHARES, band)):
        if kept:
            values[f"share {position:g}"] = crossing - start
    return values


def point_text(point):
    return f"{point.arc.key} {point.slew * 1e12:.2f} ps {point.load * 1e15:.3f} fF"


def compare(points, solved, simulated, durations, thresholds):
    """Items (point, label, solver, ngspice) of every point both engines gave, failures, and
    the points whose shares inside a dip band were left out.

    Each point compares the shares above the higher of the two engines' dip bands.
    A failure of either engine fails the cell.
    """
    items, failures, banded = [], [], []
    for point, mine, theirs, duration in zip(points, solved, simulated, durations):
        for engine, found in (("solver", mine), ("ngspice", theirs)):
            if isinstance(found, str):
                failures.append(f"{point_text(point)}: {engine} failed: {found}")
        if isinstance(mine, str) or isinstance(theirs, str):
            continue
        band = max(mine.band, theirs.band)
        left = store.SHARES[~store.above_band(store.SHARES, band)]
        if left.size:
            banded.append(f"{point_text(point)}: shares {', '.join(f'{v:g}' for v in left)} "
                          f"inside the dip band {band:.4f} (solver {mine.band:.4f}, ngspice "
                          f"{theirs.band:.4f}) not compared")
        ours = point_values(mine.times, duration, point.arc, thresholds, band)
        reference = point_values(theirs.times, duration, point.arc, thresholds, band)
        items += [(point, label, ours[label], reference[label]) for label in reference]
    return items, failures, banded


def verdict(items, failures):
    """Worst item, median error and pass of one cell; a failed point fails the cell."""
    if not items:
        raise SolverCheckError("no values to compare: " + (failures[0] if failures
                                                          else "no points"))
    (index, value, reference), ratio = worst_miss(
        [(number, value, reference) for number, (_, _, value, reference) in enumerate(items)],
        BOUND_PERCENT, BOUND_PICOSECONDS)
    point, label = items[index][0], items[index][1]
    shares = [abs(v - r) / allowed(r, BOUND_PERCENT, BOUND_PICOSECONDS) for _, _, v, r in items]
    errors = [abs(v - r) / abs(r) * 100 for _, _, v, r in items if r != 0]
    return {"values": len(items), "pass": bool(not failures and ratio <= 1.0),
            "failures": failures,
            "worst": {"label": label, "arc": point.arc.key, "edge": point.arc.in_edge,
                      "slew_ps": round(point.slew * 1e12, 3),
                      "load_ff": round(point.load * 1e15, 4),
                      "solver_ps": round(value * 1e12, 4), "ngspice_ps": round(reference * 1e12, 4),
                      "error_ps": round((value - reference) * 1e12, 4),
                      "share_of_bound": round(float(ratio), 4)},
            "median_share_of_bound": round(float(statistics.median(shares)), 4),
            "median_error_pct": round(float(statistics.median(errors)), 4) if errors else 0.0}


def failed_entry(cell, error):
    """The entry of a cell whose check could not run to its values."""
    return {"cell": cell, "grid": "", "arcs": 0, "points": 0, "values": 0, "pass": False,
            "failures": [f"{type(error).__name__}: {error}"], "banded": [], "worst": None,
            "median_share_of_bound": 0.0, "median_error_pct": 0.0, "ngspice_wall_s": 0.0,
            "ngspice_cpu_s": 0.0, "solver_wall_s": 0.0, "solver_cpu_s": 0.0, "ratio": 0.0,
            "steps": 0, "newton": 0}


def cell_grid(kit, corner, cell, grids, setups, folder, log):
    """The cell's refined grid, or the starting grid of the refinement where none is."""
    if (cell, corner.name) in grids:
        return "refined", grids[(cell, corner.name)]
    log(f"{kit.name} {corner.name} {cell}: no refined grid, taking the starting grid")
    sims = grid.Simulations(kit, corner, setups, folder / "start", 1, log)
    return "starting", grid.starting_grid(sims, setups[0].arcs, log)


def check_cell(kit, corner, cell, grids, build, models, log=print):
    """Run a cell's check points in ngspice and in the solver, and compare them.

    The arcs come from the solver's own truth table. ngspice runs its operating
    points of every input vector ahead of the survey, in the same session, and
    its functions must equal the solver's.
    """
    folder = Path(build) / "runs" / kit.name / corner.name / f"solver_{cell}"
    setups = ch.setup_cells(kit, [cell])
    setup = setups[0]
    cpu, wall = time.process_time(), time.time()
    circuit = solver.build_circuit(kit, corner, cell, models, setup.inputs, setup.outputs)
    solver.truth_tables(kit, corner, circuit, setup)
    truth_wall, truth_cpu = time.time() - wall, time.process_time() - cpu
    kind, (slews, loads) = cell_grid(kit, corner, cell, grids, setups, folder, log)
    points = [ch.Point(0, arc, s, c) for arc in setup.arcs
              for s, c in check_points(slews, loads)]
    log(f"{kit.name} {corner.name} {cell}: {len(setup.arcs)} arcs, {len(points)} points "
        f"on the {kind} grid")

    # Run the points in ngspice, in sessions of this cell alone
    cpu, wall = sweep.children_cpu(), time.time()
    simulated, durations, _ = ch.simulate(kit, corner, setups, points, folder / "ngspice", 1,
                                          first_runs=ch.truth_runs(corner, setups))
    ngspice_wall, ngspice_cpu = time.time() - wall, sweep.children_cpu() - cpu
    survey = folder / "ngspice" / "survey0"
    text = "".join((survey / f"survey{suffix}").read_text(errors="replace")
                   for suffix in (".log", ".out"))
    reference = ch.setup_cells(kit, [cell])[0]
    ch.fill_truth(reference, ch.echoed_truth(reference, text, survey), corner.vdd)

    # Run the same points in the solver
    cpu, wall = time.process_time(), time.time()
    solved, _, counts = solver.simulate_points(kit, corner, circuit, setup, points)
    solver_wall = time.time() - wall + truth_wall
    solver_cpu = time.process_time() - cpu + truth_cpu

    thresholds = Thresholds.from_header(kit.thresholds)
    items, failures, banded = compare(points, solved, simulated, durations, thresholds)
    if reference.functions != setup.functions:
        failures.insert(0, f"solver functions {setup.functions} differ from ngspice's "
                           f"{reference.functions}")
    entry = {"cell": cell, "grid": kind, "arcs": len(setup.arcs), "points": len(points),
             **verdict(items, failures), "banded": banded,
             "ngspice_wall_s": round(ngspice_wall, 3), "ngspice_cpu_s": round(ngspice_cpu, 3),
             "solver_wall_s": round(solver_wall, 3), "solver_cpu_s": round(solver_cpu, 3),
             "ratio": round(ngspice_wall / solver_wall, 3), "steps": counts["steps"],
             "newton": counts["newton"]}
    worst = entry["worst"]
    log(f"{kit.name} {corner.name} {cell}: {'PASS' if entry['pass'] else 'MISS'}, worst "
        f"{worst['share_of_bound']:.2f} of the bound ({worst['label']} at {worst['arc']} "
        f"{worst['slew_ps']:.1f} ps {worst['load_ff']:.3f} fF: solver {worst['solver_ps']:.3f} "
        f"ps, ngspice {worst['ngspice_ps']:.3f} ps), ngspice {ngspice_wall:.1f} s, solver "
        f"{solver_wall:.1f} s")
    for line in failures + banded:
        log(f"  {line}")
    return entry


def record_path(build, kit, corner_name, cells):
    """The corner's record for every cell of the kit, else one named after the cells."""
    base = corner_name if sorted(cells) == sorted(kit.cells) else \
        files.subset_name(corner_name, cells)
    return solver.build_folder(build) / "check" / kit.name / f"{base}.json"


# Errors that end one cell's check and leave the others to run
CELL_ERRORS = (solver.SolverError, NgspiceError, CrossingError, MeasureError, LogicError,
               KitError, SolverCheckError, tables.TableError)


def settings():
    """What a record must have been made with to stand today."""
    return {"format": FORMAT, "seed": SEED, "random_points": RANDOM_POINTS,
            "bound_percent": BOUND_PERCENT, "bound_picoseconds": BOUND_PICOSECONDS,
            "limits": json.loads(solver.settings())}


def run_check(kit, corner_name, cells, build, command, log=print):
    """Check cells of one corner and write the corner's record."""
    corner = kit.corner(corner_name)
    for cell in cells:
        if cell not in kit.cells:
            raise KitError(f"{kit.limits_name()}: cell {cell} is not in the specification")
    wall = time.time()
    models, table_set = solver.corner_models(kit, corner, build, cells, log)
    setup_wall = time.time() - wall
    grids = grid.read_grids(grids_file(kit))
    entries = []
    for cell in cells:
        try:
            entries.append(check_cell(kit, corner, cell, grids, build, models, log))
        except CELL_ERRORS as error:
            log(f"{kit.name} {corner.name} {cell}: MISS, the check did not run to its values: "
                f"{error}")
            entries.append(failed_entry(cell, error))
    record = {**settings(), "kit": kit.name, "corner": corner.name, "command": command,
              "table_set": table_set.sweep_set.name, "table_setup_s": round(setup_wall, 3),
              "solver_hash": solver.set_hash(kit, corner, build),
              "threads": os.environ.get("OMP_NUM_THREADS", "unset"), "cells": entries}
    path = record_path(build, kit, corner.name, cells)
    files.write_text(path, json.dumps(record, indent=1, sort_keys=True) + "\n")
    log(f"wrote {path}")
    return record, path


def verdicts(kit, corner_name, cells, build):
    """Each cell's entry from the corner's current record, or from a record of exactly cells."""
    path = record_path(build, kit, corner_name, kit.cells)
    if path.is_file() or sorted(cells) == sorted(kit.cells):
        record = read_record(path, kit, corner_name, build)
    else:
        record = read_record(record_path(build, kit, corner_name, cells), kit, corner_name,
                             build, cells)
    return {entry["cell"]: entry for entry in record["cells"]}


def pending_problems(record, rows):
    """Misses that no row lists, and rows that list a cell that passes."""
    problems = []
    for entry in record["cells"]:
        item = f"{entry['cell']}/{record['corner']}/present"
        listing = [key for _, key, _ in rows if covers(key, "crossings", "solver", item)]
        if not entry["pass"] and not listing:
            problems.append(f"{entry['cell']} {record['corner']} misses the bound "
                            f"({entry['worst']['share_of_bound']:.2f} of it) and no row "
                            f"crossings:solver:{item} lists it")
        if entry["pass"] and listing:
            problems.append(f"{entry['cell']} {record['corner']} meets the bound, but "
                            f"{', '.join(listing)} lists it; remove or narrow the row")
    return problems


# Records and report

FIELDS = {"format": str, "kit": str, "corner": str, "command": str, "seed": int,
          "random_points": int, "bound_percent": float, "bound_picoseconds": float,
          "limits": list, "table_set": str, "table_setup_s": float, "solver_hash": str,
          "threads": str, "cells": list}
CELL_FIELDS = {"cell": str, "grid": str, "arcs": int, "points": int, "values": int,
               "pass": bool, "failures": list, "banded": list, "median_share_of_bound": float,
               "median_error_pct": float, "ngspice_wall_s": float, "ngspice_cpu_s": float,
               "solver_wall_s": float, "solver_cpu_s": float, "ratio": float}
WORST_FIELDS = {"label": str, "arc": str, "edge": str, "slew_ps": float, "load_ff": float,
                "solver_ps": float, "ngspice_ps": float, "error_ps": float,
                "share_of_bound": float}


def field(data, path, key, kind, where=""):
    return sweep.record_field(data, path, key, kind, where, SolverCheckError,
                              "solver check record")


def read_record(path, kit, corner_name, build=None, cells=None):
    """A corner's check record, whole, made for this kit, corner and cells, and current.

    cells are every cell of the specification by default. With build, the record
    must also be of the solver code, limits and tables that stand there now.
    """
    path = Path(path)
    again = f"python -m crossings solver-check --kit {kit.name} --corner {corner_name}"
    try:
        data = json.loads(path.read_text())
    except FileNotFoundError:
        raise SolverCheckError(f"{path}: solver check record not found ({again})") from None
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise SolverCheckError(f"{path}: damaged solver check record ({error})") from None
    for key, kind in FIELDS.items():
        field(data, path, key, kind)
    for key, value in settings().items():
        if data[key] != value:
            raise SolverCheckError(f"{path}: {key} is {data[key]!r}, the check now takes "
                                   f"{value!r} ({again})")
    for key, value in (("kit", kit.name), ("corner", corner_name)):
        if data[key] != value:
            raise SolverCheckError(f"{path}: {key} is {data[key]!r}, not {value!r}")
    if build is not None:
        current = solver.set_hash(kit, kit.corner(corner_name), build)
        if data["solver_hash"] != current:
            raise SolverCheckError(f"{path}: made by other solver code, limits or tables "
                                   f"(solver hash {data['solver_hash']}, now {current}; "
                                   f"{again})")
    names = [field(entry, path, "cell", str, f"cells.{number}.")
             for number, entry in enumerate(data["cells"])]
    wanted = list(cells or kit.cells)
    if names != wanted:
        raise SolverCheckError(f"{path}: holds the cells {', '.join(names) or 'none'}, not "
                               f"{', '.join(wanted)} once each")
    for number, entry in enumerate(data["cells"]):
        check_entry(path, entry, f"cells.{number}.")
    return data


def check_entry(path, entry, where):
    """Fail unless a cell's entry is whole and its verdict follows from its own figures."""
    for key, kind in CELL_FIELDS.items():
        field(entry, path, key, kind, where)
    worst = entry.get("worst")
    if worst is None:
        if entry["pass"] or not entry["failures"] or entry["values"]:
            raise SolverCheckError(f"{path}: {where}worst is missing beside values or a pass")
        return
    for key, kind in WORST_FIELDS.items():
        field(worst, path, key, kind, f"{where}worst.")
    share_of_bound = abs(worst["solver_ps"] - worst["ngspice_ps"]) * 1e-12 / allowed(
        worst["ngspice_ps"] * 1e-12, BOUND_PERCENT, BOUND_PICOSECONDS)
    if abs(share_of_bound - worst["share_of_bound"]) > 1e-3:
        raise SolverCheckError(f"{path}: {where}worst.share_of_bound is "
                               f"{worst['share_of_bound']}, its values give "
                               f"{share_of_bound:.4f}")
    passed = not entry["failures"] and worst["share_of_bound"] <= 1.0
    if entry["pass"] != passed:
        raise SolverCheckError(f"{path}: {where}pass is {entry['pass']}, its failures and "
                               f"worst error give {passed}")


def report_text(kit, records, subset):
    """The solver report of a kit from the records of its corners."""
    lines = [f"# Table solver against ngspice, {kit.name}", "",
             "Generated by `python -m crossings solver-report` from the records that these "
             "commands wrote:", ""]
    lines += [f"- `{record['command']}`" for record in records]
    scope = ("some corners of the kit only, not the kit's report" if subset
             else "every corner of the kit")
    lines += ["", f"Corners: {', '.join(r['corner'] for r in records)} ({scope}).", "",
              f"Each arc is run at {RANDOM_POINTS + 1} points between grid lines (seed "
              f"{records[0]['seed']}, one in the last interval of both axes) and at the "
              f"fastest-slew, lightest-load point. Delays are compared at the kit's "
              f"thresholds and at {TRIP:g}%, slews at the kit's slew thresholds, and the "
              f"crossing of every stored share above the point's dip band as a delay from the "
              f"input's threshold. The bound "
              f"is {BOUND_PERCENT:g}% or {BOUND_PICOSECONDS:g} ps, whichever is larger. Wall "
              f"times are those of one ngspice process at a time and of the solver in one "
              f"process with OMP_NUM_THREADS as given per corner. ngspice's cover its survey "
              f"and stored sessions, each of which loads the models. The solver's exclude "
              f"the loading of its tables, given per corner.", "",
              "| corner | cell | grid | points | worst share of the bound | worst | median error "
              "(%) | ngspice (s) | solver (s) | ratio | result |",
              "|---|---|---|---|---|---|---|---|---|---|---|"]
    misses = []
    banded = []
    for record in records:
        for entry in record["cells"]:
            worst = entry["worst"]
            result = "pass" if entry["pass"] else "left out"
            banded += [(record["corner"], entry["cell"], line) for line in entry["banded"]]
            if not entry["pass"]:
                misses.append((record["corner"], entry))
            if worst is None:
                lines.append(f"| {record['corner']} | {entry['cell']} | | | | did not run | | "
                             f"| | | {result} |")
                continue
            where = (f"{worst['label']}, {worst['arc']}, {worst['slew_ps']:.1f} ps, "
                     f"{worst['load_ff']:.3f} fF: {worst['solver_ps']:.2f} against "
                     f"{worst['ngspice_ps']:.2f} ps")
            lines.append(f"| {record['corner']} | {entry['cell']} | {entry['grid']} | "
                         f"{entry['points']} | {worst['share_of_bound']:.2f} | {where} | "
                         f"{entry['median_error_pct']:.2f} | {entry['ngspice_wall_s']:.1f} | "
                         f"{entry['solver_wall_s']:.1f} | {entry['ratio']:.2f} | {result} |")
    lines += ["", "| corner | table set | table set-up (s) | OMP_NUM_THREADS |",
              "|---|---|---|---|"]
    lines += [f"| {r['corner']} | {r['table_set']} | {r['table_setup_s']:.1f} | {r['threads']} |"
              for r in records]
    if banded:
        lines += ["", "## Shares inside a dip band", "",
                  "These points return against their edge below share 0.1 before they move "
                  "along it. Their shares up to the deeper dip of the two engines, plus 0.01, "
                  "have no stable crossing and are not compared.", ""]
        lines += [f"- {cell} at {corner}: {line}" for corner, cell, line in banded]
    if misses:
        lines += ["", "## Left out", ""]
        for corner, entry in misses:
            reasons = entry["failures"][:3] or [f"worst error {entry['worst']['share_of_bound']:.2f}"
                                                f" of the bound"]
            lines += [f"- {entry['cell']} at {corner}: {'; '.join(reasons)}"]
    return "\n".join(lines) + "\n"


def report_path(out, kit, corners, every):
    name = kit.name if every else "+".join([kit.name, *sorted(corners)])
    return Path(out) / "solver" / f"{name}.md"


def write_report(kit, corners, build, out, log=print):
    """Read each corner's record and write the kit's solver report."""
    every = sorted(corners) == sorted(kit.corners)
    records = [read_record(record_path(build, kit, corner, kit.cells), kit, corner)
               for corner in corners]
    path = report_path(out, kit, corners, every)
    files.write_text(path, report_text(kit, records, not every))
    log(f"wrote {path}")
    return path

