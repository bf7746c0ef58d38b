# Net integration against hand sums and ngspice

import time
from pathlib import Path
from string import Template

import numpy as np
import pytest
from scipy.optimize import brentq

from crossings import ngspice
from crossings.kit import load_kit
from crossings.store import SHARES
from crossings.study import circuit
from crossings.study.driver import CurrentSource, DriverError

CASES = Path(__file__).resolve().parent.parent / "cases"

START = 20e-12


class ConstantSource:
    """A driver that delivers a fixed current from START on."""

    low = 0.0

    def __init__(self, current):
        self.start = START
        self.amount = current

    def evaluate(self, t, v):
        return (self.amount if t > self.start else 0.0), 0.0, 0

    def refuse(self, t, v, region):
        pass

    def edge(self, load):
        return 0.8 * load / self.amount


class RampSource:
    """A straight ramp from 0 to 1 over duration, behind a source resistance."""

    low = 0.0

    def __init__(self, duration, resistance):
        self.start = START
        self.duration = duration
        self.resistance = resistance

    def ramp(self, t):
        return min(max((t - self.start) / self.duration, 0.0), 1.0)

    def evaluate(self, t, v):
        return (self.ramp(t) - v) / self.resistance, -1.0 / self.resistance, 0

    def refuse(self, t, v, region):
        pass

    def edge(self, load):
        return 0.8 * self.duration + 2.2 * self.resistance * load


def ramp_response(share, duration, tau):
    """Crossing of a share by a ramp of duration through an RC of time constant tau."""
    def level(s):
        if s <= duration:
            return (s - tau * (1.0 - np.exp(-s / tau))) / duration
        return 1.0 - tau / duration * (np.exp(duration / tau) - 1.0) * np.exp(-s / tau)
    return START + brentq(lambda s: level(s) - share, 0.0, duration + 50 * tau, xtol=1e-18)


def straight_source(own=0.0):
    """Straight-line trajectories of 0, 1 and 3 fF whose start times and slopes all differ."""
    loads = np.array([1e-15, 3e-15])
    times = np.array([14e-12 + 90e-12 * SHARES, 19e-12 + 230e-12 * SHARES])
    return CurrentSource(loads, times, 10e-12 + 40e-12 * SHARES, [0.01, 0.0], 0.0, own=own)


# Hand calculations

def test_constant_current_gives_a_straight_ramp():
    capacitance, current = 2e-15, 40e-6
    response = circuit.lumped(ConstantSource(current), capacitance)
    driver, load = response.crossings()
    expected = START + capacitance * SHARES / current
    print(f"constant {current * 1e6:g} uA into {capacitance * 1e15:g} fF, step "
          f"{response.step * 1e12:.3f} ps, {response.steps} steps")
    for share, found, wanted in zip(SHARES[::5], driver[::5], expected[::5]):
        print(f"  share {share:g}: {found * 1e12:.5f} ps, C share / I gives {wanted * 1e12:.5f} ps")
    assert np.abs(driver - expected).max() < 1e-4 * 1e-12
    assert np.array_equal(driver, load)


def test_linear_receiver_adds_to_the_net():
    source = RampSource(60e-12, 3e3)
    net, pin = 2e-15, 1.5e-15
    started = time.process_time()
    with_pin = circuit.lumped(source, net, ([0.0, 1.0], [0.0, pin]))
    seconds = time.process_time() - started
    plain = circuit.lumped(source, net + pin)
    found, together = with_pin.crossings()[1], plain.crossings()[1]
    tau = source.resistance * (net + pin)
    closed = np.array([ramp_response(share, source.duration, tau) for share in SHARES])
    print(f"60 ps ramp behind 3 kohm into {net * 1e15:g} fF plus a {pin * 1e15:g} fF receiver: "
          f"{with_pin.steps} steps of {with_pin.step * 1e12:.3f} ps in {seconds * 1e3:.1f} ms")
    for index in (0, 4, 10, 16, 20):
        print(f"  share {SHARES[index]:g}: receiver {found[index] * 1e12:.4f} ps, one capacitor "
              f"{together[index] * 1e12:.4f} ps, closed form {closed[index] * 1e12:.4f} ps")
    assert np.abs(found - together).max() < 1e-6 * 1e-12
    assert np.abs(found - closed).max() < 0.02e-12


def test_pi_net_with_no_resistance_is_lumped():
    source = RampSource(60e-12, 3e3)
    lumped = circuit.lumped(source, 3.5e-15).crossings()[0]
    driver, load = circuit.pi(source, 1e-15, 1e-3, 2.5e-15).crossings()
    worst = max(np.abs(driver - lumped).max(), np.abs(load - lumped).max())
    print(f"pi net of 1 fF, 1 mohm, 2.5 fF against 3.5 fF lumped: worst {worst * 1e12:.4f} ps")
    assert worst < 0.02e-12


# Pi net against ngspice

def pi_deck(duration, source, near, resistance, far, pin, stop):
    measures = []
    for node in ("d", "l"):
        for share in (0.2, 0.5, 0.8):
            name = f"{node}{round(share * 100)}"
            measures += [f"meas tran {name} when v({node})={share:g} rise=last",
                         f'echo "cross {name} $&{name}"']
    return Template((CASES / "pi_net.sp").read_text()).substitute(
        start=f"{START:.6e}", end=f"{START + duration:.6e}", source=f"{source:g}",
        near=f"{near:.6e}", resistance=f"{resistance:g}", far=f"{far:.6e}", pin=f"{pin:.6e}",
        step="0.01p", stop=f"{stop:.6e}", measures="\n".join(measures))


@pytest.mark.ngspice
def test_stiff_pi_net_against_ngspice(tmp_path):
    duration, resistance_source = 100e-12, 2e3
    near, resistance, far, pin = 0.2e-15, 300.0, 3e-15, 1.5e-15
    source = RampSource(duration, resistance_source)
    started = time.process_time()
    response = circuit.pi(source, near, resistance, far, ([0.0, 1.0], [0.0, pin]))
    seconds = time.process_time() - started
    print(f"ramp {duration * 1e12:g} ps behind {resistance_source:g} ohm into {near * 1e15:g} fF, "
          f"{resistance:g} ohm, {far * 1e15:g} fF and a {pin * 1e15:g} fF receiver")
    print(f"  step {response.step * 1e12:.3f} ps against R C_near "
          f"{resistance * near * 1e12:.3f} ps, {response.steps} steps in {seconds * 1e3:.1f} ms")
    assert resistance * near < 0.2 * response.step

    text = ngspice.run_deck(load_kit("sky130"), tmp_path, "pi_net",
                            pi_deck(duration, resistance_source, near, resistance, far, pin,
                                    START + 3 * duration))
    measured = ngspice.echoed(text, "cross")
    driver, load = response.crossings()
    for node, found in (("d", driver), ("l", load)):
        for share in (0.2, 0.5, 0.8):
            name = f"{node}{round(share * 100)}"
            ours = found[int(np.argmin(np.abs(SHARES - share)))]
            print(f"  {'driver' if node == 'd' else 'load'} pin {share:g}: integrated "
                  f"{ours * 1e12:.4f} ps, ngspice {measured[name] * 1e12:.4f} ps, "
                  f"{(ours - measured[name]) * 1e12:+.4f} ps")
            assert abs(ours - measured[name]) < 0.5e-12


# Limits and garbled inputs

@pytest.mark.parametrize("kind", ["lumped", "pi"])
def test_step_limit(kind, monkeypatch):
    source = RampSource(60e-12, 3e3)

    def run():
        if kind == "lumped":
            return circuit.lumped(source, 2e-15)
        return circuit.pi(source, 0.5e-15, 1e3, 2e-15)

    steps = run().steps
    print(f"{kind}: {steps} steps pass at a limit of {steps}, fail at {steps - 1}")
    monkeypatch.setattr(circuit, "STEP_LIMIT", steps)
    assert run().steps == steps
    monkeypatch.setattr(circuit, "STEP_LIMIT", steps - 1)
    with pytest.raises(circuit.CircuitError, match=f"limit of {steps - 1} steps"):
        run()


@pytest.mark.parametrize("levels, charge, message", [
    ([0.0, 0.5, 0.9], [0.0, 1e-15, 2e-15], "not rising from 0 to 1"),
    ([0.0, 0.5, 1.0], [0.1e-15, 1e-15, 2e-15], "not 0"),
    ([0.0, 0.5, 1.0], [0.0, 1e-15], "differ"),
    ([0.0, 0.5, 1.0], [0.0, np.nan, 2e-15], "not finite"),
    ([0.0, 0.5, 1.0], [0.0, 2e-15, 0.5e-15], "does not rise between levels 0.5 and 1")])
def test_garbled_receiver_fails(levels, charge, message):
    print(f"receiver levels {levels}, charge {charge}")
    with pytest.raises(circuit.CircuitError, match=message):
        circuit.lumped(RampSource(60e-12, 3e3), 1e-15, (levels, charge))


def test_garbled_net_fails():
    source = RampSource(60e-12, 3e3)
    print("negative lumped capacitance, zero pi resistance and zero near capacitance")
    with pytest.raises(circuit.CircuitError, match="negative"):
        circuit.lumped(source, -1e-15)
    with pytest.raises(circuit.CircuitError, match="resistance 0 ohm"):
        circuit.pi(source, 1e-15, 0.0, 1e-15)
    with pytest.raises(circuit.CircuitError, match="near capacitance"):
        circuit.pi(source, 0.0, 1e3, 1e-15)


def test_net_heavier_than_the_driver_covers_fails():
    source = straight_source()
    print("lumped 4 fF and a pi net of 0.5 fF, 10 ohm, 6 fF on a driver stored up to 3 fF")
    with pytest.raises(DriverError, match="heaviest stored load 3 fF") as lumped:
        circuit.lumped(source, 4e-15)
    print(f"  {lumped.value}")
    with pytest.raises(DriverError, match=r"heavier than the heaviest stored load .* ps") as pi:
        circuit.pi(source, 0.5e-15, 10.0, 6e-15)
    print(f"  {pi.value}")


@pytest.mark.parametrize("own", [0.0, 0.7e-15])
@pytest.mark.parametrize("load, start, rate", [(1e-15, 14e-12, 90e-12),
                                               (3e-15, 19e-12, 230e-12)])
def test_lumped_follows_a_stored_straight_trajectory(load, start, rate, own):
    source = straight_source(own)
    response = circuit.lumped(source, load)
    driver, _ = response.crossings()
    expected = start + rate * SHARES
    misses = np.abs(driver - expected)[SHARES >= source.low]
    print(f"{load * 1e15:g} fF straight trajectory, own {own * 1e15:g} fF, {response.steps} "
          f"steps: worst "
          f"{misses.max() * 1e12:.4f} ps over the used shares, {misses[0] * 1e12:.4f} ps at "
          f"share {source.low:g}")
    assert misses.max() < 0.05e-12


def test_own_capacitance_band_starts_from_zero_on_the_unloaded_slope():
    # The unloaded line crosses low (0.02) at 10.8 ps with 40 ps a share, so drawn back it
    # meets the start rail at 10 ps, where the band's charge must be zero
    source = straight_source(0.7e-15)
    print(f"  band starts at {source.start * 1e12:.4f} ps, charge at the unloaded crossing "
          f"{source.band_charge(10.8e-12) * 1e18:.4f} aC-share")
    assert source.start == pytest.approx(10e-12, abs=1e-18)
    assert source.band_charge(10e-12) == pytest.approx(0.0, abs=1e-24)
    assert source.band_charge(10.8e-12) == pytest.approx(0.7e-15 * 0.02, rel=1e-9)
    assert source.band_charge(15.8e-12) == pytest.approx(1.7e-15 * 0.02, rel=1e-9)
    response = circuit.lumped(source, 0.0)
    driver, _ = response.crossings()
    expected = 10e-12 + 40e-12 * SHARES
    print(f"  unloaded: worst {np.abs(driver - expected).max() * 1e12:.4f} ps")
    assert np.abs(driver - expected).max() < 0.05e-12


def test_negative_own_capacitance_fails():
    with pytest.raises(DriverError, match="own capacitance"):
        straight_source(-1e-15)
