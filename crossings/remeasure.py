# Re-measurement against direct ngspice measures

from pathlib import Path

import numpy as np

from . import characterise as ch
from . import files, ngspice, store
from .liberty import arc_side, whole_corner
from .logic import Arc
from .measure import MeasureError, Thresholds, allowed, bilinear, delay, slew, worst_miss
from .ngspice import NgspiceError, number

# Trip-point pairs (input %, output %) and slew pairs (lower %, upper %) compared
DELAY_PAIRS = ((50.0, 50.0), (20.0, 50.0), (50.0, 20.0), (20.0, 20.0))
SLEW_PAIRS = ((20.0, 80.0), (10.0, 90.0))

# Bound of the specification for points the tables never saw
BOUND_PERCENT = 5.0
BOUND_PICOSECONDS = 2.0

# Steps per faster edge in the direct runs, finer than the store's own rule
DIRECT_STEPS_PER_EDGE = 100


def record_arcs(record):
    """The stored arcs, with side states read from their keys as the Liberty writer reads them."""
    return [Arc(str(record["arc_related"][a]), str(record["arc_pin"][a]),
                str(record["arc_in_edge"][a]), str(record["arc_out_edge"][a]), arc_side(record, a))
            for a in range(len(record["arc_keys"]))]


def off_grid_points(slews, loads, count, seed):
    """Points between grid lines: random ones and one in the last interval of both axes."""
    generator = np.random.default_rng(seed)
    points = []
    for _ in range(count):
        s = float(np.exp(generator.uniform(np.log(slews[0]), np.log(slews[-1]))))
        c = float(np.exp(generator.uniform(np.log(loads[0]), np.log(loads[-1]))))
        points.append((s, c))
    points.append((0.5 * (slews[-2] + slews[-1]) * 1.013, 0.5 * (loads[-2] + loads[-1]) * 0.987))
    for s, c in points:
        if np.any(np.isclose(s, slews, rtol=1e-6, atol=0)) or np.any(np.isclose(c, loads, rtol=1e-6, atol=0)):
            raise MeasureError(f"point {s:g}, {c:g} lies on a grid line")
    return points


def value_tables(record, arc_index, arc, thresholds):
    """Delay and slew tables of an arc at every pair checked here, over the store's grid."""
    shares, crossing = record["shares"], record["crossings"][arc_index]
    starts, durations = record["ramp_start"][arc_index], record["ramp_duration"][arc_index]
    rows, columns = crossing.shape[:2]
    tables = {}
    for x, y in DELAY_PAIRS:
        tables[f"delay {x:g}/{y:g}"] = np.array(
            [[delay(shares, crossing[i, j], starts[i, j], durations[i, j], arc.in_edge,
                    arc.out_edge, x, y) for j in range(columns)] for i in range(rows)])
    for lower, upper in SLEW_PAIRS:
        pair = Thresholds(50, 50, 50, 50, lower, lower, upper, upper, thresholds.derate)
        tables[f"slew {lower:g}-{upper:g}"] = np.array(
            [[slew(shares, crossing[i, j], arc.out_edge, pair) for j in range(columns)]
             for i in range(rows)])
    return tables


def stored_values(record, arc_index, arc, thresholds, s, c, tables=None):
    """Delays and slews of an arc at a point between grid lines, from the store."""
    if tables is None:
        tables = value_tables(record, arc_index, arc, thresholds)
    values = {label: bilinear(record["slews"], record["loads"], table, s, c)
              for label, table in tables.items()}
    crossing, starts = record["crossings"][arc_index], record["ramp_start"][arc_index]
    finish = bilinear(record["slews"], record["loads"], crossing[:, :, -1] - starts, s, c)
    early = bilinear(record["slews"], record["loads"], crossing[:, :, 2] - starts, s, c)
    late = bilinear(record["slews"], record["loads"], crossing[:, :, -3] - starts, s, c)
    return values, finish, late - early


def labels():
    return ([f"delay {x:g}/{y:g}" for x, y in DELAY_PAIRS]
            + [f"slew {lower:g}-{upper:g}" for lower, upper in SLEW_PAIRS])


def measure_lines(setup, arc, vdd, key):
    """Direct .measure statements of every pair, echoed as 'direct key.n value'.

    Output levels are taken at their last crossing, as the store takes them.
    """
    lines = []
    in_node, out_node = f"v({setup.node(arc.related_pin)})", f"v({setup.node(arc.pin)})"
    for n, (x, y) in enumerate(DELAY_PAIRS):
        lines.append(f"meas tran d{n} trig {in_node} val={x / 100 * vdd:.6g} {arc.in_edge}=1 "
                     f"targ {out_node} val={y / 100 * vdd:.6g} {arc.out_edge}=last")
        lines.append(f'echo "direct {key}.{n} $&d{n}"')
    for n, (lower, upper) in enumerate(SLEW_PAIRS):
        first, second = (lower, upper) if arc.out_edge == "rise" else (upper, lower)
        lines.append(f"meas tran s{n} trig {out_node} val={first / 100 * vdd:.6g} "
                     f"{arc.out_edge}=last targ {out_node} val={second / 100 * vdd:.6g} "
                     f"{arc.out_edge}=last")
        lines.append(f'echo "direct {key}.{len(DELAY_PAIRS) + n} $&s{n}"')
    return lines


def compare(stored, direct):
    """Pairs of (label, stored, direct); a label missing on either side is an error."""
    missing = sorted(set(stored) ^ set(direct))
    if missing:
        raise MeasureError(f"values missing on one side: {', '.join(missing)}")
    return [(label, stored[label], direct[label]) for label in sorted(stored)]


def direct_values(kit, corner, cell, build, count, seed, thresholds):
    """Stored and directly measured values of one cell, in a session of that cell alone."""
    setups = ch.setup_cells(kit, [cell])
    setup = setups[0]
    record = store.load(store.store_path(build, kit.name, corner.name, cell))
    if record["meta"]["failures"]:
        raise MeasureError(f"{cell}: the store holds failed points")
    runs, stored, names = [], {}, {}
    for a, arc in enumerate(record_arcs(record)):
        tables = value_tables(record, a, arc, thresholds)
        for s, c in off_grid_points(record["slews"], record["loads"], count, seed):
            name = f"{cell} {arc.key} {s * 1e12:.2f} ps {c * 1e15:.3f} fF"
            key = f"p{len(names)}"
            names[key] = name
            values, finish, edge = stored_values(record, a, arc, thresholds, s, c, tables)
            stored.update({f"{name} {label}": v for label, v in values.items()})
            duration = ch.ramp_duration(s, kit.thresholds, arc.in_edge)
            step = min(duration, edge) / DIRECT_STEPS_PER_EDGE
            stop = ch.RAMP_START + 1.5 * max(duration, finish)
            point = ch.Point(setup.index, arc, s, c)
            lines = ch.point_runs(setup, point, len(names), corner, kit.thresholds,
                                  ch.RAMP_START, step, stop)
            runs += lines[:-2] + measure_lines(setup, arc, corner.vdd, key) + ["destroy all"]
    folder = Path(build) / "runs" / kit.name / corner.name / "remeasure" / cell
    text = ngspice.render("measure.sp", runs="\n".join(runs),
                          **ch.deck_values(kit, corner, setups))
    ch.write_cells(kit, setups, folder)
    output = ngspice.run_deck(kit, folder, "remeasure", text)
    direct = {}
    for line in output.splitlines():
        if line.startswith("direct "):
            words = line.split()
            try:
                key, index = words[1].split(".")
                direct[f"{names[key]} {labels()[int(index)]}"] = float(words[2])
            except (ValueError, IndexError, KeyError):
                raise NgspiceError(f"{folder}: unparsed measure line {line!r}") from None
    return compare(stored, direct)


def report_path(build, kit, corner_name, cells):
    """The corner's report for every cell built there, else a report named after the cells."""
    base = f"{kit.name}_{corner_name}"
    name = base if whole_corner(kit, corner_name, cells) else files.subset_name(base, cells)
    return Path(build) / "reports" / "remeasure" / f"{name}.md"


def check(kit, corner_name, cells, build, count=6, seed=20261219, log=print, command=None):
    """Compare store re-measurements with direct .measure runs off the grid."""
    corner = kit.corner(corner_name)
    report = report_path(build, kit, corner_name, cells)
    built = kit.built.get(corner_name, [])
    if command is None:
        command = (f"python -m crossings remeasure --kit {kit.name} --corner {corner.name} "
                   f"--cells {' '.join(cells)}")
    thresholds = Thresholds.from_header(kit.thresholds)
    pairs, per_cell = [], []
    for cell in cells:
        log(f"{kit.name} {corner.name} {cell}: direct measures off the grid")
        found = direct_values(kit, corner, cell, build, count, seed, thresholds)
        (label, value, reference), ratio = worst_miss(found, BOUND_PERCENT, BOUND_PICOSECONDS)
        per_cell.append(f"| {cell} | {len(found)} | {ratio:.2f} | {label} |")
        pairs += found
    (label, value, reference), ratio = worst_miss(pairs, BOUND_PERCENT, BOUND_PICOSECONDS)
    failed = [(l, v, r) for l, v, r in pairs
              if abs(v - r) > allowed(r, BOUND_PERCENT, BOUND_PICOSECONDS)]
    scope = (f"every cell built at {corner.name}" if whole_corner(kit, corner_name, cells)
             else f"{len(cells)} of the {len(built)} cells built at {corner.name}, not the "
                  f"corner's report")
    lines = [f"# Re-measurement against direct .measure, {kit.name} {corner.name}", "",
             f"Made by: {command} (seed {seed}, {count} random points and one in the "
             f"last interval per arc).", "",
             f"Cells: {', '.join(cells)}, {scope}.", "",
             f"{len(pairs)} values compared, {len(failed)} beyond {BOUND_PERCENT:g}% or "
             f"{BOUND_PICOSECONDS:g} ps.", "",
             f"Worst: {label}: store {value * 1e12:.3f} ps, direct {reference * 1e12:.3f} ps "
             f"({ratio:.2f} of the bound).", "",
             "| cell | values | worst share of the bound | worst value |", "|---|---|---|---|",
             *per_cell, ""]
    lines += [f"- miss {l}: store {v * 1e12:.3f} ps, direct {r * 1e12:.3f} ps" for l, v, r in failed]
    report.parent.mkdir(parents=True, exist_ok=True)
    files.write_text(report, "\n".join(lines) + "\n")
    for line in lines:
        if line:
            log(line)
    return not failed, report
