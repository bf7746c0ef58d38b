# icy-crossings command line

import argparse
import sys
import time
from pathlib import Path

from . import grid as grids_module
from .kit import ROOT, KitError, load_kit
from .liberty import assemble, group_path, write_cell_group
from .characterise import characterise_cell
from .logic import LogicError
from .measure import MeasureError
from .ngspice import NgspiceError
from .pending import PendingError, read_rows, violations
from .remeasure import check as remeasure_check
from .store import CrossingError, store_path
from .store import load as load_store
from . import alpha, sweep, tablecheck, tables
from . import characterise as characterise_module


def command_line(args):
    return "python -m crossings " + " ".join(args)


def built_cells(kit, corner, cells):
    if cells:
        return cells
    if corner not in kit.built:
        raise KitError(f"{kit.path}: no cells are built at {corner}")
    return kit.built[corner]


def selection(options):
    """Kit, corner and cells named on the command line, the built cells by default."""
    kit = load_kit(options.kit)
    corner = kit.corner(options.corner)
    return kit, corner, built_cells(kit, corner.name, options.cells)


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


def run_characterise(options, argv):
    kit, corner, cells = selection(options)
    grids_path = ROOT / "kits" / f"{kit.name}.grids.toml"
    grids = grids_module.read_grids(grids_path)
    plan = [(cell, grids_module.grid_of(grids, grids_path, cell, corner.name)) for cell in cells]
    started = time.time()
    for cell, grid in plan:
        _, record = characterise_cell(kit, corner, cell, grid, options.build, options.workers)
        publish(kit, corner.name, record, options.build)
    print(f"characterised {len(cells)} cells at {corner.name} in {time.time() - started:.0f} s")
    return 0


def run_liberty(options, argv):
    kit, corner, cells = selection(options)
    for cell in cells:
        publish(kit, corner.name, load_store(store_path(options.build, kit.name, corner.name,
                                                        cell)), options.build)
    return run_assemble(options, argv)


def run_assemble(options, argv):
    kit, corner, cells = selection(options)
    path, left_out = assemble(kit, corner.name, cells, options.build)
    print(f"wrote {path} ({len(cells) - len(left_out)} cells, {len(left_out)} left out)")
    return 0


def run_grid(options, argv):
    kit = load_kit(options.kit)
    corner = kit.corner(options.corner)
    path = ROOT / "kits" / f"{kit.name}.grids.toml"
    for cell in options.cells:
        print(f"refining {cell} at {corner.name}")
        slews, loads, report = grids_module.refine(kit, corner.name, cell, options.build,
                                                   options.workers)
        command = (f"python -m crossings grid --kit {kit.name} --corner {corner.name} "
                   f"--cells {cell} --workers {options.workers}")
        grids_module.write_grid(path, cell, corner.name, slews, loads, command, report)
        print(f"wrote {cell} at {corner.name} into {path}")
    return 0


def run_step_check(options, argv):
    kit, corner, cells = selection(options)
    grids_path = ROOT / "kits" / f"{kit.name}.grids.toml"
    grids = grids_module.read_grids(grids_path)
    failed = 0
    for cell in cells:
        grid = grids_module.grid_of(grids, grids_path, cell, corner.name)
        folder = Path(options.build) / "runs" / kit.name / corner.name / cell / "steps"
        setups = characterise_module.setup_cells(kit, [cell])
        characterise_module.truth_tables(kit, corner, setups, folder / "truth")
        points, blocks = characterise_module.step_points(setups[0], grid)
        moves = characterise_module.step_moves(kit, corner, setups, points, folder,
                                               blocks=blocks)
        for point, ratio, share, move in moves:
            print(f"{cell} {corner.name} {point.arc.key} {point.slew * 1e12:.1f} ps "
                  f"{point.load * 1e15:.2f} fF: halving moves share {share:g} by "
                  f"{move * 1e12:.3f} ps, {ratio:.2f} of the limit")
        worst = max(moves, key=lambda m: m[1])
        verdict = "PASS" if worst[1] <= 1 else "FAIL"
        failed += verdict == "FAIL"
        print(f"{verdict} step halving of {cell} at {corner.name}: worst {worst[1]:.2f} of the "
              f"limit at {worst[0].arc.key} {worst[0].slew * 1e12:.1f} ps "
              f"{worst[0].load * 1e15:.2f} fF")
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
    passed, report = remeasure_check(kit, corner.name, cells, options.build)
    print(f"{'PASS' if passed else 'FAIL'} re-measurement, report {report}")
    return 0 if passed else 1


def run_sweep(options, argv):
    kit = load_kit(options.kit)
    sweep_set = sweep.find_set(kit, options.process, options.temp)
    started = time.time()
    summary = sweep.build_set(kit, sweep_set, options.build, command_line(argv))
    print(f"swept {len(summary['geometries'])} geometries of {kit.name} at {sweep_set.name} "
          f"in {time.time() - started:.0f} s")
    return 0


def run_table_check(options, argv):
    kit = load_kit(options.kit)
    sweep_set = sweep.find_set(kit, options.process, options.temp)
    passed, report = tablecheck.check_set(kit, sweep_set, options.build, count=options.points,
                                          segment_count=options.segments)
    report["command"] = command_line(argv)
    path = tables.table_folder(options.build, kit.name, sweep_set.name) / "check.json"
    tablecheck.write_report(path, report)
    print(f"{'PASS' if passed else 'FAIL'} table check of {kit.name} {sweep_set.name}, "
          f"report {path}")
    return 0 if passed else 1


def run_report(options, argv):
    kit = load_kit(options.kit)
    command = command_line(argv)
    rows, missing = alpha.fit_kit(kit, options.build)
    out = Path(options.out)
    alpha.write_report(out / "alpha" / f"{kit.name}.md", kit, rows, missing, command)
    tablecheck.write_tables_report(out / "tables" / f"{kit.name}.md", kit, options.build,
                                   command)
    print(f"wrote {out / 'alpha' / (kit.name + '.md')} and {out / 'tables' / (kit.name + '.md')}")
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


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    parser = argparse.ArgumentParser(prog="crossings")
    sub = parser.add_subparsers(dest="command", required=True)
    for name, helptext in (("characterise", "simulate cells at a corner into the store and "
                                            "write their cell groups"),
                           ("liberty", "write cell groups from the store and assemble the "
                                       "corner's library"),
                           ("assemble", "assemble a corner's library from its cell groups"),
                           ("step-check", "halve the stored step at the corners and middle "
                                          "of each grid"),
                           ("grid", "refine NLDM grids of cells")):
        command = sub.add_parser(name, help=helptext)
        command.add_argument("--kit", required=True)
        command.add_argument("--corner", required=True)
        command.add_argument("--cells", nargs="*", default=[])
        command.add_argument("--build", default=str(ROOT / "build"))
        command.add_argument("--workers", type=int, default=1)
    command = sub.add_parser("remeasure", help="compare re-measured delays with direct measures")
    command.add_argument("--kit", required=True)
    command.add_argument("--corner", required=True)
    command.add_argument("--cells", nargs="*", default=[])
    command.add_argument("--build", default=str(ROOT / "build"))
    for name, helptext in (("sweep", "sweep every device geometry of a kit at one set"),
                           ("table-check", "compare a set's tables with direct ngspice runs")):
        command = sub.add_parser(name, help=helptext)
        command.add_argument("--kit", required=True)
        command.add_argument("--process", required=True)
        command.add_argument("--temp", required=True, type=float)
        command.add_argument("--build", default=str(ROOT / "build"))
        if name == "table-check":
            command.add_argument("--points", type=int, default=tablecheck.POINTS)
            command.add_argument("--segments", type=int, default=tablecheck.SEGMENTS)
    command = sub.add_parser("report", help="write the table and alpha-power reports of a kit")
    command.add_argument("--kit", required=True)
    command.add_argument("--build", default=str(ROOT / "build"))
    command.add_argument("--out", default=str(ROOT / "reports"))
    command = sub.add_parser("summary", help="print the points and wall time of every store")
    command.add_argument("--build", default=str(ROOT / "build"))
    command = sub.add_parser("pending", help="print the pending list and check its rows")
    command.add_argument("path")
    options = parser.parse_args(argv)
    handlers = {"characterise": run_characterise, "liberty": run_liberty, "grid": run_grid,
                "assemble": run_assemble, "step-check": run_step_check,
                "summary": run_summary,
                "remeasure": run_remeasure, "pending": run_pending, "sweep": run_sweep,
                "table-check": run_table_check, "report": run_report}
    try:
        return handlers[options.command](options, argv)
    except (KitError, NgspiceError, CrossingError, MeasureError, LogicError,
            PendingError, FileNotFoundError, sweep.SweepError, tables.TableError,
            tablecheck.CheckError, alpha.FitError) as error:
        print(f"crossings: error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
