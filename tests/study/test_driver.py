# Current-source driver against hand sums and ngspice

import time
from pathlib import Path

import numpy as np
import pytest
from scipy.integrate import quad

from crossings import characterise as ch
from crossings import store
from crossings.kit import load_kit
from crossings.remeasure import record_arcs
from crossings.store import SHARES
from crossings.study import circuit, curves, receiver
from crossings.study.driver import CurrentSource, DriverError, at_slew, source_from_store

# Straight trajectories: start time and seconds a share of the unloaded run and two loads
LOADS = np.array([1e-15, 3e-15])
LINES = [(10e-12, 40e-12), (14e-12, 90e-12), (19e-12, 230e-12)]


def line_time(index, v):
    start, rate = LINES[index]
    return start + rate * v


def straight(bands=(0.01, 0.0), free_band=0.03):
    times = np.array([line_time(1, SHARES), line_time(2, SHARES)])
    return CurrentSource(LOADS, times, line_time(0, SHARES), bands, free_band)


def line_current(index, v):
    return 0.0 if index == 0 else LOADS[index - 1] / LINES[index][1]


def hand_current(t, v):
    """Current linear in time between the straight trajectories either side of t at level v."""
    times = [line_time(k, v) for k in range(3)]
    k = 0 if t < times[1] else 1
    w = (t - times[k]) / (times[k + 1] - times[k])
    return line_current(k, v) + w * (line_current(k + 1, v) - line_current(k, v))


# Current between the shares

@pytest.mark.parametrize("t, v", [(40e-12, 0.437), (90e-12, 0.437), (60e-12, 0.7123),
                                  (200e-12, 0.9012)])
def test_current_between_trajectories(t, v):
    source = straight()
    found, wanted = source.current(t, v), hand_current(t, v)
    times = [line_time(k, v) * 1e12 for k in range(3)]
    print(f"t {t * 1e12:g} ps, v {v:g}: trajectories at {np.round(times, 3)} ps, current "
          f"{found * 1e6:.5f} uA, by hand {wanted * 1e6:.5f} uA")
    assert found == pytest.approx(wanted, rel=1e-9)
    d = 1e-6
    numeric = (hand_current(t, v + d) - hand_current(t, v - d)) / (2 * d)
    print(f"  slope {source.slope(t, v) * 1e6:.5f} uA a share, central difference "
          f"{numeric * 1e6:.5f}")
    assert source.slope(t, v) == pytest.approx(numeric, rel=1e-5)


def test_band_gives_the_lowest_used_share():
    for bands, free_band, low in (((0.01, 0.0), 0.03, 0.05), ((0.03, 0.01), 0.0, 0.05),
                                  ((0.0, 0.04), 0.01, 0.05), ((0.0, 0.0), 0.0, 0.02),
                                  ((0.01, 0.015), 0.005, 0.02), ((0.0, 0.06), 0.0, 0.1)):
        found = straight(bands, free_band).low
        print(f"bands {bands}, unloaded {free_band}: lowest used share {found:g}")
        assert found == low


# Band below the lowest used share

def test_band_rule_by_hand():
    source = straight()
    low = source.low
    points = [line_time(k, low) for k in range(3)]
    charges = [0.0, LOADS[0] * low, LOADS[1] * low]
    print(f"band below {low:g}: charge 0, {charges[1] * 1e15:.3f}, {charges[2] * 1e15:.3f} fF "
          f"a share at {np.round(np.array(points) * 1e12, 3)} ps")

    # Take the monotone cubic's slope at the middle point as a weighted harmonic mean
    h0, h1 = points[1] - points[0], points[2] - points[1]
    m0, m1 = (charges[1] - charges[0]) / h0, (charges[2] - charges[1]) / h1
    w0, w1 = 2 * h1 + h0, h1 + 2 * h0
    middle = (w0 + w1) / (w0 / m0 + w1 / m1)
    found = source.current(points[1], 0.5 * low)
    print(f"  current at the 1 fF crossing {found * 1e6:.5f} uA, by hand {middle * 1e6:.5f} uA")
    assert found == pytest.approx(middle, rel=1e-9)

    # Check that the band current is zero before it starts and carries each load's charge
    assert source.current(points[0] - 1e-12, 0.01) == 0.0
    assert source.current(points[0] - 1e-12, 0.0) == 0.0
    for k in (1, 2):
        delivered = quad(lambda t: source.current(t, 0.01), points[0], points[k],
                         epsabs=1e-30, points=points[1:k])[0]
        print(f"  charge delivered by the {LOADS[k - 1] * 1e15:g} fF crossing: "
              f"{delivered * 1e15:.6f} fF a share, C low {charges[k] * 1e15:.6f}")
        assert delivered == pytest.approx(charges[k], rel=1e-6)
        assert source.slope(points[k] - 1e-12, 0.01) == 0.0

    # Fail below the band past the heaviest load's crossing
    with pytest.raises(DriverError, match=r"t = 31\.000 ps, v = 0\.0300 below share 0\.05 is "
                                          r"heavier.*30\.500 ps") as error:
        source.current(31e-12, 0.03)
    print(f"  {error.value}")


# Conductance above the last share

def test_conductance_rule_by_hand():
    source = straight()
    top = SHARES[-1]
    times = [line_time(k, top) for k in (1, 2)]
    gains = [line_current(k, top) / (1 - top) for k in (1, 2)]
    print(f"conductance {gains[0] * 1e3:.4f} and {gains[1] * 1e3:.4f} mS-shares at "
          f"{times[0] * 1e12:.2f} and {times[1] * 1e12:.2f} ps")
    for t, v, gain in ((50e-12, 0.99, gains[0]), (300e-12, 0.985, gains[1]),
                       (150e-12, 0.99, gains[0] + (150e-12 - times[0]) / (times[1] - times[0])
                        * (gains[1] - gains[0])),
                       (times[1] - 1e-12, 0.9999, gains[0] + (times[1] - 1e-12 - times[0])
                        / (times[1] - times[0]) * (gains[1] - gains[0]))):
        found = source.current(t, v)
        print(f"  t {t * 1e12:.2f} ps, v {v:g}: {found * 1e6:.6f} uA, by hand "
              f"{gain * (1 - v) * 1e6:.6f} uA")
        assert found == pytest.approx(gain * (1 - v), rel=1e-9)
        assert source.slope(t, v) == pytest.approx(-gain, rel=1e-9)


# Points outside the covered region

def test_point_heavier_than_the_heaviest_load_fails():
    source = straight()
    with pytest.raises(DriverError, match=r"t = 200\.000 ps, v = 0\.5000 is heavier than the "
                                          r"heaviest stored load \(load 3 fF reaches v at "
                                          r"134\.000 ps, load 1 fF at 59\.000 ps\)") as error:
        source.current(200e-12, 0.5)
    print(error.value)


def test_point_faster_than_the_unloaded_trajectory_fails():
    source = straight()
    with pytest.raises(DriverError, match=r"t = 20\.000 ps, v = 0\.5000 is faster than the "
                                          r"unloaded trajectory \(which reaches v at 30\.000 ps, "
                                          r"load 1 fF at 59\.000 ps\)") as error:
        source.slope(20e-12, 0.5)
    print(error.value)


def test_point_outside_the_rails_fails():
    with pytest.raises(DriverError, match=r"v = 1\.000100 lies outside the rails") as error:
        straight().current(300e-12, 1.0001)
    print(error.value)


def test_edge_between_loads():
    source = straight()
    spans = [0.8 * rate for _, rate in LINES]
    for load, wanted in ((0.0, spans[0]), (0.5e-15, 0.5 * (spans[0] + spans[1])),
                         (2.5e-15, spans[1] + 0.75 * (spans[2] - spans[1]))):
        print(f"10-90 edge at {load * 1e15:g} fF: {source.edge(load) * 1e12:.3f} ps, by hand "
              f"{wanted * 1e12:.3f} ps")
        assert source.edge(load) == pytest.approx(wanted, rel=1e-9)
    with pytest.raises(DriverError, match="load 3.1 fF lies outside"):
        source.edge(3.1e-15)


@pytest.mark.parametrize("change, message", [
    ("descending loads", "not positive and ascending"),
    ("nan time", "not finite"),
    ("short times", "do not fit"),
    ("crossing trajectories", "do not rise with the load"),
    ("flat trajectory", "does not rise monotonically"),
    ("deep band", "leaves under two shares")])
def test_garbled_trajectories_fail(change, message):
    loads = LOADS.copy()
    times = np.array([line_time(1, SHARES), line_time(2, SHARES)])
    free, bands, free_band = line_time(0, SHARES), np.array([0.0, 0.0]), 0.0
    shares = SHARES
    if change == "descending loads":
        loads = loads[::-1]
    elif change == "nan time":
        times[1, 7] = np.nan
    elif change == "short times":
        times = times[:, :-1]
    elif change == "crossing trajectories":
        free = line_time(0, SHARES) + 60e-12 * SHARES ** 4
    elif change == "flat trajectory":
        times[0, 10:] = times[0, 10]
    elif change == "deep band":
        shares, times, free = SHARES[:3], times[:, :3], free[:3]
        bands = np.array([0.0, 0.06])
    print(f"{change}: expecting '{message}'")
    with pytest.raises(DriverError, match=message) as error:
        CurrentSource(loads, times, free, bands, free_band, shares)
    print(f"  {error.value}")


# Slew interpolation

def slew_table():
    """Crossings (3 slews, 2 loads, 3 shares) and bands whose corners all differ."""
    slews = np.array([5e-12, 50e-12, 300e-12])
    crossings = np.array([[[11, 14, 19], [13, 17, 25]],
                          [[23, 29, 37], [26, 33, 44]],
                          [[71, 82, 97], [78, 93, 115]]], dtype=float) * 1e-12
    bands = np.array([[0.0, 0.01], [0.02, 0.005], [0.015, 0.03]])
    return slews, crossings, bands


@pytest.mark.parametrize("slew, lower", [(20e-12, 0), (200e-12, 1), (299e-12, 1)])
def test_at_slew_off_the_grid(slew, lower):
    slews, crossings, bands = slew_table()
    times, band = at_slew(slews, crossings, bands, slew)
    w = (slew - slews[lower]) / (slews[lower + 1] - slews[lower])
    wanted = (1 - w) * crossings[lower] + w * crossings[lower + 1]
    print(f"slew {slew * 1e12:g} ps: times {np.round(times * 1e12, 4).tolist()} ps, bands "
          f"{band.tolist()}")
    assert np.allclose(times, wanted, rtol=1e-12, atol=0)
    assert band.tolist() == np.maximum(bands[lower], bands[lower + 1]).tolist()

    # Swap the bands of the two slews and keep the larger
    swapped = bands.copy()
    swapped[[lower, lower + 1]] = swapped[[lower + 1, lower]]
    assert at_slew(slews, crossings, swapped, slew)[1].tolist() == band.tolist()


def test_at_slew_on_the_grid_and_outside():
    slews, crossings, bands = slew_table()
    for k in range(3):
        times, band = at_slew(slews, crossings, bands, slews[k])
        assert np.array_equal(times, crossings[k]) and np.array_equal(band, bands[k])
    print("grid slews give their own rows")
    for slew in (4.9e-12, 300.1e-12):
        with pytest.raises(DriverError, match=r"slew .* ps lies outside the grid 5\.000 to "
                                              r"300\.000 ps") as error:
            at_slew(slews, crossings, bands, slew)
        print(f"  {error.value}")
    crossings[2, 1, 0] = np.nan
    bands[2, 1] = np.nan
    with pytest.raises(DriverError, match="grid slew 300.000 ps has no crossings at load"):
        at_slew(slews, crossings, bands, 200e-12)
    assert np.isfinite(at_slew(slews, crossings, bands, 40e-12)[0]).all()


def test_source_from_a_synthetic_store():
    slews = np.array([5e-12, 300e-12])
    lines = np.array([line_time(1, SHARES), line_time(2, SHARES)])
    record = {"slews": slews, "loads": LOADS, "shares": SHARES,
              "crossings": np.array([[lines, lines + 30e-12], [lines + 5e-12, lines + 45e-12]]),
              "dip_band": np.array([[[0.0, 0.01], [0.0, 0.0]], [[0.0, 0.0], [0.03, 0.0]]]),
              "arc_keys": np.array(["A>Y:rise:-", "A>Y:fall:-"]),
              "meta": {"cell": "straight"}}
    free = np.array([line_time(0, SHARES), line_time(0, SHARES) + 20e-12])
    source = source_from_store(record, "A>Y:fall:-", 152.5e-12, free, [0.0, 0.04])
    direct = CurrentSource(LOADS, lines + 25e-12, line_time(0, SHARES) + 10e-12, [0.03, 0.0],
                           0.04)
    t, v = 80e-12, 0.4
    print(f"fall arc at 152.5 ps: low {source.low:g}, current at {t * 1e12:g} ps, {v:g}: "
          f"{source.current(t, v) * 1e6:.5f} uA, mid-slew source {direct.current(t, v) * 1e6:.5f}")
    assert source.low == 0.05
    assert source.current(t, v) == pytest.approx(direct.current(t, v), rel=1e-9)
    with pytest.raises(DriverError, match="no arc B>Y:rise:-"):
        source_from_store(record, "B>Y:rise:-", 100e-12, free, [0.0, 0.0])
    with pytest.raises(DriverError, match="do not fit"):
        source_from_store(record, "A>Y:rise:-", 100e-12, free[:1], [0.0])


# Driver against ngspice

CELL = "sky130_fd_sc_hd__inv_1"
CORNER = "tt_025C_1v80"
BUILD = Path(__file__).resolve().parent.parent.parent / "build"

# Grid slews and loads (by index) of the stored-load runs, and the slew and load indices
# whose geometric means give the direct run between stored points
STORED = [(0, 3), (9, 12)]
BETWEEN = (9, 14)

# Two stored loads about 4 times apart (2.14 and 8.86 fF) kept alone, the grid slew and the
# load between them of the sparse case
SPARSE_LOADS = [5, 11]
SPARSE = (8, 4.35e-15)


@pytest.fixture(scope="module")
def inverter(tmp_path_factory):
    """inv_1's store and receiver file as CI builds them, and direct runs between grid points."""
    kit = load_kit("sky130")
    corner = kit.corner(CORNER)
    record = store.load(store.store_path(BUILD, "sky130", CORNER, CELL))
    measured = curves.load(receiver.receiver_path(BUILD, "sky130", CORNER, CELL))
    arcs = record_arcs(record)
    slews, loads = record["slews"], record["loads"]
    between = (float(np.sqrt(slews[BETWEEN[0]] * slews[BETWEEN[0] + 1])),
               float(np.sqrt(loads[BETWEEN[1]] * loads[BETWEEN[1] + 1])))

    # Simulate the direct runs between grid points, surveyed and stored as the store does
    setups = ch.setup_cells(kit, [CELL])
    sparse = (float(slews[SPARSE[0]]), SPARSE[1])
    points = [ch.Point(0, arc, *place) for place in (between, sparse) for arc in arcs]
    print(f"simulating {len(points)} direct runs at {between[0] * 1e12:.1f} ps, "
          f"{between[1] * 1e15:.3f} fF")
    results, _, _ = ch.simulate(kit, corner, setups, points,
                                tmp_path_factory.mktemp("driver") / "direct")
    failed = [f"{p.arc.key}: {r}" for p, r in zip(points, results) if isinstance(r, str)]
    assert not failed, failed
    sources = {}
    for arc in arcs:
        free = curves.free_of(measured, arc.key)
        own = curves.own_of(measured, arc.key)
        sources[arc.key] = lambda slew, key=arc.key, free=free, own=own: source_from_store(
            record, key, slew, *free, own)
    runs = {(place, arc.key): found for (place, arc), found
            in zip([(place, arc) for place in (between, sparse) for arc in arcs], results)}

    # Keep two loads about 4 times apart in a copy of the store for the sparse case
    sparse_record = dict(record, loads=loads[SPARSE_LOADS],
                         crossings=record["crossings"][:, :, SPARSE_LOADS],
                         dip_band=record["dip_band"][:, :, SPARSE_LOADS])
    for arc in arcs:
        free = curves.free_of(measured, arc.key)
        own = curves.own_of(measured, arc.key)
        sources[("sparse", arc.key)] = lambda slew, key=arc.key, free=free, own=own: \
            source_from_store(sparse_record, key, slew, *free, own)
    return record, sources, runs, between, sparse


def compare(label, found, wanted, low, limit):
    used = SHARES >= low
    misses = (found - wanted) * 1e12
    print(f"{label}: worst {np.abs(misses[used]).max():.3f} ps over shares {low:g} to 0.98")
    for share, miss, value in zip(SHARES, misses, wanted):
        if share >= low and share in (low, 0.1, 0.2, 0.5, 0.8, 0.9, 0.95, 0.98):
            print(f"  share {share:g}: {value * 1e12:.3f} ps, miss {miss:+.3f} ps")
    return np.abs(misses[used]).max() <= limit * 1e12


@pytest.mark.ngspice
@pytest.mark.parametrize("arc_key", ["A>Y:rise:-", "A>Y:fall:-"])
@pytest.mark.parametrize("slew_index, load_index", STORED)
def test_lumped_stored_load_matches_the_store(inverter, arc_key, slew_index, load_index):
    record, sources = inverter[:2]
    slew, load = record["slews"][slew_index], record["loads"][load_index]
    started = time.process_time()
    source = sources[arc_key](slew)
    built = time.process_time() - started
    started = time.process_time()
    response = circuit.lumped(source, load)
    seconds = time.process_time() - started
    a = [str(k) for k in record["arc_keys"]].index(arc_key)
    stored = record["crossings"][a, slew_index, load_index]
    print(f"{arc_key} at {slew * 1e12:.1f} ps into {load * 1e15:.3f} fF, own "
          f"{source.own * 1e15:.3f} fF: source built in {built * 1e3:.1f} ms, "
          f"{response.steps} steps of {response.step * 1e12:.3f} ps in {seconds * 1e3:.1f} ms")
    assert compare("  against the store", response.crossings()[0], stored, source.low, 0.25e-12)


@pytest.mark.ngspice
@pytest.mark.parametrize("arc_key", ["A>Y:rise:-", "A>Y:fall:-"])
def test_lumped_load_between_matches_ngspice(inverter, arc_key):
    record, sources, runs, (slew, load), _ = inverter
    source = sources[arc_key](slew)
    response = circuit.lumped(source, load)
    direct = runs[((slew, load), arc_key)]
    print(f"{arc_key} at {slew * 1e12:.1f} ps into {load * 1e15:.3f} fF, between grid points, "
          f"direct band {direct.band:g}")
    assert compare("  against ngspice", response.crossings()[0], direct.times,
                   max(source.low, float(np.min(SHARES[SHARES > direct.band]))), 1e-12)


# A listed miss: between two stored loads about 4 times apart, the current taken linearly in
# time runs short in the falling edge's tail, where dv/dt is small and each part of a current
# costs time. Shares up to 0.9 stay within 1.1 ps. The store's own loads lie 1.2 to 1.6
# times apart, and the test above holds a point between two of them.
SPARSE_FALL_TAIL = pytest.mark.xfail(
    strict=True, reason="fall arc at 323.2 ps into 4.35 fF between stored 2.14 and 8.86 fF "
    "alone misses the direct ngspice run by +1.73 ps at share 0.95 and +6.27 ps at 0.98 "
    "against 1 ps (-1.10 ps at 0.5, +0.39 ps at 0.9)")


@pytest.mark.ngspice
@pytest.mark.parametrize("arc_key", ["A>Y:rise:-",
                                     pytest.param("A>Y:fall:-", marks=SPARSE_FALL_TAIL)])
def test_lumped_load_between_sparse_loads_matches_ngspice(inverter, arc_key):
    record, sources, runs, _, (slew, load) = inverter
    source = sources[("sparse", arc_key)](slew)
    response = circuit.lumped(source, load)
    direct = runs[((slew, load), arc_key)]
    print(f"{arc_key} at {slew * 1e12:.1f} ps into {load * 1e15:.3f} fF between stored loads "
          f"of 2.14 and 8.86 fF alone, own {source.own * 1e15:.3f} fF")
    assert compare("  against ngspice", response.crossings()[0], direct.times,
                   max(source.low, float(np.min(SHARES[SHARES > direct.band]))), 1e-12)
