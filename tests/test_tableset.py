# Device table sets under interruption, damage and partial runs

import json
import shutil

import numpy as np
import pytest

import crossings.__main__ as cli
from crossings import alpha, chargecheck, files, ngspice, sweep, tablecheck, tables
from crossings.__main__ import main
from crossings.kit import KitError, load_kit

# ngspice version that the synthetic tables record and the tests report
VERSION = "45"

# Small n-type axes of the synthetic sets; each reaches the 1.92 V that sg13g2 needs
SMALL = {"vgs": [-1.92, 0.12, 1.92], "vds": [-1.92, 0.12, 1.92],
         "vbs": [-1.92, 0.96, 0.0, 0.3, 0.6]}
OTHER_VBS = [-1.92, 0.48, 0.0, 0.3, 0.6]

# Alpha-power law with channel-length modulation behind the synthetic drain currents
LAW = {"vth": 0.4, "alpha": 1.3, "pc": 3e-4, "pv": 0.6, "clm": 0.08}


def small_kit(vbs=None):
    kit = load_kit("sg13g2")
    kit.raw = dict(kit.raw, sweep=dict(kit.raw["sweep"], **SMALL))
    if vbs is not None:
        kit.raw["sweep"]["vbs"] = vbs
    return kit


def drain_current(vgs, vds):
    """Drain current magnitude of the law at n-type voltages, with a small leakage."""
    overdrive = np.maximum(vgs - LAW["vth"], 0.0)
    drain = np.maximum(vds, 0.0)
    saturation = LAW["pc"] * overdrive ** LAW["alpha"] * (1 + LAW["clm"] * drain)
    knee = LAW["pv"] * overdrive ** (LAW["alpha"] / 2)
    ratio = np.divide(drain, knee, out=np.ones_like(knee), where=knee > 0)
    return np.where(ratio < 1, saturation * (2 - ratio) * ratio, saturation) + 1e-12


def write_table(kit, sweep_set, plan, geometry, build):
    """One synthetic table of a geometry, as a sweep writes it."""
    gate, drain, body = np.meshgrid(*plan.axes, indexing="ij")
    current = geometry.sign * drain_current(gate, drain)
    zero = np.zeros_like(gate)
    arrays = {"id": current, "ig": zero, "ib": zero, "is": -current,
              "qg": 1e-15 * gate, "qd": -5e-16 * gate, "qs": -5e-16 * gate, "qb": 0 * gate,
              "vjs": zero, "vjd": zero}
    axes, arrays = sweep.to_actual(geometry, plan.axes, arrays)
    junction = np.linspace(-3, 3, 61)
    curves = {"jd": (junction, 0 * junction), "js": (junction, 0 * junction),
              "tjd": (junction, junction), "tjs": (junction, junction)}
    meta = {"format": tables.FORMAT, "kit": kit.name, "process": sweep_set.process,
            "temperature": f"{sweep_set.temperature:g}", "ngspice": VERSION,
            "model": geometry.model, "polarity": geometry.polarity, "params": geometry.params,
            "cells": " ".join(geometry.cells), "reference": str(geometry.reference),
            "charges": "integrated", "deck": sweep.deck_digest(kit, sweep_set)}
    path = tables.table_path(build, kit.name, sweep_set.name, geometry.name)
    path.parent.mkdir(parents=True, exist_ok=True)
    tables.write_table(path, meta, axes, arrays, curves)
    return path


def write_set(kit, sweep_set, build, points=300, segments=45):
    """A whole synthetic set: every table, its summary and a passing check."""
    plan = sweep.sweep_plan(kit)
    chosen = sweep.geometries(kit)
    folder = tables.table_folder(build, kit.name, sweep_set.name)
    checksums = {}
    for geometry in chosen:
        path = write_table(kit, sweep_set, plan, geometry, build)
        with np.load(path) as handle:
            checksums[geometry.name] = str(handle["meta_checksum"])
    spans = {name: {"worst_of_span_pct": 0.01 * (number + 1)}
             for number, name in enumerate(tables.CHARGES)}
    summary = {"format": tables.FORMAT, "kit": kit.name, "set": sweep_set.name,
               "process": sweep_set.process, "temperature": sweep_set.temperature,
               "vdd": sweep.set_vdd(kit, sweep_set), "ngspice": VERSION,
               "command": "synthetic", "family": plan.family,
               "timing": {"points": int(np.prod([axis.size for axis in plan.axes])),
                          "slices": 1, "ngspice_wall_s": 1.0, "ngspice_cpu_s": 1.0,
                          "python_cpu_s": 1.0, "total_wall_s": 2.0},
               "axes": {name: [float(value) for value in axis]
                        for name, axis in zip(tables.AXES, plan.axes)},
               "geometries": [{"name": geometry.name, "model": geometry.model,
                               "params": geometry.params, "cells": list(geometry.cells),
                               "reference": geometry.reference, "charges": spans}
                              for geometry in chosen]}
    result = {"counted": 10, "worst_pct": 0.2, "pass": True, "at_v": [0.5, 0.5, 0.0]}
    check = {"kit": kit.name, "set": sweep_set.name, "seed": tablecheck.SEED,
             "points": points, "segments": segments,
             "current_bound": tablecheck.CURRENT_BOUND,
             "current_floor": tablecheck.CURRENT_FLOOR,
             "charge_bound": tablecheck.CHARGE_BOUND, "charge_floor": tablecheck.CHARGE_FLOOR,
             "pass": True, "tables": checksums, "command": "synthetic",
             "geometries": [{"name": geometry.name, "model": geometry.model,
                             "params": geometry.params, "on_current_A": 1e-4,
                             **{quantity: dict(result)
                                for quantity in (*tables.CURRENTS, *tables.CHARGES)}}
                            for geometry in chosen]}
    (folder / "sweep.json").write_text(json.dumps(summary, indent=1))
    (folder / "check.json").write_text(json.dumps(check, indent=1))
    entry = {"counted": 3, "worst_pct": 0.1, "halving_pct": 0.01, "pass": True}
    charge = {"format": chargecheck.FORMAT, "kit": kit.name, "set": sweep_set.name,
              **chargecheck.settings(), "pass": True,
              "timing": {"ngspice_cpu_s": 1.0, "python_cpu_s": 1.0, "total_cpu_s": 2.0},
              "tables": checksums, "links": [], "misses": [],
              "geometries": [{"name": geometry.name, "model": geometry.model,
                              "params": geometry.params, "cells": list(geometry.cells),
                              "gate_swing_fC": 1.5,
                              **{name: dict(entry) for name in tables.CHARGES}}
                             for geometry in chosen]}
    (folder / "charge.json").write_text(json.dumps(charge, indent=1))
    return folder


@pytest.fixture(scope="module")
def whole_build(tmp_path_factory):
    """Every set of the small sg13g2 kit, swept and checked (synthetic)."""
    build = tmp_path_factory.mktemp("whole")
    kit = small_kit()
    for sweep_set in sweep.sweep_sets(kit):
        print(f"writing the synthetic set {sweep_set.name}")
        write_set(kit, sweep_set, build)
    return build


@pytest.fixture
def kit(monkeypatch):
    """The small kit behind every command, this ngspice version and no ngspice run."""
    chosen = small_kit()
    monkeypatch.setattr(cli, "load_kit", lambda name: chosen)
    monkeypatch.setattr(ngspice, "version", lambda: VERSION)

    def no_run(*args, **kwargs):
        raise AssertionError("ngspice was started")

    monkeypatch.setattr(ngspice, "run_deck", no_run)

    # Answer the fits' operating points from the law itself
    def operating_points(kit, sweep_set, geometries_list, plan, points, folder):
        return {number: {(index, quantity): (geometry.sign * float(drain_current(
                             np.array(vgs), np.array(vds))) if quantity == "id" else 0.0)
                         for index, geometry in enumerate(geometries_list, 1)
                         for quantity in ("id", "ig", "ib")}
                for number, (vgs, vds, vbs) in enumerate(points)}

    monkeypatch.setattr(tablecheck, "operating_points", operating_points)
    return chosen


@pytest.fixture
def build(whole_build, tmp_path):
    copy = tmp_path / "build"
    shutil.copytree(whole_build, copy)
    return copy


@pytest.fixture
def out(tmp_path):
    """A report folder that holds earlier reports, which a refused report must leave alone."""
    folder = tmp_path / "reports"
    for kind in ("alpha", "tables"):
        (folder / kind).mkdir(parents=True)
        (folder / kind / "sg13g2.md").write_text(f"earlier {kind} report\n")
    return folder


def folder_of(build, name):
    return tables.table_folder(build, "sg13g2", name)


def report(build, out, *extra):
    return main(["report", "--kit", "sg13g2", "--build", str(build), "--out", str(out), *extra])


def assert_refused(code, capsys, out, *words):
    """Exit 1 with a one-line error holding the words, and the earlier reports untouched."""
    error = capsys.readouterr().err
    print(f"  {error.strip()}")
    assert code == 1
    assert error.startswith("crossings: error: ") and error.count("\n") == 1
    for word in words:
        assert str(word) in error
    for kind in ("alpha", "tables"):
        assert (out / kind / "sg13g2.md").read_text() == f"earlier {kind} report\n"


def reference(kit, polarity):
    return next(geometry for geometry in sweep.geometries(kit)
                if geometry.reference and geometry.polarity == polarity)


def test_whole_set_is_reported(kit, build, out, capsys):
    print("reporting every synthetic set")
    assert report(build, out) == 0
    text = (out / "tables" / "sg13g2.md").read_text()
    assert "PSP through OSDI" in text and "covers" not in text
    assert "## Drain, source and body charge" in text
    assert (out / "alpha" / "sg13g2.md").read_text().startswith("# Alpha-power-law fits")


# Case 1: an interrupted re-sweep

def test_resweep_removes_the_records_before_its_first_table(kit, build, monkeypatch):
    folder = folder_of(build, "tt_25C")
    sweep_set = sweep.find_set(kit, "tt", 25)
    plan = sweep.sweep_plan(kit)

    class Interrupted(dict):
        def pop(self, key):
            raise KeyboardInterrupt("SIGTERM before the first table")

    monkeypatch.setattr(sweep, "run_sweep", lambda *args: (
        plan, sweep.geometries(kit), Interrupted(), ({}, {}, {}), {},
        {"points": 1, "slices": 1, "ngspice_wall_s": 1.0, "ngspice_cpu_s": 1.0}))
    print("interrupting a re-sweep before its first table")
    with pytest.raises(KeyboardInterrupt):
        sweep.build_set(kit, sweep_set, build, "test")
    for name in ("sweep.json", "check.json", "charge.json"):
        assert not (folder / name).exists(), name


def resweep_part(build, count=3):
    """Tables of the first geometries again with another Vbs axis, as a re-sweep left them."""
    changed = small_kit(OTHER_VBS)
    sweep_set = sweep.find_set(changed, "tt", 25)
    plan = sweep.sweep_plan(changed)
    chosen = sweep.geometries(changed)[:count]
    return [write_table(changed, sweep_set, plan, geometry, build) for geometry in chosen]


def test_mixed_set_is_refused_by_the_report(kit, build, out, capsys):
    written = resweep_part(build)
    print(f"reporting a set with {len(written)} tables of another Vbs axis")
    assert_refused(report(build, out), capsys, out, written[0], "axis vbs", "7 values")


def test_mixed_set_is_refused_by_the_table_check(kit, build, capsys):
    written = resweep_part(build)
    print("checking a set with tables of another Vbs axis")
    code = main(["table-check", "--kit", "sg13g2", "--process", "tt", "--temp", "25",
                 "--build", str(build)])
    error = capsys.readouterr().err
    assert code == 1 and str(written[0]) in error and "axis vbs" in error


def test_set_of_the_old_axes_is_refused_under_the_new_plan(kit, build, out, capsys,
                                                           monkeypatch):
    changed = small_kit(OTHER_VBS)
    monkeypatch.setattr(cli, "load_kit", lambda name: changed)
    print("reporting the old set after the kit's Vbs axis changed")
    assert_refused(report(build, out), capsys, out, "sweep.json", "axis vbs", "5 values")


def test_table_of_one_set_under_another_summary_is_refused(kit, build):
    sweep_set = sweep.find_set(kit, "tt", 25)
    nmos = reference(kit, "n")
    changed = small_kit(OTHER_VBS)
    plan = sweep.sweep_plan(changed)
    path = write_table(changed, sweep_set, plan, nmos, build)
    with pytest.raises(tables.TableError, match=f"{path.name}.*axis vbs"):
        sweep.load_set(kit, sweep_set, build)


# Case 2: metadata of another device, ngspice or deck

def rewrite_meta(path, key, value):
    """Change one metadata entry of a table and give it a matching checksum."""
    with np.load(path) as handle:
        contents = {name: handle[name] for name in handle.files}
    contents[f"meta_{key}"] = np.array(value)
    contents["meta_checksum"] = np.array(tables.checksum(contents))
    np.savez(path, **contents)


def test_table_of_another_device_is_refused(kit, build, out, capsys):
    folder = folder_of(build, "tt_25C")
    nmos, pmos = reference(kit, "n"), reference(kit, "p")
    shutil.copy(folder / f"{nmos.name}.npz", folder / f"{pmos.name}.npz")
    print("reporting with the nmos reference table under the pmos name")
    assert_refused(report(build, out), capsys, out, f"{pmos.name}.npz", "model")


@pytest.mark.parametrize("key, value", [("ngspice", "44"), ("deck", "0000"),
                                        ("polarity", "x"), ("params", "w=2u l=130.00n")])
def test_table_of_another_run_is_refused(kit, build, out, capsys, key, value):
    path = folder_of(build, "tt_25C") / f"{reference(kit, 'p').name}.npz"
    rewrite_meta(path, key, value)
    print(f"reporting with a table that records {key} = {value!r}")
    assert_refused(report(build, out), capsys, out, path, key)


def test_table_of_another_model_section_is_refused(kit, build, out, capsys):
    kit.sections = dict(kit.sections, tt=kit.sections["ff"])
    path = folder_of(build, "tt_25C") / f"{sweep.geometries(kit)[0].name}.npz"
    print(f"reporting with the tt process read from the {kit.sections['ff']} section")
    assert_refused(report(build, out), capsys, out, path, "deck")


# Case 3: reports from missing or damaged inputs

def test_report_refuses_missing_tables(kit, build, out, capsys):
    chosen = sweep.geometries(kit)
    folder = folder_of(build, "ss_125C")
    for geometry in chosen[:2]:
        (folder / f"{geometry.name}.npz").unlink()
    print("reporting with two tables removed")
    assert_refused(report(build, out), capsys, out, f"{chosen[0].name}.npz", "not found")


def test_report_with_nothing_built_is_refused(kit, tmp_path, out, capsys):
    print("reporting a kit with no set built")
    empty = tmp_path / "empty"
    assert_refused(report(empty, out), capsys, out, "sweep.json", "not found")


@pytest.mark.parametrize("name, damage", [("sweep.json", "truncated"), ("sweep.json", "timing"),
                                          ("check.json", "truncated"),
                                          ("check.json", "geometries"),
                                          ("check.json", "tables")])
def test_report_refuses_a_damaged_record(kit, build, out, capsys, name, damage):
    path = folder_of(build, "ff_n40C") / name
    if damage == "truncated":
        path.write_text(path.read_text()[:200])
    else:
        record = json.loads(path.read_text())
        del record[damage]
        path.write_text(json.dumps(record))
    print(f"reporting with a {name} that is {damage if damage == 'truncated' else 'without ' + damage}")
    assert_refused(report(build, out), capsys, out, path)


def test_report_refuses_a_set_without_its_charge_check(kit, build, out, capsys):
    path = folder_of(build, "tt_25C") / "charge.json"
    path.unlink()
    print("reporting a set whose charge check is missing")
    assert_refused(report(build, out), capsys, out, path, "charge check not found")


def test_report_refuses_a_check_of_other_tables(kit, build, out, capsys):
    folder = folder_of(build, "tt_25C")
    path = folder / f"{reference(kit, 'n').name}.npz"
    rewrite_meta(path, "cells", "sg13g2_inv_4")
    print("reporting a set whose table changed after its check")
    assert_refused(report(build, out), capsys, out, folder / "check.json", path.name)


def test_report_of_sample_sets(kit, build, out, capsys):
    for name in ("ss_125C", "ff_n40C"):
        shutil.rmtree(folder_of(build, name))
    print("reporting two of the four sets with --sets")
    assert report(build, out, "--sets", "tt_25C", "ff_n55C") == 0
    text = (out / "tables" / "sg13g2+ff_n55C+tt_25C.md").read_text()
    assert "covers 2 of the kit's 4 sets (ff_n55C and tt_25C)" in text
    assert "--sets tt_25C ff_n55C" in text
    assert "PSP through OSDI" in text
    assert "--sets tt_25C ff_n55C" in (out / "alpha" / "sg13g2+ff_n55C+tt_25C.md").read_text()

    print("the kit's own reports are left as they were")
    for kind in ("alpha", "tables"):
        assert (out / kind / "sg13g2.md").read_text() == f"earlier {kind} report\n"

    print("reporting every set, two of which are gone")
    assert_refused(report(build, out), capsys, out, "ff_n40C", "sweep.json")


def test_sample_report_refuses_an_incomplete_set(kit, build, out, capsys):
    path = folder_of(build, "ff_n55C") / "check.json"
    path.unlink()
    print("reporting --sets tt_25C ff_n55C without the check of ff_n55C")
    assert_refused(report(build, out, "--sets", "tt_25C", "ff_n55C"), capsys, out, path)


def test_report_of_an_unknown_set_is_refused(kit, build, out, capsys):
    assert_refused(report(build, out, "--sets", "tt_25C", "tt_99C"), capsys, out, "tt_99C")


def test_failed_fit_writes_neither_report(kit, build, out, capsys, monkeypatch):
    def failing(table, vdd):
        raise alpha.FitError(f"{table.path}: no forward points up to {vdd} V")

    monkeypatch.setattr(alpha, "fit_table", failing)
    print("reporting with a fit that fails")
    assert_refused(report(build, out), capsys, out, "no forward points")


# Case 4: reduced table checks

@pytest.mark.parametrize("points, segments, option", [(1, 0, "--points"), (0, 0, "--points"),
                                                      (3, 45, "--points"),
                                                      (300, 2, "--segments")])
def test_table_check_refuses_counts_below_its_minimum(kit, build, capsys, points, segments,
                                                      option):
    print(f"checking with {points} points and {segments} segments")
    code = main(["table-check", "--kit", "sg13g2", "--process", "tt", "--temp", "25",
                 "--build", str(build), "--points", str(points), "--segments", str(segments)])
    error = capsys.readouterr().err
    assert code == 1 and f"{option} " in error and "minimum" in error


def test_minimum_counts_are_taken():
    tablecheck.check_counts(tablecheck.MIN_POINTS, tablecheck.MIN_SEGMENTS)
    assert (tablecheck.MIN_POINTS, tablecheck.MIN_SEGMENTS) == (4, 3)


def test_report_quotes_the_counts_of_each_check(kit, build, out, capsys):
    write_set(kit, sweep.find_set(kit, "tt", 25), build, points=40, segments=12)
    print("reporting sets checked at 40 points and 12 segments, and at 300 and 45")
    assert report(build, out) == 0
    text = (out / "tables" / "sg13g2.md").read_text()
    assert "| 40 | 12 | pass |" in text and "| 300 | 45 | pass |" in text
    assert "300 points" not in text and "45 segments" not in text

    write_set(kit, sweep.find_set(kit, "tt", 25), build, points=4, segments=3)
    assert report(build, out) == 0
    assert "at 300 points" not in (out / "tables" / "sg13g2.md").read_text()
    write_set(kit, sweep.find_set(kit, "tt", 25), build, points=1, segments=0)
    (out / "alpha" / "sg13g2.md").write_text("earlier alpha report\n")
    (out / "tables" / "sg13g2.md").write_text("earlier tables report\n")
    assert_refused(report(build, out), capsys, out, "check.json", "minimum")


def test_report_quotes_equal_counts_once(kit, build, out):
    assert report(build, out) == 0
    text = (out / "tables" / "sg13g2.md").read_text()
    assert "at 300 points" in text and "along 45 segments" in text


# Case 9: mistakes in the kit's [sweep]

def sweep_mistake(kit, key, value):
    if key == "sections":
        kit.sections = dict(kit.sections, tt=value)
    else:
        kit.raw = dict(kit.raw, sweep=dict(kit.raw["sweep"], **{key: value}))
    return kit


@pytest.mark.parametrize("key, value, words", [
    ("instance", "n.{inst}.n{model}", ("[sweep] instance", "{inst}")),
    ("instance", "n.{model}", ("[sweep] instance", "{instance}")),
    ("vbs", [-1.92, 0.09, 0.6], ("[sweep] vbs", "0 V")),
    ("vgs", [-1.92, float("nan"), 1.92], ("[sweep] vgs", "entry 1")),
    ("vds", [-1.92, 0.12, float("inf")], ("[sweep] vds", "entry 2")),
    ("sections", "mos_xx", ("[sections] tt", "mos_xx", "cornerMOSlv.lib"))])
def test_sweep_mistake_is_refused_before_any_run(kit, tmp_path, capsys, key, value, words):
    sweep_mistake(kit, key, value)
    print(f"sweeping with {key} = {value!r}")
    code = main(["sweep", "--kit", "sg13g2", "--process", "tt", "--temp", "25",
                 "--build", str(tmp_path)])
    error = capsys.readouterr().err
    print(f"  {error.strip()}")
    assert code == 1
    for word in (str(kit.path), *words):
        assert word in error
    with pytest.raises(KitError):
        sweep.sweep_plan(kit)


def test_known_sections_pass():
    for name in ("sky130", "sg13g2"):
        kit = load_kit(name)
        path, defined = sweep.model_sections(kit)
        print(f"  {name}: {path} defines {len(defined)} sections")
        sweep.check_sections(kit)


# Case 12: a report folder that can't be written

def test_report_into_an_unwritable_folder(kit, tmp_path, capsys):
    code = main(["report", "--kit", "sg13g2", "--build", str(tmp_path), "--out", "/dev/null/x"])
    error = capsys.readouterr().err
    print(f"  {error.strip()}")
    assert code == 1 and "/dev/null/x" in error and error.count("\n") == 1


def test_reports_are_written_both_or_neither(tmp_path):
    first, second = tmp_path / "alpha.md", tmp_path / "tables.md"
    first.write_text("old alpha\n")
    second.write_text("old tables\n")
    print("writing two reports, the second into a folder that does not exist")
    with pytest.raises(OSError):
        files.write_texts({first: "new alpha\n", tmp_path / "gone" / "tables.md": "new\n"})
    assert first.read_text() == "old alpha\n"
    assert sorted(path.name for path in tmp_path.iterdir()) == ["alpha.md", "tables.md"]

    print("writing both")
    files.write_texts({first: "new alpha\n", second: "new tables\n"})
    assert (first.read_text(), second.read_text()) == ("new alpha\n", "new tables\n")


# PSP gate-bulk overlap

def test_gate_bulk_overlap_of_a_four_finger_device_by_hand():
    kit = load_kit("sg13g2")
    geometry = sweep.find_geometry(kit, "sg13_lv_pmos", "w=4.48u l=130.00n ng=4 ad=8.512e-13 "
                                   "as=1.187e-12 pd=6e-06 ps=8.84e-06 m=1")
    caps = {"lp_cgbov": np.array([2.303792e-18]), "mult": np.array([1.0])}
    found = float(sweep.gate_bulk_overlap(caps, geometry)[0])
    print(f"four fingers of 2.303792 aF: {found * 1e18:.6f} aF")
    assert geometry.fingers == 4
    assert found == pytest.approx(4 * 2.303792e-18, rel=1e-12, abs=0)


@pytest.mark.parametrize("params", ["w=1u l=130.00n m=1", "w=1u ng=0 l=130.00n",
                                    "w=1u ng=two l=130.00n", "w=1u ng=1.5 l=130.00n",
                                    "w=1u ng=1 ng=2 l=130.00n"])
def test_device_line_without_a_whole_finger_count_fails(params):
    kit = load_kit("sg13g2")
    print(f"finger count of {params!r}")
    with pytest.raises(KitError, match="finger count ng="):
        sweep.finger_count(kit, "sg13_lv_pmos", params)
