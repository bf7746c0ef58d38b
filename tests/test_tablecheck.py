# Table check decisions and alpha-power fits

import numpy as np
import pytest

from crossings import alpha, tablecheck
from crossings.tablecheck import CheckError


def test_worst_is_picked_in_both_orders():
    print("picking the worst of two unequal errors, both orders")
    direct = np.array([1.0, 1.0, 1e-9])
    for table, worst in ((np.array([1.004, 1.009, 5e-4]), 1), (np.array([1.009, 1.004, 5e-4]), 0)):
        counted, index, errors, _ = tablecheck.check_points((direct, table), 0.01, 1e-3)
        assert counted == 2 and index == worst
        assert errors[index] == pytest.approx(0.009)


def test_floor_leaves_small_values_out():
    direct = np.array([1e-6, 2e-6])
    counted, index, _, _ = tablecheck.check_points((direct, 4 * direct), 0.01, 1e-5)
    assert counted == 0 and index is None


def test_table_far_above_a_small_direct_value_is_counted():
    # 50 uA in the table where ngspice gives 0.1 uA, with a 5 uA floor
    print("a table value above the floor where ngspice lies below it")
    counted, index, errors, _ = tablecheck.check_points((np.array([0.1e-6]),
                                                         np.array([50e-6])), 0.01, 5e-6)
    assert counted == 1 and index == 0
    assert errors[0] == pytest.approx((50e-6 - 0.1e-6) / 5e-6)
    assert not tablecheck.passes(errors[0], tablecheck.CURRENT_BOUND)


@pytest.mark.parametrize("error, passes", [(0.0099, True), (0.0101, False)])
def test_current_bound_edge(error, passes):
    print(f"relative error {error}")
    direct = np.array([2e-4])
    _, index, errors, _ = tablecheck.check_points((direct, direct * (1 + error)), 0.01, 1e-6)
    assert tablecheck.passes(errors[index], tablecheck.CURRENT_BOUND) is passes


def test_points_sit_between_grid_lines_and_in_last_intervals():
    axes = (np.linspace(-1, 1, 9), np.linspace(-1, 1, 11), np.linspace(-1, 0.6, 9))
    points = tablecheck.off_grid_points(axes, 50, np.random.default_rng(1))
    for number, axis in enumerate(axes):
        index = np.searchsorted(axis, points[:, number])
        assert np.all(np.abs(points[:, number][:, None] - axis[None, :]).min(axis=1) > 1e-3)
        assert points[number, number] > axis[-2]
        assert points[3, number] > axis[-2] or number == 2
        assert np.all(index > 0) and np.all(index < axis.size)
    assert np.all(points[:, 2] - points[:, 1] <= 0.6)


def test_garbled_operating_points_fail():
    names = {(1, "id"): "i(vd1)"}
    good = "icy-point 0\ni(vd1) = 1.0e-3\nicy-point 1\ni(vd1) = 2.0e-3\n"
    assert tablecheck.parse_points(good, 2, names)[1][(1, "id")] == 2e-3
    with pytest.raises(CheckError, match="read 1 of 2"):
        tablecheck.parse_points("icy-point 0\ni(vd1) = 1.0e-3\n", 2, names)
    with pytest.raises(CheckError, match="no value"):
        tablecheck.parse_points("icy-point 0\ni(vd1) = garbage\nicy-point 1\n", 2, names)


# Alpha-power law

def synthetic_slice(fit, vdd):
    vgs = np.linspace(0, vdd, 37)
    vds = np.linspace(-0.5, vdd, 46)
    gate, drain = np.meshgrid(vgs, vds, indexing="ij")
    current = np.where(drain > 0, fit.current(gate, np.maximum(drain, 0)), 0.0)
    # Subthreshold-like leakage keeps every point positive
    return vgs, vds, current + 1e-12


def test_fit_recovers_its_own_parameters():
    true = alpha.Fit(0.45, 1.3, 3e-4, 0.6, 0.08, 0.55)
    vgs, vds, current = synthetic_slice(true, 1.8)
    fit = alpha.fit_slice(vgs, vds, current, 1.8)
    print(f"fitted Vth {fit.vth:.4f} V, alpha {fit.alpha:.4f}, Pc {fit.pc:.4e}, "
          f"Pv {fit.pv:.4f}, m {fit.knee:.4f}, lambda {fit.clm:.4f}, worst {100 * fit.worst:.4f}%")
    for name in ("vth", "alpha", "pc", "pv", "clm", "knee"):
        assert getattr(fit, name) == pytest.approx(getattr(true, name), rel=0.005), name
    assert fit.worst < 1e-3


def test_fit_takes_strong_inversion_only():
    true = alpha.Fit(0.45, 1.3, 3e-4, 0.6, 0.08, 0.55)
    vgs, vds, current = synthetic_slice(true, 1.8)
    gate = np.meshgrid(vgs, vds, indexing="ij")[0]

    # Spoil the points between Vth + 0.1 V and Vth + 0.2 V, which the fit must not take
    spoiled = np.where((gate > 0.55) & (gate < 0.65), 3 * current, current)
    fit = alpha.fit_slice(vgs, vds, spoiled, 1.8)
    print(f"fitted RMS {100 * fit.rms:.4f}%, whole region {100 * fit.whole_rms:.2f}% "
          f"over {fit.whole_points} points")
    assert fit.alpha == pytest.approx(1.3, rel=0.005)
    assert fit.rms < 1e-3
    assert fit.whole_points > fit.points
    assert fit.whole_worst == pytest.approx(2 / 3, rel=1e-3)


def test_threshold_by_linear_extrapolation_by_hand():
    # Square-law linear region, Id = k (Vgs - Vt - Vds/2) Vds, whose extrapolation gives Vt
    vgs = np.linspace(0, 1.8, 37)
    vds = np.array([-0.1, 0.0, 0.04, 0.06, 0.5, 1.8])
    gate, drain = np.meshgrid(vgs, vds, indexing="ij")
    current = np.maximum(2e-4 * (gate - 0.45 - drain / 2) * drain, 0) + 1e-12
    found = alpha.linear_threshold(vgs, vds, current)
    print(f"extracted {found:.4f} V at Vds = 0.04 V, 0.45 V by hand")
    assert found == pytest.approx(0.45, abs=1e-6)


def test_threshold_of_a_flat_current_fails():
    vgs, vds = np.linspace(0, 1.8, 10), np.linspace(0.05, 1.8, 10)
    with pytest.raises(alpha.FitError, match="does not rise"):
        alpha.linear_threshold(vgs, vds, np.full((10, 10), 1e-6))


def test_fit_with_too_few_gate_voltages_fails():
    true = alpha.Fit(1.5, 1.3, 3e-4, 0.6, 0.08, 0.55)
    vgs, vds, current = synthetic_slice(true, 1.8)
    with pytest.raises(alpha.FitError, match="gate voltages"):
        alpha.fit_slice(vgs, vds, current, 1.8)


def test_fit_aim_misses_just_past_each_limit():
    fit = alpha.Fit(0.45, 1.3, 3e-4, 0.6, 0.08, 0.55, rms=0.05)
    assert alpha.misses(fit, 0.05) == []
    assert alpha.misses(fit, -0.05) == []
    fit.rms = 0.0501
    assert alpha.misses(fit, 0.0) == ["RMS 5.01%"]
    fit.rms = float("nan")
    assert alpha.misses(fit, 0.0) == ["RMS nan%"]
    fit.rms = 0.01
    assert alpha.misses(fit, -0.0501) == ["on-current -5.01%"]
    assert alpha.misses(fit, 0.0501) == ["on-current +5.01%"]


def test_fit_without_forward_points_fails():
    vgs, vds = np.linspace(0, 1.8, 10), np.linspace(-1.0, 0.0, 10)
    with pytest.raises(alpha.FitError, match="no forward points"):
        alpha.fit_slice(vgs, vds, np.zeros((10, 10)), 1.8)
