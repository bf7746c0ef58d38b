# Conditional timing groups of arcs with several side states

import re
import shutil
import subprocess

import numpy as np
import pytest
from liberty.parser import parse_liberty

from crossings import characterise as ch
from crossings import grid, liberty, logic, provenance, store
from crossings.kit import ROOT, KitError, load_kit
from crossings.measure import Thresholds, arc_tables

from conftest import table_values, text

KIT, CORNER = "sky130", "tt_025C_1v80"
A21OI, INV = "sky130_fd_sc_hd__a21oi_1", "sky130_fd_sc_hd__inv_1"
A21OI_LOGIC = "!((A1&A2)|B1)"
SLEWS = [5e-12, 40e-12, 250e-12, 1.5e-9]
LOADS = [0.5e-15, 4e-15, 15e-15, 50e-15]

# Scale of each side state's delay and transition, in the order A1,A2 = 00, 01, 10. The
# slowest B1 state is the last for a rising Y and the first for a falling Y.
B1_SCALES = {("rise", "delay"): (1.00, 1.04, 1.09), ("fall", "delay"): (1.08, 1.03, 0.97),
             ("rise", "transition"): (1.06, 0.95, 1.00),
             ("fall", "transition"): (0.94, 1.00, 1.07)}


def shaped(s, c, base, slope, load, cross):
    """Time in seconds from slew s (s) and load c (F), curved so that no table is bilinear."""
    picoseconds, femtofarads = s * 1e12, c * 1e15
    return 1e-12 * (base + slope * picoseconds + load * femtofarads
                    + cross * np.sqrt(picoseconds * femtofarads))


def arc_scales(arc, states):
    """Delay and transition scales of a synthetic arc."""
    if arc.related_pin != "B1":
        offset = 0.1 if arc.related_pin == "A1" else -0.1
        return 1.0 + offset, 1.0 - offset
    index = states.index(arc.side)
    return (B1_SCALES[(arc.out_edge, "delay")][index],
            B1_SCALES[(arc.out_edge, "transition")][index])


def synthetic_record(kit, cell, inputs, logic_text, hashes):
    """A store of a cell whose crossings come from smooth delay and transition tables.

    The crossing times rise linearly with the share, so the kit's 50% delay and 20-80%
    slew of each arc equal its tables exactly.
    """
    corner = kit.corner(CORNER)
    function = logic.function_string(inputs, liberty.function_table(inputs, logic_text))
    arcs = logic.arcs_of(inputs, "Y", liberty.function_table(inputs, function))
    states = sorted({arc.side for arc in arcs if arc.related_pin == inputs[-1]})
    slews, loads = np.array(SLEWS), np.array(LOADS)
    s, c = np.meshgrid(slews, loads, indexing="ij")
    crossing = np.empty((len(arcs), len(slews), len(loads), len(store.SHARES)))
    starts = np.full((len(arcs), len(slews), len(loads)), ch.RAMP_START)
    durations = np.empty_like(starts)
    for a, arc in enumerate(arcs):
        delay_scale, transition_scale = arc_scales(arc, states)
        delays = delay_scale * shaped(s, c, 18.0, 0.21, 3.1, 0.8)
        transitions = transition_scale * shaped(s, c, 9.0, 0.33, 6.2, 0.5)
        durations[a] = ch.ramp_duration(s, kit.thresholds, arc.in_edge)
        middle = starts[a] + 0.5 * durations[a] + delays
        crossing[a] = middle[..., None] + (store.SHARES - 0.5) * (transitions / 0.6)[..., None]
    record = {"slews": slews, "loads": loads, "shares": store.SHARES, "crossings": crossing,
              "dip_band": np.zeros_like(starts), "ramp_start": starts, "ramp_duration": durations,
              "cap_pins": np.array(inputs),
              "cap_rise": np.linspace(1.9e-15, 2.1e-15, len(inputs)),
              "cap_fall": np.linspace(2.0e-15, 2.2e-15, len(inputs)),
              "arc_keys": np.array([arc.key for arc in arcs]),
              "arc_related": np.array([arc.related_pin for arc in arcs]),
              "arc_pin": np.array([arc.pin for arc in arcs]),
              "arc_in_edge": np.array([arc.in_edge for arc in arcs]),
              "arc_out_edge": np.array([arc.out_edge for arc in arcs]),
              "meta": {"kit": kit.name, "corner": CORNER, "cell": cell, "vdd": corner.vdd,
                       "failures": [], "inputs": list(inputs), "outputs": ["Y"],
                       "functions": {"Y": function}, "engine": "ngspice", "hashes": hashes}}
    return record


def kit_thresholds_fit(kit):
    """Whether the kit's thresholds are those the synthetic crossings are built around."""
    header = kit.thresholds
    return (all(header[f"{kind}_threshold_pct_{edge}"] == 50 for kind in ("input", "output")
                for edge in ("rise", "fall"))
            and all(header[f"slew_lower_threshold_pct_{edge}"] == 20
                    and header[f"slew_upper_threshold_pct_{edge}"] == 80
                    for edge in ("rise", "fall"))
            and header["slew_derate_from_library"] == 1)


@pytest.fixture(scope="module")
def synthetic(tmp_path_factory):
    """A build with the synthetic a21oi_1 store, its grids file and its cell group."""
    folder = tmp_path_factory.mktemp("conditions")
    kit = load_kit(KIT)
    assert kit_thresholds_fit(kit), "the synthetic crossings assume 50%, 20-80% and derate 1"
    grids = folder / "grids.toml"
    grid.write_grid(grids, A21OI, CORNER, SLEWS, LOADS, "synthetic test grid", [])
    hashes = liberty.current_hashes(kit, CORNER, A21OI, grids, writer=False)
    record = synthetic_record(kit, A21OI, ["A1", "A2", "B1"], A21OI_LOGIC, hashes)
    build = folder / "build"
    store.save(store.store_path(build, KIT, CORNER, A21OI), record)
    group = liberty.write_cell_group(kit, CORNER, record, build)
    return {"kit": kit, "record": record, "build": build, "grids": grids, "group": group}



def timing_groups(path, cell):
    """Timing groups of output Y of a cell in a written library, by related pin."""
    library = parse_liberty(path.read_text())
    output = next(pin for pin in library.get_groups("cell", cell)[0].get_groups("pin")
                  if text(pin.args[0]) == "Y")
    found = {}
    for timing in output.get_groups("timing"):
        found.setdefault(text(timing["related_pin"]), []).append(timing)
    return library, found


def wanted_when(inputs, function, related):
    """The when text of each side state that sensitises a pin, from the function."""
    arcs = logic.arcs_of(inputs, "Y", liberty.function_table(inputs, function))
    return {"&".join(name if level else f"!{name}" for name, level in arc.side): arc.side
            for arc in arcs if arc.related_pin == related}


def test_synthetic_record_passes_the_store_check(synthetic, tmp_path):
    print("the synthetic a21oi_1 record fits the store's layout, and its B1 tables differ "
          "between states at every point, with the slowest state unequal for rise and fall")
    record = synthetic["record"]
    assert set(record) - {"meta"} == set(store.SHAPES)
    assert set(store.META_KEYS) <= set(record["meta"])
    store.check(tmp_path / "synthetic.npz", record)
    loaded = store.load(store.store_path(synthetic["build"], KIT, CORNER, A21OI))
    assert provenance.store_digest(loaded) == provenance.store_digest(record)

    # Check the states' tables
    thresholds = Thresholds.from_header(synthetic["kit"].thresholds)
    for edge in ("rise", "fall"):
        delays = [arc_tables(record, a, thresholds, "rise" if edge == "fall" else "fall", edge)[0]
                  for a, key in enumerate(record["arc_keys"])
                  if str(key).startswith("B1>") and str(record["arc_out_edge"][a]) == edge]
        assert len(delays) == 3
        slowest = np.argmax(delays, axis=0)
        print(f"  Y {edge}: slowest state index {sorted(int(k) for k in set(slowest.ravel()))} "
              f"at every point")
        assert len(set(slowest.ravel())) == 1
        for table in delays:
            corners = [table[0, 0], table[0, -1], table[-1, 0], table[-1, -1]]
            assert len(set(corners)) == 4
        for first in range(3):
            for second in range(first + 1, 3):
                assert np.all(np.abs(delays[first] - delays[second]) > 0.5e-12)
    rise_worst = np.argmax(B1_SCALES[("rise", "delay")])
    fall_worst = np.argmax(B1_SCALES[("fall", "delay")])
    assert rise_worst != fall_worst


def test_when_groups_hold_each_states_own_tables(synthetic):
    print("a21oi_1 B1: one timing group per side state the function sensitises, each with "
          "when, sdf_cond and that state's own tables; A1 and A2 stay unconditional")
    record, kit = synthetic["record"], synthetic["kit"]
    inputs, function = record["meta"]["inputs"], record["meta"]["functions"]["Y"]
    _, groups = timing_groups(synthetic["group"], A21OI)
    wanted = wanted_when(inputs, function, "B1")
    print(f"  function {function}: B1 side states {sorted(wanted)}")
    assert len(wanted) == 3
    written = [text(timing["when"]) for timing in groups["B1"]]
    print(f"  written when {written}")
    assert sorted(written) == sorted(wanted)

    # Compare each group's tables with its own stored arcs
    thresholds = Thresholds.from_header(kit.thresholds)
    keys = [str(key) for key in record["arc_keys"]]
    seen = []
    for timing in groups["B1"]:
        side = wanted[text(timing["when"])]
        sdf = " && ".join(f"{name} == 1'b{level}" for name, level in side)
        assert text(timing["sdf_cond"]) == sdf
        assert text(timing["timing_type"]) == "combinational"
        assert text(timing["timing_sense"]) == "negative_unate"
        for in_edge, out_edge in (("fall", "rise"), ("rise", "fall")):
            arc = logic.Arc("B1", "Y", in_edge, out_edge, side)
            delays, slews = arc_tables(record, keys.index(arc.key), thresholds, in_edge,
                                       out_edge)
            cell = table_values(timing, f"cell_{out_edge}")
            transition = table_values(timing, f"{out_edge}_transition")
            print(f"  {arc.key}: cell_{out_edge}[0][0] {cell[0, 0]:.6g} ns, store "
                  f"{delays[0, 0] * 1e9:.6g} ns")
            assert cell == pytest.approx(delays * 1e9, rel=1e-5)
            assert transition == pytest.approx(slews * 1e9, rel=1e-5)
            seen.append(cell)
    assert len(seen) == 6
    for first in range(len(seen)):
        for second in range(first + 1, len(seen)):
            assert not np.allclose(seen[first], seen[second], rtol=1e-3)

    # Check the single-state pins
    for related in ("A1", "A2"):
        assert len(wanted_when(inputs, function, related)) == 1
        assert len(groups[related]) == 1
        timing = groups[related][0]
        assert "when" not in timing and "sdf_cond" not in timing
        assert set(text(t.args[0]) for t in timing.get_groups("cell_rise")) \
            == {f"grid_{A21OI}"}
    liberty.read_group(synthetic["group"])


def test_single_state_cell_keeps_one_unconditional_group(tmp_path):
    print("an inv_1-like synthetic cell: exactly one timing group for A, with no when or "
          "sdf_cond, holding both output edges")
    kit = load_kit(KIT)
    record = synthetic_record(kit, INV, ["A"], "!A", {})
    store.check(tmp_path / "inv.npz", record)
    path = liberty.write_library(kit, CORNER, [record], tmp_path / "inv.lib", "test")
    _, groups = timing_groups(path, INV)
    assert list(groups) == ["A"] and len(groups["A"]) == 1
    timing = groups["A"][0]
    assert "when" not in timing and "sdf_cond" not in timing
    assert text(timing["timing_sense"]) == "negative_unate"
    thresholds = Thresholds.from_header(kit.thresholds)
    for a, edge in enumerate(record["arc_out_edge"]):
        delays, _ = arc_tables(record, a, thresholds, str(record["arc_in_edge"][a]), str(edge))
        assert table_values(timing, f"cell_{edge}") == pytest.approx(delays * 1e9, rel=1e-5)
    assert "when :" not in path.read_text()


# Damaged conditions in a written group

BODY_LINE = re.compile(r"^/\* body: \w+ \*/\n", re.M)
WHEN_00, SDF_00 = '"!A1&!A2"', "\"A1 == 1'b0 && A2 == 1'b0\""
WHEN_01, SDF_01 = '"!A1&A2"', "\"A1 == 1'b0 && A2 == 1'b1\""


def rehashed(text):
    """Text with its body hash taken again, so that only the condition check can refuse it."""
    found = BODY_LINE.search(text)
    body = text[found.end():]
    return text[:found.start()] + f"/* body: {provenance.digest(body)} */\n" + body


def replaced(old, new):
    def change(text):
        assert text.count(old) == 1, f"{old!r} appears {text.count(old)} times"
        return text.replace(old, new)
    return change


def groups_of(text, related):
    """Spans of the timing groups of one related pin in a written group's text."""
    pattern = (r"      timing \(\) \{\n        related_pin : " + f'"{related}"'
               + r";\n.*?\n      \}\n")
    return [match.span() for match in re.finditer(pattern, text, re.S)]


def without_b1_group(index):
    def change(text):
        start, end = groups_of(text, "B1")[index]
        return text[:start] + text[end:]
    return change


def with_a1_group_twice(text):
    start, end = groups_of(text, "A1")[0]
    return text[:end] + text[start:end] + text[end:]


DAMAGES = {
    "two when groups of one state, same text": (
        replaced(f"when : {WHEN_01};\n        sdf_cond : {SDF_01};",
                 f"when : {WHEN_00};\n        sdf_cond : {SDF_00};"),
        "both allow side state A1=0,A2=0"),
    "two when groups of one state, other text": (
        replaced(f"when : {WHEN_01};\n        sdf_cond : {SDF_01};",
                 f"when : \"!(A1|A2)\";\n        sdf_cond : \"A2==1'b0 && A1==1'b0\";"),
        "both allow side state A1=0,A2=0"),
    "when groups overlapping in one state": (
        replaced(f"when : {WHEN_00};\n        sdf_cond : {SDF_00};",
                 "when : \"!A1\";\n        sdf_cond : \"A1 == 1'b0\";"),
        "both allow side state A1=0,A2=1"),
    "when group beside an unconditional group": (
        replaced(f"        when : {WHEN_01};\n        sdf_cond : {SDF_01};\n", ""),
        "1 unconditional and 2 when timing groups"),
    "sdf_cond of another state": (
        replaced(f"sdf_cond : {SDF_00};", f"sdf_cond : {SDF_01};"),
        "names side state A1=0,A2=1, when \"!A1&!A2\" allows A1=0,A2=0"),
    "when without sdf_cond": (
        replaced(f"        sdf_cond : {SDF_00};\n", ""), "has no sdf_cond"),
    "sdf_cond without when": (
        replaced('        related_pin : "A1";\n',
                 '        related_pin : "A1";\n        sdf_cond : "A2 == 1\'b1";\n'),
        "sdf_cond stands in a timing group without when"),
    "state missing": (without_b1_group(1), "the function .* sensitises"),
    "state the function does not sensitise": (
        replaced(f"when : {WHEN_00};\n        sdf_cond : {SDF_00};",
                 "when : \"A1&A2\";\n        sdf_cond : \"A1 == 1'b1 && A2 == 1'b1\";"),
        "allow side states A1=0,A2=1; A1=1,A2=0; A1=1,A2=1, the function .* sensitises"),
    "two unconditional groups": (with_a1_group_twice,
                                 re.escape("A1>Y: 2 unconditional and 0 when timing groups")),
    "when of an unknown pin": (replaced(f"when : {WHEN_00}", 'when : "!A1&!C1"'),
                               "names C1, which is no other input"),
    "when of its own related pin": (replaced(f"when : {WHEN_00}", 'when : "!A1&!B1"'),
                                    "names its own related pin B1"),
    "when unparsable": (replaced(f"when : {WHEN_00}", 'when : "!A1&&!A2"'), "can't be parsed"),
    "when unbalanced": (replaced(f"when : {WHEN_00}", 'when : "(!A1&!A2"'), "can't be parsed"),
    "when of stray signs": (replaced(f"when : {WHEN_00}", 'when : "A1==0"'), "can't be parsed"),
    "when empty": (replaced(f"when : {WHEN_00}", 'when : ""'), "can't be parsed"),
    "when of no state": (replaced(f"when : {WHEN_00}", 'when : "A1&!A1"'),
                         "allows no side state"),
    "sdf_cond garbled": (replaced(f"sdf_cond : {SDF_00}", "sdf_cond : \"A1 = 0 && A2 = 0\""),
                         "is not a conjunction"),
    "when mis-indented": (replaced(f"        when : {WHEN_00}", f"   when : {WHEN_00}"),
                          "when entry is not in the form"),
}


def assemble_group(synthetic, log=print):
    kit = synthetic["kit"]
    return liberty.assemble(kit, CORNER, [A21OI], synthetic["build"], ROOT, log=log,
                            grids_path=synthetic["grids"])


def test_correct_group_is_assembled(synthetic):
    print("the written a21oi_1 group with three B1 when groups passes the assembly")
    path, left_out = assemble_group(synthetic)
    print(f"  assembled {path}")
    assert left_out == []
    assert path.read_text().count("when : ") == 3


@pytest.mark.parametrize("damage", list(DAMAGES))
def test_damaged_conditions_are_refused_by_the_assembly(synthetic, tmp_path, damage):
    change, message = DAMAGES[damage]
    print(f"a group with {damage} is refused by the assembly, naming file, cell, pins and "
          f"state or text")
    build = tmp_path / "build"
    shutil.copytree(synthetic["build"], build)
    path = liberty.group_path(build, KIT, CORNER, A21OI)
    original = path.read_text()
    damaged = rehashed(change(original))
    assert damaged != original
    path.write_text(damaged)
    with pytest.raises(KitError) as error:
        assemble_group({**synthetic, "build": build})
    print(f"  {error.value}")
    assert re.search(re.escape(f"{path}: {A21OI} ") + ".*" + message, str(error.value))
    with pytest.raises(KitError, match=re.escape(str(path))):
        liberty.read_group(path)
    assert re.search(r"\b(A1|B1)>Y: ", str(error.value))


def test_stored_arc_key_that_disagrees_is_refused(synthetic):
    print("a stored arc key whose side names an unknown pin, the related pin, a level of 2 or "
          "another edge is refused, and so are two arcs of one state with one output edge")
    record = synthetic["record"]
    thresholds = Thresholds.from_header(synthetic["kit"].thresholds)
    assert len(liberty.cell_tables(record, thresholds)[("B1", "Y", (("A1", 0), ("A2", 1)))]) == 2
    edges = record["arc_out_edge"].copy()
    edges[[str(key) for key in record["arc_keys"]].index("B1>Y:fall:A1=0,A2=1")] = "fall"
    with pytest.raises(KitError, match=re.escape("two stored arcs B1>Y at side state "
                                                 "A1=0,A2=1 give a fall output")):
        liberty.cell_tables({**record, "arc_out_edge": edges}, thresholds)
    index = [str(key) for key in record["arc_keys"]].index("B1>Y:rise:A1=0,A2=1")
    assert liberty.arc_side(record, index) == (("A1", 0), ("A2", 1))
    for key in ("B1>Y:rise:A1=0,C1=1", "B1>Y:rise:A1=0,B1=1", "B1>Y:rise:A1=0,A2=2",
                "B1>Y:fall:A1=0,A2=1", "B1>Y:rise:A1=0,A1=1", "B1>Y:rise:A1"):
        keys = record["arc_keys"].copy()
        keys[index] = key
        with pytest.raises(KitError, match=A21OI):
            liberty.arc_side({**record, "arc_keys": keys}, index)


# OpenSTA on a library of the synthetic a21oi_1

NETLIST = """module top (A1, A2, B1, Y);
  input A1, A2, B1;
  output Y;
  sky130_fd_sc_hd__a21oi_1 stage (.A1(A1), .A2(A2), .B1(B1), .Y(Y));
endmodule
"""

# Input slew (ns) and load (pF) of each point: one inside the grid, one in its last intervals
POINTS = {"interior": (0.12, 0.006, (1, 1)), "last interval": (1.1, 0.031, (2, 2))}

# Side states set by case analysis, as (A1, A2), with None for no case analysis
CASES = (None, (0, 0), (0, 1), (1, 0))

# Tolerance in ns: report_checks -digits 6 prints 1e-6 ns, and rounds to half of it
TOLERANCE = 2e-6

# Stage line of report_checks: delay, time and edge sign
STAGE = re.compile(r"^\s*(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+([v^])\s+stage/Y "
                   r"\(sky130_fd_sc_hd__a21oi_1\)$", re.M)


def by_hand(slews, loads, table, slew, load):
    """Bilinear value of a table at a point, in plain arithmetic, and its interval indices."""
    i = next(k for k in range(len(slews) - 1) if slews[k] < slew < slews[k + 1])
    j = next(k for k in range(len(loads) - 1) if loads[k] < load < loads[k + 1])
    u = (slew - slews[i]) / (slews[i + 1] - slews[i])
    v = (load - loads[j]) / (loads[j + 1] - loads[j])
    value = ((1 - u) * (1 - v) * table[i][j] + u * (1 - v) * table[i + 1][j]
             + (1 - u) * v * table[i][j + 1] + u * v * table[i + 1][j + 1])
    return value, (i, j)


def written_tables(path):
    """Axes and the B1 delay tables of each when state, as plain lists from the text."""
    library = parse_liberty(path.read_text())
    template = library.get_groups("lu_table_template")[0]
    slews = [float(v) for v in np.ravel(template.get_array("index_1"))]
    loads = [float(v) for v in np.ravel(template.get_array("index_2"))]
    _, groups = timing_groups(path, A21OI)
    states = {}
    for timing in groups["B1"]:
        when = text(timing["when"])
        levels = tuple(0 if literal.startswith("!") else 1 for literal in when.split("&"))
        assert when == "&".join(("" if level else "!") + name
                                for name, level in zip(("A1", "A2"), levels))
        states[levels] = {name: table_values(timing, name).tolist()
                          for name in ("cell_rise", "cell_fall")}
    return slews, loads, states


def sta_delays(folder, library, slew, load, case):
    """Delays of the Y rising and Y falling stages of report_checks from B1, by edge."""
    if shutil.which("sta") is None:
        pytest.fail("OpenSTA (sta) is not on PATH")
    lines = [f"read_liberty {library}", f"read_verilog {folder / 'top.v'}", "link_design top",
             f"set_input_transition {slew} [all_inputs]", f"set_load {load} [get_ports Y]"]
    if case is not None:
        lines += [f"set_case_analysis {level} [get_ports {name}]"
                  for name, level in zip(("A1", "A2"), case)]
    for edge in ("rise", "fall"):
        lines += [f'puts "section {edge}"',
                  f"report_checks -unconstrained -from [get_ports B1] -{edge}_to [get_ports Y] "
                  f"-digits 6"]
    script = folder / "run.tcl"
    (folder / "top.v").write_text(NETLIST)
    script.write_text("\n".join(lines) + "\n")
    result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)],
                            capture_output=True, text=True, timeout=120)
    output = result.stdout + result.stderr
    flagged = [line for line in output.splitlines() if "Warning" in line or "Error" in line]
    assert result.returncode == 0 and not flagged, f"sta exit {result.returncode}: {flagged}"
    found = {}
    sections = re.split(r"^section (rise|fall)$", output, flags=re.M)
    assert len(sections) == 5, f"sta printed {len(sections) // 2} of 2 report sections"
    for edge, report in zip(sections[1::2], sections[2::2]):
        stages = STAGE.findall(report)
        assert len(stages) == 1, f"{edge}: {len(stages)} stage lines in\n{report}"
        delay_text, time_text, sign = stages[0]
        assert sign == ("^" if edge == "rise" else "v")
        assert re.search(rf"^\s+{re.escape(time_text)}\s+data arrival time$", report, re.M)
        found[edge] = float(delay_text)
    return found


@pytest.mark.parametrize("point", list(POINTS))
def test_opensta_takes_the_worst_state_and_each_case(synthetic, tmp_path, point):
    slew, load, intervals = POINTS[point]
    print(f"OpenSTA on the synthetic a21oi_1 library, {point} point {slew} ns and {load} pF: "
          f"B1 to Y is the worst state's bilinear value, and each state's under case analysis")
    library = liberty.write_library(synthetic["kit"], CORNER, [synthetic["record"]],
                                    tmp_path / "a21oi.lib", "test")
    slews, loads, states = written_tables(library)
    assert sorted(states) == [(0, 0), (0, 1), (1, 0)]

    # Work out each state's delays by hand
    hand = {}
    for state, tables in states.items():
        for edge in ("rise", "fall"):
            hand[(state, edge)], where = by_hand(slews, loads, tables[f"cell_{edge}"], slew,
                                                 load)
            assert where == intervals, f"{point} point lies in intervals {where}"
    worst = {}
    for edge in ("rise", "fall"):
        ranked = sorted(states, key=lambda state: hand[(state, edge)], reverse=True)
        gap = hand[(ranked[0], edge)] - hand[(ranked[1], edge)]
        print(f"  Y {edge}: slowest state A1,A2 = {ranked[0]}, {gap * 1e3:.3f} ps ahead")
        assert gap > 100 * TOLERANCE
        worst[edge] = ranked[0]
    assert sorted(states).index(worst["rise"]) != sorted(states).index(worst["fall"])

    # Compare OpenSTA with each case
    for case in CASES:
        folder = tmp_path / ("free" if case is None else f"case_{case[0]}{case[1]}")
        folder.mkdir()
        found = sta_delays(folder, library, slew, load, case)
        for edge in ("rise", "fall"):
            wanted = hand[(worst[edge] if case is None else case, edge)]
            label = "no case analysis" if case is None else f"A1={case[0]} A2={case[1]}"
            print(f"  {label}, Y {edge}: sta {found[edge]:.6f} ns, by hand {wanted:.7f} ns, "
                  f"difference {(found[edge] - wanted) * 1e6:+.2f}e-6 ns")
            assert abs(found[edge] - wanted) <= TOLERANCE
