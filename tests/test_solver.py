# Table solver on synthetic devices

import numpy as np
import pytest

from crossings import characterise as ch
from crossings import solver, solvercheck, store, tables
from crossings.__main__ import main
from crossings.characterise import Point
from crossings.kit import KitError
from crossings.liberty import one_engine
from crossings.logic import Arc
from crossings.measure import Thresholds

# Bias axes of the synthetic tables; each holds its values exactly in a cubic spline
AXES = (np.linspace(-1.2, 1.2, 9), np.linspace(-2.0, 2.0, 11), np.linspace(-2.6, 0.6, 9))
NODES = ["out", "gnd", "in"]


def synthetic_table(path, currents=None, charges=None, polarity="n"):
    """A table whose currents and charges are the given functions of (Vgs, Vds, Vbs)."""
    grid = np.meshgrid(*AXES, indexing="ij")
    zero = 0.0 * grid[0]
    arrays = {name: zero for name in (*tables.QUANTITIES, *tables.VOLTAGES)}
    for name, function in {**(currents or {}), **(charges or {})}.items():
        arrays[name] = function(*grid) + zero
    junction = np.linspace(-6, 6, 121)
    curves = {"jd": (junction, 0 * junction), "js": (junction, 0 * junction),
              "tjd": (junction, junction), "tjs": (junction, junction)}
    meta = {"format": tables.FORMAT, "kit": "test", "process": "tt", "temperature": "25",
            "ngspice": "45", "model": "synthetic", "polarity": polarity, "params": "",
            "cells": "", "reference": "False", "charges": "reported", "deck": "0"}
    tables.write_table(path, meta, AXES, arrays, curves)
    return solver.DeviceModel(tables.read_table(path))


def one_node_circuit(models_and_instances, load=0.0):
    """A circuit whose one unknown node is out, with gnd at 0 V and in as the ramped input."""
    circuit = solver.Circuit("test", list(NODES), 1, {"gnd": 0.0}, ["in"], ["out"])
    for number, (model, terminals) in enumerate(models_and_instances):
        indices = np.array([[NODES.index(node) for node in terminals]])
        circuit.groups.append(solver.stamp_group(
            solver.Group(model, [f"x{number}"], indices), len(NODES), 1))
    return circuit


def step_n(circuit, start, h, count, load):
    """Voltages of out after count backward-Euler steps of h from start, inputs at 0 V."""
    voltages = np.array([[start, 0.0, 0.0]])
    charges = solver.evaluate(circuit, voltages)[1]
    trace = [start]
    for _ in range(count):
        solved, _, charge, _, failure = solver.newton(
            circuit, voltages.copy(), np.array([h]), voltages, charges, np.array([[load]]),
            1.0, solver.NEWTON_ITERATIONS)
        assert failure == [None]
        voltages, charges = solved, charge
        trace.append(float(voltages[0, 0]))
    return np.array(trace)


def test_linear_conductance_matches_backward_euler(tmp_path):
    print("discharging 10 fF through 100 uS with backward Euler")
    conductance, capacitance, h, count = 100e-6, 10e-15, 5e-12, 40
    model = synthetic_table(tmp_path / "g.npz",
                            {"id": lambda g, d, b: conductance * d,
                             "is": lambda g, d, b: -conductance * d})
    circuit = one_node_circuit([(model, ("out", "in", "gnd", "gnd"))])
    trace = step_n(circuit, 1.0, h, count, capacitance)
    expected = (1 + h * conductance / capacitance) ** -np.arange(count + 1)
    assert np.allclose(trace, expected, rtol=1e-9, atol=1e-12)

    # A factor of 2 in h, G or C moves the result far past the tolerance
    wrong = (1 + 2 * h * conductance / capacitance) ** -np.arange(count + 1)
    assert np.abs(trace - wrong).max() > 0.05


def test_constant_current_falls_linearly(tmp_path):
    print("pulling 10 fF down with a constant 5 uA")
    current, capacitance, h, count = 5e-6, 10e-15, 20e-12, 30
    model = synthetic_table(tmp_path / "i.npz", {"id": lambda g, d, b: current + 0 * d,
                                                 "is": lambda g, d, b: -current + 0 * d})
    circuit = one_node_circuit([(model, ("out", "in", "gnd", "gnd"))])
    trace = step_n(circuit, 1.0, h, count, capacitance)
    assert np.allclose(trace, 1.0 - current * h * np.arange(count + 1) / capacitance,
                       rtol=1e-10, atol=1e-12)


def test_charge_table_equals_a_capacitor(tmp_path):
    print("discharging a charge table Q = C V and a plain capacitor of the same C")
    conductance, capacitance, h, count = 100e-6, 7e-15, 3e-12, 25
    resistor = synthetic_table(tmp_path / "g.npz", {"id": lambda g, d, b: conductance * d,
                                                    "is": lambda g, d, b: -conductance * d})
    capacitor = synthetic_table(tmp_path / "c.npz",
                                charges={"qd": lambda g, d, b: capacitance * d,
                                         "qs": lambda g, d, b: -capacitance * d})
    with_table = one_node_circuit([(resistor, ("out", "in", "gnd", "gnd")),
                                   (capacitor, ("out", "in", "gnd", "gnd"))])
    plain = one_node_circuit([(resistor, ("out", "in", "gnd", "gnd"))])
    found = step_n(with_table, 1.0, h, count, 0.0)
    expected = step_n(plain, 1.0, h, count, capacitance)
    assert np.allclose(found, expected, rtol=1e-9, atol=1e-12)
    assert not np.allclose(found, step_n(plain, 1.0, h, count, 2 * capacitance), rtol=1e-3)


def test_transient_steps_follow_backward_euler(tmp_path):
    print("stepping a ramp then a discharge with the solver's own step rule")
    conductance, capacitance = 100e-6, 10e-15
    model = synthetic_table(tmp_path / "g.npz", {"id": lambda g, d, b: conductance * d,
                                                 "is": lambda g, d, b: -conductance * d})
    circuit = one_node_circuit([(model, ("out", "gnd", "in", "gnd"))])
    run = solver.Run("in", 1e-12, 2e-12, 1.0, 0.0, (), (("out", capacitance),), stop=300e-12)
    result = solver.transient(circuit, [run], 1.0)[0]
    assert result.failure is None
    after = np.flatnonzero(result.time >= run.start + run.duration)
    steps = np.diff(result.time[after])
    expected = result.voltages[after[0], 0] * np.cumprod(1 / (1 + steps * conductance
                                                             / capacitance))
    assert np.allclose(result.voltages[after[1:], 0], expected, rtol=1e-8, atol=1e-12)
    assert result.time[-1] == pytest.approx(300e-12)
    assert result.voltages[-1, 0] < 0.1


def test_node_leaving_the_table_fails_with_its_point(tmp_path):
    print("pulling a node below the table's Vds range")
    source = synthetic_table(tmp_path / "i.npz", {"id": lambda g, d, b: 5e-6 + 0 * d,
                                                  "is": lambda g, d, b: -5e-6 + 0 * d})
    resistor = synthetic_table(tmp_path / "g.npz", {"id": lambda g, d, b: 20e-6 * d,
                                                    "is": lambda g, d, b: -20e-6 * d})
    circuit = one_node_circuit([(source, ("out", "gnd", "gnd", "in")),
                                (resistor, ("out", "in", "in", "in"))])
    run = solver.Run("in", 1e-12, 1e-12, 0.0, -1.9, (), (("out", 10e-15),), stop=5e-9)
    result = solver.transient(circuit, [run], 1.0)[0]
    print(f"  {result.failure}")
    assert result.failure is not None
    assert "vds = -2" in result.failure and "outside -2 to 2 V" in result.failure
    assert " ps " in result.failure


def test_newton_count_running_out_fails_with_its_point(tmp_path, monkeypatch):
    print("allowing one Newton iteration a step and no cut")
    monkeypatch.setattr(solver, "NEWTON_ITERATIONS", 1)
    monkeypatch.setattr(solver, "STEP_CUTS", 0)
    model = synthetic_table(tmp_path / "g.npz", {"id": lambda g, d, b: 20e-6 * d ** 3,
                                                 "is": lambda g, d, b: -20e-6 * d ** 3})
    circuit = one_node_circuit([(model, ("out", "gnd", "in", "gnd"))])
    run = solver.Run("in", 1e-12, 2e-12, 1.0, 0.0, (), (("out", 10e-15),), stop=30e-12)
    result = solver.transient(circuit, [run], 1.0)[0]
    print(f"  {result.failure}")
    assert "Newton did not converge in 1 iterations" in result.failure
    assert result.failure.startswith("at ") and " ps the step was cut 0 times" in result.failure


def test_batched_runs_keep_their_own_time_axes(tmp_path):
    print("advancing a fast and a slow discharge together")
    model = synthetic_table(tmp_path / "g.npz", {"id": lambda g, d, b: 100e-6 * d,
                                                 "is": lambda g, d, b: -100e-6 * d})
    circuit = one_node_circuit([(model, ("out", "gnd", "in", "gnd"))])
    runs = [solver.Run("in", 1e-12, 2e-12, 1.0, 0.0, (), (("out", 10e-15),), stop=300e-12),
            solver.Run("in", 1e-12, 200e-12, 1.0, 0.0, (), (("out", 10e-15),), stop=900e-12)]
    together = solver.transient(circuit, runs, 1.0)
    alone = [solver.transient(circuit, [run], 1.0)[0] for run in runs]
    for joint, single in zip(together, alone):
        assert np.array_equal(joint.time, single.time)
        assert np.allclose(joint.voltages, single.voltages, rtol=0, atol=1e-12)
    assert together[0].time[-1] < together[1].time[-1]


# The fast evaluation against the tables' own

def test_device_model_matches_table_off_grid(tmp_path):
    print("evaluating a table whose corners all differ, between grid lines and in last intervals")

    def shape(g, d, b):
        return (1 + 0.5 * g - 0.3 * g ** 2 + 0.1 * g ** 3) * (2 - 0.4 * d + 0.15 * d ** 3) \
            * (0.5 + 0.3 * b + 0.2 * b ** 2)

    functions = {name: (lambda g, d, b, k=k: (k + 1) * shape(g, d, b))
                 for k, name in enumerate(tables.QUANTITIES)}
    currents = {name: functions[name] for name in tables.CURRENTS}
    charges = {name: functions[name] for name in tables.CHARGES}
    model = synthetic_table(tmp_path / "s.npz", currents, charges)
    corners = [shape(g, d, b) for g in AXES[0][[0, -1]] for d in AXES[1][[0, -1]]
               for b in AXES[2][[0, -1]]]
    assert len(set(np.round(corners, 12))) == 8
    points = np.array([[-1.05, -1.7, -2.35], [0.13, 0.21, -0.33], [1.1, 1.9, 0.5],
                       [0.95, -0.05, 0.5], [-0.31, 1.85, -0.95]])
    values, slopes, outside = model.evaluate(points)
    assert not outside.any()
    for column, name in enumerate((*solver.CURRENTS, *solver.CHARGES)):
        value, *derivatives = model.table.evaluate(name, *points.T)
        assert np.allclose(values[:, column], value, rtol=1e-10, atol=1e-15)
        assert np.allclose(values[:, column], functions[name](*points.T), rtol=1e-10)
        for k in range(3):
            assert np.allclose(slopes[:, column, k], derivatives[k], rtol=1e-9, atol=1e-13)


@pytest.mark.parametrize("axis, value", [(0, 1.2001), (0, -1.2001), (1, 2.0001), (1, -2.0001),
                                         (2, 0.6001), (2, -2.6001)])
def test_point_just_past_each_edge_is_marked(tmp_path, axis, value):
    print(f"evaluating axis {axis} at {value} V")
    model = synthetic_table(tmp_path / "g.npz", {"id": lambda g, d, b: 1e-6 * d})
    point = np.array([[0.1, 0.1, -2.5]])
    point[0, axis] = value
    inside = point.copy()
    inside[0, axis] = np.sign(value) * (abs(value) - 0.0002)
    assert model.evaluate(point)[2].tolist() == [True]
    assert model.evaluate(inside)[2].tolist() == [False]


# The check's pick of the worst error

ARC = Arc("A", "Y", "rise", "fall", ())


def items_of(pairs):
    return [(Point(0, ARC, 1e-10 * (number + 1), 1e-15), f"delay {number}", value, reference)
            for number, (value, reference) in enumerate(pairs)]


@pytest.mark.parametrize("order", [1, -1])
def test_worst_error_is_picked_in_both_orders(order):
    print(f"picking the worst of two errors, order {order}")
    pairs = [(101e-12, 100e-12), (93e-12, 100e-12)][::order]
    found = solvercheck.verdict(items_of(pairs), [])
    assert found["worst"]["solver_ps"] == pytest.approx(93.0)
    assert found["worst"]["share_of_bound"] == pytest.approx(1.4)
    assert found["pass"] is False


@pytest.mark.parametrize("value, reference, passes", [(104.99e-12, 100e-12, True),
                                                      (105.01e-12, 100e-12, False),
                                                      (11.99e-12, 10e-12, True),
                                                      (12.01e-12, 10e-12, False)])
def test_bound_is_five_percent_or_two_picoseconds(value, reference, passes):
    print(f"{value * 1e12:.2f} ps against {reference * 1e12:.2f} ps")
    assert solvercheck.verdict(items_of([(value, reference)]), [])["pass"] is passes


def test_failed_point_fails_the_cell():
    print("one failed point beside values within the bound")
    found = solvercheck.verdict(items_of([(100e-12, 100e-12)]), ["A>Y: solver failed: x"])
    assert found["pass"] is False


def test_no_values_is_an_error():
    with pytest.raises(solvercheck.SolverCheckError):
        solvercheck.verdict([], ["every point failed"])


def test_non_finite_value_is_an_error():
    with pytest.raises(Exception, match="not finite"):
        solvercheck.verdict(items_of([(float("nan"), 100e-12)]), [])


# Engines of a library

@pytest.mark.parametrize("engines", [["ngspice", "solver"], ["solver", "ngspice"]])
def test_library_never_mixes_engines(engines):
    print(f"assembling groups of {engines}")
    with pytest.raises(KitError, match="ngspice, solver"):
        one_engine("lib", engines)


def test_library_of_one_engine_names_it():
    assert one_engine("lib", ["solver", "solver"]) == "solver"


# Command line

@pytest.mark.parametrize("command", [["solver-check", "--kit", "nokit", "--corner", "x"],
                                     ["characterise", "--engine", "solver", "--kit", "nokit",
                                      "--corner", "x"],
                                     ["solver-report", "--kit", "nokit"]])
def test_unknown_kit_fails(command, capsys):
    print(f"running {' '.join(command)}")
    assert main(command) == 1
    assert "nokit" in capsys.readouterr().err


def test_report_of_a_missing_record_fails(tmp_path, capsys):
    print("writing a solver report with no check record")
    assert main(["solver-report", "--kit", "sg13g2", "--corners", "typ_1p20V_25C", "--build",
                 str(tmp_path), "--out", str(tmp_path / "out")]) == 1
    assert "solver check record not found" in capsys.readouterr().err


# Dip bands and failures in the comparison

def edge_times(shift=0.0):
    """Crossings of a falling output 100 ps to 400 ps after the ramp starts."""
    times = ch.RAMP_START + np.linspace(100e-12, 400e-12, len(store.SHARES))
    times[0] += shift
    return times


THRESHOLDS = Thresholds(50, 50, 50, 50, 20, 20, 80, 80)
BAND_ARC = Arc("A", "X", "fall", "fall", ())


def test_shares_inside_the_higher_band_are_left_out_in_both_orders():
    print("share 0.02 of the two engines 20 ps apart, inside a band of 0.0313 on either side")
    point = Point(0, BAND_ARC, 5e-12, 0.5e-15)
    for bands in ((0.0313, 0.0), (0.0, 0.0313)):
        mine, theirs = store.Edge(edge_times(-20e-12), bands[0]), store.Edge(edge_times(), bands[1])
        items, failures, banded = solvercheck.compare([point], [mine], [theirs], [6e-12],
                                                      THRESHOLDS)
        labels = [label for _, label, _, _ in items]
        assert not failures and "share 0.02" not in labels and "share 0.05" in labels
        assert len(banded) == 1 and "shares 0.02 inside the dip band 0.0313" in banded[0]
        assert solvercheck.verdict(items, failures)["pass"]

    # Without a band, the 20 ps at share 0.02 fails the cell
    items, failures, banded = solvercheck.compare(
        [point], [store.Edge(edge_times(-20e-12), 0.0)], [store.Edge(edge_times(), 0.0)],
        [6e-12], THRESHOLDS)
    assert not banded and not solvercheck.verdict(items, failures)["pass"]


@pytest.mark.parametrize("mine, theirs", [
    ("output returns 2.00 mV against the transition after reaching share 0.1, at 30.00 ps", None),
    (None, "survey: output never reaches share 0.98 before the run ends")])
def test_a_failure_of_either_engine_fails_the_cell(mine, theirs):
    print(f"solver {mine!r}, ngspice {theirs!r}")
    point = Point(0, BAND_ARC, 5e-12, 0.5e-15)
    good = store.Edge(edge_times(), 0.0)
    items, failures, _ = solvercheck.compare([point, point], [mine or good, good],
                                             [theirs or good, good], [6e-12, 6e-12], THRESHOLDS)
    assert len(failures) == 1 and items
    assert not solvercheck.verdict(items, failures)["pass"]


# Check records

CELLS = ["sg13g2_nor2_1", "sg13g2_inv_4"]


def good_record():
    entry = {"cell": "", "grid": "refined", "arcs": 2, "points": 26, "values": 100,
             "pass": True, "failures": [], "banded": [], "median_share_of_bound": 0.1,
             "median_error_pct": 0.2, "ngspice_wall_s": 3.0, "ngspice_cpu_s": 2.9,
             "solver_wall_s": 6.0, "solver_cpu_s": 5.9, "ratio": 0.5, "steps": 10, "newton": 20,
             "worst": {"label": "delay 50/50", "arc": "A>Y:rise:-", "edge": "rise",
                       "slew_ps": 5.0, "load_ff": 0.5, "solver_ps": 30.75,
                       "ngspice_ps": 31.31, "error_ps": -0.56, "share_of_bound": 0.28}}
    return {**solvercheck.settings(), "kit": "sg13g2", "corner": "typ_1p20V_25C",
            "command": "python -m crossings solver-check", "table_set": "tt_25C",
            "table_setup_s": 9.0, "solver_hash": "0", "threads": "1",
            "cells": [dict(entry, cell=cell) for cell in CELLS]}


def write_record(path, record):
    path.write_text(solvercheck.json.dumps(record))
    return path


def test_good_record_is_read(tmp_path):
    from crossings.kit import load_kit
    kit = load_kit("sg13g2")
    data = solvercheck.read_record(write_record(tmp_path / "r.json", good_record()), kit,
                                   "typ_1p20V_25C")
    assert [entry["cell"] for entry in data["cells"]] == CELLS


def drop_cell(record):
    record["cells"].pop()


def twice(record):
    record["cells"][1] = dict(record["cells"][0])


def loose_bound(record):
    record["bound_percent"] = 50.0


def old_limits(record):
    record["limits"][0] = 50


def other_seed(record):
    record["seed"] = 1


def pass_without_reason(record):
    record["cells"][0]["pass"] = False


def wrong_share(record):
    record["cells"][0]["worst"]["share_of_bound"] = 0.9


def pass_past_the_bound(record):
    record["cells"][0]["worst"].update(solver_ps=28.0, share_of_bound=1.655)


def worst_missing(record):
    record["cells"][0]["worst"] = None


def other_corner(record):
    record["corner"] = "fast_1p32V_m55C"


@pytest.mark.parametrize("damage", [drop_cell, twice, loose_bound, old_limits, other_seed,
                                    pass_without_reason, wrong_share, pass_past_the_bound,
                                    worst_missing, other_corner])
def test_damaged_or_stale_record_fails(tmp_path, damage):
    from crossings.kit import load_kit
    print(f"reading a record with {damage.__name__}")
    record = good_record()
    damage(record)
    with pytest.raises(solvercheck.SolverCheckError):
        solvercheck.read_record(write_record(tmp_path / "r.json", record), load_kit("sg13g2"),
                                "typ_1p20V_25C")


def test_garbled_record_fails(tmp_path):
    from crossings.kit import load_kit
    path = tmp_path / "r.json"
    path.write_text('{"format": ')
    with pytest.raises(solvercheck.SolverCheckError, match="damaged"):
        solvercheck.read_record(path, load_kit("sg13g2"), "typ_1p20V_25C")


# Solver build folder

def test_solver_build_never_takes_committed_groups(tmp_path, capsys):
    print("assembling a corner in an empty solver build folder")
    build = tmp_path / "solver"
    assert main(["assemble", "--kit", "sg13g2", "--corner", "typ_1p20V_25C", "--build",
                 str(build)]) == 1
    assert "no store in" in capsys.readouterr().err
    assert not list(build.rglob("*.lib"))


def test_solver_characterisation_needs_a_check_record(tmp_path, capsys):
    print("characterising with the solver before any solver check")
    assert main(["characterise", "--engine", "solver", "--kit", "sg13g2", "--corner",
                 "typ_1p20V_25C", "--build", str(tmp_path)]) == 1
    assert "solver check record not found" in capsys.readouterr().err


def test_record_with_a_cell_that_did_not_run_is_read(tmp_path):
    from crossings.kit import load_kit
    print("reading a record whose second cell stopped on an error")
    record = good_record()
    record["cells"][1] = dict(solvercheck.failed_entry("sg13g2_inv_4", RuntimeError("stopped")),
                              cell="sg13g2_inv_4")
    data = solvercheck.read_record(write_record(tmp_path / "r.json", record),
                                   load_kit("sg13g2"), "typ_1p20V_25C")
    assert data["cells"][1]["pass"] is False and data["cells"][1]["worst"] is None


def test_junction_voltage_past_its_curve_is_marked(tmp_path):
    print("shifting the drain junction voltage past the end of its current curve")
    model = synthetic_table(tmp_path / "g.npz", {"id": lambda g, d, b: 1e-6 * d})
    junction = model.curves["jd"].axis
    point = np.array([[0.1, 0.3, -0.2]])
    assert model.evaluate(point)[2].tolist() == [False]
    model.curves["jd"].axis = junction[junction <= -0.6]
    assert model.evaluate(point)[2].tolist() == [True]


def test_junction_curves_match_the_tables_off_their_grid(tmp_path):
    print("evaluating junction curves between their points and in their last interval")
    path = tmp_path / "j.npz"
    synthetic_table(path, {"id": lambda g, d, b: 1e-6 * d})
    table = tables.read_table(path)
    junction = table.curve_axes["jd"]
    table.arrays["jd"] = 1e-9 * junction ** 3 + 2e-10 * junction
    table.arrays["tjd"] = junction + 0.05 * junction ** 2
    model = solver.DeviceModel(table)
    values = [table.arrays["jd"][0], table.arrays["jd"][-1]]
    assert values[0] != values[-1]
    step = junction[1] - junction[0]
    voltages = np.array([junction[0] + 0.37 * step, -0.123, 0.456, junction[-1] - 0.29 * step])
    for name in ("jd", "tjd"):
        value, slope = model.curve(name, voltages)
        expected, expected_slope = table.curve(name)(voltages)
        assert np.allclose(value, expected, rtol=1e-10, atol=1e-18)
        assert np.allclose(slope, expected_slope, rtol=1e-8, atol=1e-16)
