# Charge ramps against hand calculations and synthetic tables

import json
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from crossings import chargecheck, ngspice, sweep, tables
from crossings.__main__ import main
from crossings.chargecheck import ChargeError
from crossings.kit import load_kit

CASES = Path(__file__).resolve().parent / "cases"

# Capacitances of tests/cases/charge_network.sp between terminal pairs
NETWORK = {("g", "d"): 1e-15, ("g", "s"): 2e-15, ("g", "b"): 3e-15, ("d", "b"): 4e-15,
           ("s", "b"): 5e-15}
TERMINAL = {"qg": "g", "qd": "d", "qs": "s", "qb": "b"}


def network_charges(capacitances, gate, drain, body):
    """Terminal charges of a linear network at terminal voltages, source at 0 V."""
    voltage = {"g": gate, "d": drain, "s": 0.0 * gate, "b": body}
    charges = {}
    for charge, terminal in TERMINAL.items():
        total = 0.0
        for (first, second), value in capacitances.items():
            if terminal == first:
                total = total + value * (voltage[first] - voltage[second])
            elif terminal == second:
                total = total + value * (voltage[second] - voltage[first])
        charges[charge] = total
    return charges


def network_table(path, polarity="n", capacitances=NETWORK):
    """A table of the network's charges on a small grid in the device's own voltages."""
    axes = (np.linspace(-2.0, 2.0, 9), np.linspace(-2.0, 2.0, 9), np.linspace(-2.0, 0.6, 8))
    if polarity == "p":
        axes = tuple(-axis[::-1] for axis in axes)
    grid = np.meshgrid(*axes, indexing="ij")
    arrays = network_charges(capacitances, *grid)
    for name in (*tables.CURRENTS, *tables.VOLTAGES):
        arrays[name] = np.zeros_like(grid[0])
    curve = np.linspace(-5.0, 5.0, 11)
    curve_axes = {name: curve for name in tables.CURVES}
    arrays.update({"jd": 0 * curve, "js": 0 * curve, "tjd": curve, "tjs": curve})
    meta = {"polarity": polarity}
    return tables.Table(path=Path(path), meta=meta, axes=axes, arrays=arrays,
                        curve_axes=curve_axes)


def geometry(polarity="n"):
    return sweep.Geometry("chargenet", polarity, "", (), False)


def ramps_of(links, capacitances=NETWORK, polarity="n"):
    """Transient entries that the network gives over the links."""
    found = {}
    sign = 1.0 if polarity == "n" else -1.0
    for number, ((_, end), start) in enumerate(zip(links, chargecheck.starts(links))):
        first = network_charges(capacitances, *(sign * np.array(start)))
        last = network_charges(capacitances, *(sign * np.array(end)))
        for charge in tables.CHARGES:
            value = last[charge] - first[charge]
            found[(1, number, charge)] = {"transient": value, "coarse": value,
                                          "integrals": [value, value]}
    return found


# Two speeds, bound and worst

def test_two_speeds_remove_a_dc_part():
    print("1.5 fC with 0.2 uA of DC: 1.9 fC in 2 ns and 3.1 fC in 8 ns give 1.5 fC")
    assert chargecheck.DURATIONS == (2e-9, 8e-9)
    # (8 ns * 1.9 fC - 2 ns * 3.1 fC) / (8 ns - 2 ns) = (15.2 - 6.2) / 6 fC = 1.5 fC
    assert chargecheck.remove_dc([1.9e-15, 3.1e-15]) == pytest.approx(1.5e-15, rel=1e-12, abs=0)
    assert chargecheck.remove_dc([1.5e-15, 1.5e-15]) == pytest.approx(1.5e-15, rel=1e-12, abs=0)


@pytest.mark.parametrize("error, passes", [(0.0199, True), (0.0201, False)])
def test_bound_edge(tmp_path, error, passes):
    print(f"gate charge {100 * error:.2f}% above the table's on one link")
    links = [("gate on, Vds 0", (1.2, 0.0, 0.0))]
    table = network_table(tmp_path / "net.npz")
    found = ramps_of(links)
    entry = found[(1, 0, "qg")]
    entry["transient"] = entry["coarse"] = entry["transient"] / (1 + error)
    summary, misses, _ = chargecheck.judge(geometry(), links, found, table, 1, 1e-17)
    assert summary["qg"]["pass"] is passes
    assert summary["qg"]["worst_pct"] == pytest.approx(100 * error, abs=1e-3)
    assert [miss["charge"] for miss in misses] == ([] if passes else ["qg"])


def test_floor_edge():
    print("a difference counts where the table's or the transient's exceeds the floor")
    assert chargecheck.compare(1.01e-17, 1.01e-17, 1e-17)[0]
    assert not chargecheck.compare(0.99e-17, 0.5e-17, 1e-17)[0]
    counted, error = chargecheck.compare(2e-17, 0.5e-17, 1e-17)
    assert counted and error == pytest.approx(3.0)


@pytest.mark.parametrize("order", [(0.015, 0.025), (0.025, 0.015)])
def test_worst_is_picked_in_both_orders(tmp_path, order):
    print(f"drain charge errors {order} on two links, and a large one under the floor")
    links = [("drain to VDD, off", (-0.4, 1.2, 0.0)), ("drain back", (-0.4, 0.0, 0.0)),
             ("gate a little", (-0.39, 0.0, 0.0))]
    table = network_table(tmp_path / "net.npz")
    found = ramps_of(links)
    for number, error in enumerate(order):
        entry = found[(1, number, "qd")]
        entry["transient"] = entry["coarse"] = entry["transient"] / (1 + error)
    found[(1, 2, "qd")]["transient"] *= 3
    floor = 1e-16
    summary, misses, _ = chargecheck.judge(geometry(), links, found, table, 1, floor)
    assert summary["qd"]["worst_pct"] == pytest.approx(2.5, abs=1e-3)
    assert summary["qd"]["link"] == links[order.index(0.025)][0]
    assert [miss["link"] for miss in misses] == [links[order.index(0.025)][0]]


def test_step_halving_and_dc_part_are_held(tmp_path):
    print("a transient that moves 0.3% when the steps are halved, then one made of DC")
    links = [("gate on, Vds 0", (1.2, 0.0, 0.0))]
    table = network_table(tmp_path / "net.npz")
    found = ramps_of(links)
    found[(1, 0, "qg")]["coarse"] *= 1.003
    summary, misses, _ = chargecheck.judge(geometry(), links, found, table, 1, 1e-17)
    assert not summary["qg"]["pass"] and misses[0]["cause"].startswith("integration")

    found = ramps_of(links)
    entry = found[(1, 0, "qg")]
    entry["integrals"] = [entry["transient"] * 2.5, entry["transient"] * 7.0]
    summary, misses, _ = chargecheck.judge(geometry(), links, found, table, 1, 1e-17)
    assert not summary["qg"]["pass"] and misses[0]["cause"].startswith("leakage")


@pytest.mark.parametrize("polarity", ["n", "p"])
def test_a_missing_gate_bulk_capacitance_is_named(tmp_path, polarity):
    print(f"{polarity}-type table that lacks 2.3 aF between gate and bulk, over the whole tour")
    links = chargecheck.tour(1.2, 1.5)
    device = {("g", "d"): 5e-16, ("g", "s"): 5e-16, ("g", "b"): 2e-17, ("d", "b"): 3e-16,
              ("s", "b"): 3e-16}
    short = dict(device)
    short[("g", "b")] -= 2.3e-18
    table = network_table(tmp_path / "net.npz", polarity, short)
    found = ramps_of(links, device, polarity)
    summary, misses, _ = chargecheck.judge(geometry(polarity), links, found, table, 1, 1e-17)
    assert misses and {miss["charge"] for miss in misses} <= {"qg", "qb"}
    for miss in misses:
        print(f"  {miss['charge']} {miss['link']}: {miss['cause']}")
        assert "lacks a constant 2.300 aF between gate and bulk" in miss["cause"]


def test_table_values_match_table_value(tmp_path):
    print("the contracted spline against the table's own value at off-grid points")
    table = network_table(tmp_path / "net.npz")
    rng = np.random.default_rng(20261220)
    noise = 1 + 0.3 * rng.standard_normal(table.arrays["qd"].shape)
    table.arrays["qd"] = table.arrays["qd"] * noise
    points = np.column_stack([rng.uniform(-1.9, 1.9, 12), rng.uniform(-1.9, 1.9, 12),
                              rng.uniform(-1.9, 0.5, 12)])
    points[:, 2] = np.minimum(points[:, 2], points[:, 1] + 0.5)
    direct = np.array([table.value("qd", *point) for point in points])
    assert chargecheck.table_values(table, "qd", points) == pytest.approx(direct, rel=1e-10,
                                                                           abs=1e-30)
    with pytest.raises(tables.RangeError):
        chargecheck.table_values(table, "qd", [(2.1, 0.0, 0.0)])


def test_tour_outside_the_axes_fails():
    print("a [sweep] box that the tour leaves")
    kit = load_kit("sg13g2")
    sweep_set = sweep.find_set(kit, "tt", 25)
    plan = sweep.sub_plan(sweep.sweep_plan(kit), ((-1.0, 1.92), (-1.92, 1.92), (-1.92, 0.6)))
    with pytest.raises(ChargeError, match=r"sg13g2\.toml: the link .* outside"):
        chargecheck.set_tour(kit, sweep_set, plan)


# Raw files and records

def write_raw(path, vectors):
    """An ngspice binary raw file of real vectors."""
    names = list(vectors)
    header = ["Title: test", "Date: today", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(vectors[names[0]])}",
              "Variables:"]
    header += [f"\t{number}\t{name}\t{'time' if name == 'time' else 'voltage'}"
               for number, name in enumerate(names)]
    body = np.column_stack([np.asarray(vectors[name], dtype="<f8") for name in names])
    Path(path).write_bytes(("\n".join(header) + "\nBinary:\n").encode() + body.tobytes())


def test_ramp_integrals_and_damaged_raw_files(tmp_path):
    print("1 uA for 2 ns is 2 fC; a raw file without a link end, and one of text, fail")
    links = [("gate on, Vds 0", (1.0, 0.0, 0.0))]
    names = {(1, "ig"): "i(vg1)"}
    time_axis = np.linspace(0.0, 2e-9, 5)
    vectors = {"time": time_axis, "v(g)": time_axis / 2e-9, "v(d)": 0 * time_axis,
               "v(b)": 0 * time_axis, "i(vg1)": np.full(5, 1e-6)}
    good = tmp_path / "good.raw"
    write_raw(good, vectors)
    found = chargecheck.ramp_integrals(good, links, 2e-9, 4, names)
    assert found[(0, (1, "ig"))] == pytest.approx(2e-15, rel=1e-12, abs=0)

    vectors["time"] = np.append(time_axis[:-1], 1.9e-9)
    short = tmp_path / "short.raw"
    write_raw(short, vectors)
    with pytest.raises(ChargeError, match=r"short\.raw: no time point at 2e-09 s, where a link"):
        chargecheck.ramp_integrals(short, links, 2e-9, 4, names)
    text = tmp_path / "text.raw"
    text.write_text("Title: nothing\nthis is not a raw file\n")
    with pytest.raises(ngspice.NgspiceError, match=r"text\.raw"):
        chargecheck.ramp_integrals(text, links, 2e-9, 4, names)
    with pytest.raises(ngspice.NgspiceError, match=r"gone\.raw: raw file missing"):
        chargecheck.ramp_integrals(tmp_path / "gone.raw", links, 2e-9, 4, names)


def charge_record(kit, sweep_set, names):
    entry = {"counted": 3, "worst_pct": 0.1, "halving_pct": 0.01, "pass": True}
    return {"format": chargecheck.FORMAT, "kit": kit.name, "set": sweep_set.name,
            **chargecheck.settings(), "pass": True,
            "timing": {"ngspice_cpu_s": 1.2, "python_cpu_s": 0.5, "total_cpu_s": 2.0},
            "tables": {name: f"sum-{name}" for name in names},
            "links": [], "misses": [],
            "geometries": [{"name": name, "model": "sg13_lv_nmos", "params": "w=1u",
                            "cells": [], "gate_swing_fC": 1.5,
                            **{charge: dict(entry) for charge in tables.CHARGES}}
                           for name in names]}


def test_damaged_charge_records_fail(tmp_path):
    print("a missing, garbled, key-less or stale charge.json fails and names the file")
    kit = load_kit("sg13g2")
    sweep_set = sweep.find_set(kit, "tt", 25)
    names = ["a", "b"]
    checksums = {name: f"sum-{name}" for name in names}
    path = tmp_path / "charge.json"
    with pytest.raises(ChargeError, match=r"charge\.json: charge check not found"):
        chargecheck.read_report(path, kit, sweep_set, checksums)
    path.write_text("{ not json")
    with pytest.raises(ChargeError, match=r"charge\.json: damaged charge record"):
        chargecheck.read_report(path, kit, sweep_set, checksums)

    good = charge_record(kit, sweep_set, names)
    path.write_text(json.dumps(good))
    assert chargecheck.read_report(path, kit, sweep_set, checksums)["pass"] is True
    damages = [(lambda data: data.pop("geometries"), "lacks geometries"),
               (lambda data: data["geometries"][1]["qs"].update(worst_pct="x"),
                "geometries.1.qs.worst_pct is 'x'"),
               (lambda data: data.update(bound=0.03), "bound is 0.03"),
               (lambda data: data["tables"].update(b="other"), "other tables"),
               (lambda data: data["misses"].append({"name": "a"}), "lacks misses.0.charge")]
    for damage, message in damages:
        data = json.loads(json.dumps(good))
        damage(data)
        path.write_text(json.dumps(data))
        with pytest.raises(ChargeError, match=rf"charge\.json: .*{message}"):
            chargecheck.read_report(path, kit, sweep_set, checksums)


def test_report_lines_of_a_set(tmp_path):
    print("the report section from a charge.json with one miss")
    kit = load_kit("sg13g2")
    sweep_set = sweep.find_set(kit, "tt", 25)
    data = charge_record(kit, sweep_set, ["a"])
    data["misses"] = [{"name": "a", "charge": "qb", "link": "gate on, Vds 0",
                       "from_v": [0, 0, 0], "to_v": [-1.2, 0, 0], "table_fC": 0.0747,
                       "transient_fC": 0.0775, "error_pct": 3.563, "halving_pct": 0.005,
                       "dc_fC": 0.0, "integrals_fC": {"2 ns": 0.0775, "8 ns": 0.0775},
                       "cause": "table: it lacks a constant 2.300 aF between gate and bulk"}]
    (tmp_path / "charge.json").write_text(json.dumps(data))
    table_set = SimpleNamespace(sweep_set=sweep_set, folder=tmp_path,
                                geometries=[SimpleNamespace(name="a")],
                                tables={"a": SimpleNamespace(checksum="sum-a")})
    lines = chargecheck.report_lines(kit, [table_set])
    assert lines[0] == "## Drain, source and body charge"
    assert any(line.startswith("| tt_25C | sg13_lv_nmos w=1u | reference | 0.100 |")
               for line in lines)
    assert any("| qb | gate on, Vds 0 | (0, 0, 0) | (-1.2, 0, 0) | 0.0747 | 0.0775 | 3.563 |"
               in line for line in lines)
    table_set.tables = {}
    np.savez(tmp_path / "a.npz", meta_checksum=np.array("sum-a"))
    assert chargecheck.report_lines(kit, [table_set]) == lines
    (tmp_path / "a.npz").write_text("not a table")
    with pytest.raises(ChargeError, match=r"a\.npz: can't read the table's checksum"):
        chargecheck.report_lines(kit, [table_set])
    np.savez(tmp_path / "a.npz", meta_checksum=np.array("sum-a"))
    (tmp_path / "charge.json").unlink()
    with pytest.raises(ChargeError, match="charge check not found"):
        chargecheck.report_lines(kit, [table_set])


def test_charge_check_without_tables_fails(tmp_path, capsys):
    print("charge-check of nokit, and of a set that was never swept")
    assert main(["charge-check", "--kit", "nokit", "--process", "tt", "--temp", "25"]) == 1
    assert "no such kit 'nokit'" in capsys.readouterr().err
    assert main(["charge-check", "--kit", "sg13g2", "--process", "tt", "--temp", "25",
                 "--build", str(tmp_path)]) == 1
    error = capsys.readouterr().err
    assert "sweep.json" in error and str(tmp_path) in error
    assert not (tables.table_folder(tmp_path, "sg13g2", "tt_25C") / "charge.json").exists()


# One ngspice run

@pytest.mark.ngspice
def test_ramps_of_a_capacitor_network(tmp_path):
    """Both polarities of a linear network with a 1 Mohm gate leak, against hand sums.

    Over the link from 0 to (Vgs, Vds, Vbs) = (1.0, 0.5, -0.3) V, with 1, 2, 3, 4 and
    5 fF from gate to drain, gate to source, gate to bulk, drain to bulk and source
    to bulk, the n-type network takes qg = 0.5 + 2.0 + 3.9 = 6.4 fC, qd = -0.5 + 3.2
    = 2.7 fC, qs = -2.0 + 1.5 = -0.5 fC and qb = -3.9 - 3.2 - 1.5 = -8.6 fC. The leak
    adds 1 fC to the gate and takes it from the source over the 2 ns ramp.
    """
    kit = load_kit("sg13g2")
    sweep_set = sweep.find_set(kit, "tt", 25)
    links = [("all three", (1.0, 0.5, -0.3))]
    chosen = [geometry("n"), geometry("p")]
    print("ramping the network at both speeds and step counts in one ngspice run")
    found, timing = chargecheck.ramp_charges(kit, sweep_set, chosen, links, tmp_path,
                                             extra=[f".include {CASES / 'charge_network.sp'}"])
    print(f"  ngspice took {timing['ngspice_cpu_s']:.2f} s CPU")
    hand = {"qg": 6.4e-15, "qd": 2.7e-15, "qs": -0.5e-15, "qb": -8.6e-15}
    for index, sign in ((1, 1.0), (2, -1.0)):
        for charge, value in hand.items():
            entry = found[(index, 0, charge)]
            print(f"  {chosen[index - 1].polarity} {charge}: {entry['transient'] * 1e15:.5f} fC, "
                  f"integrals {[round(part * 1e15, 5) for part in entry['integrals']]} fC")
            assert entry["transient"] == pytest.approx(sign * value, rel=1e-4, abs=0)
            assert entry["coarse"] == pytest.approx(sign * value, rel=1e-4, abs=0)
        assert found[(index, 0, "qg")]["integrals"][0] == pytest.approx(sign * 7.4e-15, rel=1e-3,
                                                                             abs=0)
