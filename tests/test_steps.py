# Step planning from neighbouring points and the step-halving measure

import numpy as np
import pytest

from crossings import characterise as ch
from crossings import store
from crossings.logic import Arc
from crossings.ngspice import NgspiceError

ARC = Arc("A", "Y", "rise", "fall", ())
OTHER = Arc("A", "Y", "fall", "rise", ())


def grid_points(arc, slews, loads):
    return [ch.Point(0, arc, s, c) for s in slews for c in loads]


def test_every_other_point_is_surveyed():
    print("4 x 5 grid: every other slew and load and the last of each axis are surveyed")
    slews, loads = [1, 2, 3, 4], [10, 20, 30, 40, 50]
    points = grid_points(ARC, slews, loads)
    around = ch.neighbours(points)
    surveyed = {(points[i].slew, points[i].load) for i in around if around[i] == [i]}
    assert surveyed == {(s, c) for s in (1, 3, 4) for c in (10, 30, 50)}

    # A point between surveyed ones takes the corners of its grid cell
    index = points.index(ch.Point(0, ARC, 2, 20))
    assert {(points[k].slew, points[k].load) for k in around[index]} == {
        (1, 10), (1, 30), (3, 10), (3, 30)}


def test_small_or_gapped_sets_survey_every_point():
    print("a 2 x 2 grid, and a grid with one point missing, survey every point")
    for points in (grid_points(ARC, [1, 2], [10, 20]),
                   grid_points(ARC, [1, 2, 3], [10, 20, 30])[:-1]):
        around = ch.neighbours(points)
        assert all(around[i] == [i] for i in range(len(points)))


def test_arcs_are_planned_apart():
    print("two arcs on one grid: each arc's points take neighbours of their own arc")
    points = grid_points(ARC, [1, 2, 3], [10, 20, 30]) + grid_points(OTHER, [1, 2, 3],
                                                                     [10, 20, 30])
    around = ch.neighbours(points)
    for i, group in around.items():
        assert all(points[k].arc == points[i].arc for k in group)


def survey(start, edge, finish, band=0.0):
    """Crossings whose 10%-90% time is edge and whose last share is at finish."""
    times = start + edge * (store.SHARES - 0.1) / 0.8
    times[-1] = finish
    return store.Edge(times, band)


def test_plan_takes_fastest_edge_and_latest_finish_in_both_orders():
    print("plan from neighbours: least of the output edges, greatest finish, ramp segments")
    fast = survey(100e-12, 40e-12, 300e-12)
    slow = survey(100e-12, 400e-12, 900e-12)
    for order in ([fast, slow], [slow, fast]):
        step, stop, segments = ch.plan_from(500e-12, order, 60)
        assert step == pytest.approx(40e-12 / 60)
        assert stop == pytest.approx(900e-12 + 0.5 * (900e-12 - ch.RAMP_START))
        assert segments == 60

    # A ramp ending after every crossing sets the stop; a fast ramp is cut, not the step
    step, stop, segments = ch.plan_from(2e-9, [slow], 60)
    assert stop == pytest.approx(1.5 * 2e-9 + ch.RAMP_START)
    step, _, segments = ch.plan_from(20e-12, [slow], 60)
    assert step == pytest.approx(400e-12 / 60) and segments == 60


def test_ramp_segments_lie_on_one_straight_line():
    print("a ramp cut into segments: equal corners on the straight line from rail to rail")
    setup = ch.CellSetup(0, "cell", None, ["A"], ["Y"])
    line = ch.ramp(setup, "A", 20e-12, 300e-12, 1.8, 0.0, 3)
    values = [float(v) for v in line.split("= [")[1].split("]")[0].split()]
    times, levels = values[0::2], values[1::2]
    assert times == pytest.approx([0, 20e-12, 120e-12, 220e-12, 320e-12, 1])
    assert levels == pytest.approx([1.8, 1.8, 1.2, 0.6, 0.0, 0.0])


def test_halving_move_just_inside_and_past_the_limit():
    print("moves of 0.99 and 1.01 of the limit, on the 0.1 ps side and on the 0.1% side")
    early = ch.RAMP_START + np.linspace(10e-12, 50e-12, len(store.SHARES))
    late = ch.RAMP_START + np.linspace(1e-9, 2e-9, len(store.SHARES))
    for base, k, limit in ((early, 0, 0.1e-12), (late, -1, 2e-12)):
        for factor, inside in ((0.99, True), (1.01, False)):
            normal = base.copy()
            normal[k] += factor * limit
            ratio, share, _, _ = ch.halving_move(store.Edge(normal, 0.0), store.Edge(base, 0.0))
            assert (ratio <= 1) == inside
            assert share == store.SHARES[k]


def test_halving_move_picks_the_worst_share_in_both_orders():
    print("two shares moved by unequal amounts: the larger is reported, whichever is first")
    base = ch.RAMP_START + np.linspace(1e-9, 2e-9, len(store.SHARES))
    for first, second in ((0.3e-12, 0.9e-12), (0.9e-12, 0.3e-12)):
        normal = base.copy()
        normal[2] += first
        normal[9] -= second
        ratio, share, move, _ = ch.halving_move(store.Edge(normal, 0.0), store.Edge(base, 0.0))
        assert move == pytest.approx(0.9e-12)
        assert share == store.SHARES[2 if first > second else 9]


def test_halving_move_leaves_out_the_higher_dip_band_in_both_orders():
    print("share 0.02 moved 20 ps inside a band of 0.0313 on either run: only shares above count")
    base = ch.RAMP_START + np.linspace(1e-9, 2e-9, len(store.SHARES))
    normal = base.copy()
    normal[0] += 20e-12
    normal[3] += 0.5e-12
    for bands in ((0.0313, 0.0), (0.0, 0.0313)):
        ratio, share, move, band = ch.halving_move(store.Edge(normal, bands[0]),
                                                   store.Edge(base, bands[1]))
        assert band == 0.0313
        assert share == store.SHARES[3] and move == pytest.approx(0.5e-12)

    # A band just under share 0.02 leaves it in, and its move counts
    ratio, share, move, band = ch.halving_move(store.Edge(normal, 0.0199), store.Edge(base, 0.0))
    assert share == store.SHARES[0] and ratio > 1


def test_halving_move_refuses_missing_or_short_crossings():
    print("a NaN crossing or a short list is an error, never a zero move")
    base = ch.RAMP_START + np.linspace(1e-9, 2e-9, len(store.SHARES))
    broken = base.copy()
    broken[4] = np.nan
    for normal, halved in ((broken, base), (base, broken), (base[:-1], base)):
        with pytest.raises(NgspiceError):
            ch.halving_move(store.Edge(normal, 0.0), store.Edge(halved, 0.0))


class FakeSessions:
    """Sessions that answer from a table instead of ngspice, and log what ran."""

    def __init__(self, monkeypatch, bad_survey=(), short_store=()):
        self.ran = []
        self.bad_survey, self.short_store = set(bad_survey), set(short_store)
        monkeypatch.setattr(ch, "run_points", self.run_points)
        monkeypatch.setattr(ch, "extract", self.extract)

    def run_points(self, kit, corner, setups, points, plans, folder, name, first_runs=()):
        return name

    def extract(self, setups, points, plans, folder, vdd):
        label = folder.name.rstrip("0123456789")
        found = []
        for point, plan in zip(points, plans):
            key = (point.slew, point.load)
            self.ran.append((label, key))
            if label in ("survey", "resurvey") and key in self.bad_survey:
                found.append("output never reaches share 0.98 before the run ends")
            elif label == "store" and key in self.short_store:
                found.append("output never reaches share 0.98 before the run ends")
            else:
                found.append(survey(ch.RAMP_START, 10e-12 * point.load, 40e-12 * point.load))
        return found


class FakeKit:
    thresholds = {"input_threshold_pct_rise": 50, "input_threshold_pct_fall": 50,
                  "output_threshold_pct_rise": 50, "output_threshold_pct_fall": 50,
                  "slew_lower_threshold_pct_rise": 20, "slew_lower_threshold_pct_fall": 20,
                  "slew_upper_threshold_pct_rise": 80, "slew_upper_threshold_pct_fall": 80,
                  "slew_derate_from_library": 1.0}


class FakeCorner:
    vdd = 1.8


def test_neighbour_plans_fall_back_to_their_own_survey(monkeypatch, tmp_path):
    print("3 x 3 grid: a short stored run and a failed neighbour survey are run again alone")
    sessions = FakeSessions(monkeypatch, bad_survey={(1e-11, 3.0)}, short_store={(2e-11, 2.0)})
    points = grid_points(ARC, [1e-11, 2e-11, 3e-11], [1.0, 2.0, 3.0])
    results, _, _ = ch.simulate(FakeKit(), FakeCorner(), [], points, tmp_path)
    surveyed = {key for label, key in sessions.ran if label == "survey"}
    assert surveyed == {(s, c) for s in (1e-11, 3e-11) for c in (1.0, 3.0)}

    # The point at (2e-11, 2.0) ran short, and (1e-11, 2.0) and (2e-11, 2.0) had a
    # failed neighbour survey: each is surveyed on its own and stored again
    resurveyed = {key for label, key in sessions.ran if label == "resurvey"}
    assert resurveyed == {(1e-11, 2.0), (2e-11, 2.0), (2e-11, 3.0)}
    assert {key for label, key in sessions.ran if label == "restore"} == resurveyed
    for point, found in zip(points, results):
        key = (point.slew, point.load)
        if key == (1e-11, 3.0):
            assert isinstance(found, str) and found.startswith("survey:")
        else:
            assert not isinstance(found, str), (key, found)


def test_step_points_plan_a_block_from_neighbours():
    print("step points: seven surveyed points and a 3 x 3 block planned as the store plans it")
    setup = ch.CellSetup(0, "cell", None, ["A"], ["Y"], arcs=[ARC, OTHER])
    slews, loads = [1, 2, 3, 4, 5, 6], [10, 20, 30, 40, 50]
    points, blocks = ch.step_points(setup, (slews, loads))
    assert len(points) == 2 * (7 + 9)
    doubled = points + points
    keys = [(40, b) for b in blocks] + [(80, b) for b in blocks]
    around = ch.neighbours(doubled, keys)
    planned = {(doubled[i].arc, doubled[i].slew, doubled[i].load, keys[i][0])
               for i in around if around[i] != [i]}
    for arc in (ARC, OTHER):
        for steps in (40, 80):
            assert {(s, c) for a, s, c, k in planned if a == arc and k == steps} == {
                (4, 20), (4, 30), (4, 40), (3, 30), (5, 30)}


@pytest.mark.ngspice
def test_clkbuf_8_dip_band_in_the_step_check(tmp_path):
    print("clkbuf_8 at ss_100C_1v60, 5 ps and 0.5 fF, X falling: step halving above the dip band")
    from crossings.kit import load_kit
    kit = load_kit("sky130")
    corner = kit.corner("ss_100C_1v60")
    setups = ch.setup_cells(kit, ["sky130_fd_sc_hd__clkbuf_8"])
    ch.truth_tables(kit, corner, setups, tmp_path / "truth")
    arc = next(a for a in setups[0].arcs if a.out_edge == "fall")
    moves = ch.step_moves(kit, corner, setups, [ch.Point(0, arc, 5e-12, 0.5e-15)], tmp_path)
    point, ratio, share, move, band = moves[0]
    print(f"dip band {band:.4f}, worst share {share:g} moved {move * 1e12:.3f} ps, "
          f"{ratio:.2f} of the limit")

    # The output dips 2.1% of VDD before its edge, so share 0.02 lies in the band
    assert 0.02 < band < 0.05
    assert share > band
    assert ratio <= 1
