# Table solver on the swept tables, against ngspice

import json
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from conftest import SMALL, small_grids_file

from crossings import characterise as ch
from crossings import ngspice, remeasure, solver, solvercheck, store, tables
from crossings.kit import load_kit
from crossings.measure import Thresholds, allowed, delay, slew
from crossings.remeasure import BOUND_PERCENT, BOUND_PICOSECONDS

ROOT = Path(__file__).resolve().parent.parent.parent
BUILD = ROOT / "build"
CELL = "sky130_fd_sc_hd__inv_1"
CORNER = "tt_025C_1v80"

# A point between the grid lines of the cell's refined grid
SLEW, LOAD = 137e-12, 7.3e-15


@pytest.fixture(scope="module")
def inverter():
    kit = load_kit("sky130")
    corner = kit.corner(CORNER)
    print(f"loading the tables of {CELL} at {CORNER}")
    models, _ = solver.corner_models(kit, corner, BUILD, [CELL])
    setup = ch.setup_cells(kit, [CELL])[0]
    circuit = solver.build_circuit(kit, corner, CELL, models, setup.inputs, setup.outputs)
    solver.truth_tables(kit, corner, circuit, setup)
    return kit, corner, setup, circuit


@pytest.fixture(scope="module")
def direct(inverter, tmp_path_factory):
    """Delays and slews of both edges at the point, from .measure in one deck written here."""
    kit, corner, setup, _ = inverter
    setups = ch.setup_cells(kit, [CELL])
    runs = []
    for number, arc in enumerate(setup.arcs):
        point = ch.Point(0, arc, SLEW, LOAD)
        duration = ch.ramp_duration(SLEW, kit.thresholds, arc.in_edge)
        lines = ch.point_runs(setups[0], point, number, corner, kit.thresholds, ch.RAMP_START,
                              duration / 400, ch.RAMP_START + duration + 3e-9)
        runs += lines[:-2] + remeasure.measure_lines(setups[0], arc, corner.vdd, f"p{number}")
        runs.append("destroy all")
    text = ngspice.render("measure.sp", runs="\n".join(runs),
                          **ch.deck_values(kit, corner, setups))
    folder = tmp_path_factory.mktemp("direct")
    ch.write_cells(kit, setups, folder)
    print(f"measuring {CELL} at {SLEW * 1e12:g} ps and {LOAD * 1e15:g} fF in ngspice")
    output = ngspice.run_deck(kit, folder, "direct", text)
    found = {}
    for line in output.splitlines():
        if line.startswith("direct p"):
            words = line.split()
            key, index = words[1].split(".")
            found[(setup.arcs[int(key[1:])].key, remeasure.labels()[int(index)])] = \
                float(words[2])
    assert len(found) == len(setup.arcs) * len(remeasure.labels()), output[-2000:]
    return found


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_inverter_off_grid_against_direct_ngspice(inverter, direct, edge):
    kit, corner, setup, circuit = inverter
    arc = next(a for a in setup.arcs if a.in_edge == edge)
    print(f"{CELL} {arc.key} at {SLEW * 1e12:g} ps and {LOAD * 1e15:g} fF")
    found, durations, _ = solver.simulate_points(kit, corner, circuit, setup,
                                                 [ch.Point(0, arc, SLEW, LOAD)])
    assert not isinstance(found[0], str), found[0]
    times, duration = found[0].times, durations[0]
    thresholds = Thresholds.from_header(kit.thresholds)
    ours = {}
    for x, y in remeasure.DELAY_PAIRS:
        ours[f"delay {x:g}/{y:g}"] = delay(store.SHARES, times, ch.RAMP_START, duration,
                                           arc.in_edge, arc.out_edge, x, y)
    for lower, upper in remeasure.SLEW_PAIRS:
        pair = Thresholds(50, 50, 50, 50, lower, lower, upper, upper, thresholds.derate)
        ours[f"slew {lower:g}-{upper:g}"] = slew(store.SHARES, times, arc.out_edge, pair)
    reference = {label: value for (key, label), value in direct.items() if key == arc.key}
    for label, value in reference.items():
        error = abs(ours[label] - value)
        print(f"  {label}: solver {ours[label] * 1e12:.3f} ps, ngspice {value * 1e12:.3f} ps")
        assert error <= allowed(value, BOUND_PERCENT, BOUND_PICOSECONDS), label

    # A swapped edge or a factor of 2 in the load would be far off
    assert abs(ours["delay 20/50"] - ours["delay 50/20"]) > 2 * allowed(
        reference["delay 50/20"], BOUND_PERCENT, BOUND_PICOSECONDS)


def linked_set(build, source, target, swap=None, drop=None):
    """A set folder whose files link to a real set's, with one table swapped or dropped."""
    folder = build / "tables" / "sky130" / target
    folder.mkdir(parents=True)
    for path in sorted((BUILD / "tables" / "sky130" / source).iterdir()):
        if path.name == drop:
            continue
        real = path
        if swap is not None and path.name == swap[0]:
            real = BUILD / "tables" / "sky130" / swap[1] / path.name
        os.symlink(real, folder / path.name)
    return folder


def inverter_table_name(kit):
    subckt = ch.read_subckt(kit.netlist, CELL)
    words = subckt.lines[0].split()
    geometry = next(g for g in solver.sweep.geometries(kit)
                    if g.model == words[5] and g.params == " ".join(words[6:]))
    return f"{geometry.name}.npz"


def test_missing_table_names_it(tmp_path):
    kit = load_kit("sky130")
    name = inverter_table_name(kit)
    print(f"dropping {name} from a linked copy of tt_25C")
    linked_set(tmp_path, "tt_25C", "tt_25C", drop=name)
    with pytest.raises(tables.TableError, match=name):
        solver.corner_models(kit, kit.corner(CORNER), tmp_path, [CELL])


def test_table_of_another_corner_names_it(tmp_path):
    kit = load_kit("sky130")
    name = inverter_table_name(kit)
    print(f"putting the tt_25C {name} into a linked copy of ff_n55C")
    linked_set(tmp_path, "ff_n55C", "ff_n55C", swap=(name, "tt_25C"))
    with pytest.raises(tables.TableError, match=f"{name}.*built for process 'tt', not 'ff'"):
        solver.corner_models(kit, kit.corner("ff_n55C_1v95"), tmp_path, [CELL])


def run(*arguments):
    """Run a crossings command and return its exit status and output."""
    done = subprocess.run([sys.executable, "-m", "crossings", *arguments], cwd=ROOT,
                          capture_output=True, text=True, env=dict(os.environ, PYTHONPATH=str(ROOT)))
    print(done.stdout[-3000:], done.stderr[-3000:])
    return done.returncode, done.stdout + done.stderr


def test_solver_store_reads_like_the_ngspice_one(tmp_path):
    kit = load_kit("sky130")
    corner, cell, slews, loads = SMALL["sky130"]
    assert (corner, cell) == (CORNER, CELL)
    build = tmp_path / "build"
    build.mkdir()
    os.symlink(BUILD / "tables", build / "tables")
    print(f"checking {CELL} at {CORNER} against ngspice")
    status, _ = run("solver-check", "--kit", "sky130", "--corner", CORNER, "--cells", CELL,
                    "--build", str(build))
    assert status == 0
    grids = small_grids_file(tmp_path / "grids.toml", "sky130")

    # Leave out a cell that missed its check, with a marker, unless its row is listed
    path = solvercheck.record_path(build, kit, CORNER, [CELL])
    record = json.loads(path.read_text())
    record["cells"][0].update({"pass": False, "failures": ["a miss planted by this test"]})
    path.write_text(json.dumps(record))
    status, output = run("characterise", "--engine", "solver", "--kit", "sky130", "--corner",
                         CORNER, "--cells", CELL, "--build", str(build), "--grids", str(grids))
    assert status == 1 and "not on" in output
    marker = store.failure_path(build / "solver", "sky130", CORNER, CELL)
    assert "a miss planted by this test" in marker.read_text()
    assert not store.store_path(build / "solver", "sky130", CORNER, CELL).exists()
    record["cells"][0].update({"pass": True, "failures": []})
    path.write_text(json.dumps(record))

    print(f"filling the solver's store of {CELL} on a 2 x 2 grid")
    status, _ = run("characterise", "--engine", "solver", "--kit", "sky130", "--corner", CORNER,
                    "--cells", CELL, "--build", str(build), "--grids", str(grids))
    assert status == 0 and not marker.exists()
    own = store.load(store.store_path(build / "solver", "sky130", CORNER, CELL))
    assert own["meta"]["engine"] == "solver"
    group = build / "solver" / "cells" / "sky130" / CORNER / f"{CELL}.lib"
    assert "waveform store (solver)" in group.read_text()
    assert not (build / "cells").exists() and not (build / "store").exists()

    # Hold the input capacitance against the committed ngspice group
    committed = (ROOT / "liberty" / "sky130" / CORNER / f"{CELL}.lib").read_text()
    pin = committed[committed.index("pin (A)"):]
    farads = float(pin[pin.index("capacitance :") + 13:].split(";")[0]) * 1e-12
    mean = 0.5 * (own["cap_rise"][0] + own["cap_fall"][0])
    print(f"  input capacitance: solver {mean * 1e15:.4f} fF, ngspice {farads * 1e15:.4f} fF")
    assert mean == pytest.approx(farads, rel=0.05)
    assert abs(mean - 2 * farads) > 0.5 * farads

    # Re-measure the store at its grid points, as the Liberty writer does
    thresholds = Thresholds.from_header(kit.thresholds)
    for index, arc in enumerate(remeasure.record_arcs(own)):
        tables_of_arc = remeasure.value_tables(own, index, arc, thresholds)
        assert all(np.all(np.isfinite(table)) for table in tables_of_arc.values())

    # A solver store of other solver code, limits or tables is refused
    path = store.store_path(build / "solver", "sky130", CORNER, CELL)
    own["meta"]["hashes"]["solver"] = "0" * 16
    store.save(path, own)
    status, output = run("liberty", "--kit", "sky130", "--corner", CORNER, "--cells", CELL,
                         "--build", str(build / "solver"), "--grids", str(grids))
    assert status == 1
    assert "made by other solver code, limits or tables" in output


def test_clkbuf_8_dip_band_in_the_solver_check(tmp_path):
    clkbuf = "sky130_fd_sc_hd__clkbuf_8"
    print(f"{clkbuf} at {CORNER}, 5 ps and 0.5 fF, both edges: solver against ngspice above "
          f"the dip band")
    kit = load_kit("sky130")
    corner = kit.corner(CORNER)
    models, _ = solver.corner_models(kit, corner, BUILD, [clkbuf])
    setups = ch.setup_cells(kit, [clkbuf])
    setup = setups[0]
    circuit = solver.build_circuit(kit, corner, clkbuf, models, setup.inputs, setup.outputs)
    solver.truth_tables(kit, corner, circuit, setup)
    points = [ch.Point(0, arc, 5e-12, 0.5e-15) for arc in setup.arcs]
    simulated, durations, _ = ch.simulate(kit, corner, setups, points, tmp_path / "ngspice")
    solved, _, _ = solver.simulate_points(kit, corner, circuit, setup, points)
    for point, mine, theirs in zip(points, solved, simulated):
        assert not isinstance(mine, str) and not isinstance(theirs, str), (mine, theirs)
        print(f"  {point.arc.key}: dip band solver {mine.band:.4f}, ngspice {theirs.band:.4f}")

    # X dips over 1% of VDD along its edge before it falls, in both engines
    falling = next(i for i, p in enumerate(points) if p.arc.out_edge == "fall")
    assert solved[falling].band > 0.02 and simulated[falling].band > 0.02
    items, failures, banded = solvercheck.compare(points, solved, simulated, durations,
                                                  Thresholds.from_header(kit.thresholds))
    assert not failures
    compared = {(point.arc.key, label) for point, label, _, _ in items}
    assert (points[falling].arc.key, "share 0.02") not in compared
    assert (points[falling].arc.key, "share 0.05") in compared
    assert any(line.startswith(f"{points[falling].arc.key} ") for line in banded)
    verdict = solvercheck.verdict(items, failures)
    print(f"  worst {verdict['worst']['share_of_bound']:.2f} of the bound at "
          f"{verdict['worst']['label']}")
    assert verdict["pass"]
