# Liberty writer: round trip through liberty-parser

import numpy as np
import pytest
from liberty.parser import parse_liberty

from crossings.kit import load_kit
from crossings import store
from crossings.liberty import function_table, liberty_path, write_library
from crossings.logic import vectors
from crossings.measure import Thresholds, arc_tables
from crossings.remeasure import record_arcs

from conftest import SMALL

pytestmark = pytest.mark.ngspice


def text(value):
    return str(value).strip('"')


def table_values(group, name):
    tables = group.get_groups(name)
    assert len(tables) == 1, f"{name} appears {len(tables)} times"
    return np.array(tables[0].get_array("values"), dtype=float)


@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
def test_round_trip(small_build, kit_name):
    print(f"{kit_name}: write a library from the store and read it back")
    kit = load_kit(kit_name)
    corner_name, cell = SMALL[kit_name][:2]
    record = store.load(store.store_path(small_build, kit_name, corner_name, cell))
    assert not record["meta"]["failures"]
    records = [record]
    path = write_library(kit, corner_name, records, liberty_path(small_build, kit, corner_name),
                         "test")
    library = parse_liberty(path.read_text())

    # header copied from the kit's shipped header
    for key, value in kit.thresholds.items():
        assert float(library[key]) == pytest.approx(value)
    assert float(library["nom_voltage"]) == pytest.approx(kit.corner(corner_name).vdd)
    assert text(library["default_operating_conditions"]) == corner_name

    # pins, function, sense and tables
    group = library.get_groups("cell", cell)[0]
    pins = {text(p.args[0]): p for p in group.get_groups("pin")}
    assert text(pins["A"]["direction"]) == "input"
    assert float(pins["A"]["capacitance"]) > 0
    output = pins["Y"]
    assert text(output["function"]) == "!A"
    assert function_table(["A"], "!A") == {v: 1 - v[0] for v in vectors(["A"])}
    timing = output.get_groups("timing")[0]
    assert text(timing["related_pin"]) == "A"
    assert text(timing["timing_sense"]) == "negative_unate"
    record = records[0]
    thresholds = Thresholds.from_header(kit.thresholds)
    for index, arc in enumerate(record_arcs(record)):
        delays, slews = arc_tables(record, index, thresholds, arc.in_edge, arc.out_edge)
        written = table_values(timing, f"cell_{arc.out_edge}")
        assert written == pytest.approx(delays * 1e9, rel=1e-5)
        written = table_values(timing, f"{arc.out_edge}_transition")
        assert written == pytest.approx(slews * 1e9, rel=1e-5)
    assert float(output["max_capacitance"]) == pytest.approx(record["loads"][-1] * 1e12,
                                                            rel=1e-6)
    assert float(library["default_max_transition"]) == pytest.approx(
        record["slews"][-1] * 1e9, rel=1e-6)
    template = library.get_groups("lu_table_template")[0]
    assert np.array(template.get_array("index_1"), dtype=float).ravel() == pytest.approx(
        np.array(SMALL[kit_name][2]) * 1e9)
