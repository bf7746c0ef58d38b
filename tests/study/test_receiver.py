# Receiver charge curve tests

from pathlib import Path

import numpy as np
import pytest

from crossings import characterise as ch
from crossings import grid, logic, store
from crossings.kit import KitError, load_kit
from crossings.netlist import read_subckt
from crossings.study import curves
from crossings.study import receiver as rc

CASES = Path(__file__).resolve().parent.parent / "cases"


def linear_setup():
    subckt = read_subckt(CASES / "linear_pin.sp", "icy_linear_pin")
    setup = ch.CellSetup(0, "icy_linear_pin", subckt, ["A"], ["Y"])
    setup.arcs = logic.arcs_of(["A"], "Y", {(0,): 1, (1,): 0})
    return setup


@pytest.mark.ngspice
def test_linear_capacitor_gives_a_straight_curve_and_its_own_capacitance(tmp_path):
    # Run on the sg13g2 models, whose load takes a second where sky130's takes eight
    kit = load_kit("sg13g2")
    corner = kit.corner("typ_1p20V_25C")
    record = rc.build_record(kit, corner, linear_setup(), [5e-12, 2e-10, 1.5e-9],
                             [1e-15, 1e-14], [5e-12, 1.5e-9], folder=tmp_path)
    assert record["meta"]["failures"] == []
    for r, key in enumerate(record["keys"]):
        curve = record["charge"][r]
        straight = 2e-15 * rc.LEVELS
        worst = np.max(np.abs(curve - straight)) / 2e-15
        print(f"  {key}: worst departure from 2 fF times the level {worst * 100:.3f}% of 2 fF, "
              f"capacitances {record['capacitance1'][r].min() * 1e15:.4f} to "
              f"{record['capacitance2'][r].max() * 1e15:.4f} fF")
        assert worst < 0.01
        np.testing.assert_allclose(record["capacitance1"][r], 2e-15, rtol=0.01)
        np.testing.assert_allclose(record["capacitance2"][r], 2e-15, rtol=0.01)
    print(f"  own output capacitance {np.round(record['own_capacitance'] * 1e15, 4)} fF "
          f"against the 1 fF of the cell")
    np.testing.assert_allclose(record["own_capacitance"], 1e-15, rtol=0.01)


def test_capacitances_by_hand():
    curve = np.interp(rc.LEVELS, [0, 0.5, 1], [0, 1e-15, 4e-15])
    first, second = rc.capacitances(curve, 0.5)
    print(f"  1 fF-share to 0.5, 3 more after: {first * 1e15:.3f} and {second * 1e15:.3f} fF")
    assert first == pytest.approx(2e-15) and second == pytest.approx(6e-15)
    with pytest.raises(curves.ReceiverError):
        rc.capacitances(curve[:-1], 0.5)
    with pytest.raises(curves.ReceiverError):
        rc.capacitances(np.where(rc.LEVELS > 0.5, np.nan, curve), 0.5)


def ramp_current(edge, settle_tail=0.0):
    """Current of a 1 fF capacitor on a 100 ps, 1.8 V ramp, in ngspice's source sign."""
    # Place samples 1 fs outside each ramp corner, so the trapezoids hold the step exactly
    corners = [ch.RAMP_START - 1e-15, ch.RAMP_START, ch.RAMP_START + 100e-12,
               ch.RAMP_START + 100e-12 + 1e-15]
    time_axis = np.union1d(np.linspace(0, 1e-9, 2001), corners)
    slope = 1.8 / 100e-12
    inside = (time_axis >= ch.RAMP_START) & (time_axis <= ch.RAMP_START + 100e-12)
    current = np.where(inside, -1e-15 * slope, 0.0)
    current[-100:] += settle_tail
    return time_axis, current if edge == "rise" else -current


def test_charge_curve_counts_both_edges_along_the_transition():
    for edge in ("rise", "fall"):
        time_axis, current = ramp_current(edge)
        curve = rc.charge_curve(time_axis, current, 1.8, edge, 100e-12)
        print(f"  {edge}: settled {curve[-1] * 1e15:.4f} fF-share, at 0.5 "
              f"{curve[store.SHARES.tolist().index(0.5) + 1] * 1e15:.4f}")
        assert curve[-1] == pytest.approx(1e-15, rel=1e-3)
        np.testing.assert_allclose(curve, 1e-15 * rc.LEVELS, atol=2e-19)


def test_charge_that_has_not_settled_fails():
    # 0.2% of the charge arriving in the last tenth fails, 0.05% passes
    for part, fails in ((2e-3, True), (5e-4, False)):
        time_axis, current = ramp_current("rise")
        tail = -part * 1e-15 * 1.8 / (time_axis[-1] - time_axis[-100])
        time_axis, current = ramp_current("rise", tail)
        print(f"  {part * 100:g}% in the last tenth: {'fails' if fails else 'passes'}")
        if fails:
            with pytest.raises(curves.ReceiverError, match="not settled"):
                rc.charge_curve(time_axis, current, 1.8, "rise", 100e-12)
        else:
            rc.charge_curve(time_axis, current, 1.8, "rise", 100e-12)


def test_garbled_charge_runs_fail():
    time_axis, current = ramp_current("rise")
    with pytest.raises(curves.ReceiverError):
        rc.charge_curve(time_axis[:-1], current, 1.8, "rise", 100e-12)
    with pytest.raises(curves.ReceiverError):
        rc.charge_curve(time_axis, np.where(time_axis > 5e-10, np.nan, current), 1.8, "rise",
                        100e-12)
    with pytest.raises(curves.ReceiverError, match="ends before"):
        rc.charge_curve(time_axis[:50], current[:50], 1.8, "rise", 100e-12)
    with pytest.raises(curves.ReceiverError, match="not positive"):
        rc.charge_curve(time_axis, -current, 1.8, "rise", 100e-12)


def synthetic_record():
    """A record whose charge at every level is a plane with unequal corners."""
    slews = np.array([5e-12, 50e-12, 400e-12])
    loads = np.array([1e-15, 4e-15, 30e-15])
    charge = np.empty((1, 3, 3, rc.LEVELS.size))
    for i, s in enumerate(slews):
        for j, c in enumerate(loads):
            charge[0, i, j] = rc.LEVELS * (2e-15 + 1e-3 * s + 0.02 * c + 3e-3 * i * j * 1e-12)
    return {"slews": slews, "loads": loads, "levels": rc.LEVELS,
            "keys": np.array(["A:rise:-"]), "charge": charge,
            "capacitance1": np.ones((1, 3, 3)), "capacitance2": np.ones((1, 3, 3)),
            "grid_slews": slews, "arc_keys": np.array(["A>Y:rise:-"]),
            "free_crossings": np.cumsum(np.ones((1, 3, store.SHARES.size)), axis=-1) * 1e-12,
            "free_band": np.zeros((1, 3)), "own_capacitance": np.array([1e-15]),
            "meta": {"cell": "test", "failures": []}}


def test_curve_read_off_the_grid_in_both_axes_and_the_last_interval():
    # Weights are taken in the log of both axes
    record = synthetic_record()
    curves.check("synthetic", record)
    for slew, load in ((20e-12, 2e-15), (300e-12, 2e-15), (20e-12, 20e-15), (300e-12, 20e-15)):
        found = curves.curve_at(record, "A", "rise", (), slew, load)[-1]
        i = int(np.searchsorted(record["slews"], slew)) - 1
        j = int(np.searchsorted(record["loads"], load)) - 1
        u = np.log(slew / record["slews"][i]) / np.log(record["slews"][i + 1] / record["slews"][i])
        w = np.log(load / record["loads"][j]) / np.log(record["loads"][j + 1] / record["loads"][j])
        table = record["charge"][0, :, :, -1]
        by_hand = ((1 - u) * (1 - w) * table[i, j] + u * (1 - w) * table[i + 1, j]
                   + (1 - u) * w * table[i, j + 1] + u * w * table[i + 1, j + 1])
        print(f"  slew {slew * 1e12:.0f} ps, load {load * 1e15:.0f} fF: {found * 1e15:.6f} "
              f"against {by_hand * 1e15:.6f} fF-share by hand")
        assert found == pytest.approx(by_hand, rel=1e-12)
    assert len({float(v) for v in record["charge"][0, [0, 0, -1, -1], [0, -1, 0, -1], -1]}) == 4


def test_curve_outside_its_grid_or_missing_fails():
    record = synthetic_record()
    with pytest.raises(curves.ReceiverError, match="input slew"):
        curves.curve_at(record, "A", "rise", (), 500e-12, 2e-15)
    with pytest.raises(curves.ReceiverError, match="output load"):
        curves.curve_at(record, "A", "rise", (), 20e-12, 0.5e-15)
    with pytest.raises(curves.ReceiverError, match="no receiver curve A:fall"):
        curves.curve_at(record, "A", "fall", (), 20e-12, 2e-15)
    record["charge"][0, 1, 1] = np.nan
    with pytest.raises(curves.ReceiverError, match="failed charge run"):
        curves.curve_at(record, "A", "rise", (), 20e-12, 2e-15)


def test_missing_garbled_and_stale_files_fail(tmp_path):
    with pytest.raises(curves.ReceiverError, match="no receiver curves"):
        curves.load(tmp_path / "none.receiver.npz")
    garbled = tmp_path / "garbled.receiver.npz"
    garbled.write_bytes(b"not a zip file")
    with pytest.raises(curves.ReceiverError, match="damaged"):
        curves.load(garbled)
    record = synthetic_record()
    path = rc.save(tmp_path / "one.receiver.npz", record)
    assert curves.load(path)["keys"][0] == "A:rise:-"

    # Compare the file's hashes with those of inv_1's grid and the current files
    kit = load_kit("sky130")
    cell, corner = "sky130_fd_sc_hd__inv_1", kit.corner("tt_025C_1v80")
    grids_path = kit.path.parent / "sky130.grids.toml"
    grids = grid.read_grids(grids_path)
    record["meta"]["hashes"] = rc.current_hashes(kit, corner, *grids[(cell, corner.name)])
    rc.check_current(kit, corner.name, cell, grids, grids_path, record, path)
    record["meta"]["hashes"]["decks"] = "0000000000000000"
    with pytest.raises(curves.ReceiverError, match=r"made from other files \(decks changed\)"):
        rc.check_current(kit, corner.name, cell, grids, grids_path, record, path)
    record["charge"] = record["charge"][:, :2]
    with pytest.raises(curves.ReceiverError, match="shape"):
        rc.save(tmp_path / "two.receiver.npz", record)


def test_unlisted_failure_is_refused():
    record = synthetic_record()
    record["charge"][0, 2, 2, 5] = np.nan
    with pytest.raises(curves.ReceiverError, match="listed failures"):
        curves.check("synthetic", record)


def test_picked_axis_keeps_its_ends():
    axis = np.geomspace(5e-12, 1.5e-9, 15)
    picked = rc.pick(axis, 6)
    print(f"  picked {np.round(picked * 1e12, 1)} ps")
    assert picked[0] == axis[0] and picked[-1] == axis[-1] and picked.size == 6
    assert rc.pick(axis[:3], 6).size == 3


def test_unknown_kit_fails():
    with pytest.raises(KitError):
        load_kit("nokit")


def test_own_capacitance_by_hand():
    # 1.5 fF at 1.8 V less a mean driver current of 0.2 mA over 2 ps and 6 ps
    charges = [1.5e-15 * 1.8 - 2e-4 * 2e-12, 1.5e-15 * 1.8 - 2e-4 * 6e-12]
    found = rc.own_capacitance(charges, (2e-12, 6e-12), 1.8)
    print(f"  own capacitance {found * 1e15:.6f} fF against 1.5 fF")
    assert found == pytest.approx(1.5e-15, rel=1e-9)
    with pytest.raises(curves.ReceiverError, match="not positive"):
        rc.own_capacitance([-1e-15, -2e-15], (2e-12, 6e-12), 1.8)
    with pytest.raises(curves.ReceiverError):
        rc.own_capacitance([1e-15, float("nan")], (2e-12, 6e-12), 1.8)
    with pytest.raises(curves.ReceiverError):
        rc.own_capacitance([1e-15, 1e-15], (6e-12, 2e-12), 1.8)


def test_missing_own_capacitance_fails():
    record = synthetic_record()
    record["own_capacitance"] = np.array([np.nan])
    with pytest.raises(curves.ReceiverError, match="listed failures"):
        curves.check("synthetic", record)
    record["meta"]["failures"] = ["own capacitance A>Y:rise:-: failed"]
    with pytest.raises(curves.ReceiverError, match="run of A>Y:rise:- failed"):
        curves.own_of(record, "A>Y:rise:-")
    with pytest.raises(curves.ReceiverError, match="no own capacitance"):
        curves.own_of(record, "A>Y:fall:-")
