# Device sweeps against direct ngspice runs

import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from crossings import alpha, ngspice, sweep, tablecheck, tables
from crossings.__main__ import main
from crossings.kit import KitError, load_kit

ROOT = Path(__file__).resolve().parent.parent

pytestmark = pytest.mark.ngspice


def geometry(kit, model, params):
    return sweep.find_geometry(kit, model, params)


def build_box(kit, process, temperature, geometries_list, box, build):
    """Tables of a few geometries on part of the kit's grid."""
    plan = sweep.sub_plan(sweep.sweep_plan(kit), box)
    sweep_set = sweep.find_set(kit, process, temperature)
    print(f"sweeping {len(geometries_list)} geometries of {kit.name} over {box}")
    sweep.build_set(kit, sweep_set, build, "test", geometries_list=geometries_list, plan=plan)
    return plan, sweep_set


@pytest.fixture(scope="module")
def sky130_box(tmp_path_factory):
    """nfet_01v8 (cells) and pfet_01v8_hvt, every Vgs and Vds, Vbs from -0.3 to 0.6 V."""
    kit = load_kit("sky130")
    build = tmp_path_factory.mktemp("sky130")
    chosen = [geometry(kit, "sky130_fd_pr__nfet_01v8", "w=650000u l=150000u"),
              geometry(kit, "sky130_fd_pr__pfet_01v8_hvt", "w=1e+06u l=150000u")]
    plan, sweep_set = build_box(kit, "tt", 25, chosen,
                                ((-2.55, 2.55), (-2.55, 2.55), (-0.3, 0.6)), build)
    return kit, build, chosen, plan, sweep_set


@pytest.fixture(scope="module")
def sg13g2_box(tmp_path_factory):
    """Both devices of sg13g2_inv_4, whose drain and source junctions differ."""
    kit = load_kit("sg13g2")
    build = tmp_path_factory.mktemp("sg13g2")
    chosen = [geometry(kit, "sg13_lv_pmos", "w=4.48u l=130.00n ng=4 ad=8.512e-13 as=1.187e-12 "
                                            "pd=6e-06 ps=8.84e-06 m=1"),
              geometry(kit, "sg13_lv_nmos", "w=2.96u l=130.00n ng=4 ad=5.624e-13 as=7.844e-13 "
                                            "pd=4.48e-06 ps=6.56e-06 m=1")]
    plan, sweep_set = build_box(kit, "tt", 25, chosen,
                                ((-1.92, 1.92), (-1.92, 1.92), (-0.3, 0.6)), build)
    return kit, build, chosen, plan, sweep_set


@pytest.fixture(scope="module")
def sky130_direct(sky130_box, tmp_path_factory):
    """Direct runs on the geometries of sky130_box, sharing one model load.

    A capacitance segment of both geometries, the on-current point and a slow
    gate ramp of each geometry, in that order.
    """
    kit, build, chosen, plan, sweep_set = sky130_box
    folder = tmp_path_factory.mktemp("sky130_direct")
    vdd = sweep.set_vdd(kit, sweep_set)

    # Sweep Vgs from 0 to 1.8 V at Vds = Vbs = 0, in n-type terms for either type
    family = sweep.FAMILIES["bsim4"]
    quantities = family["capacitances"] + family["extrinsic"]
    segment = [(0, 0.0, 1.8, (0.0, 0.0, 0.0))]
    names, runs, files = tablecheck.segment_runs(plan, chosen, segment, quantities)

    # Take the on-current point by .op
    currents = sweep.vector_names(plan, chosen, ())
    runs += tablecheck.point_runs(currents, [(vdd, vdd, 0.0)])

    # Ramp the gate of a copy of each device, with the save list dropped
    # The sweep's own sources stay at DC. The ramps' tolerances hold from the option
    # command on, so the segment and the .op above keep the defaults.
    runs += ["delete all", "option reltol=1e-5 abstol=1e-16", "tran 0.1n 100n 0 0.1n"]
    for number in range(1, len(chosen) + 1):
        runs += [f"let charge{number} = -integ(i(vrg{number}))",
                 f"print charge{number}[length(charge{number})-1]"]
    text = sweep.deck_text(kit, sweep_set, chosen, runs, extra=ramp_lines(chosen, 1.8))
    print(f"running a segment, an operating point and {len(chosen)} gate ramps of {kit.name} "
          f"in one ngspice session")
    log = ngspice.run_deck(kit, folder, "direct", text)

    # Read each part of the log and the segment file
    ramps = [float(value) for value in re.findall(r"^charge\d+\[\S*\] = (\S+)", log, re.M)]
    assert len(ramps) == len(chosen)
    return {"segment_names": names,
            "segment": ngspice.read_vectors(folder / files[0], ["v(g)", *names.values()]),
            "points": tablecheck.parse_points(log, 1, currents), "ramps": ramps}


def ramp_lines(chosen, level):
    """Each device with its own sources: drain at level, gate ramped to it in 100 ns.

    level is in n-type terms, and source and body sit at 0 V.
    """
    lines = []
    for number, geometry_ in enumerate(chosen, 1):
        actual = geometry_.sign * level
        lines += [f"vrd{number} rd{number} 0 {actual:g}",
                  f"vrg{number} rg{number} 0 pwl(0 0 100n {actual:g})",
                  f"vrs{number} rs{number} 0 0", f"vrb{number} rb{number} 0 0",
                  f"xr{number} rd{number} rg{number} rs{number} rb{number} "
                  f"{geometry_.model} {geometry_.params}"]
    return lines


def table_of(box, number=0):
    kit, build, chosen, plan, sweep_set = box
    return sweep.load_table(kit, sweep_set, build, chosen[number], plan)


def run_points(kit, sweep_set, chosen, plan, points, folder):
    return tablecheck.operating_points(kit, sweep_set, chosen, plan, np.array(points), folder)


@pytest.mark.parametrize("box_name", ["sky130_box", "sg13g2_box"])
def test_off_grid_against_direct_runs(request, box_name):
    kit, build, chosen, plan, sweep_set = request.getfixturevalue(box_name)
    passed, report = tablecheck.check_set(kit, sweep_set, build, chosen, plan, count=40,
                                          segment_count=12)
    for entry in report["geometries"]:
        for quantity in tablecheck.CURRENTS + tablecheck.CHARGES:
            print(f"  {entry['name']} {quantity}: counted {entry[quantity]['counted']}, "
                  f"worst {entry[quantity]['worst_pct']}%")
        assert entry["id"]["counted"] > 10 and entry["qg"]["counted"] > 3
    assert passed


def test_reversed_device_at_minus_vddmax(tmp_path):
    """An nfet written with its source on the output, gate low, source high (R2-4)."""
    kit = load_kit("sky130")
    nfet = geometry(kit, "sky130_fd_pr__nfet_01v8", "w=650000u l=150000u")
    high = sweep.vdd_max(kit)
    plan, sweep_set = build_box(kit, "ff", -55, [nfet],
                                ((-2.1, 0.0), (-2.1, 0.0), (-2.1, 0.0)), tmp_path)
    table = sweep.load_table(kit, sweep_set, tmp_path, nfet, plan)
    points = [(-high, -high, -high), (-high + 0.031, -high + 0.012, -high + 0.017)]
    direct = run_points(kit, sweep_set, [nfet], plan, points, tmp_path / "points")
    for number, point in enumerate(points):
        for quantity, key in (("id", (1, "id")), ("ib", (1, "ib"))):
            found = float(table.value(quantity, *point))
            print(f"  {quantity} at {point}: table {found:.4e} A, .op {direct[number][key]:.4e} A")
            assert found == pytest.approx(direct[number][key], rel=0.01, abs=1e-12)


def test_reversed_bias_with_unequal_junctions(sg13g2_box, tmp_path):
    """inv_4's pmos with its drain above its source (DR-5), against .op and .ac."""
    kit, build, chosen, plan, sweep_set = sg13g2_box
    table = table_of(sg13g2_box, 0)
    # Vds = +0.4 V is reverse for a pmos; in n-type terms the point is mirrored
    actual = (-1.0, 0.4, 0.1)
    direct = run_points(kit, sweep_set, chosen, plan, [tuple(-v for v in actual)], tmp_path)
    for quantity in ("id", "ib"):
        found = float(table.value(quantity, *actual))
        print(f"  {quantity}: table {found:.4e} A, .op {direct[0][(1, quantity)]:.4e} A")
        assert found == pytest.approx(direct[0][(1, quantity)], rel=0.01)

    # Drain-to-gate and drain-to-bulk capacitance against an .ac run, off and reversed
    off = (0.0, 0.4, 0.2)
    small_signal = ac_currents(kit, sweep_set, chosen[0], off, tmp_path / "ac")
    for charge in ("qg", "qb", "qs"):
        slope = float(table.evaluate(charge, *off)[2])
        print(f"  d{charge}/dVds: table {slope:.4e} F, .ac {small_signal[charge]:.4e} F")
        assert slope == pytest.approx(small_signal[charge], rel=0.02, abs=2e-18)


def ac_currents(kit, sweep_set, chosen, point, folder):
    """dQ/dVd of each terminal from the imaginary part of an .ac drain drive."""
    vgs, vds, vbs = point
    frequency = 1e5
    deck = (f"* drain-drive .ac\n.lib {kit.models} {kit.sections[sweep_set.process]}\n"
            f".temp {sweep_set.temperature:g}\nvd d 0 dc {vds} ac 1\nvg g 0 dc {vgs}\n"
            f"vs s 0 0\nvb b 0 dc {vbs}\nx1 d g s b {chosen.model} {chosen.params}\n"
            f".control\nac lin 1 {frequency} {frequency}\n"
            f"print imag(i(vg)) imag(i(vs)) imag(i(vb))\necho icy-done\n.endc\n.end\n")
    text = ngspice.run_deck(kit, folder, "ac", deck)
    values = dict(re.findall(r"^imag\(i\((v[gsb])\)\) = (\S+)", text, re.M))
    # A source's current flows into its + node, out of the device terminal
    scale = -1 / (2 * np.pi * frequency)
    return {"qg": scale * float(values["vg"]), "qs": scale * float(values["vs"]),
            "qb": scale * float(values["vb"])}


def test_gate_charge_against_a_slow_ramp(sky130_box, sky130_direct):
    """Gate charge from 0 to 1.8 V at Vds = 1.8 V against the integrated gate current."""
    kit, build, chosen, plan, sweep_set = sky130_box
    for number, geometry_ in enumerate(chosen):
        sign = geometry_.sign
        table = table_of(sky130_box, number)
        found = float(table.value("qg", sign * 1.8, sign * 1.8, 0.0)
                      - table.value("qg", 0.0, sign * 1.8, 0.0))
        ramped = sky130_direct["ramps"][number]
        print(f"  {geometry_.model}: table {found * 1e15:.4f} fC, ramp {ramped * 1e15:.4f} fC")
        assert found == pytest.approx(ramped, rel=0.02)


# A listed miss: the fit's on-current of this geometry lies 6.8% above ngspice, past the 5%
# aim, as the sky130 rows of the alpha-power report show for the reference devices
@pytest.mark.xfail(strict=True, reason="the n-th power law's straight channel-length factor "
                   "overshoots the on-current of sky130_fd_pr__nfet_01v8 by 6.8%")
def test_fitted_on_current_against_direct_run(sky130_box, sky130_direct):
    kit, build, chosen, plan, sweep_set = sky130_box
    table = table_of(sky130_box)
    vdd = sweep.set_vdd(kit, sweep_set)
    fit = alpha.fit_table(table, vdd)
    direct = sky130_direct["points"][0][(1, "id")]
    found = float(fit.current(vdd, vdd))
    print(f"  fit Vth {fit.vth:.3f} V, alpha {fit.alpha:.3f}: {found:.4e} A against {direct:.4e} A")
    assert found == pytest.approx(direct, rel=0.05)


def test_fitted_current_by_hand(sky130_box):
    kit, build, chosen, plan, sweep_set = sky130_box
    vdd = sweep.set_vdd(kit, sweep_set)
    fit = alpha.fit_table(table_of(sky130_box), vdd)
    overdrive = vdd - fit.vth
    saturated = fit.pv * overdrive ** fit.knee
    by_hand = {"on": fit.pc * overdrive ** fit.alpha * (1 + fit.clm * vdd)}
    ratio = alpha.LINEAR_CHECK_VDS / saturated
    by_hand["linear"] = (fit.pc * overdrive ** fit.alpha * (1 + fit.clm * alpha.LINEAR_CHECK_VDS)
                         * (2 - ratio) * ratio)
    for name, (gate, drain) in alpha.comparison_points(vdd).items():
        found = float(fit.current(gate, drain))
        print(f"  {name}: fit {found:.6e} A, by hand {by_hand[name]:.6e} A")
        assert found == pytest.approx(by_hand[name], rel=1e-12)
    assert saturated < vdd and saturated > alpha.LINEAR_CHECK_VDS


def test_reported_currents_against_a_deck_written_by_hand(tmp_path):
    """The report's ngspice currents against an .op of the devices on their own sources."""
    kit = load_kit("sg13g2")
    sweep_set = sweep.find_set(kit, "tt", 25)
    vdd = sweep.set_vdd(kit, sweep_set)
    references = [geometry for geometry in sweep.geometries(kit) if geometry.reference][:2]
    assert {geometry.polarity for geometry in references} == {"n", "p"}
    print(f"reporting the currents of {', '.join(g.model for g in references)}")
    reported = alpha.direct_currents(kit, sweep_set, references, tmp_path)

    # Write each device with its own drain and gate sources, source and body at 0 V
    lines = [f"* {kit.name} reference currents at |Vgs| = {vdd:g} V",
             f".lib {kit.models} {kit.sections['tt']}", ".temp 25"]
    points = alpha.comparison_points(vdd)
    for number, geometry in enumerate(references):
        for name, (gate, drain) in points.items():
            tag = f"{name}{number}"
            lines += [f"vd{tag} d{tag} 0 {geometry.sign * drain:g}",
                      f"vg{tag} g{tag} 0 {geometry.sign * gate:g}",
                      f"x{tag} d{tag} g{tag} 0 0 {geometry.model} {geometry.params}"]
    lines += [".control", "set numdgt=12", "op", *(f"print i(vd{name}{number})" for number in range(2)
                                   for name in points), "echo icy-done", ".endc", ".end"]
    log = ngspice.run_deck(kit, tmp_path / "hand", "hand", "\n".join(lines) + "\n")
    for number, geometry in enumerate(references):
        for name in points:
            found = float(re.search(rf"^i\(vd{name}{number}\) = (\S+)", log, re.M).group(1))
            print(f"  {geometry.model} {name}: report {reported[number][name]:.6e} A, "
                  f"by hand {abs(found):.6e} A")
            # The report's deck prints six digits
            assert reported[number][name] == pytest.approx(abs(found), rel=1e-5)


def test_sweep_of_nokit_fails(capsys):
    assert main(["sweep", "--kit", "nokit", "--process", "tt", "--temp", "25"]) == 1
    assert "no such kit 'nokit'" in capsys.readouterr().err


def test_set_outside_the_corners_fails(capsys):
    assert main(["sweep", "--kit", "sky130", "--process", "tt", "--temp", "60"]) == 1
    assert "no corner" in capsys.readouterr().err


def test_geometry_the_netlist_lacks_fails():
    kit = load_kit("sky130")
    with pytest.raises(KitError, match="no cell"):
        sweep.find_geometry(kit, "sky130_fd_pr__nfet_01v8", "w=5e+06u l=150000u")


def test_missing_model_file_fails(tmp_path):
    for folder in ("kits", "signoff"):
        (tmp_path / folder).mkdir()
    shutil.copy(ROOT / "signoff" / "sky130.limits.toml", tmp_path / "signoff")
    text = (ROOT / "kits" / "sky130.toml").read_text()
    (tmp_path / "kits" / "sky130.toml").write_text(
        text.replace("combined/sky130.lib.spice", "combined/absent.lib.spice"))
    with pytest.raises(KitError, match="model file .*absent.lib.spice not found"):
        load_kit("sky130", tmp_path)


def test_axis_that_misses_the_range_fails(tmp_path):
    with pytest.raises(KitError, match="whole number"):
        sweep.parse_axis([-1.0, 0.3, 1.0], "test")
    kit = load_kit("sky130")
    kit.raw = dict(kit.raw, sweep=dict(kit.raw["sweep"], vbs=[-2.55, 0.05, 0.55]))
    with pytest.raises(KitError, match="must reach"):
        sweep.sweep_plan(kit)


def test_gate_charge_against_integrated_capacitances(sky130_box, sky130_direct):
    """Qg from 0 to 1.8 V at Vds = Vbs = 0 against BSIM4's capacitances, integrated."""
    kit, build, chosen, plan, sweep_set = sky130_box
    family = sweep.FAMILIES["bsim4"]
    quantities = family["capacitances"] + family["extrinsic"]
    names, vectors = sky130_direct["segment_names"], sky130_direct["segment"]
    for number, geometry_ in enumerate(chosen):
        sign = geometry_.sign
        caps = {key: vectors[names[(number + 1, key)]] for key in quantities}
        slope = tables.charge_slopes("bsim4", caps, geometry_.sign, "total")["qg"][0]
        along = vectors["v(g)"]
        integrated = float(tables.cumulative(along, slope, 0)[-1])
        table = table_of(sky130_box, number)
        found = float(table.value("qg", sign * along[-1], 0.0, 0.0)
                      - table.value("qg", 0.0, 0.0, 0.0))
        print(f"  {geometry_.model}: table {found * 1e15:.4f} fC, integrated "
              f"{integrated * 1e15:.4f} fC")
        assert found == pytest.approx(integrated, rel=0.01)


def test_raw_reader_agrees_with_spicelib(tmp_path):
    """The sweep's own raw reader against spicelib on one small device sweep."""
    from spicelib import RawRead
    kit = load_kit("sg13g2")
    chosen = [geometry(kit, "sg13_lv_nmos", "w=1u l=130.00n ng=1 m=1")]
    plan = sweep.sweep_plan(kit)
    sweep_set = sweep.find_set(kit, "tt", 25)
    names = sweep.vector_names(plan, chosen, ("cgg",))
    runs = ["save v(d) v(g) " + " ".join(names.values()), "dc vd 0 1 0.1 vg 0 1 0.5",
            "write vectors.raw"]
    ngspice.run_deck(kit, tmp_path, "small", sweep.deck_text(kit, sweep_set, chosen, runs))
    found = ngspice.read_vectors(tmp_path / "vectors.raw", ["v(d)", *names.values()])
    raw = RawRead(str(tmp_path / "vectors.raw"), verbose=False)
    for name, values in found.items():
        print(f"  comparing {name} over {values.size} points")
        expected = np.real(np.asarray(raw.get_trace(name).get_wave()))
        assert values.size == 33 and np.array_equal(values, expected)
    with pytest.raises(ngspice.NgspiceError, match="no trace"):
        ngspice.read_vectors(tmp_path / "vectors.raw", ["i(vnone)"])
    (tmp_path / "cut.raw").write_bytes((tmp_path / "vectors.raw").read_bytes()[:-8])
    with pytest.raises(ngspice.NgspiceError, match="values, expected"):
        ngspice.read_vectors(tmp_path / "cut.raw", ["v(d)"])
