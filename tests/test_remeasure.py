# Re-measurement check: its pieces without ngspice

import numpy as np
import pytest

from crossings.characterise import CellSetup
from crossings.kit import KitError
from crossings.logic import Arc
from crossings.measure import MeasureError, worst_miss
from crossings.remeasure import (DELAY_PAIRS, compare, labels, measure_lines, off_grid_points,
                                 record_arcs)

SLEWS = [5e-12, 20e-12, 80e-12, 320e-12]
LOADS = [0.5e-15, 2e-15, 8e-15]


def test_points_lie_off_the_grid_and_in_the_last_interval():
    print("drawn points lie between grid lines; the last one in the last intervals")
    points = off_grid_points(SLEWS, LOADS, 8, seed=7)
    assert len(points) == 9
    for s, c in points:
        assert SLEWS[0] < s < SLEWS[-1] and LOADS[0] < c < LOADS[-1]
        assert not np.any(np.isclose(s, SLEWS, atol=0)) and not np.any(np.isclose(c, LOADS, atol=0))
    s, c = points[-1]
    assert SLEWS[-2] < s < SLEWS[-1] and LOADS[-2] < c < LOADS[-1]
    assert points == off_grid_points(SLEWS, LOADS, 8, seed=7)


def test_pairs_include_unequal_trip_points():
    print("20/50, 50/20 and 20/20 are compared besides 50/50")
    assert {(20.0, 50.0), (50.0, 20.0), (20.0, 20.0), (50.0, 50.0)} <= set(DELAY_PAIRS)


def test_measure_lines_use_the_edge_of_each_signal():
    print("a falling output is measured at 20% of VDD at its last crossing, FALL=LAST")
    setup = CellSetup(0, "cell", None, ["A"], ["Y"])
    arc = Arc("A", "Y", "rise", "fall", ())
    lines = measure_lines(setup, arc, 1.8, "p0")
    first = lines[DELAY_PAIRS.index((50.0, 20.0)) * 2]
    assert "trig v(c0_a) val=0.9 rise=1" in first
    assert "targ v(c0_y) val=0.36 fall=last" in first
    slew_line = lines[2 * len(DELAY_PAIRS)]
    assert "trig v(c0_y) val=1.44 fall=last" in slew_line
    assert "targ v(c0_y) val=0.36 fall=last" in slew_line
    assert len([line for line in lines if line.startswith("echo")]) == len(labels())


def test_compare_needs_both_sides():
    print("a value missing from the store or from ngspice fails")
    with pytest.raises(MeasureError, match="missing"):
        compare({"a": 1.0, "b": 2.0}, {"a": 1.0})
    with pytest.raises(MeasureError, match="missing"):
        compare({"a": 1.0}, {"a": 1.0, "c": 2.0})


def test_bound_just_inside_and_just_past():
    print("4.9% passes and 5.1% fails at 100 ps; 1.9 ps passes and 2.1 ps fails at 10 ps")
    assert worst_miss(compare({"x": 104.9e-12}, {"x": 100e-12}))[1] < 1
    assert worst_miss(compare({"x": 105.1e-12}, {"x": 100e-12}))[1] > 1
    assert worst_miss(compare({"x": 11.9e-12}, {"x": 10e-12}))[1] < 1
    assert worst_miss(compare({"x": 12.1e-12}, {"x": 10e-12}))[1] > 1


def test_store_arcs_round_trip():
    print("arc keys of a store read back with their side states")
    record = {"arc_keys": np.array(["A1>Y:rise:A2=1,B1=0", "A>Y:fall:-"]),
              "arc_related": np.array(["A1", "A"]), "arc_pin": np.array(["Y", "Y"]),
              "arc_in_edge": np.array(["rise", "fall"]),
              "arc_out_edge": np.array(["fall", "rise"]),
              "meta": {"cell": "cell", "inputs": ["A", "A1", "A2", "B1"]}}
    arcs = record_arcs(record)
    assert arcs[0].side == (("A2", 1), ("B1", 0))
    assert arcs[0].key == "A1>Y:rise:A2=1,B1=0"
    assert arcs[1].side == ()

    # A side pin that is no input of the cell is refused, never read as a state
    record["arc_keys"][0] = "A1>Y:rise:A2=1,C1=0"
    with pytest.raises(KitError, match="C1=0"):
        record_arcs(record)
