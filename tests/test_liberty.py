# Liberty writer: round trip through liberty-parser

import re
import shutil

import numpy as np
import pytest
from liberty.parser import parse_liberty

from crossings.__main__ import main
from crossings.kit import KitError, load_kit
from crossings import liberty, provenance, store
from crossings.liberty import function_table, liberty_path, write_library
from crossings.logic import vectors
from crossings.measure import Thresholds, arc_tables
from crossings.remeasure import record_arcs

from conftest import SMALL, small_grids_file, table_values, text

pytestmark = pytest.mark.ngspice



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
    timings = output.get_groups("timing")
    assert len(timings) == 1, f"{len(timings)} timing groups of a pin with one side state"
    timing = timings[0]
    assert "when" not in timing and "sdf_cond" not in timing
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


# Case 5: damaged cell groups

BODY_LINE = re.compile(r"^/\* body: \w+ \*/\n", re.M)
FIRST_TABLE = re.compile(r'values \("([^"]*)", \\\n(\s*)"([^"]*)"\);')


def written_group(small_build, tmp_path, kit_name):
    """A cell group written afresh from the small store, in a build of its own."""
    corner, cell = SMALL[kit_name][:2]
    build = tmp_path / "build"
    shutil.copytree(small_build / "store", build / "store")
    record = store.load(store.store_path(build, kit_name, corner, cell))
    path = liberty.write_cell_group(load_kit(kit_name), corner, record, build)
    return build, path


def rehashed(text):
    """Text with its body hash taken again, as a writer with a fault would leave it."""
    found = BODY_LINE.search(text)
    if found is None:
        return text
    body = text[found.end():]
    return text[:found.start()] + f"/* body: {provenance.digest(body)} */\n" + body


def first_table(text, rows):
    """Text whose first table holds rows, given as the quoted row texts."""
    joined = '", \\\n          "'.join(rows)
    return FIRST_TABLE.sub(lambda match: f'values ("{joined}");', text, count=1)


def rows_of_first_table(text):
    match = FIRST_TABLE.search(text)
    return [match.group(1), match.group(3)]


DAMAGES = {
    "row deleted": lambda text: first_table(text, rows_of_first_table(text)[:1]),
    "capacitance changed": lambda text: re.sub(r"(\n +capacitance : )[^;]*;", r"\g<1>9.00205654;",
                                               text, count=1),
    "row of text": lambda text: FIRST_TABLE.sub(
        lambda match: f'values ("{match.group(1)}", \\\n{match.group(2)}garbled row\n'
                      f'{match.group(2)}"{match.group(3)}");', text, count=1),
}


@pytest.mark.parametrize("damage", list(DAMAGES))
def test_damaged_group_is_refused_by_its_body_hash(small_build, tmp_path, capsys, damage):
    print(f"a written group with a {damage} is refused with the file named")
    kit_name = "sky130"
    corner, cell = SMALL[kit_name][:2]
    build, path = written_group(small_build, tmp_path, kit_name)
    liberty.read_group(path)
    text = path.read_text()
    damaged = DAMAGES[damage](text)
    assert damaged != text
    path.write_text(damaged)
    with pytest.raises(KitError, match=re.escape(f"{path}: the group's text does not match")):
        liberty.read_group(path)

    # The assembly refuses it too
    grids = small_grids_file(tmp_path / "grids.toml", kit_name)
    code = main(["assemble", "--kit", kit_name, "--corner", corner, "--cells", cell,
                 "--build", str(build), "--grids", str(grids)])
    error = capsys.readouterr().err
    print(f"  {error.strip()}")
    assert code == 1 and str(path) in error


@pytest.mark.parametrize("rows, message", [
    (lambda rows: rows[:1], "has 1 rows, index_1 has 2 slews"),
    (lambda rows: rows + rows[:1], "has 3 rows, index_1 has 2 slews"),
    (lambda rows: [rows[0] + ", 0.5", rows[1]], "row 1 has 3 values, index_2 has 2 loads"),
    (lambda rows: [rows[0], rows[1].split(",")[0]], "row 2 has 1 values, index_2 has 2 loads"),
    (lambda rows: [rows[0], "nan, 0.5"], "row 2 holds 'nan', not a finite number"),
    (lambda rows: [rows[0], "0.5, abc"], "row 2 holds 'abc', not a finite number"),
])
def test_table_off_its_axes_is_refused(small_build, tmp_path, rows, message):
    print(f"a group whose body hash agrees but whose first table {message} is refused")
    build, path = written_group(small_build, tmp_path, "sg13g2")
    text = path.read_text()
    path.write_text(rehashed(first_table(text, rows(rows_of_first_table(text)))))
    with pytest.raises(KitError, match=re.escape(str(path)) + r":\d+: cell_\w+ " +
                       re.escape(message)):
        liberty.read_group(path)


def test_text_in_a_table_and_a_non_finite_capacitance_are_refused(small_build, tmp_path):
    print("a row of text inside a table, and a capacitance of nan, with the body hash agreeing")
    build, path = written_group(small_build, tmp_path, "sg13g2")
    text = path.read_text()
    path.write_text(rehashed(DAMAGES["row of text"](text)))
    with pytest.raises(KitError, match=re.escape(str(path)) + ".*holds text besides"):
        liberty.read_group(path)
    path.write_text(rehashed(re.sub(r"(\n +rise_capacitance : )[^;]*;", r"\g<1>nan;", text,
                                    count=1)))
    with pytest.raises(KitError, match=re.escape(str(path)) + r":\d+: rise_capacitance 'nan'"):
        liberty.read_group(path)


def test_missing_or_doubled_body_hash_is_refused(small_build, tmp_path):
    print("a group with no body hash line, or with two, is refused")
    build, path = written_group(small_build, tmp_path, "sg13g2")
    text = path.read_text()
    found = BODY_LINE.search(text)
    assert found, f"{path} has no body hash line"
    line = found.group(0)
    for changed in (text.replace(line, ""), text.replace(line, line + line)):
        path.write_text(changed)
        with pytest.raises(KitError, match=re.escape(str(path)) + ".*body hash lines, not one"):
            liberty.read_group(path)
