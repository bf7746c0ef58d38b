# Table accuracy against direct ngspice runs

import json
import re
from pathlib import Path

import numpy as np

from . import files, ngspice, sweep, tables

# Currents within 1% where above 1% of the on-current, charge differences within 2%
CURRENT_BOUND = 0.01
CURRENT_FLOOR = 0.01
CHARGE_BOUND = 0.02
CHARGE_FLOOR = 0.01

SEED = 20261219
POINTS = 300
SEGMENTS = 45

# Fewest points and segments a check may take: its first four points lie in last
# intervals (one for each axis and one for all three), and its segments take the
# three axes in turn
MIN_POINTS = 4
MIN_SEGMENTS = 3
SEGMENT_STEPS = 200
ATTEMPTS = 1000
CURRENTS = ("id", "ig", "ib", "is")
CHARGES = ("qg", "qd", "qs", "qb")


class CheckError(Exception):
    """A table check that could not run or read its results."""


def off_grid(axis, interval, fraction):
    return axis[interval] + fraction * (axis[interval + 1] - axis[interval])


def inside_junction_reach(vds, vbs):
    return vbs - vds <= tables.JUNCTION_REACH


def off_grid_points(axes, count, rng):
    """Points between grid lines in all three axes, inside the junction reach.

    The first three lie in the last interval of one axis each, the fourth in the
    last interval of all three.
    """
    points = []
    for number in range(count):
        for _ in range(ATTEMPTS):
            point = []
            for axis_number, axis in enumerate(axes):
                last = axis.size - 2
                if number < 3:
                    interval = last if number == axis_number else rng.integers(0, last + 1)
                elif number == 3:
                    interval = last
                else:
                    interval = rng.integers(0, last + 1)
                point.append(off_grid(axis, interval, rng.uniform(0.2, 0.8)))
            if inside_junction_reach(point[1], point[2]):
                points.append(point)
                break
        else:
            raise CheckError(f"no point inside the junction reach in {ATTEMPTS} draws")
    return np.array(points)


def passes(error, bound):
    return bool(error <= bound)


def check_points(value, bound, floor):
    """Count, index of the worst, relative errors and mask of the entries above the floor.

    An entry counts where ngspice or the table exceeds the floor, so a table value far
    above a small ngspice one is caught. Its error is taken relative to the ngspice
    value, or to the floor where ngspice lies below it.
    """
    direct, table = value
    counted = np.maximum(np.abs(direct), np.abs(table)) > floor
    scale = np.maximum(np.abs(direct), floor)
    errors = np.where(counted, np.abs(table - direct) / scale, 0)
    if not counted.any():
        return 0, None, errors, counted
    worst = int(np.argmax(errors))
    return int(counted.sum()), worst, errors, counted


def parse_points(text, count, names):
    """Values printed after each 'icy-point k' marker."""
    blocks = re.split(r"^icy-point (\d+)\s*$", text, flags=re.M)
    values = {}
    for index in range(1, len(blocks) - 1, 2):
        number = int(blocks[index])
        found = dict(re.findall(r"^(\S+) = (\S+)\s*$", blocks[index + 1], re.M))
        try:
            values[number] = {key: float(found[name]) for key, name in names.items()}
        except (KeyError, ValueError) as error:
            raise CheckError(f"point {number}: no value for {error}") from None
    if sorted(values) != list(range(count)):
        raise CheckError(f"read {len(values)} of {count} operating points")
    return values


def point_runs(names, points):
    """An .op at each bias point, printing the named vectors after an 'icy-point k' marker."""
    runs = []
    for number, (vgs, vds, vbs) in enumerate(points):
        runs += [f"alter vg dc={vgs:.9g}", f"alter vd dc={vds:.9g}", f"alter vb dc={vbs:.9g}",
                 "op", f"echo icy-point {number}", "print " + " ".join(names.values())]
    return runs


def operating_points(kit, sweep_set, geometries_list, plan, points, folder):
    """Terminal currents of every geometry at each point by a direct .op."""
    names = sweep.vector_names(plan, geometries_list, ())
    runs = point_runs(names, points)
    text = sweep.deck_text(kit, sweep_set, geometries_list, runs, "device_point.sp")
    output = ngspice.run_deck(kit, folder, "points", text)
    return parse_points(output, len(points), names)


def segment_runs(plan, geometries_list, segments, quantities):
    names = sweep.vector_names(plan, geometries_list, quantities)
    runs = ["save v(d) v(g) v(b) " + " ".join(names.values())]
    sources = ("vg", "vd", "vb")
    files = []
    for number, (axis, start, stop, fixed) in enumerate(segments):
        for other, value in enumerate(fixed):
            if other != axis:
                runs.append(f"alter {sources[other]} dc={value:.9g}")
        step = (stop - start) / SEGMENT_STEPS
        runs.append(f"dc {sources[axis]} {start:.9g} {stop + step / 2:.9g} {step:.9g}")
        name = f"segment_{number:03d}.raw"
        runs += [f"write {name}", "destroy all"]
        files.append(name)
    return names, runs, files


def random_segments(axes, count, rng):
    """Segments along one axis between off-grid ends at least two intervals apart."""
    segments = []
    for number in range(count):
        axis = number % 3
        for _ in range(ATTEMPTS):
            fixed = [off_grid(values, rng.integers(0, values.size - 1), rng.uniform(0.2, 0.8))
                     for values in axes]
            size = axes[axis].size
            first = int(rng.integers(0, size - 3))
            last = int(rng.integers(first + 2, size - 1))
            start = off_grid(axes[axis], first, rng.uniform(0.2, 0.8))
            stop = off_grid(axes[axis], last, rng.uniform(0.2, 0.8))
            ends = [list(fixed), list(fixed)]
            ends[0][axis], ends[1][axis] = start, stop
            if all(inside_junction_reach(end[1], end[2]) for end in ends):
                segments.append((axis, start, stop, fixed))
                break
        else:
            raise CheckError(f"no segment inside the junction reach in {ATTEMPTS} draws")
    return segments


def direct_charge_differences(kit, sweep_set, geometries_list, plan, segments, folder):
    """Charge differences along each segment from direct ngspice runs.

    For PSP, whose charges follow its terminal voltages, the capacitances of a fine
    sweep along the segment are integrated. For BSIM4 the charges at the two ends
    are taken as the table takes them: its own intrinsic charges plus the overlap and
    junction charges at its own internal voltages, from 1-D sweeps of this run.
    """
    family = sweep.FAMILIES[plan.family]
    quantities = family["charges"] + family["internal"]
    if not family["charges"]:
        quantities = family["capacitances"] + family["extrinsic"]
    names, runs, files = segment_runs(plan, geometries_list, segments, quantities)
    curve_names, extra, curve_files = sweep.curve_runs(plan, geometries_list, "curve")
    text = sweep.deck_text(kit, sweep_set, geometries_list, runs + extra)
    ngspice.run_deck(kit, folder, "segments", text)

    # Overlap and junction charge curves of each geometry
    curves = {}
    for group, (name, along_name) in curve_files.items():
        vectors = ngspice.read_vectors(Path(folder) / name, [along_name, *curve_names.values()])
        for index, geometry in enumerate(geometries_list, 1):
            along = vectors[along_name]
            parts = sweep.curves_of(plan.family, geometry, index, vectors, curve_names, along,
                                    group)
            curves.setdefault(geometry.name, {}).update(parts)
        (Path(folder) / name).unlink()

    result = []
    sources = ("v(g)", "v(d)", "v(b)")
    for (axis, start, stop, fixed), name in zip(segments, files):
        vectors = ngspice.read_vectors(Path(folder) / name, [*sources, *names.values()])
        along = vectors[sources[axis]]
        if along.size != SEGMENT_STEPS + 1 or abs(along[0] - start) > 1e-6 \
                or abs(along[-1] - stop) > 1e-3 * abs(stop - start):
            raise CheckError(f"{name}: {along.size} points from {along[0]:.6g} to "
                             f"{along[-1]:.6g} V, expected {SEGMENT_STEPS + 1} from "
                             f"{start:.6g} to {stop:.6g} V")
        differences = {"ends": (float(along[0]), float(along[-1]))}
        for index, geometry in enumerate(geometries_list, 1):
            values = tables.physical(plan.family, {key: vectors[names[(index, key)]]
                                                   for key in quantities}, vectors["v(d)"] < 0)
            if family["charges"]:
                ends = {key: values[key][[0, -1]] for key in family["internal"]}
                extrinsic = sweep.extrinsic_charges(
                    curves[geometry.name], ends["vgs"], ends["vds"],
                    sweep.junction_voltages(ends, geometry.sign))
                totals = {key: geometry.sign * values[key][[0, -1]] + extrinsic[key]
                          for key in CHARGES}
                differences[geometry.name] = {key: float(totals[key][1] - totals[key][0])
                                              for key in CHARGES}
            else:
                values["cgbov"] = sweep.gate_bulk_overlap(values, geometry)
                slopes = tables.charge_slopes(plan.family, values, geometry.sign, "total")
                differences[geometry.name] = {
                    key: float(tables.cumulative(along, slopes[key][axis], 0)[-1])
                    for key in CHARGES}
        result.append(differences)
        (Path(folder) / name).unlink()
    return result


def check_counts(count, segment_count):
    """Fail unless a check takes at least its minimum points and segments."""
    for option, value, minimum, reason in (
            ("--points", count, MIN_POINTS, "its first four points lie in last intervals"),
            ("--segments", segment_count, MIN_SEGMENTS,
             "its segments take each of the three axes in turn")):
        if isinstance(value, bool) or not isinstance(value, int) or value < minimum:
            raise CheckError(f"{option} {value} is below the table check's minimum of "
                             f"{minimum}, as {reason}")


def check_set(kit, sweep_set, build, geometries_list=None, plan=None, count=POINTS,
              segment_count=SEGMENTS, seed=SEED, log=print):
    """Compare every table of a set with direct runs at off-grid points."""
    check_counts(count, segment_count)
    kit_plan = sweep.sweep_plan(kit)
    plan = plan or kit_plan
    table_set = sweep.load_set(kit, sweep_set, build, plan, geometries_list)
    geometries_list = table_set.geometries
    loaded = table_set.tables
    vdd = sweep.set_vdd(kit, sweep_set)
    folder = Path(build) / "runs" / kit.name / f"check_{sweep_set.name}"

    # Draw points and segments on the n-type grid
    rng = np.random.default_rng(seed)
    points = off_grid_points(plan.axes, count, rng)
    segments = random_segments(plan.axes, segment_count, rng)
    log(f"checking {len(geometries_list)} tables of {kit.name} {sweep_set.name} at "
        f"{count} points and {segment_count} segments (seed {seed})")
    direct = operating_points(kit, sweep_set, geometries_list, plan, points, folder)
    charge_direct = direct_charge_differences(kit, sweep_set, geometries_list, plan, segments,
                                              folder)

    report = {"kit": kit.name, "set": sweep_set.name, "seed": seed, "points": count,
              "segments": segment_count, "current_bound": CURRENT_BOUND,
              "current_floor": CURRENT_FLOOR, "charge_bound": CHARGE_BOUND,
              "charge_floor": CHARGE_FLOOR, "geometries": [],
              "tables": {name: table.checksum for name, table in loaded.items()}}
    passed = True
    for index, geometry in enumerate(geometries_list, 1):
        table = loaded[geometry.name]
        sign = geometry.sign
        on = sweep.on_current(table, vdd, sign)
        if on is None:
            raise CheckError(f"{table.path}: the table does not reach |Vgs| = |Vds| = {vdd} V, "
                             f"where the on-current is taken")
        entry = {"name": geometry.name, "model": geometry.model, "params": geometry.params,
                 "on_current_A": on}

        # Currents at the points
        for quantity in CURRENTS:
            if quantity == "is":
                values = np.array([-(direct[n][(index, "id")] + direct[n][(index, "ig")]
                                     + direct[n][(index, "ib")]) for n in range(count)])
            else:
                values = np.array([direct[n][(index, quantity)] for n in range(count)])
            estimate = table.value(quantity, *(sign * points.T))
            counted, worst, errors, _ = check_points((values, estimate), CURRENT_BOUND,
                                                     CURRENT_FLOOR * on)
            item = {"counted": counted, "worst_pct": 0.0, "pass": True}
            if worst is not None:
                item.update(worst_pct=round(100 * float(errors[worst]), 4),
                            at_v=[round(float(v), 4) for v in sign * points[worst]],
                            direct_A=float(values[worst]), table_A=float(estimate[worst]),
                            **{"pass": passes(errors[worst], CURRENT_BOUND)})
            passed &= item["pass"]
            entry[quantity] = item

        # Charge differences along the segments
        swing = abs(float(table.value("qg", sign * vdd, 0.0, 0.0)
                          - table.value("qg", 0.0, 0.0, 0.0)))
        for quantity in CHARGES:
            values, estimate, where = [], [], []
            for (axis, _, _, fixed), found in zip(segments, charge_direct):
                ends = []
                for value in found["ends"]:
                    point = list(fixed)
                    point[axis] = value
                    ends.append(sign * np.array(point))
                estimate.append(float(table.value(quantity, *ends[1])
                                      - table.value(quantity, *ends[0])))
                values.append(found[geometry.name][quantity])
                where.append((axis, ends[0], ends[1]))
            values, estimate = np.array(values), np.array(estimate)
            counted, worst, errors, _ = check_points((values, estimate), CHARGE_BOUND,
                                                     CHARGE_FLOOR * swing)
            item = {"counted": counted, "worst_pct": 0.0, "pass": True}
            if worst is not None:
                axis, first, last = where[worst]
                item.update(worst_pct=round(100 * float(errors[worst]), 4),
                            along=tables.AXES[axis],
                            from_v=[round(float(v), 4) for v in first],
                            to_v=[round(float(v), 4) for v in last],
                            direct_fC=float(values[worst]) * 1e15,
                            table_fC=float(estimate[worst]) * 1e15,
                            **{"pass": passes(errors[worst], CHARGE_BOUND)})
            passed &= item["pass"]
            entry[quantity] = item
        report["geometries"].append(entry)
        log(f"  {geometry.name}: worst current "
            f"{max(entry[q]['worst_pct'] for q in CURRENTS):.3f}%, worst charge difference "
            f"{max(entry[q]['worst_pct'] for q in CHARGES):.3f}%")
    report["pass"] = bool(passed)
    return passed, report


def write_report(path, report):
    files.write_text(path, json.dumps(report, indent=1, sort_keys=True) + "\n")


def accept_check(kit, table_set):
    """Fail unless a set's check took today's bounds and floors and the minimum counts."""
    check, path = table_set.check, table_set.folder / "check.json"
    again = sweep.set_command(kit, table_set.sweep_set, "table-check")
    for key, value in (("current_bound", CURRENT_BOUND), ("current_floor", CURRENT_FLOOR),
                       ("charge_bound", CHARGE_BOUND), ("charge_floor", CHARGE_FLOOR)):
        if check.get(key) != value:
            raise CheckError(f"{path}: {key} is {check.get(key)!r}, the check now takes "
                             f"{value}; run it again ({again})")
    for key, minimum in (("points", MIN_POINTS), ("segments", MIN_SEGMENTS)):
        if check[key] < minimum:
            raise CheckError(f"{path}: {key} {check[key]} is below the check's minimum of "
                             f"{minimum}; run it again ({again})")


def count_words(numbers):
    numbers = [str(number) for number in numbers]
    return numbers[0] if len(numbers) == 1 else f"{', '.join(numbers[:-1])} and {numbers[-1]}"


def tables_report_text(kit, table_sets, command, subset=False, extra=()):
    """Sweep times, off-grid accuracy and charge checks of the given complete sets.

    extra holds lines of further sections, which end the report.
    """
    every = sweep.sweep_sets(kit)
    lines = [f"# Device tables, {kit.name}", "",
             f"Generated by `{command}` from the records that `python -m crossings sweep`, "
             "`python -m crossings table-check` and `python -m crossings charge-check` leave "
             "beside the tables. Do not edit.", ""]
    if subset:
        names = count_words([table_set.sweep_set.name for table_set in table_sets])
        lines += [f"This report covers {len(table_sets)} of the kit's {len(every)} sets "
                  f"({names}), chosen with `--sets`. The full report takes every set.", ""]
    lines += ["## Sweeps", "",
              "| set | T (C) | geometries | points a geometry | ngspice wall (s) | ngspice CPU (s) "
              "| whole task, wall (s) | check points | check segments | table check |",
              "|---|---|---|---|---|---|---|---|---|---|"]
    for table_set in table_sets:
        summary, check = table_set.summary, table_set.check
        timing = summary["timing"]
        lines.append(f"| {table_set.sweep_set.name} | {table_set.sweep_set.temperature:g} | "
                     f"{len(summary['geometries'])} | {timing['points']} | "
                     f"{timing['ngspice_wall_s']:.0f} | {timing['ngspice_cpu_s']:.0f} | "
                     f"{timing['total_wall_s']:.0f} | {check['points']} | {check['segments']} | "
                     f"{'pass' if check['pass'] else 'FAIL'} |")
    lines.append("")
    plan = table_sets[0].plan
    axes = ", ".join(f"{name} {axis[0]:g} to {axis[-1]:g} V in {axis.size} values"
                     for name, axis in zip(tables.AXES, plan.axes))
    versions = count_words(sorted({table_set.summary["ngspice"] for table_set in table_sets}))
    lines += [f"Axes in n-type terms (negated for p-type devices): {axes}. ngspice {versions}. "
              "Each set runs in one ngspice process with one thread.", ""]

    # Quote the counts that each check took
    counts = sorted({(table_set.check["points"], table_set.check["segments"],
                      table_set.check["seed"]) for table_set in table_sets})
    if len(counts) == 1:
        points, segments, seed = counts[0]
        drawn = (f"at {points} points between grid lines in all three axes (four of them in "
                 f"last intervals) and along {segments} segments with off-grid ends, drawn with "
                 f"the seed {seed}")
    else:
        seeds = count_words(sorted({seed for _, _, seed in counts}))
        drawn = ("at points between grid lines in all three axes (four of them in last "
                 "intervals) and along segments with off-grid ends, as many as the table above "
                 f"gives for each set, drawn with the seed {seeds}")
    lines += ["## Accuracy off the grid", "",
              f"Each table is compared with direct ngspice runs {drawn}, where the drain "
              f"junction is at most {tables.JUNCTION_REACH} V forward, the reach of the "
              "tables. A current counts where the ngspice or the table value exceeds "
              f"{100 * CURRENT_FLOOR:g}% of the device's on-current and must lie within "
              f"{100 * CURRENT_BOUND:g}% of the ngspice value, or of that floor where ngspice "
              "lies below it. A charge difference counts where either exceeds "
              f"{100 * CHARGE_FLOOR:g}% of the gate charge swing from 0 to VDD and must lie "
              f"within {100 * CHARGE_BOUND:g}% in the same way. A quantity whose ngspice and "
              "table values both stay below the floor at every point, as the gate current "
              "does, is held to that floor alone.", "",
              "| set | geometry | cells | worst current (%) | at (Vgs, Vds, Vbs) | "
              "worst charge difference (%) | result |", "|---|---|---|---|---|---|---|"]
    for table_set in table_sets:
        entries = {item["name"]: item for item in table_set.check["geometries"]}
        for geometry in table_set.summary["geometries"]:
            entry = entries[geometry["name"]]
            cells = ", ".join(geometry["cells"]) or "reference"
            label = f"{geometry['model']} {geometry['params']}"
            current = max(CURRENTS, key=lambda q: entry[q]["worst_pct"])
            charge = max(CHARGES, key=lambda q: entry[q]["worst_pct"])
            where = entry[current].get("at_v", "")
            result = "pass" if all(entry[q]["pass"] for q in CURRENTS + CHARGES) else "FAIL"
            lines.append(f"| {table_set.sweep_set.name} | {label} | {cells} | "
                         f"{entry[current]['worst_pct']:.3f} ({current}) | {where} | "
                         f"{entry[charge]['worst_pct']:.3f} ({charge}) | {result} |")
    lines.append("")

    # Describe the charges of the kit's own model family
    lines += ["## Charges", ""]
    if plan.family == "bsim4":
        lines += ["BSIM4 in ngspice reports its intrinsic charges qg, qd, qs and qb, and its "
                  "overlap and junction parts only as capacitances (cgso, cgdo, cgbo, capbd, "
                  "capbs). The tables hold the reported charges plus those parts, integrated "
                  "over 1-D sweeps and taken at BSIM4's internal voltages of each point. As a "
                  "second calculation, the intrinsic capacitances are integrated along two "
                  "paths from the origin to the far corner of the table and compared with the "
                  "reported charge difference. The reported capacitances are taken at the "
                  "internal nodes, behind the source and drain resistances, so they disagree "
                  "where current flows.", ""]
    else:
        lines += ["PSP through OSDI reports capacitances only. The intrinsic charges are "
                  "integrated from the origin along grid lines (Vbs, then Vds, then Vgs), and "
                  "the overlap and junction charges come from 1-D sweeps at the terminal "
                  "voltages. PSP gives its gate-bulk overlap capacitance (lp_cgbov) for one "
                  "finger, so it is taken times the device's fingers and mult. The table "
                  "below gives how far a second path (Vgs, then Vds, then Vbs) disagrees at "
                  "the far corner.", ""]
    lines += ["| set | geometry | largest disagreement, share of the charge's span (%) |",
              "|---|---|---|"]
    for table_set in table_sets:
        for geometry in table_set.summary["geometries"]:
            worst = max(CHARGES, key=lambda q: geometry["charges"][q]["worst_of_span_pct"])
            share = geometry["charges"][worst]["worst_of_span_pct"]
            shown = f"{share:.3f}" if share >= 0.001 else "under 0.001"
            lines.append(f"| {table_set.sweep_set.name} | {geometry['model']} "
                         f"{geometry['params']} | {shown} ({worst}) |")
    lines += ["", *extra]
    return "\n".join(lines)
