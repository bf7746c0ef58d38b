# Grid refinement decisions and slowest side states

import numpy as np
import pytest

from crossings.grid import (BOUND_PICOSECONDS, EXTRA_DELAY_PAIRS, OTHER_SHARE_OF_BOUND,
                            OWN_SHARE_OF_BOUND, grid_hash, grid_of, misses, read_entries,
                            read_grids, write_grid)
from crossings.kit import KitError
from crossings.liberty import pick_slowest
from crossings.logic import Arc

SLEWS = [10e-12, 30e-12, 90e-12]
LOADS = [1e-15, 4e-15]
ARC = Arc("A", "Y", "rise", "fall", ())
QUANTITIES = 3 + len(EXTRA_DELAY_PAIRS)


class FakeSimulations:
    """Values that bilinear interpolation reproduces, but for one midpoint."""

    def __init__(self, point, index, error):
        self.values = {}
        slews = SLEWS + [(a + b) / 2 for a, b in zip(SLEWS, SLEWS[1:])]
        loads = LOADS + [(a + b) / 2 for a, b in zip(LOADS, LOADS[1:])]
        for s in slews:
            for c in loads:
                base = 20e-12 + 0.3 * s + 4e3 * c + 1e13 * s * c
                self.values[(ARC, s, c)] = np.full(QUANTITIES, base)
        self.values[(ARC, *point)][index] += error


def midpoint_misses(index, share_of_bound):
    point = (SLEWS[0], (LOADS[0] + LOADS[1]) / 2)
    sims = FakeSimulations(point, index, share_of_bound * BOUND_PICOSECONDS * 1e-12)
    found, _, _ = misses(sims, [ARC], SLEWS, LOADS)
    return found


def test_own_delay_just_inside_and_past_half_the_bound():
    print("the kit's own delay: 0.49 of the bound at a midpoint passes, 0.51 misses")
    assert midpoint_misses(0, 0.99 * OWN_SHARE_OF_BOUND) == []
    found = midpoint_misses(0, 1.01 * OWN_SHARE_OF_BOUND)
    assert len(found) == 1 and found[0][3] == 0


def test_other_trip_points_just_inside_and_past():
    print("another trip point: just under 0.8 of the bound passes, just over misses")
    index = 1
    assert midpoint_misses(index, 0.99 * OTHER_SHARE_OF_BOUND) == []
    assert len(midpoint_misses(index, 1.01 * OTHER_SHARE_OF_BOUND)) == 1


def test_slowest_side_state_in_both_orders():
    print("per point, the slower of two side states, whichever comes first")
    fast = (np.array([[1.0, 5.0]]), np.array([[10.0, 50.0]]))
    slow = (np.array([[2.0, 4.0]]), np.array([[20.0, 40.0]]))
    for order in ([fast, slow], [slow, fast]):
        delays, slews = pick_slowest(order)
        assert delays.tolist() == [[2.0, 5.0]]
        assert slews.tolist() == [[20.0, 50.0]]


def test_grids_round_trip_and_garbage(tmp_path):
    print("grids written per cell and corner and read back; missing, garbled and falling fail")
    path = tmp_path / "grids.toml"
    write_grid(path, "cell", "corner_a", SLEWS, LOADS, "test a", ["pass 1"])
    write_grid(path, "cell", "corner_b", SLEWS[:2], LOADS, "test b", [])
    grids = read_grids(path)
    slews, loads = grids[("cell", "corner_a")]
    assert slews == pytest.approx(SLEWS) and loads == pytest.approx(LOADS)
    assert grids[("cell", "corner_b")][0] == pytest.approx(SLEWS[:2])
    assert read_entries(path)[("cell", "corner_a")]["command"] == "test a"
    with pytest.raises(KitError, match="corner_c"):
        grid_of(grids, path, "cell", "corner_c")
    with pytest.raises(KitError):
        read_grids(tmp_path / "absent.toml")
    for text in ("[cell.corner]\nslews_ns = [0.01, 0.03\n",
                 "[cell.corner]\nslews_ns = [0.03, 0.01]\nloads_pf = [0.001, 0.004]\n",
                 "[cell.corner]\nslews_ns = [0.01, 0.03]\n",
                 "[cell.corner]\nslews_ns = [0.01, \"a\"]\nloads_pf = [0.001, 0.004]\n",
                 "[cell]\nslews_ns = [0.01, 0.03]\nloads_pf = [0.001, 0.004]\n"):
        path.write_text(text)
        with pytest.raises(KitError):
            read_grids(path)


def test_grid_hash_follows_the_axes_only():
    print("the grid hash changes with a value of either axis, not with the pass notes")
    entry = {"slews_ns": [0.005, 0.1], "loads_pf": [0.0005, 0.01], "passes": ["a"]}
    same = dict(entry, passes=["b"], command="other")
    assert grid_hash(entry) == grid_hash(same)
    assert grid_hash(entry) != grid_hash(dict(entry, slews_ns=[0.005, 0.11]))
    assert grid_hash(entry) != grid_hash(dict(entry, loads_pf=[0.0005, 0.011]))


class SideStates:
    """Two side states, each linear in slew, crossing at 45 ps between grid slews."""

    def __init__(self, first, second):
        self.arcs = (first, second)
        slews = SLEWS + [(a + b) / 2 for a, b in zip(SLEWS, SLEWS[1:])]
        loads = LOADS + [(a + b) / 2 for a, b in zip(LOADS, LOADS[1:])]
        self.values = {}
        for s in slews:
            for c in loads:
                rising = np.full(QUANTITIES, 20e-12 + 2.0 * s)
                flat = np.full(QUANTITIES, 20e-12 + 2.0 * 45e-12)
                self.values[(first, s, c)] = rising
                self.values[(second, s, c)] = flat


def test_slowest_side_state_kink_is_refined_in_both_orders():
    print("each state is linear, their slowest has a kink: refined, whichever state is first")
    first = Arc("B", "Y", "rise", "fall", (("A", 0),))
    second = Arc("B", "Y", "rise", "fall", (("A", 1),))
    for order in ((first, second), (second, first)):
        sims = SideStates(*order)
        found, _, _ = misses(sims, list(order), SLEWS, LOADS)
        labels = {f[0] for f in found}
        assert labels == {"B>Y:fall:slowest"}, labels
