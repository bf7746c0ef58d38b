# Crossing extraction on synthetic waveforms

from pathlib import Path
from string import Template
from types import SimpleNamespace

import numpy as np
import pytest

from crossings import ngspice
from crossings.store import SHARES, CrossingError, crossings, edge

CASES = Path(__file__).resolve().parent / "cases"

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


def test_return_after_the_glitch_share_fails():
    print("a rising output that dips back under 50% after crossing it")
    time, voltage = exponential("rise")
    dip = (time > 400e-12) & (time < 420e-12)
    voltage[dip] = 0.49 * VDD
    with pytest.raises(CrossingError, match="against the transition after reaching share 0.1"):
        crossings(time, voltage, VDD, "rise", START)


def test_return_just_inside_and_just_past_one_millivolt():
    print("returns of 0.99 mV and 1.01 mV after share 0.5 on a rising output")
    time, voltage = exponential("rise", tau=200e-12)
    index = int(np.argmax(voltage >= 0.5 * VDD)) + 5
    for millivolts, passes in ((0.99, True), (1.01, False)):
        bent = voltage.copy()
        bent[index + 1] = bent[index] - millivolts * 1e-3
        if passes:
            crossings(time, bent, VDD, "rise", START)
        else:
            with pytest.raises(CrossingError, match="1.01 mV"):
                crossings(time, bent, VDD, "rise", START)


def test_overshoot_beyond_the_last_share_may_settle_back():
    print("a falling output that undershoots 0 V by 60 mV and settles at 0 V")
    time, voltage = exponential("fall", tau=20e-12)
    voltage = voltage - 0.06 * np.exp(-((time - 500e-12) / 50e-12) ** 2)
    crossings(time, voltage, VDD, "fall", START)


def test_output_that_ends_short_of_the_last_share_fails():
    print("the last share held just past, then 0.18 mV short of it at the end")
    time, voltage = exponential("rise", tau=20e-12)
    late = time > 1e-9
    ok = voltage.copy()
    ok[late] = 0.9801 * VDD
    crossings(time, ok, VDD, "rise", START)
    bad = voltage.copy()
    bad[late] = 0.9799 * VDD
    with pytest.raises(CrossingError, match="ends short of share 0.98"):
        crossings(time, bad, VDD, "rise", START)


def dipped_fall(depth, samples=4001):
    """A falling output that moves depth along its edge, returns to VDD, then falls."""
    time = np.linspace(0, 1.5e-9, samples)
    bump = depth * np.exp(-((time - 200e-12) / 30e-12) ** 2)
    edge = np.where(time > 400e-12, 1 - np.exp(-(time - 400e-12) / 60e-12), 0.0)
    return time, VDD * (1 - np.maximum(bump, edge))


@pytest.mark.parametrize("depth, passes", [(0.0999, True), (0.1, False), (0.1001, False)])
def test_dip_just_under_at_and_past_the_glitch_share(depth, passes):
    print(f"a falling output that dips to share {depth:g} before its edge")
    time, voltage = dipped_fall(depth)
    peak = int(np.argmin(np.abs(time - 200e-12)))
    voltage[peak] = VDD * (1 - depth)
    if passes:
        found = edge(time, voltage, VDD, "fall", START)
        assert found.band == pytest.approx(depth + 0.01, abs=1e-12)
        assert np.all(np.diff(found.times) > 0)
    else:
        with pytest.raises(CrossingError, match="after reaching share 0.1"):
            edge(time, voltage, VDD, "fall", START)


def test_return_that_straddles_share_two_tenths_fails():
    print("a falling output that passes share 0.2, returns to share 0.15, then falls")
    time, voltage = exponential("fall", tau=80e-12)
    position = 1 - voltage / VDD
    index = int(np.argmax(position >= 0.22))
    voltage[index:index + 40] = np.maximum(voltage[index:index + 40], VDD * (1 - 0.15))
    with pytest.raises(CrossingError, match="against the transition"):
        edge(time, voltage, VDD, "fall", START)


@pytest.mark.parametrize("depth", [0.03, 0.05])
def test_dip_band_is_its_depth_plus_a_hundredth(depth):
    print(f"a dip to share {depth:g} gives a band of {depth + 0.01:g}; crossings rise")
    time, voltage = dipped_fall(depth)
    found = edge(time, voltage, VDD, "fall", START)
    assert found.band == pytest.approx(depth + 0.01, abs=1e-4)
    assert np.all(np.diff(found.times) > 0)

    # Share 0.02 is taken on the edge, after the dip has gone back
    assert found.times[0] > 400e-12


def test_miller_bump_alone_gives_no_band():
    print("a bump against the edge only, away from the final rail, is no return")
    time, voltage = exponential("fall")
    voltage = voltage + 0.15 * np.exp(-((time - 140e-12) / 20e-12) ** 2)
    assert edge(time, voltage, VDD, "fall", START).band == 0.0


@pytest.mark.ngspice
def test_last_crossings_against_ngspice_fall_last(tmp_path):
    print("a 3% dip before a falling edge: store crossings against .measure FALL=LAST")
    time, voltage = dipped_fall(0.03, samples=601)
    found = edge(time, voltage, VDD, "fall", START)
    levels = (1 - SHARES) * VDD
    measures = []
    for index, level in enumerate(levels):
        measures += [f"meas tran t{index} when v(out)={level:.9g} fall=last",
                     f'echo "last {index} $&t{index}"']
    pwl = " ".join(f"{t:.9e} {v:.9e}" for t, v in zip(time, voltage))
    deck = Template((CASES / "last_crossing.sp").read_text()).substitute(
        pwl=pwl, step="1p", stop=f"{time[-1]:.6e}", measures="\n".join(measures))
    plain = SimpleNamespace(spiceinit=None, ngbehavior="", pdk="")
    text = ngspice.run_deck(plain, tmp_path, "last", deck)
    measured = ngspice.echoed(text, "last")
    assert len(measured) == len(SHARES), text[-2000:]
    for index, share in enumerate(SHARES):
        print(f"  share {share:g}: store {found.times[index] * 1e12:.3f} ps, ngspice "
              f"{measured[str(index)] * 1e12:.3f} ps")
        assert found.times[index] == pytest.approx(measured[str(index)], abs=0.05e-12)

    # The first crossing of share 0.02 lies on the dip, over 100 ps earlier
    assert found.band == pytest.approx(0.04, abs=1e-4)
    assert found.times[0] - 200e-12 > 100e-12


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
    noisy = voltage.copy()
    noisy[500] = np.nan
    with pytest.raises(CrossingError, match="not finite"):
        crossings(time, noisy, VDD, "rise", START)
