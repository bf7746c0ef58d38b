# icy-crossings command line

import argparse
import os
import sys
import time
from contextlib import contextmanager
from pathlib import Path

from . import files, ngspice
from . import grid as grids_module
from .kit import ROOT, KitError, load_kit
from .liberty import (assemble, check_store_current, group_path, grids_file, whole_corner,
                      withdraw, withdraw_changed, write_cell_group)
from .characterise import characterise_cell
from .logic import LogicError
from .measure import MeasureError
from .ngspice import NgspiceError, end_on_signals, restore_signals
from .pending import PendingError, covers, read_rows, unlisted, violations
from .remeasure import check as remeasure_check
from .store import SHARES, CrossingError, StoreError, failure_path, store_path
from .store import load as load_store
from . import alpha, sweep, tablecheck, tables
from . import chargecheck, solver, solvercheck
from . import characterise as characterise_module
from .study import cases as review_cases
from .study import chains, curves, receiver
from .study import predict as study_predict
from .study import report as study_report
from .tasks import SAMPLE, sample_corners_of


class OutputError(Exception):
    """A report folder that can't be written."""


def command_line(args):
    return "python -m crossings " + " ".join(args)


def built_cells(kit, corner, cells):
    if cells:
        twice = sorted({cell for cell in cells if cells.count(cell) > 1})
        if twice:
            raise KitError(f"--cells names {', '.join(twice)} more than once")
        return cells
    if corner not in kit.built:
        raise KitError(f"{kit.path}: no cells are built at {corner}")
    return kit.built[corner]


def selection(options):
    """Kit, corner and cells named on the command line, the built cells by default."""
    kit = load_kit(options.kit)
    corner = kit.corner(options.corner)
    return kit, corner, built_cells(kit, corner.name, options.cells)


def grids_path(options, kit):
    return Path(options.grids) if options.grids else grids_file(kit)


@contextmanager
def owned_runs(locks, folders, argv):
    """Hold a command's locks, and stop while a killed run's ngspice still runs in its folders.

    The check comes once the locks are held, so an ngspice found then belongs to no
    live command and would write into the folders of this one.
    """
    with files.run_locks(locks, command_line(argv)):
        ngspice.refuse_left_running(folders)
        yield


def cell_folders(options, kit, corner, cell):
    """Every run folder of a cell: characterisation and step check, grid, re-measurement.

    The solver check's folder is left out, because its own lock guards it and a
    live check may run there while the cell is characterised or assembled.
    """
    runs = Path(options.build) / "runs" / kit.name / corner.name
    return [runs / cell, runs / f"grid_{cell}", runs / "remeasure" / cell]


def cell_locks(options, kit, corner, cells, argv):
    """Locks of the cells' run folders and stores, held for the whole command."""
    runs = Path(options.build) / "runs" / kit.name / corner.name
    return owned_runs([runs / f"{cell}.lock" for cell in cells],
                      [folder for cell in cells
                       for folder in cell_folders(options, kit, corner, cell)], argv)


def set_lock(options, kit, sweep_set, argv):
    """Lock of a sweep set's runs and tables, held for the whole command.

    Every run folder of the set, build/runs/<kit>/<command>_<set>, is checked for
    ngspice processes that a killed sweep, check or fit left running.
    """
    runs = Path(options.build) / "runs" / kit.name
    return owned_runs([runs / f"{sweep_set.name}.lock"],
                      sorted(runs.glob(f"*_{sweep_set.name}")), argv)


def left_out_status(options, kit, corner_name, left_out):
    """0 when every cell left out stands on the pending list, else 1."""
    if not left_out:
        return 0
    missing = unlisted(read_rows(options.pending), kit.name, corner_name, left_out)
    for cell in left_out:
        state = "not on" if cell in missing else "stands on"
        print(f"{cell} {corner_name}: left out of the library, {state} {options.pending}")
    return 1 if missing else 0


def publish(kit, corner_name, record, build):
    """Write a cell group from a store, or remove a stale one where the store failed."""
    cell = record["meta"]["cell"]
    path = group_path(build, kit.name, corner_name, cell)
    failures = record["meta"]["failures"]
    if failures:
        path.unlink(missing_ok=True)
        print(f"{cell} {corner_name}: no cell group, {len(failures)} failed points, first: "
              f"{failures[0]}")
        return None
    path = write_cell_group(kit, corner_name, record, build)
    print(f"wrote {path}")
    return path


# Errors that leave one cell out of a characterisation and let the others run
CELL_ERRORS = (NgspiceError, CrossingError, MeasureError, LogicError, StoreError)


def characterise_one(options, kit, corner, cell, grid, argv):
    """Characterise one cell under its lock and publish it; return False if it is left out.

    A marker stands beside the store from before the first removal until the
    cell group is written, so a run that ends at any point, a SIGKILL included,
    leaves the cell marked as failed.
    """
    marker = failure_path(options.build, kit.name, corner.name, cell)
    files.write_text(marker, f"did not finish: pid {os.getpid()}, {command_line(argv)}\n")
    withdraw(kit, corner.name, cell, options.build, keep=[marker])
    try:
        _, record = characterise_cell(kit, corner, cell, grid, options.build, options.workers)
    except BaseException as error:
        reason = (f"ended with exit status {error.code}" if isinstance(error, SystemExit)
                  else f"{type(error).__name__}: {error}")
        files.write_text(marker, reason + "\n")
        print(f"{cell} {corner.name}: characterisation failed, wrote {marker}")
        if isinstance(error, CELL_ERRORS):
            print(f"{cell} {corner.name}: {reason}")
            return False
        raise
    published = publish(kit, corner.name, record, options.build)
    marker.unlink()
    return published is not None


def run_characterise(options, argv):
    if options.engine == "solver":
        return run_characterise_solver(options, argv)
    kit, corner, cells = selection(options)
    path = grids_path(options, kit)
    grids = grids_module.read_grids(path)
    plan = [(cell, grids_module.grid_of(grids, path, cell, corner.name)) for cell in cells]
    started = time.time()
    with cell_locks(options, kit, corner, cells, argv):
        left_out = [cell for cell, grid in plan
                    if not characterise_one(options, kit, corner, cell, grid, argv)]
    print(f"characterised {len(cells)} cells at {corner.name} in {time.time() - started:.0f} s")
    return left_out_status(options, kit, corner.name, left_out)


def solver_status(kit, corner_name, cells, pending_path):
    """0 when every cell left out of the solver's results stands on the pending list, else 1."""
    rows = read_rows(pending_path)
    status = 0
    for cell in cells:
        item = f"{cell}/{corner_name}/present"
        listed = any(covers(key, "crossings", "solver", item) for _, key, _ in rows)
        state = "stands on" if listed else "not on"
        print(f"{cell} {corner_name}: left out of the solver's results, {state} {pending_path}")
        status |= not listed
    return status


def run_characterise_solver(options, argv):
    """Fill the solver's own store and cell groups from the device tables.

    Only cells that passed the corner's current solver check are simulated. A
    cell that missed it is left out, and so is one whose grid holds a failed point.
    """
    kit, corner, cells = selection(options)
    path = grids_path(options, kit)
    grids = grids_module.read_grids(path)
    plan = [(cell, grids_module.grid_of(grids, path, cell, corner.name)) for cell in cells]
    own = solver.build_folder(options.build)
    sweep_set = sweep.find_set(kit, corner.process, corner.temperature)
    verdicts = solvercheck.verdicts(kit, corner.name, cells, options.build)
    locks = [own / "runs" / kit.name / corner.name / f"{cell}.lock" for cell in cells]
    missed, failed = [], []
    with set_lock(options, kit, sweep_set, argv), owned_runs(locks, [], argv):
        # Leave out the cells that missed the check before any table is loaded
        for cell, _ in plan:
            withdraw(kit, corner.name, cell, own)
            entry = verdicts[cell]
            if not entry["pass"]:
                reason = (entry["failures"][:1] or
                          [f"worst error {entry['worst']['share_of_bound']:.2f} of the bound"])[0]
                files.write_text(failure_path(own, kit.name, corner.name, cell),
                                 f"left out: the solver check missed: {reason}\n")
                missed.append(cell)
        plan = [(cell, grid) for cell, grid in plan if cell not in missed]
        if plan:
            models, table_set = solver.corner_models(kit, corner, options.build,
                                                     [cell for cell, _ in plan])
        for cell, grid in plan:
            marker = failure_path(own, kit.name, corner.name, cell)
            try:
                _, stored = solver.characterise_cell(kit, corner, cell, grid, options.build,
                                                     models, table_set)
            except (solver.SolverError, LogicError, CrossingError, StoreError) as error:
                files.write_text(marker, f"{type(error).__name__}: {error}\n")
                print(f"{cell} {corner.name}: solver characterisation failed: {error}")
                failed.append(cell)
                continue
            if publish(kit, corner.name, stored, own) is None:
                files.write_text(marker, f"{len(stored['meta']['failures'])} failed points, "
                                         f"first: {stored['meta']['failures'][0]}\n")
                failed.append(cell)
    status = solver_status(kit, corner.name, missed, options.pending)
    return status | left_out_status(options, kit, corner.name, failed)


def run_solver_check(options, argv):
    kit = load_kit(options.kit)
    corner = kit.corner(options.corner)
    cells = options.cells or list(kit.cells)
    built_cells(kit, corner.name, cells)
    sweep_set = sweep.find_set(kit, corner.process, corner.temperature)
    runs = Path(options.build) / "runs" / kit.name / corner.name
    locks = [runs / f"solver_{cell}.lock" for cell in cells]
    folders = [runs / f"solver_{cell}" for cell in cells]
    with set_lock(options, kit, sweep_set, argv), owned_runs(locks, folders, argv):
        record, path = solvercheck.run_check(kit, corner.name, cells, options.build,
                                             command_line(argv))
    problems = solvercheck.pending_problems(record, read_rows(options.pending))
    for line in problems:
        print(f"crossings: {line}")
    missed = [entry["cell"] for entry in record["cells"] if not entry["pass"]]
    print(f"{'FAIL' if problems else 'PASS'} solver check of {kit.name} {corner.name}: "
          f"{len(record['cells']) - len(missed)} cells within the bound, {len(missed)} left out"
          f"{' and listed' if missed and not problems else ''}; record {path}")
    return 1 if problems else 0


def run_solver_report(options, argv):
    kit = load_kit(options.kit)
    corners = options.corners or list(kit.corners)
    for corner in corners:
        kit.corner(corner)
    writable_folder(options.out)
    solvercheck.write_report(kit, corners, options.build, options.out)
    return 0


def run_liberty(options, argv):
    kit, corner, cells = selection(options)
    written = []
    with cell_locks(options, kit, corner, cells, argv):
        for cell in cells:
            marker = failure_path(options.build, kit.name, corner.name, cell)
            if marker.is_file():
                print(f"{cell} {corner.name}: no cell group, its characterisation failed "
                      f"({marker.read_text(errors='replace').strip()})")
                continue
            path = store_path(options.build, kit.name, corner.name, cell)
            record = load_store(path)
            check_store_current(kit, corner.name, record, path, grids_path(options, kit))
            check_engine(options.build, kit, record, path)
            if publish(kit, corner.name, record, options.build) is not None:
                written.append(cell)
        withdraw_changed(kit, corner.name, written, options.build)

    # Assemble once the locks are released, under its own
    return assemble_selection(options, argv, kit, corner, cells)


def check_engine(build, kit, record, path):
    """Fail unless a store's engine is the build folder's, and a solver store is current."""
    engine = record["meta"]["engine"]
    wanted = "solver" if solver.is_own_folder(build) else "ngspice"
    if engine != wanted:
        raise StoreError(f"{path}: a store of {engine} in a build folder of {wanted}")
    if engine == "solver":
        solver.check_store(kit, record, path, Path(build).parent)


def run_assemble(options, argv):
    return assemble_selection(options, argv, *selection(options))


def assemble_selection(options, argv, kit, corner, cells):
    """The corner's library when cells are every built cell, else a library of them alone."""
    # Take no committed group into the solver's folder, and only current solver stores
    own = solver.is_own_folder(options.build)
    with cell_locks(options, kit, corner, cells, argv):
        path, left_out = assemble(
            kit, corner.name, cells, options.build, grids_path=grids_path(options, kit),
            command=command_line(argv), committed=not own,
            store_check=(lambda record, stored: check_engine(options.build, kit, record, stored))
            if own else None)
    print(f"wrote {path} ({len(cells) - len(left_out)} cells, {len(left_out)} left out)")
    if not whole_corner(kit, corner.name, cells):
        print(f"{kit.name} {corner.name}: a library of {', '.join(cells)} alone; the corner's "
              f"library is written only for every cell built there")
    return left_out_status(options, kit, corner.name, left_out)


def run_grid(options, argv):
    kit, corner, cells = selection(options)
    path = grids_path(options, kit)
    with cell_locks(options, kit, corner, cells, argv):
        for cell in cells:
            print(f"refining {cell} at {corner.name}")
            slews, loads, report = grids_module.refine(kit, corner.name, cell, options.build,
                                                       options.workers)
            command = (f"python -m crossings grid --kit {kit.name} --corner {corner.name} "
                       f"--cells {cell} --workers {options.workers}")
            grids_module.write_grid(path, cell, corner.name, slews, loads, command, report)
            print(f"wrote {cell} at {corner.name} into {path}")
    return 0


def step_check_cell(options, kit, corner, cell, grid):
    """Halve the step at a cell's sample points; return True when every move is in the limit."""
    folder = Path(options.build) / "runs" / kit.name / corner.name / cell / "steps"
    setups = characterise_module.setup_cells(kit, [cell])
    characterise_module.truth_tables(kit, corner, setups, folder / "truth")
    points, blocks = characterise_module.step_points(setups[0], grid)
    moves = characterise_module.step_moves(kit, corner, setups, points, folder, blocks=blocks)
    for point, ratio, share, move, band in moves:
        above = f", shares above its dip band {band:.3f}" if band > SHARES[0] else ""
        print(f"{cell} {corner.name} {point.arc.key} {point.slew * 1e12:.1f} ps "
              f"{point.load * 1e15:.2f} fF: halving moves share {share:g} by "
              f"{move * 1e12:.3f} ps, {ratio:.2f} of the limit{above}")
    worst = max(moves, key=lambda m: m[1])
    verdict = "PASS" if worst[1] <= 1 else "FAIL"
    print(f"{verdict} step halving of {cell} at {corner.name}: worst {worst[1]:.2f} of the "
          f"limit at {worst[0].arc.key} {worst[0].slew * 1e12:.1f} ps "
          f"{worst[0].load * 1e15:.2f} fF")
    return verdict == "PASS"


def run_step_check(options, argv):
    kit, corner, cells = selection(options)
    path = grids_path(options, kit)
    grids = grids_module.read_grids(path)
    failed = 0
    with cell_locks(options, kit, corner, cells, argv):
        for cell in cells:
            grid = grids_module.grid_of(grids, path, cell, corner.name)
            failed += not step_check_cell(options, kit, corner, cell, grid)
    return 1 if failed else 0


def run_summary(options, argv):
    print("| kit | corner | cell | arcs | points | wall time a point (ms) | failed points |")
    print("|---|---|---|---|---|---|---|")
    found = 0
    for kit_name in ("sky130", "sg13g2"):
        kit = load_kit(kit_name)
        for corner, cells in kit.built.items():
            for cell in cells:
                path = store_path(options.build, kit.name, corner, cell)
                marker = failure_path(options.build, kit.name, corner, cell)
                if marker.is_file():
                    print(f"| {kit.name} | {corner} | {cell} | | | | characterisation "
                          f"failed: {marker.read_text(errors='replace').strip()} |")
                    found += 1
                    continue
                if not path.is_file():
                    continue
                record = load_store(path)
                meta = record["meta"]
                points = record["crossings"].shape[0] * record["crossings"].shape[1] \
                    * record["crossings"].shape[2]
                print(f"| {kit.name} | {corner} | {cell} | {record['crossings'].shape[0]} | "
                      f"{points} | {meta['wall_seconds_per_point'] * 1e3:.0f} | "
                      f"{len(meta['failures'])} |")
                found += 1
    if not found:
        raise KitError(f"{options.build}: no stores to summarise")
    return 0


def run_remeasure(options, argv):
    kit, corner, cells = selection(options)
    with cell_locks(options, kit, corner, cells, argv):
        for cell in cells:
            path = store_path(options.build, kit.name, corner.name, cell)
            check_store_current(kit, corner.name, load_store(path), path,
                                grids_path(options, kit))
        passed, report = remeasure_check(kit, corner.name, cells, options.build,
                                         command=command_line(argv))
    print(f"{'PASS' if passed else 'FAIL'} re-measurement, report {report}")
    return 0 if passed else 1


def run_receiver(options, argv):
    """Measure each cell's receiver curves and unloaded runs into its receiver file."""
    kit, corner, cells = selection(options)
    path = grids_path(options, kit)
    grids = grids_module.read_grids(path)
    for cell in cells:
        if cell not in kit.cells:
            raise KitError(f"{kit.limits_name()}: cell {cell} is not in the specification")
    plan = [(cell, grids_module.grid_of(grids, path, cell, corner.name)) for cell in cells]
    runs = Path(options.build) / "runs" / kit.name / corner.name
    failed = 0
    with owned_runs([runs / f"receiver_{cell}.lock" for cell in cells],
                    [runs / f"receiver_{cell}" for cell in cells], argv):
        for cell, axes in plan:
            written, failures = receiver.build_cell(kit, corner, cell, axes, options.build,
                                                    grids_path=path)
            for failure in failures:
                print(f"{cell} {corner.name}: failed {failure}")
            print(f"wrote {written} ({len(failures)} failed runs)")
            failed += bool(failures)
    return 1 if failed else 0


def current_inputs(kit, corner_name, cell, build, grids):
    """A cell's store and receiver file, each refused unless made from the current files."""
    path = store_path(build, kit.name, corner_name, cell)
    record = load_store(path)
    check_store_current(kit, corner_name, record, path, grids_file(kit))
    path = receiver.receiver_path(build, kit.name, corner_name, cell)
    measured = curves.load(path)
    receiver.check_current(kit, corner_name, cell, grids, grids_file(kit), measured, path)
    return record, measured


def review_inputs(build, names):
    """Stores and receiver files of the cells of the review cases that are named."""
    kit = load_kit(review_cases.KIT)
    corner = kit.corner(review_cases.CORNER)
    grids = grids_module.read_grids(grids_file(kit))
    records, receivers = {}, {}
    for name in names:
        item = review_cases.REVIEW[name]
        for cell in (item.driver, item.load):
            records[cell], receivers[cell] = current_inputs(kit, corner.name, cell, build, grids)
    return kit, corner, records, receivers


def run_predict(options, argv):
    """Print review cases predicted beside full ngspice runs, or write their runs to a file."""
    names = list(review_cases.REVIEW) if options.all or options.write else options.case
    unknown = [name for name in names if name not in review_cases.REVIEW]
    if unknown or not names:
        raise KitError(f"name a review case: {', '.join(review_cases.REVIEW)}")
    kit, corner, records, receivers = review_inputs(options.build, names)
    results = {}
    for name in names:
        item = review_cases.REVIEW[name]
        found, plan = study_report.predict_all(item, records, receivers, kit.thresholds)
        folder = Path(options.build) / "runs" / kit.name / corner.name / "review" / \
            name.replace(" ", "_")
        session = chains.run_chains(kit, corner, [item], [plan], folder)
        result = session.results[0]
        if isinstance(result, str):
            raise NgspiceError(f"{name}: the chain run failed: {result}")
        results[name] = {node: result[node].times for node in chains.NODES}
        edge = item.driver_arc.out_edge
        reference = study_predict.figures(result["driver"].times, result["load"].times, edge)
        origin = study_predict.input_middle(kit, item)
        print(f"{name}: {item.label}, ngspice {session.seconds:.1f} s")
        print(f"  {'figure':16s} {'ngspice':>10s}" + "".join(f" {m:>18s}"
                                                       for m in study_predict.METHODS))
        for figure in study_predict.FIGURES:
            line = f"  {figure:16s} {reference[figure] * 1e12:10.2f}"
            for method in study_predict.METHODS:
                if isinstance(found[method], str):
                    line += f" {'failed':>18s}"
                    continue
                values = study_predict.figures(found[method].driver, found[method].load, edge)
                error, ratio = study_predict.errors(values, reference, origin)[figure]
                line += f" {values[figure] * 1e12:9.2f} ({error * 1e12:+6.2f})"
            print(line)
        for method in study_predict.METHODS:
            if isinstance(found[method], str):
                print(f"  {method}: {found[method]}")
            else:
                print(f"  {method}: {found[method].seconds:.2f} s of Python")
    if options.write:
        text = review_cases.case_text(results, command_line(argv))
        files.write_text(options.write, text)
        print(f"wrote {options.write}")
    return 0


def run_receiver_report(options, argv):
    """Draw chains at corners, predict and run each, and write the kit's report."""
    kit = load_kit(options.kit)
    corners = options.corners or sample_corners_of(kit.name)
    build = Path(options.build)
    grids = grids_module.read_grids(grids_file(kit))
    found = {}
    for corner_name in corners:
        corner = kit.corner(corner_name)
        cells = options.cells or built_cells(kit, corner.name, [])
        if options.sample:
            cells = [cell for name, place, cell in SAMPLE if (name, place) == (kit.name,
                                                                               corner.name)]
        for cell in cells:
            current_inputs(kit, corner.name, cell, build, grids)
        rows = study_report.run_corner(kit, corner.name, cells, options.points, build,
                                       options.workers)
        study_report.save_rows(study_report.rows_path(build, kit.name, corner.name), rows)
        found[corner.name] = rows
    out = Path(options.out) / "receiver" / f"{kit.name}.md"
    study_report.write_report(kit, found, out, command_line(argv), options.points)
    print(f"wrote {out}")

    # Fail on a chain that could not be predicted or run; misses are listed, not failed
    failed = [(corner, row) for corner, rows in found.items() for row in rows
              if "failure" in row or "failure" in row.get("curve", {})]
    for corner, row in failed:
        print(f"{corner} {row['chain']['driver']} -> {row['chain']['load']}: "
              f"{row.get('failure') or row['curve']['failure']}")
    print(f"{'FAIL' if failed else 'PASS'} receiver report: {len(failed)} chains failed")
    return 1 if failed else 0


def run_sweep(options, argv):
    kit = load_kit(options.kit)
    sweep_set = sweep.find_set(kit, options.process, options.temp)
    started = time.time()
    with set_lock(options, kit, sweep_set, argv):
        summary = sweep.build_set(kit, sweep_set, options.build, command_line(argv))
    print(f"swept {len(summary['geometries'])} geometries of {kit.name} at {sweep_set.name} "
          f"in {time.time() - started:.0f} s")
    return 0


def run_table_check(options, argv):
    kit = load_kit(options.kit)
    sweep_set = sweep.find_set(kit, options.process, options.temp)
    with set_lock(options, kit, sweep_set, argv):
        passed, report = tablecheck.check_set(kit, sweep_set, options.build,
                                              count=options.points,
                                              segment_count=options.segments)
    report["command"] = command_line(argv)
    path = tables.table_folder(options.build, kit.name, sweep_set.name) / "check.json"
    tablecheck.write_report(path, report)
    print(f"{'PASS' if passed else 'FAIL'} table check of {kit.name} {sweep_set.name}, "
          f"report {path}")
    return 0 if passed else 1


def run_charge_check(options, argv):
    kit = load_kit(options.kit)
    sweep_set = sweep.find_set(kit, options.process, options.temp)
    with set_lock(options, kit, sweep_set, argv):
        passed, path = chargecheck.run_set(kit, sweep_set, options.build, command_line(argv))
    print(f"{'PASS' if passed else 'FAIL'} charge check of {kit.name} {sweep_set.name}, "
          f"report {path}")
    return 0 if passed else 1


def writable_folder(path):
    """Fail unless a folder exists or can be made where a user may write."""
    path = Path(path)
    existing = path
    while not existing.exists() and existing != existing.parent:
        existing = existing.parent
    if not existing.is_dir():
        raise OutputError(f"{path}: can't write reports there, {existing} is not a folder")
    if not os.access(existing, os.W_OK | os.X_OK):
        raise OutputError(f"{path}: can't write reports there, {existing} is not writable")


def report_sets(kit, names):
    """The sets a report takes: every set of the kit, or those named with --sets."""
    every = sweep.sweep_sets(kit)
    if not names:
        return every
    known = {item.name: item for item in every}
    for name in names:
        if name not in known:
            raise KitError(f"{kit.path}: --sets {name}: the kit has no such set "
                           f"(sets: {', '.join(known)})")
        if names.count(name) > 1:
            raise KitError(f"--sets names {name} twice")
    return [item for item in every if item.name in names]


def run_report(options, argv):
    kit = load_kit(options.kit)
    command = command_line(argv)
    out = Path(options.out)
    writable_folder(out)
    chosen = report_sets(kit, options.sets)
    subset = len(chosen) < len(sweep.sweep_sets(kit))
    # Name a report of some sets after them, so that it never stands in for the kit's
    name = "+".join([kit.name, *sorted(item.name for item in chosen)]) if subset else kit.name
    paths = {kind: out / kind / f"{name}.md" for kind in ("alpha", "tables")}
    runs = Path(options.build) / "runs" / kit.name
    locks = [runs / f"{item.name}.lock" for item in chosen]
    folders = sorted(folder for item in chosen for folder in runs.glob(f"*_{item.name}"))
    with owned_runs(locks, folders, argv):
        # Check every set whole before any fit or write
        # Keep only the reference tables, which the fits read
        references = [geometry.name for geometry in sweep.geometries(kit) if geometry.reference]
        table_sets = []
        for sweep_set in chosen:
            table_set = sweep.load_set(kit, sweep_set, options.build, checked=True,
                                       keep=references)
            tablecheck.accept_check(kit, table_set)
            table_sets.append(table_set)
            print(f"{kit.name} {sweep_set.name}: summary, {len(table_set.geometries)} tables "
                  f"and table check are whole")
        rows = alpha.fit_kit(kit, table_sets, options.build)
        left_out = [item.name for item in sweep.sweep_sets(kit) if item not in chosen]

        # Make both texts before writing either
        texts = {"alpha": alpha.report_text(kit, rows, left_out, command),
                 "tables": tablecheck.tables_report_text(
                     kit, table_sets, command, subset,
                     chargecheck.report_lines(kit, table_sets))}
        for kind in texts:
            try:
                paths[kind].parent.mkdir(parents=True, exist_ok=True)
            except OSError as error:
                raise OutputError(f"{paths[kind].parent}: can't make the report folder "
                                  f"({error.strerror})") from None
        try:
            files.write_texts({paths[kind]: text for kind, text in texts.items()})
        except OSError as error:
            raise OutputError(f"{error.filename}: can't write the report "
                              f"({error.strerror})") from None
    print(f"wrote {paths['alpha']} and {paths['tables']}")
    return 0


def run_pending(options, argv):
    rows = read_rows(options.path)
    print(f"{options.path}: {len(rows)} rows")
    for number, key, reason in rows:
        print(f"  {key}  {reason}")
    found = violations(rows)
    for line in found:
        print(f"not allowed on the list: {line}")
    return 1 if found else 0


# Cell commands, their help and the options they take besides cells, build and grids
CELL_COMMANDS = (
    ("characterise", "simulate cells at a corner into the store and write their cell groups",
     ("workers", "pending")),
    ("liberty", "write cell groups from the store, then the corner's library, or with --cells "
                "a library of those cells alone", ("pending",)),
    ("assemble", "assemble a corner's library from its cell groups, or with --cells a library "
                 "of those cells alone", ("pending",)),
    ("step-check", "halve the stored step at the corners and middle of each grid", ()),
    ("grid", "refine NLDM grids of cells", ("workers",)),
    ("remeasure", "compare re-measured delays with direct measures", ()),
    ("receiver", "measure receiver charge curves and unloaded output runs of cells", ()))


def worker_count(text):
    try:
        count = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a whole number") from None
    if count < 1:
        raise argparse.ArgumentTypeError(f"{count} workers: give 1 or more")
    return count


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    parser = argparse.ArgumentParser(prog="crossings")
    sub = parser.add_subparsers(dest="command", required=True)
    # Add the cell commands, each with the options it uses
    for name, helptext, extras in CELL_COMMANDS:
        command = sub.add_parser(name, help=helptext)
        command.add_argument("--kit", required=True)
        command.add_argument("--corner", required=True)
        if name == "grid":
            command.add_argument("--cells", nargs="+", required=True, help="cells to refine")
        else:
            command.add_argument("--cells", nargs="+", default=[],
                                 help="cells (default: every cell built at the corner)")
        command.add_argument("--build", default=str(ROOT / "build"))
        command.add_argument("--grids", help="grids file (default kits/<kit>.grids.toml)")
        if "workers" in extras:
            command.add_argument("--workers", type=worker_count, default=1,
                                 help="ngspice processes at once, 1 or more")
        if "pending" in extras:
            command.add_argument("--pending", default=str(ROOT / "signoff" / "pending"),
                                 help="pending list that may hold the cells left out")
        if name == "characterise":
            command.add_argument("--engine", choices=("ngspice", "solver"), default="ngspice",
                                 help="ngspice, or the table solver, whose stores, groups "
                                      "and libraries go under <build>/solver")
    for name, helptext in (("sweep", "sweep every device geometry of a kit at one set"),
                           ("table-check", "compare a set's tables with direct ngspice runs")):
        command = sub.add_parser(name, help=helptext)
        command.add_argument("--kit", required=True)
        command.add_argument("--process", required=True)
        command.add_argument("--temp", required=True, type=float)
        command.add_argument("--build", default=str(ROOT / "build"))
        if name == "table-check":
            command.add_argument("--points", type=int, default=tablecheck.POINTS,
                                 help=f"off-grid points, at least {tablecheck.MIN_POINTS}")
            command.add_argument("--segments", type=int, default=tablecheck.SEGMENTS,
                                 help=f"charge segments, at least {tablecheck.MIN_SEGMENTS}")
    command = sub.add_parser("charge-check", help="compare a set's charge differences with "
                                                  "ramped ngspice transients")
    command.add_argument("--kit", required=True)
    command.add_argument("--process", required=True)
    command.add_argument("--temp", required=True, type=float)
    command.add_argument("--build", default=str(ROOT / "build"))
    command = sub.add_parser("report", help="write the table and alpha-power reports of a kit")
    command.add_argument("--kit", required=True)
    command.add_argument("--build", default=str(ROOT / "build"))
    command.add_argument("--out", default=str(ROOT / "reports"))
    command.add_argument("--sets", nargs="+", metavar="SET",
                         help="report only these sets (such as tt_25C ff_n55C); each must be "
                              "swept and checked. By default every set of the kit")
    command = sub.add_parser("solver-check", help="run the table solver and ngspice on points "
                                                  "between grid lines and compare them")
    command.add_argument("--kit", required=True)
    command.add_argument("--corner", required=True)
    command.add_argument("--cells", nargs="+", default=[],
                         help="cells (default: every cell of the specification)")
    command.add_argument("--build", default=str(ROOT / "build"))
    command.add_argument("--pending", default=str(ROOT / "signoff" / "pending"),
                         help="pending list that must hold each cell and corner that misses")
    command = sub.add_parser("solver-report", help="write a kit's solver report from the "
                                                   "records of its corners")
    command.add_argument("--kit", required=True)
    command.add_argument("--corners", nargs="+", metavar="CORNER",
                         help="corners to report (default: every corner of the kit)")
    command.add_argument("--build", default=str(ROOT / "build"))
    command.add_argument("--out", default=str(ROOT / "reports"))
    command = sub.add_parser("summary", help="print the points and wall time of every store")
    command.add_argument("--build", default=str(ROOT / "build"))
    command = sub.add_parser("predict", help="predict review cases and print them beside "
                                             "full ngspice runs of the same chains")
    command.add_argument("--case", nargs="+", default=[], help="review cases by name")
    command.add_argument("--all", action="store_true", help="every review case")
    command.add_argument("--write", help="write every case's ngspice crossings to this file")
    command.add_argument("--build", default=str(ROOT / "build"))
    command = sub.add_parser("receiver-report", help="predict drawn chains, run them in "
                                                     "ngspice and write the kit's report")
    command.add_argument("--kit", required=True)
    command.add_argument("--corners", nargs="+", metavar="CORNER",
                         help="corners (default: the kit's sample corners)")
    command.add_argument("--cells", nargs="+", default=[],
                         help="cells (default: every cell built at the corner)")
    command.add_argument("--sample", action="store_true",
                         help="only the cells that CI characterises at each corner")
    command.add_argument("--points", type=worker_count, default=study_report.REPORT_POINTS,
                         help="chains for each pair and net kind")
    command.add_argument("--workers", type=worker_count, default=1,
                         help="sessions at once, one process each")
    command.add_argument("--build", default=str(ROOT / "build"))
    command.add_argument("--out", default=str(ROOT / "reports"))
    command = sub.add_parser("pending", help="print the pending list and check its rows")
    command.add_argument("path")
    options = parser.parse_args(argv)
    earlier = end_on_signals()
    handlers = {"characterise": run_characterise, "liberty": run_liberty, "grid": run_grid,
                "assemble": run_assemble, "step-check": run_step_check,
                "summary": run_summary,
                "remeasure": run_remeasure, "pending": run_pending, "sweep": run_sweep,
                "table-check": run_table_check, "charge-check": run_charge_check,
                "report": run_report, "solver-check": run_solver_check,
                "solver-report": run_solver_report, "receiver": run_receiver,
                "predict": run_predict, "receiver-report": run_receiver_report}
    try:
        return handlers[options.command](options, argv)
    except (KitError, NgspiceError, CrossingError, MeasureError, LogicError, PendingError,
            StoreError, files.LockError, FileNotFoundError, sweep.SweepError,
            tables.TableError, tablecheck.CheckError, alpha.FitError, OutputError,
            chargecheck.ChargeError, solver.SolverError,
            solvercheck.SolverCheckError, curves.ReceiverError,
            study_predict.PredictError, chains.ChainError) as error:
        print(f"crossings: error: {error}", file=sys.stderr)
        return 1
    finally:
        restore_signals(earlier)


if __name__ == "__main__":
    sys.exit(main())
