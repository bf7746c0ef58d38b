# Truth tables, functions and arcs

import pytest

from crossings.liberty import function_table
from crossings.logic import (LogicError, arcs_of, function_string, logic_level, unateness,
                             vectors)


def table_of(inputs, rule):
    return {v: int(rule(*v)) for v in vectors(inputs)}


def test_inverter():
    print("an inverter gives !A, one negative arc per edge")
    table = table_of(["A"], lambda a: not a)
    assert function_string(["A"], table) == "!A"
    arcs = arcs_of(["A"], "Y", table)
    assert [(a.in_edge, a.out_edge) for a in arcs] == [("rise", "fall"), ("fall", "rise")]
    assert arcs[0].sense == "negative_unate"
    assert unateness(["A"], table, "A") == "negative_unate"


def test_and_or_invert():
    print("a21oi: Y = !((A1&A2)|B1), arcs with their side states")
    inputs = ["A1", "A2", "B1"]
    table = table_of(inputs, lambda a1, a2, b1: not ((a1 and a2) or b1))
    function = function_string(inputs, table)
    assert function_table(inputs, function) == table
    arcs = arcs_of(inputs, "Y", table)
    sides = {a.side for a in arcs if a.related_pin == "A1"}
    assert sides == {(("A2", 1), ("B1", 0))}
    assert len([a for a in arcs if a.related_pin == "B1"]) == 6


def test_non_unate():
    print("exclusive or is non-unate in both inputs")
    table = table_of(["A", "B"], lambda a, b: a != b)
    assert unateness(["A", "B"], table, "A") == "non_unate"
    assert function_table(["A", "B"], function_string(["A", "B"], table)) == table


def test_positive_and_constant():
    print("a buffer is positive unate; constant outputs fail")
    assert unateness(["A"], table_of(["A"], lambda a: a), "A") == "positive_unate"
    with pytest.raises(LogicError):
        function_string(["A"], table_of(["A"], lambda a: 0))
    with pytest.raises(LogicError):
        function_string(["A"], table_of(["A"], lambda a: 1))
    with pytest.raises(LogicError):
        unateness(["A", "B"], table_of(["A", "B"], lambda a, b: a), "B")


def test_logic_levels_just_inside_and_past():
    print("10% of a rail reads as a level; just past it fails")
    assert logic_level(0.18, 1.8) == 0
    assert logic_level(1.62, 1.8) == 1
    with pytest.raises(LogicError):
        logic_level(0.1801, 1.8)
    with pytest.raises(LogicError):
        logic_level(1.6199, 1.8)
