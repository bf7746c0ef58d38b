# Interpolation of stored crossings and of NLDM tables

import numpy as np
import pytest

from crossings.measure import (MeasureError, allowed, bilinear, delay, output_time,
                               worst_miss)
from crossings.store import SHARES

SLEWS = [10e-12, 40e-12, 160e-12]
LOADS = [1e-15, 3e-15, 9e-15, 27e-15]


def plane(s, c):
    """A function that bilinear interpolation reproduces exactly."""
    return 5e-12 + 0.7 * s + 2e3 * c + 3e13 * s * c


def table():
    return np.array([[plane(s, c) for c in LOADS] for s in SLEWS])


def test_table_corners_all_differ():
    print("the test table has four different corner values")
    corners = table()[[0, 0, -1, -1], [0, -1, 0, -1]]
    assert len(set(np.round(corners * 1e15))) == 4


@pytest.mark.parametrize("s,c", [(25e-12, 2e-15), (100e-12, 20e-15), (150e-12, 26e-15),
                                 (10e-12, 5e-15), (90e-12, 27e-15)])
def test_bilinear_off_grid(s, c):
    print(f"bilinear at slew {s * 1e12:.0f} ps, load {c * 1e15:.0f} fF")
    assert bilinear(SLEWS, LOADS, table(), s, c) == pytest.approx(plane(s, c), rel=1e-12)


def test_bilinear_last_interval_by_hand():
    print("last interval of both axes against a hand calculation")
    values = np.array([[1.0, 2.0, 4.0, 8.0], [3.0, 5.0, 9.0, 17.0], [6.0, 7.0, 13.0, 30.0]])
    # u = 0.25 between 40 and 160 ps, v = 0.5 between 9 and 27 fF
    expected = 0.75 * 0.5 * 9.0 + 0.25 * 0.5 * 13.0 + 0.75 * 0.5 * 17.0 + 0.25 * 0.5 * 30.0
    assert bilinear(SLEWS, LOADS, values, 70e-12, 18e-15) == pytest.approx(expected)
    assert bilinear(SLEWS, LOADS, values, 160e-12, 27e-15) == pytest.approx(30.0)


def test_bilinear_fails_outside_and_on_bad_tables():
    print("points outside the table and broken axes fail")
    with pytest.raises(MeasureError):
        bilinear(SLEWS, LOADS, table(), 161e-12, 2e-15)
    with pytest.raises(MeasureError):
        bilinear(SLEWS, LOADS, table(), 20e-12, 0.9e-15)
    with pytest.raises(MeasureError):
        bilinear(SLEWS[::-1], LOADS, table(), 20e-12, 2e-15)
    with pytest.raises(MeasureError):
        bilinear(SLEWS, LOADS, table()[:, :3], 20e-12, 2e-15)


def crossing_curve(share):
    """Unequal, strictly rising crossing times (ps) over the stored shares."""
    return 1e-12 * (30 + 200 * share + 90 * share ** 3 - 60 * np.log(1 - share + 0.01))


def test_pchip_between_stored_shares():
    print("PCHIP between stored shares, in the last interval too")
    times = crossing_curve(SHARES)
    for position in (0.33, 0.47, 0.72, 0.965, 0.979):
        value = output_time(SHARES, times, position)
        assert value == pytest.approx(crossing_curve(position), rel=3e-3)
    # on a stored share it returns the stored value
    assert output_time(SHARES, times, 0.98) == pytest.approx(times[-1])


def test_pchip_stays_monotone():
    print("a steep step between two shares gives no overshoot")
    times = np.cumsum(np.where(SHARES > 0.9, 50e-12, 1e-12))
    values = output_time(SHARES, times, np.linspace(0.02, 0.98, 200))
    assert np.all(np.diff(values) >= 0)


def test_pchip_fails_on_bad_store():
    print("failed points, falling crossings and positions outside the shares fail")
    times = crossing_curve(SHARES)
    with pytest.raises(MeasureError):
        output_time(SHARES, times, 0.99)
    bad = times.copy()
    bad[5] = bad[4]
    with pytest.raises(MeasureError):
        output_time(SHARES, bad, 0.5)
    bad = times.copy()
    bad[7] = np.nan
    with pytest.raises(MeasureError):
        output_time(SHARES, bad, 0.5)


def test_delay_by_hand():
    print("delay from a ramp of 1 ns starting at 100 ps")
    times = 1e-12 * (500 + 100 * SHARES)
    # falling output at 20%: share 0.8, 580 ps; rising input at 50%: 600 ps
    assert delay(SHARES, times, 100e-12, 1e-9, "rise", "fall", 50, 20) == pytest.approx(-20e-12)
    # rising output at 20%: 520 ps; falling input at 20%: share 0.8, 900 ps
    assert delay(SHARES, times, 100e-12, 1e-9, "fall", "rise", 20, 20) == pytest.approx(-380e-12)


def test_allowed_bound():
    print("5% or 2 ps, whichever is larger, just inside and just past")
    assert allowed(100e-12) == pytest.approx(5e-12)
    assert allowed(10e-12) == pytest.approx(2e-12)
    assert allowed(-100e-12) == pytest.approx(5e-12)
    assert abs(104.99e-12 - 100e-12) <= allowed(100e-12)
    assert abs(105.01e-12 - 100e-12) > allowed(100e-12)


def test_worst_miss_in_both_orders():
    print("the worst of two unequal misses, in both orders")
    small = ("small", 101e-12, 100e-12)
    large = ("large", 10e-12, 13e-12)
    assert worst_miss([small, large])[0][0] == "large"
    assert worst_miss([large, small])[0][0] == "large"
    assert worst_miss([small, large])[1] == pytest.approx(1.5)


def test_worst_miss_rejects_garbage():
    print("no values, or a value that is not finite, fail")
    with pytest.raises(MeasureError):
        worst_miss([])
    with pytest.raises(MeasureError):
        worst_miss([("nan", np.nan, 1e-12)])
