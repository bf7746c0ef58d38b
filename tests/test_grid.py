# Grid refinement decisions and side states

import re

import numpy as np
import pytest

from crossings.grid import (BOUND_PICOSECONDS, EXTRA_DELAY_PAIRS, OTHER_SHARE_OF_BOUND,
                            OWN_SHARE_OF_BOUND, grid_hash, grid_of, misses, read_entries,
                            read_grids, write_grid)
from crossings.kit import KitError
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


def test_side_states_are_judged_on_their_own_tables_in_both_orders():
    print("each state is linear and their slowest has a kink: no miss, whichever state is first")
    first = Arc("B", "Y", "rise", "fall", (("A", 0),))
    second = Arc("B", "Y", "rise", "fall", (("A", 1),))
    for order in ((first, second), (second, first)):
        sims = SideStates(*order)
        found, _, _ = misses(sims, list(order), SLEWS, LOADS)
        assert found == []

        # A miss in one state's own table names that state's arc
        point = (SLEWS[0], (LOADS[0] + LOADS[1]) / 2)
        sims.values[(second, *point)] = sims.values[(second, *point)] + 20e-12
        found, _, _ = misses(sims, list(order), SLEWS, LOADS)
        assert found and {f[0] for f in found} == {second}


@pytest.mark.parametrize("value", ["nan", "inf", "-inf", "0", "-0.2", "true", '"0.5"'])
def test_value_that_is_not_a_finite_positive_number_fails(tmp_path, value):
    print(f"slews_ns = [0.005, {value}, 1.5] is refused with the file and entry named")
    path = tmp_path / "grids.toml"
    path.write_text(f"[cell.corner]\nslews_ns = [0.005, {value}, 1.5]\n"
                    "loads_pf = [0.0005, 0.01]\n")
    with pytest.raises(KitError, match=re.escape(f"{path}: cell.corner.slews_ns[1]")):
        read_grids(path)
    path.write_text("[cell.corner]\nslews_ns = [0.005, 1.5]\n"
                    f"loads_pf = [{value}, 0.01]\n")
    with pytest.raises(KitError, match=re.escape(f"{path}: cell.corner.loads_pf[0]")):
        read_grids(path)


def test_values_just_past_zero(tmp_path):
    print("1e-300 ns is a slew; 5e-324 ns, which is zero in seconds, is refused")
    path = tmp_path / "grids.toml"
    path.write_text("[cell.corner]\nslews_ns = [1e-300, 1.5]\nloads_pf = [0.0005, 0.01]\n")
    assert read_grids(path)[("cell", "corner")][0][0] > 0
    path.write_text("[cell.corner]\nslews_ns = [5e-324, 1.5]\nloads_pf = [0.0005, 0.01]\n")
    with pytest.raises(KitError, match=re.escape(f"{path}: cell.corner.slews_ns[0]")):
        read_grids(path)


def test_nan_grid_starts_no_run(tmp_path, capsys, monkeypatch):
    print("python -m crossings characterise on a grid holding nan exits 1 before any ngspice run")
    from crossings import ngspice
    from crossings.__main__ import main

    def no_run(*args, **kwargs):
        raise AssertionError("ngspice was started")

    monkeypatch.setattr(ngspice, "run_deck", no_run)
    cell, corner = "sky130_fd_sc_hd__inv_1", "tt_025C_1v80"
    path = tmp_path / "grids.toml"
    path.write_text(f"[{cell}.{corner}]\nslews_ns = [0.005, nan, 1.5]\n"
                    "loads_pf = [0.0005, 0.01]\n")
    build = tmp_path / "build"
    code = main(["characterise", "--kit", "sky130", "--corner", corner, "--cells", cell,
                 "--build", str(build), "--grids", str(path)])
    error = capsys.readouterr().err
    assert code == 1 and f"{path}: {cell}.{corner}.slews_ns[1]" in error
    assert not (build / "runs").exists()
