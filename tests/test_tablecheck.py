# Table check decisions and alpha-power fits

import numpy as np
import pytest

from crossings import alpha, tablecheck
from crossings.tablecheck import CheckError


def test_worst_is_picked_in_both_orders():
    print("picking the worst of two unequal errors, both orders")
    direct = np.array([1.0, 1.0, 1e-9])
    for table, worst in ((np.array([1.004, 1.009, 5.0]), 1), (np.array([1.009, 1.004, 5.0]), 0)):
        counted, index, errors, _ = tablecheck.check_points((direct, table), 0.01, 1e-3)
        assert counted == 2 and index == worst
        assert errors[index] == pytest.approx(0.009)


def test_floor_leaves_small_values_out():
    direct = np.array([1e-6, 2e-6])
    counted, index, _, _ = tablecheck.check_points((direct, 10 * direct), 0.01, 1e-5)
    assert counted == 0 and index is None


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
    true = alpha.Fit(0.45, 1.3, 3e-4, 0.6, 0, 0, 0)
    vgs, vds, current = synthetic_slice(true, 1.8)
    fit = alpha.fit_slice(vgs, vds, current, 1.8)
    print(f"fitted Vth {fit.vth:.4f} V, alpha {fit.alpha:.4f}, worst {100 * fit.worst:.4f}%")
    assert fit.vth == pytest.approx(0.45, abs=1e-3)
    assert fit.alpha == pytest.approx(1.3, rel=1e-3)
    assert fit.pc == pytest.approx(3e-4, rel=1e-3)
    assert fit.pv == pytest.approx(0.6, rel=1e-3)
    assert fit.worst < 1e-3


def test_fit_without_forward_points_fails():
    vgs, vds = np.linspace(0, 1.8, 10), np.linspace(-1.0, 0.0, 10)
    with pytest.raises(alpha.FitError, match="no forward points"):
        alpha.fit_slice(vgs, vds, np.zeros((10, 10)), 1.8)
