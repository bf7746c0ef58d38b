# Cell characterisation against direct ngspice runs

from pathlib import Path
from string import Template

import numpy as np
import pytest

from crossings import characterise as ch
from crossings import ngspice, store
from crossings.kit import ROOT, load_kit
from crossings.liberty import cell_tables, function_table
from crossings.logic import unateness
from crossings.measure import Thresholds, delay, ramp_duration, slew
from crossings.remeasure import record_arcs

from conftest import SMALL, record_of

pytestmark = pytest.mark.ngspice

CASES = ROOT / "tests" / "cases"

def direct(kit, corner, cell, arc, slew_value, load, measures, folder, step=0.2e-12):
    """One transient of one arc with .measure lines, in its own deck and folder."""
    setups = ch.setup_cells(kit, [cell])
    setup = setups[0]
    thresholds = Thresholds.from_header(kit.thresholds)
    duration = ramp_duration(slew_value, thresholds, arc.in_edge)
    point = ch.Point(0, arc, slew_value, load)
    runs = ch.point_runs(setup, point, 0, corner, thresholds, ch.RAMP_START, step, 1)[:-3]
    values = ch.deck_values(kit, corner, setups)
    text = Template((CASES / "direct_measure.sp").read_text()).substitute(
        runs="\n".join(runs), step=ngspice.number(step),
        stop=ngspice.number(ch.RAMP_START + duration + 3e-9),
        measures="\n".join(measures), **{k: v for k, v in values.items() if k != "options"})
    ch.write_cells(kit, setups, folder)
    log = ngspice.run_deck(kit, folder, "direct", text)
    return ngspice.echoed(log, "measured")


def measure(name, signal_in, level_in, edge_in, signal_out, level_out, edge_out):
    return [f"meas tran {name} trig v({signal_in}) val={level_in:.6g} {edge_in}=1 "
            f"targ v({signal_out}) val={level_out:.6g} {edge_out}=1",
            f'echo "measured {name} $&{name}"']


def test_dr1_negative_cell_fall(small_build, tmp_path):
    print("inv_1, tt_025C_1v80, 1.5 ns slew, 0.5 fF: negative cell_fall against .measure")
    kit = load_kit("sky130")
    corner = kit.corner("tt_025C_1v80")
    record = record_of(small_build, "sky130")
    index, arc = next((i, a) for i, a in enumerate(record_arcs(record)) if a.out_edge == "fall")
    stored = delay(record["shares"], record["crossings"][index, 1, 0],
                   record["ramp_start"][index, 1, 0], record["ramp_duration"][index, 1, 0],
                   arc.in_edge, arc.out_edge, 50, 50)
    half = corner.vdd / 2
    found = direct(kit, corner, "sky130_fd_sc_hd__inv_1", arc, 1.5e-9, 0.5e-15,
                   measure("cellfall", "c0_a", half, "rise", "c0_y", half, "fall"), tmp_path)
    print(f"store {stored * 1e12:.3f} ps, .measure {found['cellfall'] * 1e12:.3f} ps")
    assert stored < -40e-12
    assert abs(stored - found["cellfall"]) <= 0.2e-12


@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
def test_dr2_falling_20_percent(small_build, tmp_path, kit_name):
    print(f"{kit_name}: falling 20% delay and 20-80 slew against .measure at 0.2 and 0.8 VDD")
    kit = load_kit(kit_name)
    corner_name, cell = SMALL[kit_name][:2]
    corner = kit.corner(corner_name)
    record = record_of(small_build, kit_name)
    index, arc = next((i, a) for i, a in enumerate(record_arcs(record)) if a.out_edge == "fall")
    i, j = 0, 1
    times = record["crossings"][index, i, j]
    thresholds = Thresholds.from_header(kit.thresholds)
    stored_delay = delay(record["shares"], times, record["ramp_start"][index, i, j],
                         record["ramp_duration"][index, i, j], arc.in_edge, arc.out_edge, 50, 20)
    stored_slew = slew(record["shares"], times, arc.out_edge, thresholds)
    vdd = corner.vdd
    lines = measure("delay", "c0_a", 0.5 * vdd, "rise", "c0_y", 0.2 * vdd, "fall")
    lines += measure("slew", "c0_y", 0.8 * vdd, "fall", "c0_y", 0.2 * vdd, "fall")
    found = direct(kit, corner, cell, arc, record["slews"][i], record["loads"][j], lines, tmp_path)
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


def test_a21oi_b1_table_holds_the_slowest_side_state(tmp_path):
    print("a21oi_1 pin B1 at tt_025C_1v80, off the grid: three side states against .measure")
    kit = load_kit("sky130")
    corner = kit.corner("tt_025C_1v80")
    cell = "sky130_fd_sc_hd__a21oi_1"
    slew_value, load = 137e-12, 7.3e-15
    _, record = ch.characterise_cell(kit, corner, cell, ([slew_value], [load]), tmp_path / "build")
    thresholds = Thresholds.from_header(kit.thresholds)
    tables = cell_tables(record, thresholds)

    # Measure every side state of B1 directly, in one session of the cell
    setups = ch.setup_cells(kit, [cell])
    setup = setups[0]
    arcs = [arc for arc in record_arcs(record) if arc.related_pin == "B1"]
    assert len(arcs) == 6
    half, step = corner.vdd / 2, 0.2e-12
    runs = []
    for n, arc in enumerate(arcs):
        duration = ramp_duration(slew_value, thresholds, arc.in_edge)
        point = ch.Point(0, arc, slew_value, load)
        runs += ch.point_runs(setup, point, n, corner, thresholds, ch.RAMP_START, step,
                              ch.RAMP_START + duration + 3e-9)[:-2]
        low, high = (0.2, 0.8) if arc.out_edge == "rise" else (0.8, 0.2)
        runs += measure(f"d{n}", "c0_b1", half, arc.in_edge, "c0_y", half, arc.out_edge)
        runs += measure(f"s{n}", "c0_y", low * corner.vdd, arc.out_edge, "c0_y",
                        high * corner.vdd, arc.out_edge)
        runs.append("destroy all")
    values = ch.deck_values(kit, corner, setups)
    text = Template((CASES / "direct_sequence.sp").read_text()).substitute(
        runs="\n".join(runs), **{k: v for k, v in values.items() if k != "options"})
    ch.write_cells(kit, setups, tmp_path / "direct")
    found = ngspice.echoed(ngspice.run_deck(kit, tmp_path / "direct", "direct", text), "measured")

    for edge in ("rise", "fall"):
        states = [(found[f"d{n}"], found[f"s{n}"], arc.key) for n, arc in enumerate(arcs)
                  if arc.out_edge == edge]
        for value, slew_found, key in states:
            print(f"{key}: .measure delay {value * 1e12:.3f} ps, slew {slew_found * 1e12:.3f} ps")
        slowest = max(states)
        delays, slews = tables[("B1", "Y", edge)]
        print(f"table cell_{edge} {delays[0, 0] * 1e12:.3f} ps, {edge}_transition "
              f"{slews[0, 0] * 1e12:.3f} ps; slowest state {slowest[2]}")
        assert len(states) == 3
        assert abs(delays[0, 0] - slowest[0]) <= 0.2e-12
        assert abs(slews[0, 0] - slowest[1]) <= max(0.2e-12, 1e-3 * slowest[1])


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
