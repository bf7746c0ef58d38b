# Charge differences from ramped transients

import json
import math
import time
import zipfile
from pathlib import Path

import numpy as np
from scipy.interpolate import make_interp_spline

from . import files, ngspice, sweep, tablecheck, tables

# Same bound and floor as the table check's charge segments
BOUND = tablecheck.CHARGE_BOUND
FLOOR = tablecheck.CHARGE_FLOOR

# Each link is ramped at both durations with a fixed number of steps, then with
# twice as many steps, which must move no counted difference by more than 0.2%
DURATIONS = (2e-9, 8e-9)
STEPS = 100
HALVING_BOUND = 0.002

# n-type gate voltage that holds a device off while its drain moves
OFF_GATE = -0.4

# Forward bias of a junction on the ramps. At the tables' full reach of 0.6 V the
# sky130 junctions pass up to 0.17 mA (ff, -55 C), a thousand times the charge
# current of a 2 ns ramp, which no two-speed difference can take apart.
FORWARD = 0.3

# A counted difference whose removed DC part exceeds it can't be vouched for
DC_LIMIT = 1.0

TEMPLATE = "device_charge.sp"
CHARGES = tables.CHARGES
TERMINALS = {"qg": "gate", "qd": "drain", "qs": "source", "qb": "bulk"}
CURRENTS = {"qg": "ig", "qd": "id", "qb": "ib"}
FORMAT = "icy-crossings charge check 1"


class ChargeError(Exception):
    """A charge check that can't run, or a charge record that can't be read."""


# Bias points

def tour(vdd, high):
    """Links of the ramps as (name, end) in n-type (Vgs, Vds, Vbs), from the origin back to it.

    No link lets a DC channel current flow. Links with Vds = 0 move the gate and
    the body, and links with the drain apart from the source keep the gate at
    OFF_GATE below whichever of source and drain is lower.
    """
    forward, off = FORWARD, OFF_GATE
    return [("gate on, Vds 0", (vdd, 0.0, 0.0)),
            ("body reverse, gate on", (vdd, 0.0, -vdd)),
            ("gate to accumulation", (-vdd, 0.0, -vdd)),
            ("body forward, accumulation", (-vdd, 0.0, forward)),
            ("gate off, body to 0", (off, 0.0, 0.0)),
            ("drain to VDD, off", (off, vdd, 0.0)),
            ("drain past VDD, off", (off, high, 0.0)),
            ("body reverse, drain high, off", (off, high, -vdd)),
            ("drain to 0, body reverse, off", (off, 0.0, -vdd)),
            ("body to 0, off", (off, 0.0, 0.0)),
            ("drain forward, off", (off - forward, -forward, 0.0)),
            ("drain to -VDD, off", (off - vdd, -vdd, forward - vdd)),
            ("back to the origin", (0.0, 0.0, 0.0))]


def set_tour(kit, sweep_set, plan):
    """The tour of a set, checked to lie inside the table box and the junction reach."""
    vdd = sweep.set_vdd(kit, sweep_set)
    high = round(sweep.vdd_max(kit) + sweep.MARGIN / 2, 9)
    links = [(name, tuple(round(value, 9) for value in end)) for name, end in tour(vdd, high)]
    for name, end in links:
        for axis_name, axis, value in zip(tables.AXES, plan.axes, end):
            if value < axis[0] - 1e-9 or value > axis[-1] + 1e-9:
                raise ChargeError(f"{kit.path}: the link '{name}' ends at {axis_name} = "
                                  f"{value:g} V, outside the [sweep] axis {axis[0]:g} to "
                                  f"{axis[-1]:g} V")
        if end[2] - end[1] > tables.JUNCTION_REACH + 1e-9:
            raise ChargeError(f"{kit.path}: the link '{name}' takes the drain junction past "
                              f"the table reach")
    return links


def starts(links):
    return [(0.0, 0.0, 0.0)] + [end for _, end in links[:-1]]


# Deck

def pwl_text(points, duration):
    return " ".join(f"{number * duration:.9g} {value:.9g}" for number, value in enumerate(points))


def source_lines(links, duration):
    """Ramped sources of the n-type bias nodes, one link every duration."""
    points = [(0.0, 0.0, 0.0)] + [end for _, end in links]
    lines = []
    for source, axis in (("vg", 0), ("vd", 1), ("vb", 2)):
        values = [point[axis] for point in points]
        lines.append(f"{source} {source[1]} 0 pwl({pwl_text(values, duration)})")
    return lines


def ramp_runs(links, names):
    """A transient at each duration with STEPS and with twice STEPS steps a link."""
    points = [(0.0, 0.0, 0.0)] + [end for _, end in links]
    runs = ["save v(d) v(g) v(b) " + " ".join(names.values())]
    raw_files = {}
    for steps in (STEPS, 2 * STEPS):
        for duration in DURATIONS:
            # Retime the ramps, then cap the step at the link time over the step count
            for source, axis in (("vg", 0), ("vd", 1), ("vb", 2)):
                values = [point[axis] for point in points]
                runs.append(f"alter @{source}[pwl] = [ {pwl_text(values, duration)} ]")
            step = duration / steps
            name = f"ramp_{steps}_{len(raw_files)}.raw"
            runs += [f"tran {step:.9g} {len(links) * duration:.9g} 0 {step:.9g}",
                     f"write {name}", "destroy all"]
            raw_files[(steps, duration)] = name
    return runs, raw_files


def ramp_integrals(path, links, duration, steps, names):
    """Integral of each saved current over each link's window of one raw file.

    The integral is taken by the trapezoid rule. With ngspice's trapezoidal method
    the displacement part of the sum telescopes to the charge difference, whatever
    the steps. Fails, naming the file, unless every link end is a time point at
    its bias and every window holds at least steps steps.
    """
    vectors = ngspice.read_vectors(path, ["time", "v(g)", "v(d)", "v(b)", *names.values()])
    time_axis = vectors["time"]
    if time_axis.size < 2 or not np.all(np.isfinite(time_axis)) \
            or np.any(np.diff(time_axis) <= 0):
        raise ChargeError(f"{path}: time does not rise through the run")

    # Find each link end and its bias
    bounds = []
    points = [(0.0, 0.0, 0.0)] + [end for _, end in links]
    for number, point in enumerate(points):
        wanted = number * duration
        index = int(np.argmin(np.abs(time_axis - wanted)))
        if abs(time_axis[index] - wanted) > 1e-6 * duration / steps:
            raise ChargeError(f"{path}: no time point at {wanted:.6g} s, where a link ends")
        for node, value in zip(("v(g)", "v(d)", "v(b)"), point):
            if not abs(vectors[node][index] - value) <= 1e-6:
                raise ChargeError(f"{path}: {node} is {vectors[node][index]:.6g} V at "
                                  f"{wanted:.6g} s, where the tour gives {value:.6g} V")
        bounds.append(index)

    # Integrate each window
    result = {}
    for number in range(len(links)):
        first, last = bounds[number], bounds[number + 1]
        if last - first < steps:
            raise ChargeError(f"{path}: link {number + 1} has {last - first} steps, fewer "
                              f"than {steps}")
        span = slice(first, last + 1)
        for key, name in names.items():
            current = vectors[name][span]
            if not np.all(np.isfinite(current)):
                raise ChargeError(f"{path}: {name} holds values that are not finite")
            result[(number, key)] = float(np.trapezoid(current, time_axis[span]))
    return result


def remove_dc(integrals, durations=DURATIONS):
    """Charge difference from the integrals over the same ramp at two durations.

    A DC current that follows the bias adds the same amount per second at either
    speed, so the integral is dQ + I T and two durations give dQ.
    """
    (first, second), (short, long) = integrals, durations
    return (long * first - short * second) / (long - short)


def ramp_charges(kit, sweep_set, geometries_list, links, folder, plan=None, extra=()):
    """Charge differences of every geometry over every link, from ngspice transients.

    Returns {(geometry index, link number, charge): entry} with the estimate at twice
    STEPS, the estimate at STEPS and the integrals of both durations, all in
    coulombs and in the device's own sign, and the run's timing.
    """
    plan = plan or sweep.sweep_plan(kit)
    names = sweep.vector_names(plan, geometries_list, ())
    runs, raw_files = ramp_runs(links, names)
    lines = source_lines(links, DURATIONS[0]) + list(extra)
    text = sweep.deck_text(kit, sweep_set, geometries_list, runs, TEMPLATE, extra=lines)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.glob("*.raw"):
        stale.unlink()

    # Run every ramp in one session, which loads the models once
    wall = time.time()
    children = sweep.children_cpu()
    ngspice.run_deck(kit, folder, "charge", text)
    timing = {"ngspice_wall_s": round(time.time() - wall, 2),
              "ngspice_cpu_s": round(sweep.children_cpu() - children, 2)}

    # Read the windows of each run
    integrals = {}
    for (steps, duration), name in raw_files.items():
        path = folder / name
        found = ramp_integrals(path, links, duration, steps, names)
        for key, value in found.items():
            integrals[(steps, duration, *key)] = value
        path.unlink()

    # Take the source's charge from the other three, then remove the DC part
    result = {}
    for index in range(1, len(geometries_list) + 1):
        for number in range(len(links)):
            sums = {}
            for steps in (STEPS, 2 * STEPS):
                for duration in DURATIONS:
                    parts = {current: integrals[(steps, duration, number, (index, current))]
                             for current in ("id", "ig", "ib")}
                    parts["is"] = -(parts["id"] + parts["ig"] + parts["ib"])
                    sums[(steps, duration)] = parts
            for charge in CHARGES:
                current = CURRENTS.get(charge, "is")
                fine = [sums[(2 * STEPS, duration)][current] for duration in DURATIONS]
                coarse = [sums[(STEPS, duration)][current] for duration in DURATIONS]
                result[(index, number, charge)] = {
                    "transient": remove_dc(fine), "coarse": remove_dc(coarse),
                    "integrals": fine}
    return result, timing


# Comparison

def compare(table, transient, floor):
    """Whether a difference counts, and its relative error against the transient.

    A difference counts where the table's or the transient's exceeds the floor, so a
    table that shows charge where the transient shows none still counts.
    """
    counted = max(abs(table), abs(transient)) > floor
    if not counted:
        return False, 0.0
    if transient == 0:
        return True, math.inf
    return True, abs(table - transient) / abs(transient)


def worst_of(items):
    """Index of the largest error among counted items of (counted, error), or None."""
    worst = None
    for number, (counted, error) in enumerate(items):
        if counted and (worst is None or error > items[worst][1]):
            worst = number
    return worst


def voltage_steps(sign, start, end):
    """Change of each terminal's own voltage (gate, drain, source, bulk) over a link."""
    gate, drain, body = (sign * (b - a) for a, b in zip(start, end))
    return {"qg": gate, "qd": drain, "qs": 0.0, "qb": body}


def capacitance_fit(rows, floor):
    """A constant capacitance between two terminals that explains every miss of a device.

    rows holds, for each link, the terminal voltage changes and the table and
    transient differences. Each pair of terminals is fitted by least squares to the
    residual (table minus transient) of its two charges. Returns (charge pair,
    farads) of the fit that leaves the smallest residual and brings every counted
    difference within BOUND, or None. A negative value is a capacitance that the
    table lacks.
    """
    best = None
    pairs = [(first, second) for number, first in enumerate(CHARGES)
             for second in CHARGES[number + 1:]]
    for first, second in pairs:
        across = np.array([row["steps"][first] - row["steps"][second] for row in rows])
        residual = np.array([(row["table"][first] - row["transient"][first])
                             - (row["table"][second] - row["transient"][second])
                             for row in rows])
        if not np.any(across):
            continue
        value = float(np.sum(residual * across) / (2 * np.sum(across ** 2)))
        left, explained = 0.0, True
        for row, change in zip(rows, across):
            for charge in CHARGES:
                shift = {first: value * change, second: -value * change}.get(charge, 0.0)
                corrected = row["table"][charge] - shift
                counted, error = compare(corrected, row["transient"][charge], floor)
                left += (corrected - row["transient"][charge]) ** 2
                explained &= not counted or error <= BOUND
        if explained and (best is None or left < best[2]):
            best = ((first, second), value, left)
    return None if best is None else best[:2]


def cause_text(miss, fit):
    if abs(miss["dc_fC"]) > DC_LIMIT * abs(miss["transient_fC"]):
        return (f"leakage: the DC part removed ({miss['dc_fC']:.4f} fC over the "
                f"{DURATIONS[0] * 1e9:g} ns ramp) exceeds the charge difference, so the "
                f"transient can't vouch for it")
    if miss["halving_pct"] > 100 * HALVING_BOUND:
        return (f"integration: twice the steps move the transient value by "
                f"{miss['halving_pct']:.3f}% (the DC part removed is {miss['dc_fC']:.4f} fC)")
    if fit is not None:
        (first, second), value = fit
        state = "lacks" if value < 0 else "holds an extra"
        return (f"table: it {state} a constant {abs(value) * 1e18:.3f} aF between "
                f"{TERMINALS[first]} and {TERMINALS[second]}, which accounts for every "
                f"miss of this device")
    return ("table: it differs from the transient, with no integration error and no "
            "constant capacitance between two terminals to account for it")


def table_values(table, name, points):
    """A table quantity at a few points in the device's own voltages.

    Building a table's whole 3-D spline of one quantity takes over a second. The
    interpolating spline is linear in the grid values, so its value at a point is
    the grid weighted by the 1-D interpolation weights of each axis, which is the
    same number for a fraction of the work. check_set holds the two against each
    other on one table of each set.
    """
    points = np.atleast_2d(np.asarray(points, dtype=float))
    weights = []
    for number, axis in enumerate(table.axes):
        column = points[:, number]
        if np.any((column < axis[0]) | (column > axis[-1]) | ~np.isfinite(column)):
            raise tables.RangeError(f"{table.path.name}: {tables.AXES[number]} outside "
                                    f"{axis[0]:.6g} to {axis[-1]:.6g} V")
        basis = make_interp_spline(axis, np.eye(axis.size), k=tables.DEGREE)
        weights.append(basis(column))
    return np.einsum("ijk,pi,pj,pk->p", table.arrays[name], *weights, optimize=True)


def figures(row, charge, floor):
    """Whether a link's difference counts, its error, the step-halving move and DC share.

    The DC share is the DC part removed from the shorter ramp's integral over the
    charge difference.
    """
    table, transient = row["table"][charge], row["transient"][charge]
    counted, error = compare(table, transient, floor)
    if not counted:
        return {"counted": False, "error": 0.0, "halving": 0.0, "dc": 0.0}
    if not transient:
        return {"counted": True, "error": error, "halving": math.inf, "dc": math.inf}
    return {"counted": True, "error": error,
            "halving": abs(row["coarse"][charge] - transient) / abs(transient),
            "dc": abs(row["integrals"][charge][0] - transient) / abs(transient)}


def within(item):
    return item["error"] <= BOUND and item["halving"] <= HALVING_BOUND and item["dc"] <= DC_LIMIT


def judge(geometry, links, found, table, index, floor):
    """Worst difference of each charge, the misses and the per-link figures of a device."""
    # Gather the table's and the transient's difference over each link
    ends = geometry.sign * np.array([(0.0, 0.0, 0.0)] + [end for _, end in links])
    values = {charge: table_values(table, charge, ends) for charge in CHARGES}
    rows = []
    for number, ((name, end), start) in enumerate(zip(links, starts(links))):
        first = geometry.sign * np.array(start) + 0.0
        last = geometry.sign * np.array(end) + 0.0
        row = {"link": name, "from_v": [round(float(v), 6) for v in first],
               "to_v": [round(float(v), 6) for v in last],
               "steps": voltage_steps(geometry.sign, start, end),
               "table": {}, "transient": {}, "coarse": {}, "integrals": {}}
        for charge in CHARGES:
            entry = found[(index, number, charge)]
            row["table"][charge] = float(values[charge][number + 1] - values[charge][number])
            row["transient"][charge] = entry["transient"]
            row["coarse"][charge] = entry["coarse"]
            row["integrals"][charge] = entry["integrals"]
        rows.append(row)

    # List the misses and pick the worst of each charge
    summary, misses = {}, []
    for charge in CHARGES:
        items = [figures(row, charge, floor) for row in rows]
        for row, item in zip(rows, items):
            if item["counted"] and not within(item):
                durations = [f"{duration * 1e9:g} ns" for duration in DURATIONS]
                misses.append({
                    "name": geometry.name, "model": geometry.model, "params": geometry.params,
                    "charge": charge, "link": row["link"], "from_v": row["from_v"],
                    "to_v": row["to_v"], "table_fC": row["table"][charge] * 1e15,
                    "transient_fC": row["transient"][charge] * 1e15,
                    "error_pct": round_pct(item["error"]),
                    "halving_pct": round_pct(item["halving"]),
                    "integrals_fC": dict(zip(durations, (value * 1e15 for value
                                                         in row["integrals"][charge]))),
                    "dc_fC": (row["integrals"][charge][0] - row["transient"][charge]) * 1e15})
        result = {"counted": sum(item["counted"] for item in items), "worst_pct": 0.0,
                  "halving_pct": 0.0, "dc_share": 0.0, "pass": True}
        worst = worst_of([(item["counted"], item["error"]) for item in items])
        if worst is not None:
            picks = {key: items[worst_of([(item["counted"], item[key]) for item in items])][key]
                     for key in ("halving", "dc")}
            result.update(worst_pct=round_pct(items[worst]["error"]), link=rows[worst]["link"],
                          halving_pct=round_pct(picks["halving"]),
                          dc_share=round(picks["dc"], 4) if math.isfinite(picks["dc"]) else 1e9,
                          **{"pass": all(within(item) for item in items if item["counted"])})
        summary[charge] = result

    # Name a cause for each miss
    if misses:
        fit = capacitance_fit(rows, floor)
        for miss in misses:
            miss["cause"] = cause_text(miss, fit)
    links_out = [{"link": row["link"], "from_v": row["from_v"], "to_v": row["to_v"],
                  **{charge: {"table_fC": row["table"][charge] * 1e15,
                              "transient_fC": row["transient"][charge] * 1e15}
                     for charge in CHARGES}} for row in rows]
    return summary, misses, links_out


def round_pct(fraction):
    # JSON holds no infinity, so an error against a zero transient is written as 1e9 %
    return round(100 * fraction, 4) if math.isfinite(fraction) else 1e9


# Task

def hold_against_table(table, links, swing):
    """Fail unless table_values gives table.value's drain charge at every link end."""
    ends = np.array([end for _, end in links]) * table.sign
    direct = np.array([table.value("qd", *end) for end in ends])
    found = table_values(table, "qd", ends)
    apart = np.max(np.abs(found - direct))
    if not apart <= 1e-9 * swing:
        raise ChargeError(f"{table.path}: the table's own qd and its contraction differ by "
                          f"{apart:.3g} C at the link ends")


def check_set(kit, table_set, build, log=print):
    """Compare every table of a loaded set with ramped transients of its geometries."""
    started = time.process_time()
    sweep_set, plan, geometries_list = table_set.sweep_set, table_set.plan, table_set.geometries
    missing = [geometry.name for geometry in geometries_list
               if geometry.name not in table_set.tables]
    if missing:
        raise ChargeError(f"{table_set.folder}: the tables of {', '.join(missing)} were not "
                          f"loaded")
    vdd = sweep.set_vdd(kit, sweep_set)
    links = set_tour(kit, sweep_set, plan)
    folder = Path(build) / "runs" / kit.name / f"charge_{sweep_set.name}"
    log(f"ramping {len(geometries_list)} geometries of {kit.name} {sweep_set.name} over "
        f"{len(links)} links at {', '.join(f'{d * 1e9:g}' for d in DURATIONS)} ns, "
        f"{STEPS} and {2 * STEPS} steps a link")
    found, timing = ramp_charges(kit, sweep_set, geometries_list, links, folder, plan)
    log(f"  ngspice took {timing['ngspice_wall_s']:.1f} s wall, "
        f"{timing['ngspice_cpu_s']:.1f} s CPU")

    report = {"format": FORMAT, "kit": kit.name, "set": sweep_set.name,
              "process": sweep_set.process, "temperature": sweep_set.temperature, "vdd": vdd,
              "ngspice": ngspice.version(),
              "deck": ngspice.deck_hash((ngspice.DECKS / TEMPLATE).read_text()),
              **settings(),
              "links": [{"link": name, "to_v": list(end)} for name, end in links],
              "tables": {}, "geometries": [], "misses": []}

    # Judge each geometry against its own gate charge swing
    passed = True
    for index, geometry in enumerate(geometries_list, 1):
        table = table_set.tables[geometry.name]
        report["tables"][geometry.name] = table.checksum
        swing = abs(float(np.diff(table_values(table, "qg", [(geometry.sign * vdd, 0.0, 0.0),
                                                              (0.0, 0.0, 0.0)]))[0]))
        if index == 1:
            hold_against_table(table, links, swing)
        if not swing > 0:
            raise ChargeError(f"{table.path}: no gate charge swing from 0 to {vdd} V")
        summary, misses, rows = judge(geometry, links, found, table, index, FLOOR * swing)
        passed &= all(item["pass"] for item in summary.values())
        report["geometries"].append({"name": geometry.name, "model": geometry.model,
                                     "params": geometry.params, "cells": list(geometry.cells),
                                     "gate_swing_fC": swing * 1e15, **summary, "rows": rows})
        report["misses"] += misses
        log("  " + geometry.name + ": worst " + ", ".join(
            f"{charge} {summary[charge]['worst_pct']:.3f}%" for charge in CHARGES)
            + ("" if not misses else f", {len(misses)} past the bound"))
    timing["python_cpu_s"] = round(time.process_time() - started, 2)
    report["timing"] = timing
    report["pass"] = bool(passed)
    return passed, report


def settings():
    """The bounds, ramps and bias limits that a charge record must have been made with."""
    return {"bound": BOUND, "floor": FLOOR, "halving_bound": HALVING_BOUND,
            "dc_limit": DC_LIMIT, "durations_s": list(DURATIONS), "steps": [STEPS, 2 * STEPS],
            "off_gate_v": OFF_GATE, "forward_v": FORWARD}


def write_report(folder, report):
    path = Path(folder) / "charge.json"
    files.write_text(path, json.dumps(report, indent=1, sort_keys=True) + "\n")
    return path


def run_set(kit, sweep_set, build, command, log=print):
    """Load and check a whole set, then write its charge.json; returns (passed, path).

    An earlier charge.json goes first, so a check that stops on an error leaves none.
    """
    started = time.process_time()
    folder = tables.table_folder(build, kit.name, sweep_set.name)
    (folder / "charge.json").unlink(missing_ok=True)
    table_set = sweep.load_set(kit, sweep_set, build)
    log(f"{kit.name} {sweep_set.name}: summary and {len(table_set.geometries)} tables are whole")
    passed, report = check_set(kit, table_set, build, log)
    report["command"] = command
    report["timing"]["total_cpu_s"] = round(time.process_time() - started
                                            + report["timing"]["ngspice_cpu_s"], 2)
    path = write_report(table_set.folder, report)
    log(f"  {report['timing']['total_cpu_s']:.1f} s CPU in all")
    return passed, path


# Records and report

def field(data, path, key, kind, where=""):
    """data[key] of a charge record, failing with the file and key unless it fits kind."""
    return sweep.record_field(data, path, key, kind, where, ChargeError, "charge record")


def read_report(path, kit, sweep_set, checksums):
    """A set's charge.json, checked whole and made on these tables with today's settings.

    checksums maps each geometry name of the set to its table's checksum.
    """
    path = Path(path)
    again = sweep.set_command(kit, sweep_set, "charge-check")
    try:
        data = json.loads(path.read_text())
    except FileNotFoundError:
        raise ChargeError(f"{path}: charge check not found; run it ({again})") from None
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise ChargeError(f"{path}: damaged charge record ({error})") from None
    if not isinstance(data, dict) or data.get("format") != FORMAT:
        raise ChargeError(f"{path}: not a charge record of format {FORMAT!r}; run the check "
                          f"again ({again})")
    for key, value in (("kit", kit.name), ("set", sweep_set.name)):
        if field(data, path, key, str) != value:
            raise ChargeError(f"{path}: {key} is {data[key]!r}, not {value!r}")
    for key, value in settings().items():
        if data.get(key) != value:
            raise ChargeError(f"{path}: {key} is {data.get(key)!r}, the check now takes "
                              f"{value!r}; run it again ({again})")
    field(data, path, "pass", bool)
    for key in ("ngspice_cpu_s", "python_cpu_s", "total_cpu_s"):
        field(field(data, path, "timing", dict), path, key, float, "timing.")
    if field(data, path, "tables", dict) != checksums:
        raise ChargeError(f"{path}: was made on other tables than these; run it again "
                          f"({again})")


    # Check each geometry and each miss
    names = []
    for number, entry in enumerate(field(data, path, "geometries", list)):
        where = f"geometries.{number}."
        names.append(field(entry, path, "name", str, where))
        for key, kind in (("model", str), ("params", str), ("cells", list),
                          ("gate_swing_fC", float)):
            field(entry, path, key, kind, where)
        for charge in CHARGES:
            item = field(entry, path, charge, dict, where)
            for key, kind in (("counted", int), ("worst_pct", float), ("halving_pct", float),
                              ("pass", bool)):
                field(item, path, key, kind, f"{where}{charge}.")
    if names != list(checksums):
        raise ChargeError(f"{path}: lists the geometries {', '.join(names) or 'none'}, the set "
                          f"has {', '.join(checksums)}")
    for number, miss in enumerate(field(data, path, "misses", list)):
        where = f"misses.{number}."
        for key, kind in (("name", str), ("charge", str), ("link", str), ("from_v", list),
                          ("to_v", list), ("table_fC", float), ("transient_fC", float),
                          ("error_pct", float), ("halving_pct", float), ("dc_fC", float),
                          ("integrals_fC", dict), ("cause", str)):
            field(miss, path, key, kind, where)
    return data


def set_checksums(table_set):
    """Checksums of a loaded set's tables: its kept tables', else those the files hold.

    sweep.load_set has checked every table's checksum against its arrays, kept or not.
    """
    result = {}
    for geometry in table_set.geometries:
        if geometry.name in table_set.tables:
            result[geometry.name] = table_set.tables[geometry.name].checksum
            continue
        path = Path(table_set.folder) / f"{geometry.name}.npz"
        try:
            with np.load(path, allow_pickle=False) as handle:
                result[geometry.name] = str(handle["meta_checksum"])
        except (OSError, ValueError, KeyError, EOFError, zipfile.BadZipFile) as error:
            raise ChargeError(f"{path}: can't read the table's checksum "
                              f"({type(error).__name__}: {error})") from None
    return result


def volts(values):
    return "(" + ", ".join(f"{value:g}" for value in values) + ")"


def report_lines(kit, table_sets):
    """Lines of the "Drain, source and body charge" section for the given loaded sets.

    Every set must have a charge.json made on its tables with today's settings.
    """
    records = [(table_set, read_report(table_set.folder / "charge.json", kit,
                                       table_set.sweep_set, set_checksums(table_set)))
               for table_set in table_sets]
    lines = ["## Drain, source and body charge", "",
             "`python -m crossings charge-check` ramps every geometry of a set in ngspice "
             f"transients along {len(tour(1.0, 1.0))} links between bias points where no DC "
             "channel current flows. With Vds = 0 the gate and the body move, and while the "
             f"drain moves apart from the source the gate stays {-OFF_GATE:g} V below the "
             "lower of the two (n-type terms). Junctions go to "
             f"{FORWARD:g} V forward, not the tables' {tables.JUNCTION_REACH:g} V, because "
             "beyond that the sky130 junction current outweighs the charge current of a ramp "
             "by up to a thousand times. The ramps therefore leave out the on-state with the "
             "drain apart from the source and junctions past "
             f"{FORWARD:g} V forward, which only the table check above holds.", "",
             f"Each link is ramped in {DURATIONS[0] * 1e9:g} ns and in "
             f"{DURATIONS[1] * 1e9:g} ns. The integral of a terminal's current over the ramp "
             "is the charge difference plus the ramp time times the mean DC current, so the "
             "two speeds together give the charge difference with the DC part removed. The "
             "source charge is minus the sum of the other three. The result is set against "
             "the table's own difference between the two ends. A difference counts where the "
             f"table's or the transient's exceeds {100 * FLOOR:g}% of the gate charge swing "
             f"from 0 to VDD, and it must agree within {100 * BOUND:g}%. Ramping with "
             f"{STEPS} instead of {2 * STEPS} steps a link must move it by no more than "
             f"{100 * HALVING_BOUND:g}%, and the DC part removed must not exceed it.", "",
             "| set | geometry | cells | qg (%) | qd (%) | qs (%) | qb (%) | step halving, "
             "worst (%) | result |", "|---|---|---|---|---|---|---|---|---|"]

    # Add a row per geometry, then the timing and the misses
    misses = []
    for table_set, record in records:
        name = table_set.sweep_set.name
        for entry in record["geometries"]:
            worst = [f"{entry[charge]['worst_pct']:.3f}" for charge in CHARGES]
            halving = max(entry[charge]["halving_pct"] for charge in CHARGES)
            result = "pass" if all(entry[charge]["pass"] for charge in CHARGES) else "FAIL"
            lines.append(f"| {name} | {entry['model']} {entry['params']} | "
                         f"{', '.join(entry['cells']) or 'reference'} | {' | '.join(worst)} | "
                         f"{halving:.3f} | {result} |")
        misses += [(name, miss) for miss in record["misses"]]
    lines += ["", "| set | ngspice CPU (s) | whole check, CPU (s) | result |",
              "|---|---|---|---|"]
    for table_set, record in records:
        lines.append(f"| {table_set.sweep_set.name} | {record['timing']['ngspice_cpu_s']:.1f} | "
                     f"{record['timing']['total_cpu_s']:.1f} | "
                     f"{'pass' if record['pass'] else 'FAIL'} |")
    lines.append("")
    if not misses:
        lines += ["No counted difference lies past its bound.", ""]
        return lines
    lines += ["Each difference past its bound, with its cause:", "",
              "| set | geometry | charge | link | from (Vgs, Vds, Vbs) | to | table (fC) | "
              "transient (fC) | difference (%) | cause |",
              "|---|---|---|---|---|---|---|---|---|---|"]
    models = {entry["name"]: f"{entry['model']} {entry['params']}"
              for _, record in records for entry in record["geometries"]}
    for name, miss in misses:
        lines.append(f"| {name} | {models.get(miss['name'], miss['name'])} | {miss['charge']} | "
                     f"{miss['link']} | {volts(miss['from_v'])} | {volts(miss['to_v'])} | "
                     f"{miss['table_fC']:.4f} | {miss['transient_fC']:.4f} | "
                     f"{miss['error_pct']:.3f} | {miss['cause']} |")
    lines.append("")
    return lines
