# icy-crossings command line

import argparse
import sys
import time
from pathlib import Path

from . import grid as grids_module
from .kit import ROOT, KitError, load_kit
from .liberty import liberty_path, usable_records, write_library
from .characterise import characterise
from .logic import LogicError
from .measure import MeasureError
from .ngspice import NgspiceError
from .pending import PendingError, read_rows, violations
from .remeasure import check as remeasure_check
from .store import CrossingError
from . import alpha, sweep, tablecheck, tables


def command_line(args):
    return "python -m crossings " + " ".join(args)


def built_cells(kit, corner, cells):
    if cells:
        return cells
    if corner not in kit.built:
        raise KitError(f"{kit.path}: no cells are built at {corner}")
    return kit.built[corner]


def run_characterise(options, argv):
    kit = load_kit(options.kit)
    corner = kit.corner(options.corner)
    cells = built_cells(kit, corner.name, options.cells)
    grids = grids_module.read_grids(ROOT / "kits" / f"{kit.name}.grids.toml")
    started = time.time()
    characterise(kit, corner.name, cells, grids, options.build, options.workers)
    print(f"characterised {len(cells)} cells at {corner.name} in {time.time() - started:.0f} s")
    return run_liberty(options, argv)


def run_liberty(options, argv):
    kit = load_kit(options.kit)
    corner = kit.corner(options.corner)
    cells = built_cells(kit, corner.name, options.cells)
    records, left_out = usable_records(kit, corner.name, cells, options.build)
    if not records:
        raise KitError(f"{kit.name} {corner.name}: no cell could be written")
    command = f"python -m crossings liberty --kit {kit.name} --corner {corner.name}"
    path = write_library(kit, corner.name, records, liberty_path(options.build, kit, corner.name),
                         command)
    print(f"wrote {path} ({len(records)} cells, {len(left_out)} left out)")
    return 0


def run_grid(options, argv):
    kit = load_kit(options.kit)
    corner = kit.corner(options.corner)
    path = ROOT / "kits" / f"{kit.name}.grids.toml"
    grids = grids_module.read_grids(path) if path.is_file() else {}
    notes = {}
    for cell in options.cells:
        print(f"refining {cell} at {corner.name}")
        slews, loads, report = grids_module.refine(kit, corner.name, cell, options.build,
                                                   options.workers)
        grids[cell] = (slews, loads)
        notes[cell] = report
    grids_module.write_grids(path, grids, command_line(argv), notes)
    print(f"wrote {path}")
    return 0


def run_remeasure(options, argv):
    kit = load_kit(options.kit)
    corner = kit.corner(options.corner)
    cells = built_cells(kit, corner.name, options.cells)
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
    for name, helptext in (("characterise", "simulate a kit corner and write its Liberty"),
                           ("liberty", "write Liberty from the waveform store"),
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
    command = sub.add_parser("pending", help="print the pending list and check its rows")
    command.add_argument("path")
    options = parser.parse_args(argv)
    handlers = {"characterise": run_characterise, "liberty": run_liberty, "grid": run_grid,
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
