# Two-stage prediction against its review cases, and its figures by hand

from pathlib import Path

import numpy as np
import pytest

from crossings import characterise as ch
from crossings import store, tasks
from crossings.kit import KitError, load_kit
from crossings.logic import Arc
from crossings.study import cases, curves, draws, predict, receiver, report
from crossings.study.chains import Chain

ROOT = Path(__file__).resolve().parent.parent.parent
BUILD = ROOT / "build"

# Review cases whose curve prediction misses a figure, with the figures of the run that wrote
# tests/cases/receiver_cases.toml. A listed miss: the load pin of the Miller case with the
# 2 kohm net reaches 80% of VDD 4.75 ps early, where the pin's charge curve, measured with a
# straight ramp, places the Miller charge of nand3_2 A otherwise than the net's RC tail does.
LISTED = {"R5-4 Miller rise": "load slew 20-80 -4.63 ps against 66.67 ps in ngspice (1.39 "
                              "of its 3.33 ps allowance) and load 80% -4.75 ps (1.04 of its "
                              "4.58 ps allowance)"}


def review_inputs(name):
    """Stores and receiver files that a review case reads, from the build CI made."""
    item = cases.REVIEW[name]
    record = store.load(store.store_path(BUILD, cases.KIT, cases.CORNER, item.driver))
    found = {cell: curves.load(receiver.receiver_path(BUILD, cases.KIT, cases.CORNER, cell))
             for cell in (item.driver, item.load)}
    return item, record, found


@pytest.fixture(scope="module")
def committed():
    return cases.read_cases()


def test_every_review_case_is_committed_and_built_in_ci(committed):
    assert sorted(committed) == sorted(cases.REVIEW)
    measured = set(tasks.receiver_cells())
    characterised = set(tasks.sample_cells())
    for name, item in cases.REVIEW.items():
        where = f"{cases.KIT}/{cases.CORNER}"
        print(f"  {name}: driver {item.driver}, load {item.load}")
        assert f"{where}/{item.driver}" in characterised
        assert f"{where}/{item.driver}" in measured and f"{where}/{item.load}" in measured


@pytest.mark.parametrize("name", [pytest.param(name, marks=pytest.mark.xfail(
    strict=True, reason=LISTED[name])) if name in LISTED else name for name in cases.REVIEW])
def test_review_case_against_its_chain_run(committed, name):
    item, record, found = review_inputs(name)
    thresholds = load_kit(cases.KIT).thresholds
    reference_runs = committed[name]
    edge = item.driver_arc.out_edge
    reference = predict.figures(reference_runs["driver"], reference_runs["load"], edge)
    origin = predict.input_middle(load_kit(cases.KIT), item)
    worst = {}
    for method in predict.METHODS:
        made = predict.predict(item, record, found[item.driver], found[item.load], thresholds,
                               method)
        values = predict.figures(made.driver, made.load, edge)
        errors = predict.errors(values, reference, origin)
        worst[method] = predict.worst([(figure, error, ratio)
                                       for figure, (error, ratio) in errors.items()])
        print(f"  {method:9s} worst {worst[method][0]} {worst[method][1] * 1e12:+.2f} ps, "
              f"{worst[method][2]:.2f} of its allowance, {made.seconds:.2f} s")
    assert worst["curve"][2] <= 1.0


@pytest.mark.parametrize("name", ["R5-1 pi rise", "R5-1 pi fall"])
def test_pi_tail_crossings_at_both_pins(committed, name):
    item, record, found = review_inputs(name)
    made = predict.predict(item, record, found[item.driver], found[item.load],
                           load_kit(cases.KIT).thresholds)
    origin = predict.input_middle(load_kit(cases.KIT), item)
    for pin, times in (("driver", made.driver), ("load", made.load)):
        for position in (0.95, 0.98):
            value = predict.at_share(times, position)
            wanted = predict.at_share(committed[name][pin], position)
            allowed = max(0.05 * (wanted - origin), 2e-12)
            print(f"  {pin} pin share {position:g}: {value * 1e12:.2f} ps against ngspice "
                  f"{wanted * 1e12:.2f} ps, allowed {allowed * 1e12:.2f} ps")
            assert abs(value - wanted) <= allowed


def straight(start, rate):
    return start + rate * store.SHARES


def test_figures_by_hand():
    # A falling net: the driver pin crosses share s at 100 + 50 s ps, the load pin at
    # 130 + 80 s ps, so 20% of VDD is share 0.8 on both
    driver_times = straight(100e-12, 50e-12)
    load_times = straight(130e-12, 80e-12)
    found = predict.figures(driver_times, load_times, "fall")
    by_hand = {"load 20%": 130 + 80 * 0.8, "load 50%": 130 + 80 * 0.5,
               "load 80%": 130 + 80 * 0.2, "load slew 20-80": 80 * 0.6,
               "net 20-50": (130 + 80 * 0.5) - (100 + 50 * 0.8),
               "net 50-20": (130 + 80 * 0.8) - (100 + 50 * 0.5)}
    for name, value in by_hand.items():
        print(f"  {name}: {found[name] * 1e12:.4f} ps, by hand {value:.4f} ps")
        assert found[name] == pytest.approx(value * 1e-12, abs=1e-16)
    rising = predict.figures(driver_times, load_times, "rise")
    assert rising["net 20-50"] == pytest.approx((170 - 110) * 1e-12)


def test_allowance_just_past_its_limit():
    origin = 0.0
    reference = {name: 100e-12 for name in predict.FIGURES}
    reference["net 20-50"] = 10e-12
    for factor, over in ((1.001, True), (0.999, False)):
        values = dict(reference)
        values["load 50%"] = reference["load 50%"] + factor * 5e-12
        values["net 20-50"] = reference["net 20-50"] - factor * 2e-12
        found = predict.errors(values, reference, origin)
        print(f"  {factor} of the allowance: load 50% {found['load 50%'][1]:.4f}, "
              f"net 20-50 {found['net 20-50'][1]:.4f}")
        assert (found["load 50%"][1] > 1.0) is over
        assert (found["net 20-50"][1] > 1.0) is over


def test_worst_pick_in_both_orders():
    rows = [("a", 1e-12, 0.4), ("b", -3e-12, 0.9)]
    assert predict.worst(rows)[0] == "b"
    assert predict.worst(rows[::-1])[0] == "b"
    with pytest.raises(predict.PredictError):
        predict.worst([])
    with pytest.raises(predict.PredictError):
        predict.worst([("a", 1e-12, float("nan"))])
    with pytest.raises(predict.PredictError):
        predict.errors({name: float("nan") for name in predict.FIGURES},
                       {name: 1e-12 for name in predict.FIGURES}, 0.0)


def synthetic_store():
    """A store of one arc whose crossings are planes in slew and load with unequal corners."""
    slews = np.array([10e-12, 40e-12, 200e-12])
    loads = np.array([1e-15, 5e-15, 20e-15])
    crossing = np.empty((1, 3, 3, store.SHARES.size))
    for i, s in enumerate(slews):
        for j, c in enumerate(loads):
            crossing[0, i, j] = 30e-12 + 0.5 * s + c * 2e3 + store.SHARES * (10e-12 + c * 1e3) \
                + 1e-12 * i * j
    return {"slews": slews, "loads": loads, "shares": store.SHARES, "crossings": crossing,
            "dip_band": np.zeros((1, 3, 3)), "arc_keys": np.array(["A>Y:rise:-"]),
            "meta": {"cell": "synthetic"}}


@pytest.mark.parametrize("slew,load", [(20e-12, 2e-15), (100e-12, 2e-15), (20e-12, 12e-15),
                                       (100e-12, 12e-15)])
def test_readout_off_the_grid_and_in_the_last_interval(slew, load):
    record = synthetic_store()
    found = predict.readout(record, "A>Y:rise:-", slew, load)
    slews, loads, table = record["slews"], record["loads"], record["crossings"][0]
    i = int(np.searchsorted(slews, slew)) - 1
    j = int(np.searchsorted(loads, load)) - 1
    u = (slew - slews[i]) / (slews[i + 1] - slews[i])
    w = (load - loads[j]) / (loads[j + 1] - loads[j])
    by_hand = ((1 - u) * (1 - w) * table[i, j] + u * (1 - w) * table[i + 1, j]
               + (1 - u) * w * table[i, j + 1] + u * w * table[i + 1, j + 1])
    print(f"  slew {slew * 1e12:.0f} ps, load {load * 1e15:.0f} fF: share 0.5 at "
          f"{found[10] * 1e12:.4f} ps, by hand {by_hand[10] * 1e12:.4f} ps")
    np.testing.assert_allclose(found, by_hand, rtol=0, atol=1e-18)
    assert len({float(table[a, b, 10]) for a in (0, -1) for b in (0, -1)}) == 4


def test_readout_outside_the_store_fails():
    record = synthetic_store()
    with pytest.raises(predict.PredictError, match="outside the stored loads"):
        predict.readout(record, "A>Y:rise:-", 20e-12, 30e-15)
    with pytest.raises(predict.PredictError, match="no arc"):
        predict.readout(record, "A>Y:fall:-", 20e-12, 2e-15)


def test_missing_receiver_curve_and_kit_fail(tmp_path):
    with pytest.raises(curves.ReceiverError, match="no receiver curves"):
        curves.load(receiver.receiver_path(tmp_path, "sky130", "tt_025C_1v80",
                                           "sky130_fd_sc_hd__inv_1"))
    with pytest.raises(KitError):
        load_kit("nokit")


def cell(name, inputs, arcs):
    return {"name": name, "inputs": inputs, "arcs": arcs,
            "slews": [5e-12, 50e-12, 500e-12, 1.5e-9], "loads": [0.5e-15, 5e-15, 50e-15]}


def test_draws_are_fixed_off_the_grid_and_start_slow_and_light():
    inverter = [Arc("A", "Y", "rise", "fall", ()), Arc("A", "Y", "fall", "rise", ())]
    driver, load = cell("inv", ["A"], inverter), cell("inv", ["A"], inverter)
    for net in draws.NET_KINDS:
        first = draws.draw("sky130", "tt", driver, load, net, 6, Chain)
        again = draws.draw("sky130", "tt", driver, load, net, 6, Chain)
        assert first == again
        slow = first[0]
        print(f"  {net}: first chain slew {slow.slew * 1e12:.1f} ps, net "
              f"{(slow.c_near + slow.c_far) * 1e15:.3f} fF")
        assert slow.slew >= np.exp(np.log(1.5e-9) - 0.2 * np.log(1.5e-9 / 5e-12))
        assert slow.c_near + slow.c_far <= 2 * 0.5e-15 * (1 + 1e-12)
        for item in first:
            assert all(abs(np.log(item.slew / line)) > np.log(draws.OFF_GRID)
                       for line in driver["slews"])
            assert driver["slews"][0] <= item.slew <= driver["slews"][-1]
            assert item.load_arc.in_edge == item.driver_arc.out_edge
        assert [item.driver_arc.in_edge for item in first] == ["rise", "fall"] * 3
        if net == "pi":
            assert all(2.2 * item.resistance * item.c_far
                       <= draws.FAR_SHARE_OF_SLEW * load["slews"][-1] for item in first)


def test_garbled_arc_keys_fail():
    for key in ("A>Y:rise", "AY:rise:-", "A>Y:up:-", "A>Y:rise:B=2"):
        with pytest.raises(draws.DrawError):
            draws.parse_arc(key)
    assert draws.parse_arc("B1>Y:fall:A1=0,A2=1").side == (("A1", 0), ("A2", 1))


def rows_of(ratios):
    """Report rows of one pair whose curve errors use the given shares of their allowance."""
    rows = []
    for ratio in ratios:
        errors = {name: [ratio * 2.0, ratio] for name in predict.FIGURES}
        rows.append({"chain": {"driver": "d", "load": "l", "net": "lumped"},
                     "curve": {"errors": errors}})
    return rows


def test_report_picks_the_worst_chain_in_both_orders():
    for ratios in ((0.3, 1.2), (1.2, 0.3)):
        text, failures, misses = report.method_cells(rows_of(ratios), "curve")
        print(f"  ratios {ratios}: {text}, {misses} misses")
        assert text.startswith("1.20") and misses == 6 and failures == 0


def test_chain_plan_follows_the_predicted_edges():
    made = predict.Prediction("curve", straight(100e-12, 50e-12), straight(150e-12, 200e-12),
                              [], 0.0)
    step, stop = report.chain_plan(made)
    print(f"  step {step * 1e12:.3f} ps, stop {stop * 1e12:.1f} ps")
    assert step == pytest.approx(50e-12 * 0.8 / report.CHAIN_STEPS_PER_EDGE)
    end = 150e-12 + 200e-12 * store.SHARES[-1]
    assert stop == pytest.approx(end + (end - ch.RAMP_START) + report.CHAIN_SETTLE)


def test_pi_draw_that_cannot_keep_its_far_node_inside_the_load_grid_fails():
    inverter = [Arc("A", "Y", "rise", "fall", ()), Arc("A", "Y", "fall", "rise", ())]
    driver = cell("inv", ["A"], inverter)
    load = dict(cell("inv", ["A"], inverter), slews=[1e-16, 2e-16])
    with pytest.raises(draws.DrawError, match="far node"):
        draws.draw("sky130", "tt", driver, load, "pi", 2, Chain)
