# Grid refinement decisions and slowest side states

import numpy as np
import pytest

from crossings.grid import (BOUND_PICOSECONDS, EXTRA_DELAY_PAIRS, OTHER_SHARE_OF_BOUND,
                            OWN_SHARE_OF_BOUND, misses, read_grids, write_grids)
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
    print("grids written and read back; missing, garbled and falling grids fail")
    path = tmp_path / "grids.toml"
    write_grids(path, {"cell": (SLEWS, LOADS)}, "test", {"cell": ["pass 1"]})
    slews, loads = read_grids(path)["cell"]
    assert slews == pytest.approx(SLEWS) and loads == pytest.approx(LOADS)
    with pytest.raises(KitError):
        read_grids(tmp_path / "absent.toml")
    path.write_text("[cell]\nslews_ns = [0.01, 0.03\n")
    with pytest.raises(KitError):
        read_grids(path)
    path.write_text("[cell]\nslews_ns = [0.03, 0.01]\nloads_pf = [0.001, 0.004]\n")
    with pytest.raises(KitError):
        read_grids(path)
