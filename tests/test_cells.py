# Cell characterisation against direct ngspice runs

from string import Template

import pytest

from crossings import characterise as ch
from crossings import ngspice
from crossings.kit import ROOT, load_kit
from crossings.liberty import cell_tables, function_table
from crossings.logic import unateness
from crossings.measure import Thresholds, delay, slew
from crossings.remeasure import record_arcs

from conftest import SMALL, record_of

pytestmark = pytest.mark.ngspice

CASES = ROOT / "tests" / "cases"

# Step limit of every direct transient
STEP = 0.2e-12

# Grid point of the 20% test, and the off-grid point of a21oi_1
FALLING_POINT = (0, 1)
A21OI_SLEW, A21OI_LOAD = 137e-12, 7.3e-15


def measure(name, signal_in, level_in, edge_in, signal_out, level_out, edge_out):
    return [f"meas tran {name} trig v({signal_in}) val={level_in:.6g} {edge_in}=1 "
            f"targ v({signal_out}) val={level_out:.6g} {edge_out}=1",
            f'echo "measured {name} $&{name}"']


def arc_runs(kit, corner, setup, arc, slew_value, load, measures):
    """One transient of one arc with .measure lines, cleared for the next run."""
    duration = ch.ramp_duration(slew_value, kit.thresholds, arc.in_edge)
    point = ch.Point(setup.index, arc, slew_value, load)
    runs = ch.point_runs(setup, point, 0, corner, kit.thresholds, ch.RAMP_START, STEP,
                         ch.RAMP_START + duration + 3e-9)[:-2]
    return runs + measures + ["destroy all"]


def direct_session(kit, corner, setups, runs, folder):
    values = ch.deck_values(kit, corner, setups)
    text = Template((CASES / "direct_sequence.sp").read_text()).substitute(
        runs="\n".join(runs), **{k: v for k, v in values.items() if k != "options"})
    ch.write_cells(kit, setups, folder)
    return ngspice.run_deck(kit, folder, "direct", text)


def first_fall(record):
    return next((i, a) for i, a in enumerate(record_arcs(record)) if a.out_edge == "fall")


def falling_20_percent(vdd):
    return (measure("delay", "c0_a", 0.5 * vdd, "rise", "c0_y", 0.2 * vdd, "fall")
            + measure("slew", "c0_y", 0.8 * vdd, "fall", "c0_y", 0.2 * vdd, "fall"))


@pytest.fixture(scope="module")
def direct_runs(small_build, tmp_path_factory):
    """The .measure runs of the tests below, one ngspice session a kit.

    The store of a21oi_1, whose arcs the runs take, is made here too. Every cell
    in a deck slows the transients of the others, so the capacitance runs of
    nand3_2 keep their own session.
    """
    folder = tmp_path_factory.mktemp("direct")
    found = {}

    # Characterise a21oi_1 at one point off the grid
    kit = load_kit("sky130")
    corner = kit.corner("tt_025C_1v80")
    cell = "sky130_fd_sc_hd__a21oi_1"
    _, found["a21oi_record"] = ch.characterise_cell(kit, corner, cell,
                                                    ([A21OI_SLEW], [A21OI_LOAD]),
                                                    folder / "build")
    inverter, a21oi = ch.setup_cells(kit, [SMALL["sky130"][1], cell])

    # Measure inv_1 at the points of DR-1 and DR-2, then hold its input still
    record = record_of(small_build, "sky130")
    _, arc = first_fall(record)
    half = corner.vdd / 2
    runs = arc_runs(kit, corner, inverter, arc, 1.5e-9, 0.5e-15,
                    measure("cellfall", "c0_a", half, "rise", "c0_y", half, "fall"))
    i, j = FALLING_POINT
    runs += arc_runs(kit, corner, inverter, arc, record["slews"][i], record["loads"][j],
                     falling_20_percent(corner.vdd))
    runs += [ch.hold(inverter, pin, 0) for pin in inverter.inputs]

    # Measure every side state of a21oi_1 pin B1
    side_states = [arc for arc in record_arcs(found["a21oi_record"]) if arc.related_pin == "B1"]
    for n, arc in enumerate(side_states):
        low, high = (0.2, 0.8) if arc.out_edge == "rise" else (0.8, 0.2)
        lines = measure(f"d{n}", a21oi.node("B1"), half, arc.in_edge, a21oi.node("Y"), half,
                        arc.out_edge)
        lines += measure(f"s{n}", a21oi.node("Y"), low * corner.vdd, arc.out_edge,
                         a21oi.node("Y"), high * corner.vdd, arc.out_edge)
        runs += arc_runs(kit, corner, a21oi, arc, A21OI_SLEW, A21OI_LOAD, lines)

    print(f"running 2 transients of inv_1 and {len(side_states)} of a21oi_1 in one ngspice "
          f"session")
    found["sky130"] = ngspice.echoed(direct_session(kit, corner, [inverter, a21oi], runs,
                                                    folder / "sky130"), "measured")
    found["a21oi"] = {arc.key: (found["sky130"][f"d{n}"], found["sky130"][f"s{n}"])
                      for n, arc in enumerate(side_states)}

    # Measure sg13g2_inv_4 at the point of DR-2
    kit = load_kit("sg13g2")
    corner_name, cell = SMALL["sg13g2"][:2]
    corner = kit.corner(corner_name)
    setups = ch.setup_cells(kit, [cell])
    record = record_of(small_build, "sg13g2")
    _, arc = first_fall(record)
    runs = arc_runs(kit, corner, setups[0], arc, record["slews"][i], record["loads"][j],
                    falling_20_percent(corner.vdd))
    print(f"running 1 transient of {cell} in one ngspice session")
    found["sg13g2"] = ngspice.echoed(direct_session(kit, corner, setups, runs,
                                                    folder / "sg13g2"), "measured")
    return found


def test_dr1_negative_cell_fall(small_build, direct_runs):
    print("inv_1, tt_025C_1v80, 1.5 ns slew, 0.5 fF: negative cell_fall against .measure")
    record = record_of(small_build, "sky130")
    index, arc = first_fall(record)
    stored = delay(record["shares"], record["crossings"][index, 1, 0],
                   record["ramp_start"][index, 1, 0], record["ramp_duration"][index, 1, 0],
                   arc.in_edge, arc.out_edge, 50, 50)
    found = direct_runs["sky130"]
    print(f"store {stored * 1e12:.3f} ps, .measure {found['cellfall'] * 1e12:.3f} ps")
    assert stored < -40e-12
    assert abs(stored - found["cellfall"]) <= 0.2e-12


@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
def test_dr2_falling_20_percent(small_build, direct_runs, kit_name):
    print(f"{kit_name}: falling 20% delay and 20-80 slew against .measure at 0.2 and 0.8 VDD")
    kit = load_kit(kit_name)
    record = record_of(small_build, kit_name)
    index, arc = first_fall(record)
    i, j = FALLING_POINT
    times = record["crossings"][index, i, j]
    thresholds = Thresholds.from_header(kit.thresholds)
    stored_delay = delay(record["shares"], times, record["ramp_start"][index, i, j],
                         record["ramp_duration"][index, i, j], arc.in_edge, arc.out_edge, 50, 20)
    stored_slew = slew(record["shares"], times, arc.out_edge, thresholds)
    found = direct_runs[kit_name]
    for name, value in (("delay", stored_delay), ("slew", stored_slew)):
        print(f"{name}: store {value * 1e12:.3f} ps, .measure {found[name] * 1e12:.3f} ps")
        assert abs(value - found[name]) <= max(0.2e-12, 1e-3 * abs(found[name]))


def test_input_capacitance_by_hand(small_build):
    print("inv_1 input capacitance against gate area times oxide capacitance")
    record = record_of(small_build, "sky130")
    # sky130_fd_pr__nfet_01v8 and pfet_01v8_hvt: toxe = 4.148 nm, epsrox = 3.9
    oxide = 3.9 * 8.854e-12 / 4.148e-9
    area = (0.65e-6 + 1.0e-6) * 0.15e-6
    hand = oxide * area
    for value in (record["cap_rise"][0], record["cap_fall"][0]):
        print(f"charge over swing {value * 1e15:.3f} fF, hand {hand * 1e15:.3f} fF")
        assert 0.75 < value / hand < 1.33


def test_a21oi_b1_tables_hold_each_side_state(direct_runs):
    print("a21oi_1 pin B1 at tt_025C_1v80, off the grid: each of three side states' own "
          "tables against .measure")
    kit = load_kit("sky130")
    record = direct_runs["a21oi_record"]
    thresholds = Thresholds.from_header(kit.thresholds)
    tables = cell_tables(record, thresholds)
    arcs = [arc for arc in record_arcs(record) if arc.related_pin == "B1"]
    assert len(arcs) == 6
    assert len({arc.side for arc in arcs}) == 3
    measured = direct_runs["a21oi"]

    for arc in arcs:
        value, slew_found = measured[arc.key]
        delays, slews = tables[("B1", "Y", arc.side)][arc.out_edge]
        print(f"{arc.key}: cell_{arc.out_edge} {delays[0, 0] * 1e12:.3f} ps, .measure "
              f"{value * 1e12:.3f} ps; {arc.out_edge}_transition {slews[0, 0] * 1e12:.3f} ps, "
              f".measure {slew_found * 1e12:.3f} ps")
        assert abs(delays[0, 0] - value) <= 0.2e-12
        assert abs(slews[0, 0] - slew_found) <= max(0.2e-12, 1e-3 * slew_found)


def test_senses_and_nand3_capacitance(tmp_path):
    print("clkbuf_8 and nand3_2 at tt_025C_1v80: senses from their functions, and the "
          "capacitance of nand3_2 pin A against gate area times oxide capacitance")
    kit = load_kit("sky130")
    corner = kit.corner("tt_025C_1v80")
    setups = ch.setup_cells(kit, ["sky130_fd_sc_hd__clkbuf_8", "sky130_fd_sc_hd__nand3_2"])
    ch.truth_tables(kit, corner, setups, tmp_path / "truth")
    clkbuf, nand = setups
    assert clkbuf.functions == {"X": "A"}
    assert unateness(clkbuf.inputs, clkbuf.tables["X"], "A") == "positive_unate"
    for pin in nand.inputs:
        assert unateness(nand.inputs, nand.tables["Y"], pin) == "negative_unate"
    written = function_table(nand.inputs, nand.functions["Y"])
    assert written == nand.tables["Y"]

    # Pin A drives two nfet_01v8 of 0.65 um and two pfet_01v8_hvt of 1 um, all 0.15 um long
    capacitance = ch.input_capacitance(kit, corner, [nand], tmp_path / "capacitance")
    oxide = 3.9 * 8.854e-12 / 4.148e-9
    hand = oxide * 2 * (0.65e-6 + 1.0e-6) * 0.15e-6
    for edge in ("rise", "fall"):
        value = capacitance[(nand.name, "A", edge)]
        print(f"pin A {edge}: charge over swing {value * 1e15:.3f} fF, hand {hand * 1e15:.3f} fF")
        assert 0.75 < value / hand < 1.33
