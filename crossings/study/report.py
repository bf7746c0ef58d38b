# Prediction against full two-stage runs

import json
import subprocess
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from .. import characterise as ch
from .. import files, store
from ..kit import ROOT, load_kit
from . import chains as chain_runs
from . import curves, draws, driver, predict, receiver

# Chains a pair and net kind in the full report, and in CI
REPORT_POINTS = 12
SAMPLE_POINTS = 2

# Output steps a predicted edge, and run after the predicted end of the load pin's edge
CHAIN_STEPS_PER_EDGE = 40
CHAIN_SETTLE = 0.3e-9

# Time added past the load pin's edge where the load output can't be read out of its store
CHAIN_FALLBACK = 10e-9


def cell_info(record):
    """Name, inputs, arcs and grid of a stored cell, for drawing chains."""
    arcs = draws.arcs_of(record["arc_keys"], record["arc_out_edge"])
    return {"name": record["meta"]["cell"], "inputs": list(record["meta"]["inputs"]),
            "arcs": arcs, "slews": record["slews"].tolist(), "loads": record["loads"].tolist()}


def chain_plan(prediction, chain=None, load_record=None, header=None):
    """Step limit and stop time of a chain's ngspice run from its predicted edges.

    With the load cell's store, the load output's edge is read out at the predicted
    pin slew and the chain's output load and placed after the load pin's 50% point,
    so that the run lasts until the load output has settled and the step follows
    the fastest of the three edges.
    """
    edges = [receiver.edge_time(prediction.driver), receiver.edge_time(prediction.load)]
    end = float(prediction.load[-1])
    if load_record is not None:
        arc = chain.load_arc
        slew = prediction.load_slews[-1]
        try:
            output = predict.readout(load_record, arc.key, slew, chain.out_load)
            start = predict.at_share(prediction.load, 0.5) - 0.5 * ch.ramp_duration(
                slew, header, arc.in_edge)
            edges.append(receiver.edge_time(output))
            end = max(end, start + float(output[-1]))
        except (predict.PredictError, driver.DriverError):
            end += CHAIN_FALLBACK
    return (min(edges) / CHAIN_STEPS_PER_EDGE,
            end + (end - ch.RAMP_START) + CHAIN_SETTLE)


def predict_all(chain, records, receivers, header):
    """Prediction (or failure text) of a chain by each method, and the plan of its run.

    records and receivers map cells to their stores and receiver files. The plan
    follows the curve prediction, or the plain read-out where that failed, and is
    None (the runner's default) where both failed.
    """
    found = {}
    for method in predict.METHODS:
        try:
            found[method] = predict.predict(chain, records[chain.driver], receivers[chain.driver],
                                            receivers[chain.load], header, method)
        except predict.PredictError as error:
            found[method] = str(error)
    usable = next((found[m] for m in ("curve", "plain") if not isinstance(found[m], str)), None)
    plan = None if usable is None else chain_plan(usable, chain, records[chain.load], header)
    return found, plan


def picoseconds(values):
    return {name: value * 1e12 for name, value in values.items()}


def chain_entry(chain):
    return {"driver": chain.driver, "driver_arc": chain.driver_arc.key, "load": chain.load,
            "load_arc": chain.load_arc.key, "net": chain.net, "slew_ps": chain.slew * 1e12,
            "c_near_ff": chain.c_near * 1e15, "resistance_ohm": chain.resistance,
            "c_far_ff": chain.c_far * 1e15, "out_load_ff": chain.out_load * 1e15,
            "edge": chain.driver_arc.out_edge}


def run_group(kit_name, corner_name, group, build):
    """Predict and run one session of chains; return a row for each chain."""
    kit = load_kit(kit_name)
    corner = kit.corner(corner_name)
    first = group[0]
    records, receivers = {}, {}
    for cell in dict.fromkeys((first.driver, first.load)):
        records[cell] = store.load(store.store_path(build, kit.name, corner.name, cell))
        receivers[cell] = curves.load(receiver.receiver_path(build, kit.name, corner.name,
                                                               cell))

    # Predict every chain by each method before its reference run
    predictions, plans = [], []
    for chain in group:
        found, plan = predict_all(chain, records, receivers, kit.thresholds)
        predictions.append(found)
        plans.append(plan)

    folder = Path(build) / "runs" / kit.name / corner.name / "receiver_chains" / (
        f"{first.driver}+{first.load}")
    session = chain_runs.run_chains(kit, corner, group, plans, folder)
    rows = []
    for chain, found, result in zip(group, predictions, session.results):
        row = {"chain": chain_entry(chain), "ngspice_seconds": session.seconds_per_chain}
        if isinstance(result, str):
            row["failure"] = f"ngspice chain run: {result}"
            rows.append(row)
            continue
        edge = chain.driver_arc.out_edge
        reference = predict.figures(result["driver"].times, result["load"].times, edge)
        origin = predict.input_middle(kit, chain)
        row["reference"] = picoseconds(reference)
        row["origin_ps"] = origin * 1e12
        row["bands"] = [result["driver"].band, result["load"].band]
        for method, prediction in found.items():
            if isinstance(prediction, str):
                row[method] = {"failure": prediction}
                continue
            values = predict.figures(prediction.driver, prediction.load, edge)
            row[method] = {"figures": picoseconds(values),
                           "errors": {name: [error * 1e12, ratio] for name, (error, ratio)
                                      in predict.errors(values, reference, origin).items()},
                           "python_seconds": prediction.seconds,
                           "load_slews_ps": [s * 1e12 for s in prediction.load_slews]}
        rows.append(row)
    return rows


def groups_of(kit, corner_name, cells, points, build):
    """Chains of every ordered pair of cells, both net kinds in one group, a group a session."""
    infos = {cell: cell_info(store.load(store.store_path(build, kit.name, corner_name, cell)))
             for cell in cells}
    groups = []
    for driver in cells:
        for load in cells:
            groups.append([chain for net in draws.NET_KINDS
                           for chain in draws.draw(kit.name, corner_name, infos[driver],
                                                   infos[load], net, points,
                                                   chain_runs.Chain)])
    return groups


def run_corner(kit, corner_name, cells, points, build, workers=1, log=print):
    """Rows of every chain of a corner, the sessions spread over worker processes."""
    groups = groups_of(kit, corner_name, cells, points, build)
    log(f"{kit.name} {corner_name}: {sum(len(g) for g in groups)} chains in {len(groups)} "
        f"sessions, {workers} at a time")
    rows = []
    started = time.time()
    with ProcessPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(run_group, kit.name, corner_name, group, str(build))
                   for group in groups]
        for group, future in zip(groups, futures):
            found = future.result()
            failed = sum("failure" in row or any("failure" in row.get(m, {})
                                                  for m in predict.METHODS) for row in found)
            log(f"  {group[0].driver} -> {group[0].load}: {len(found)} chains, {failed} with a "
                f"failure")
            rows += found
    log(f"{kit.name} {corner_name}: done in {time.time() - started:.0f} s")
    return rows


# Report

def commit():
    try:
        result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                                capture_output=True, text=True, check=True)
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                               cwd=ROOT, capture_output=True, text=True, check=True).stdout
    except (OSError, subprocess.CalledProcessError):
        return "no git checkout"
    return result.stdout.strip() + (" with uncommitted changes" if dirty.strip() else "")


def median(values):
    return float(np.median(values)) if values else float("nan")


def method_cells(rows, method):
    """Worst error of a method over rows, as 'ratio (figure, error ps)', and its misses."""
    found = []
    for row in rows:
        entry = row.get(method, {})
        if "errors" in entry:
            for name, (error, ratio) in entry["errors"].items():
                found.append((name, error, ratio))
    failures = sum(1 for row in rows if "failure" in row.get(method, {}))
    if not found:
        return "no figures", failures, 0
    name, error, ratio = predict.worst(found)
    misses = sum(1 for item in found if item[2] > 1.0)
    return f"{ratio:.2f} ({name}, {error:+.2f} ps)", failures, misses


def report_text(kit, corners, command, points):
    """The kit's receiver report from the rows of its corners."""
    lines = [f"# Current-source driver and receiver curves against two-stage ngspice runs, "
             f"{kit.name}", "",
             f"Generated by `{command}` at commit {commit()}, from the stores and receiver "
             f"files of its build folder (`build/` unless the command names another). Chains are drawn with seed {draws.SEED} folded "
             f"with the kit, corner, pair and net kind, {points} for each ordered pair of "
             f"cells and net kind, the first in the slow-slew, light-net corner.", "",
             f"Each chain is predicted three ways before its full ngspice run. `curve` drives "
             f"the net from the current source built from the driver's stored waveforms into "
             f"the load pin's receiver charge curve. `two-value` uses the same source with "
             f"only the two Liberty receiver capacitances. `plain` reads the stored waveform "
             f"out at the net plus the pin's charge over swing, with no net resistance. The "
             f"figures are the load pin's 20%, 50% and 80% crossings (their span runs from the "
             f"driver input's 50% point), its 20-80 time and the 20%-to-50% and 50%-to-20% "
             f"net delays from the driver pin. A figure misses where its error passes "
             f"{predict.BOUND_PERCENT:g}% of its span or {predict.BOUND_PICOSECONDS:g} ps, "
             f"whichever is larger. Each cell gives the worst ratio of error to that "
             f"allowance, the figure and the error.", ""]
    all_misses = []
    for corner_name, rows in corners.items():
        lines += [f"## {corner_name}", "",
                  "| driver | load | net | chains | curve | misses | two-value | misses | "
                  "plain | misses |", "|---|---|---|---|---|---|---|---|---|---|"]
        keys = list(dict.fromkeys((r["chain"]["driver"], r["chain"]["load"], r["chain"]["net"])
                                  for r in rows))
        for driver, load, net in keys:
            group = [r for r in rows if (r["chain"]["driver"], r["chain"]["load"],
                                         r["chain"]["net"]) == (driver, load, net)]
            cells = []
            for method in predict.METHODS:
                text, failures, misses = method_cells(group, method)
                cells += [text, f"{misses}" + (f", {failures} failed" if failures else "")]
            failed = sum("failure" in r for r in group)
            count = f"{len(group)}" + (f", {failed} runs failed" if failed else "")
            lines.append(f"| {short(driver)} | {short(load)} | {net} | {count} | "
                         + " | ".join(cells) + " |")
        python = [r["curve"]["python_seconds"] for r in rows if "python_seconds"
                  in r.get("curve", {})]
        spice = [r["ngspice_seconds"] for r in rows]
        lines += ["", f"Python time of one curve prediction (three rounds): median "
                      f"{median(python):.2f} s, largest {max(python, default=float('nan')):.2f} "
                      f"s. ngspice time a chain (its session's wall time over its chains, model "
                      f"load included): median {median(spice):.2f} s.", ""]
        for row in rows:
            problems = []
            if "failure" in row:
                problems.append(row["failure"])
            entry = row.get("curve", {})
            if "failure" in entry:
                problems.append(entry["failure"])
            for name, (error, ratio) in entry.get("errors", {}).items():
                if ratio > 1.0:
                    problems.append(f"{name} {error:+.2f} ps against {row['reference'][name]:.2f}"
                                    f" ps ({ratio:.2f} of its allowance)")
            if problems:
                all_misses.append((corner_name, row, problems))
    lines += ["## Misses and failures of the curve method", ""]
    if not all_misses:
        lines += ["None: every figure of every chain lies within its allowance.", ""]
    for corner_name, row, problems in all_misses:
        chain = row["chain"]
        lines.append(f"- {corner_name} {short(chain['driver'])} {chain['driver_arc']} -> "
                     f"{short(chain['load'])} {chain['load_arc']}, {chain['net']}, slew "
                     f"{chain['slew_ps']:.1f} ps, net {chain['c_near_ff']:.2f} fF"
                     + (f", {chain['resistance_ohm']:.0f} ohm, {chain['c_far_ff']:.2f} fF"
                        if chain["net"] == "pi" else "")
                     + f", out {chain['out_load_ff']:.2f} fF: " + "; ".join(problems))
    lines.append("")
    return "\n".join(lines)


def short(cell):
    return cell.replace("sky130_fd_sc_hd__", "")


def write_report(kit, corners, path, command, points):
    text = report_text(kit, corners, command, points)
    files.write_text(path, text)
    return path


def rows_path(build, kit, corner):
    return Path(build) / "receiver" / kit / f"{corner}.json"


def save_rows(path, rows):
    return files.write_text(path, json.dumps(rows, indent=1))
