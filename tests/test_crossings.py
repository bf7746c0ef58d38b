# Crossing extraction on synthetic waveforms

import numpy as np
import pytest

from crossings.store import SHARES, CrossingError, crossings

VDD = 1.8
START = 100e-12


def exponential(edge, tau=50e-12, delay=150e-12, stop=2e-9, samples=20001):
    time = np.linspace(0, stop, samples)
    position = np.where(time > delay, 1 - np.exp(-(time - delay) / tau), 0.0)
    voltage = VDD * position if edge == "rise" else VDD * (1 - position)
    return time, voltage


def expected(share, tau=50e-12, delay=150e-12):
    return delay - tau * np.log(1 - share)


def test_shares_cover_both_kits():
    print("stored shares include 10, 20, 50, 80 and 90 percent and rise")
    for value in (0.1, 0.2, 0.5, 0.8, 0.9):
        assert np.any(np.isclose(SHARES, value))
    assert np.all(np.diff(SHARES) > 0)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_exponential_edges(edge):
    print(f"{edge} exponential edge against the closed form")
    time, voltage = exponential(edge)
    found = crossings(time, voltage, VDD, edge, START)
    assert np.all(np.diff(found) > 0)
    assert found == pytest.approx(expected(SHARES), abs=0.05e-12)


def test_miller_bump_is_not_a_crossing():
    print("a falling output that first bumps above VDD")
    time, voltage = exponential("fall")
    voltage = voltage + 0.15 * np.exp(-((time - 140e-12) / 20e-12) ** 2)
    found = crossings(time, voltage, VDD, "fall", START)
    assert found[SHARES.tolist().index(0.5)] == pytest.approx(expected(0.5), abs=0.1e-12)


def test_back_crossing_fails():
    print("a rising output that dips back under 50% after crossing it")
    time, voltage = exponential("rise")
    dip = (time > 400e-12) & (time < 420e-12)
    voltage[dip] = 0.49 * VDD
    with pytest.raises(CrossingError, match="back against"):
        crossings(time, voltage, VDD, "rise", START)


def test_back_crossing_just_inside_and_just_past():
    print("a dip to just above a share passes; to just below it fails")
    time, voltage = exponential("rise", tau=20e-12)
    late = time > 1e-9
    ok = voltage.copy()
    ok[late] = 0.9801 * VDD
    crossings(time, ok, VDD, "rise", START)
    bad = voltage.copy()
    bad[late] = 0.9799 * VDD
    with pytest.raises(CrossingError):
        crossings(time, bad, VDD, "rise", START)


def test_unfinished_output_fails():
    print("an output that stops at 97% of its swing")
    time, voltage = exponential("rise", tau=500e-12)
    voltage = np.minimum(voltage, 0.97 * VDD)
    with pytest.raises(CrossingError, match="never reaches share 0.98"):
        crossings(time, voltage, VDD, "rise", START)


def test_last_share_reached_just_before_the_end():
    print("the 98% share reached on the last sample passes; one sample short fails")
    time = np.linspace(0, 1e-9, 1001)
    voltage = 0.9801 * VDD * np.clip((time - START) / (time[-1] - START), 0, 1)
    found = crossings(time, voltage, VDD, "rise", START)
    assert found[-1] > time[-2]
    voltage[-1] = 0.9799 * VDD
    with pytest.raises(CrossingError):
        crossings(time, voltage, VDD, "rise", START)


def test_output_already_moved_fails():
    print("an output past 2% when the input starts")
    time, voltage = exponential("rise", delay=50e-12)
    with pytest.raises(CrossingError, match="already past"):
        crossings(time, voltage, VDD, "rise", START)


def test_garbled_inputs_fail():
    print("mismatched lengths and a time axis that goes back")
    time, voltage = exponential("rise")
    with pytest.raises(CrossingError):
        crossings(time[:-1], voltage, VDD, "rise", START)
    bad_time = time.copy()
    bad_time[10] = bad_time[9]
    with pytest.raises(CrossingError):
        crossings(bad_time, voltage, VDD, "rise", START)
    with pytest.raises(CrossingError):
        crossings(time, voltage, VDD, "rise", 3e-9)
