# NLDM grids and their refinement

import fcntl
import json
import math
import tomllib
from pathlib import Path

import numpy as np

from . import characterise as ch
from . import files
from .kit import KitError
from .measure import Thresholds, allowed, bilinear, delay, slew
from .provenance import axes_entry, grid_hash

# Starting grid
SLEW_RANGE = (5e-12, 1.5e-9)
FIRST_LOAD = 0.5e-15
GRID_POINTS = 10

# Output slew that sets the largest load
LARGEST_OUTPUT_SLEW = 1.5e-9

# Between-point bound of the specification (5% or 2 ps). The kit's own delay and
# slew, which the Liberty tables carry, are refined to half of it. Other trip points
# are refined to 0.8 of it, because an interval midpoint carries about the largest
# interpolation error of the interval and the re-measurement check holds them to
# the whole bound.
BOUND_PERCENT = 5.0
BOUND_PICOSECONDS = 2.0
OWN_SHARE_OF_BOUND = 0.5
OTHER_SHARE_OF_BOUND = 0.8

# Delay thresholds the re-measurement must serve besides the kit's own
EXTRA_DELAY_PAIRS = ((20.0, 50.0), (50.0, 20.0), (20.0, 20.0))
EXTRA_SLEW_PAIRS = ((10.0, 90.0),)

MAX_ROUNDS = 6


def geometric(first, last, count):
    return list(np.geomspace(first, last, count))


def quantity_names(thresholds):
    names = [f"delay {thresholds.input_rise:g}/{thresholds.output_rise:g}"]
    names += [f"delay {x:g}/{y:g}" for x, y in EXTRA_DELAY_PAIRS]
    names += [f"slew {thresholds.lower_rise:g}-{thresholds.upper_rise:g}"]
    names += [f"slew {lo:g}-{hi:g}" for lo, hi in EXTRA_SLEW_PAIRS]
    return names


def point_quantities(times, start, duration, arc, thresholds):
    """Delays and slews of one stored point at every threshold pair checked here."""
    shares = ch.store.SHARES
    pairs = [(thresholds.input(arc.in_edge), thresholds.output(arc.out_edge)),
             *EXTRA_DELAY_PAIRS]
    values = [delay(shares, times, start, duration, arc.in_edge, arc.out_edge, x, y)
              for x, y in pairs]
    values.append(slew(shares, times, arc.out_edge, thresholds))
    for lower, upper in EXTRA_SLEW_PAIRS:
        values.append(slew(shares, times, arc.out_edge,
                           Thresholds(50, 50, 50, 50, lower, lower, upper, upper,
                                      thresholds.derate)))
    return np.array(values)


class Simulations:
    """Points simulated so far for one cell, keyed by arc, slew and load."""

    def __init__(self, kit, corner, setups, folder, workers, log):
        self.kit, self.corner, self.setups = kit, corner, setups
        self.folder, self.workers, self.log = Path(folder), workers, log
        self.thresholds = Thresholds.from_header(kit.thresholds)
        self.values = {}
        self.round = 0

    def run(self, requests):
        wanted = [r for r in dict.fromkeys(requests) if r not in self.values]
        if not wanted:
            return
        self.round += 1
        points = [ch.Point(0, arc, s, c) for arc, s, c in wanted]
        self.log(f"  round {self.round}: {len(points)} transients")
        results, durations, _ = ch.simulate(self.kit, self.corner, self.setups, points,
                                            self.folder / f"round{self.round}", self.workers)
        for (arc, s, c), found, duration in zip(wanted, results, durations):
            if isinstance(found, str):
                raise KitError(f"{self.setups[0].name} {arc.key} slew {s * 1e12:.2f} ps "
                               f"load {c * 1e15:.3f} fF failed: {found}")
            self.values[(arc, s, c)] = point_quantities(found.times, ch.RAMP_START, duration,
                                                        arc, self.thresholds)

    def output_slew(self, arc, s, c):
        return self.values[(arc, s, c)][len(EXTRA_DELAY_PAIRS) + 1]


def largest_load(sims, arcs, log):
    """Load at which the slowest output slew reaches the largest slew, at the fastest input."""
    fastest = SLEW_RANGE[0]

    def reached(load):
        sims.run([(arc, fastest, load) for arc in arcs])
        return max(sims.output_slew(arc, fastest, load) for arc in arcs)

    # Search by secant, as the output slew is close to linear in load
    low, high = 10e-15, 50e-15
    slew_low, slew_high = reached(low), reached(high)
    for _ in range(6):
        slope = (slew_high - slew_low) / (high - low)
        target = high + (LARGEST_OUTPUT_SLEW - slew_high) / slope
        low, slew_low = high, slew_high
        high, slew_high = target, reached(target)
        if abs(slew_high / LARGEST_OUTPUT_SLEW - 1) < 0.02:
            break
    log(f"  largest load {high * 1e15:.2f} fF (output slew {slew_high * 1e12:.0f} ps)")
    return high


def starting_grid(sims, arcs, log):
    """Geometric slews over the slew range, and loads up to the largest load."""
    return (geometric(*SLEW_RANGE, GRID_POINTS),
            geometric(FIRST_LOAD, largest_load(sims, arcs, log), GRID_POINTS))


def midpoints(axis):
    return [(a + b) / 2 for a, b in zip(axis, axis[1:])]


def with_midpoints(axis):
    return list(axis) + midpoints(axis)


def misses(sims, arcs, slews, loads):
    """Midpoints whose bilinear value misses the simulated one by more than its share of the bound.

    Each side state has Liberty tables of its own, so each arc is refined alone at
    every trip point.
    """
    slew_mids, load_mids = midpoints(slews), midpoints(loads)
    own = {0, 1 + len(EXTRA_DELAY_PAIRS)}
    found = []
    for arc in arcs:
        table = np.array([[sims.values[(arc, s, c)] for c in loads] for s in slews])
        for s in slews + slew_mids:
            for c in loads + load_mids:
                if s in slews and c in loads:
                    continue
                simulated = sims.values[(arc, s, c)]
                for k in range(table.shape[2]):
                    estimate = bilinear(slews, loads, table[:, :, k], s, c)
                    share_of_bound = OWN_SHARE_OF_BOUND if k in own else OTHER_SHARE_OF_BOUND
                    bound = share_of_bound * allowed(simulated[k], BOUND_PERCENT,
                                                     BOUND_PICOSECONDS)
                    if abs(estimate - simulated[k]) > bound:
                        found.append((arc, s, c, k, estimate, simulated[k]))
    return found, slew_mids, load_mids


def refine(kit, corner_name, cell, build, workers=8, log=print):
    """Grid of one cell, refined until bilinear interpolation meets half the bound."""
    corner = kit.corner(corner_name)
    setups = ch.setup_cells(kit, [cell])
    folder = Path(build) / "runs" / kit.name / corner.name / f"grid_{cell}"
    ch.truth_tables(kit, corner, setups, folder / "truth")
    arcs = setups[0].arcs
    sims = Simulations(kit, corner, setups, folder, workers, log)
    names = quantity_names(sims.thresholds)

    slews, loads = starting_grid(sims, arcs, log)
    report = []
    for round_index in range(MAX_ROUNDS):
        sims.run([(arc, s, c) for arc in arcs for s in with_midpoints(slews)
                  for c in with_midpoints(loads)])
        found, slew_mids, load_mids = misses(sims, arcs, slews, loads)
        worst = max(found, key=lambda f: abs(f[4] - f[5]), default=None)
        line = (f"{cell} {corner.name} pass {round_index + 1}: {len(slews)} x {len(loads)} "
                f"grid, {len(found)} midpoint misses")
        if worst:
            arc, s, c, k, estimate, value = worst
            line += (f", worst {arc.key} {names[k]} at {s * 1e12:.1f} ps, {c * 1e15:.2f} fF: "
                     f"bilinear {estimate * 1e12:.2f} ps, ngspice {value * 1e12:.2f} ps")
        log("  " + line)
        report.append(line)
        if not found:
            return slews, loads, report

        # Insert the midpoints that explain the misses
        new_slews, new_loads = set(), set()
        for arc, s, c, k, estimate, value in found:
            if s in slew_mids and c in loads:
                new_slews.add(s)
            elif c in load_mids and s in slews:
                new_loads.add(c)
            else:
                new_slews.add(s)
                new_loads.add(c)
        slews = sorted(set(slews) | new_slews)
        loads = sorted(set(loads) | new_loads)
    raise KitError(f"{cell} {corner.name}: grid still misses after {MAX_ROUNDS} passes: "
                   + report[-1])


def read_entries(path):
    """Raw grid entries of a grids file, keyed by (cell, corner)."""
    path = Path(path)
    if not path.is_file():
        raise KitError(f"{path}: no grids (run python -m crossings grid)")
    try:
        data = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise KitError(f"{path}: not valid TOML ({error})") from None
    entries = {}
    for cell, corners in data.items():
        if not isinstance(corners, dict):
            raise KitError(f"{path}: {cell} is not a table of corners")
        for corner, entry in corners.items():
            if not isinstance(entry, dict):
                raise KitError(f"{path}: {cell}.{corner} is not a grid table")
            entries[(cell, corner)] = entry
    return entries


def axis_values(path, cell, corner, entry, key, scale):
    """One axis of a grid entry in SI units; every value a finite positive number, rising."""
    values = entry.get(key)
    if not isinstance(values, list):
        raise KitError(f"{path}: {cell}.{corner}.{key} is missing or not a list")
    scaled = []
    for index, value in enumerate(values):
        number = value * scale if isinstance(value, (int, float)) \
            and not isinstance(value, bool) else math.nan
        if not math.isfinite(number) or number <= 0:
            raise KitError(f"{path}: {cell}.{corner}.{key}[{index}] is {value!r}, not a finite "
                           f"positive number")
        scaled.append(float(number))
    if len(scaled) < 2:
        raise KitError(f"{path}: {cell}.{corner}.{key} needs two values")
    if any(b <= a for a, b in zip(scaled, scaled[1:])):
        raise KitError(f"{path}: {cell}.{corner}.{key} must rise strictly")
    return scaled


def read_grids(path):
    """Grids of a grids file as {(cell, corner): (slews in s, loads in F)}."""
    grids = {}
    for (cell, corner), entry in read_entries(path).items():
        grids[(cell, corner)] = (axis_values(path, cell, corner, entry, "slews_ns", 1e-9),
                                 axis_values(path, cell, corner, entry, "loads_pf", 1e-12))
    return grids


def grid_of(grids, path, cell, corner):
    if (cell, corner) not in grids:
        raise KitError(f"{path}: no grid for {cell} at {corner} "
                       f"(run python -m crossings grid --kit ... --corner {corner} --cells {cell})")
    return grids[(cell, corner)]


def entry_text(cell, corner, entry):
    lines = [f"[{cell}.{corner}]", f"command = {json.dumps(entry['command'])}",
             "slews_ns = [" + ", ".join(f"{v:.6g}" for v in entry["slews_ns"]) + "]",
             "loads_pf = [" + ", ".join(f"{v:.6g}" for v in entry["loads_pf"]) + "]",
             "passes = ["]
    lines += [f"    {json.dumps(line)}," for line in entry.get("passes", [])]
    lines += ["]", ""]
    return lines


def write_grid(path, cell, corner, slews, loads, command, passes):
    """Put one cell and corner's grid into the grids file, under a lock, by rename."""
    path = Path(path)
    with open(path.with_name(path.name + ".lock"), "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        entries = read_entries(path) if path.is_file() else {}
        entries[(cell, corner)] = {"command": command, **axes_entry(slews, loads),
                                   "passes": list(passes)}
        lines = ["# NLDM grids per cell and corner: input slews (ns) and output loads (pF).",
                 "# Generated by python -m crossings grid; each entry names the command that",
                 "# made it and the passes of its refinement.", ""]
        for key in sorted(entries):
            lines += entry_text(*key, entries[key])
        files.write_text(path, "\n".join(lines))
