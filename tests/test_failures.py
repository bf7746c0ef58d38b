# Failed, damaged, stale and concurrent runs

import json
import os
import re
import shutil
import signal
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from crossings import characterise as ch
from crossings import files, grid, liberty, ngspice, provenance, store
from crossings.__main__ import main
from crossings.kit import KitError, load_kit
from crossings.pending import PendingError, read_rows, unlisted, violations
from conftest import SMALL, wait_for

ROOT = Path(__file__).resolve().parent.parent
KIT, CORNER, CELL = "sg13g2", "typ_1p20V_25C", "sg13g2_inv_4"

# Polls of a started command, 50 ms apart, before a test gives up on it
POLLS = 600


def copy_store(small_build, tmp_path):
    corner, cell = SMALL[KIT][:2]
    source = store.store_path(small_build, KIT, corner, cell)
    target = tmp_path / source.name
    shutil.copy(source, target)
    return target


def arrays_of(path):
    with np.load(path, allow_pickle=False) as data:
        return {key: data[key] for key in data.files}


def small_grids(tmp_path, slews_ns, loads_pf, cell=CELL, corner=CORNER):
    """A grids file of one entry, for commands that take --grids."""
    path = tmp_path / "grids.toml"
    grid.write_grid(path, cell, corner, [v * 1e-9 for v in slews_ns],
                    [v * 1e-12 for v in loads_pf], "test grid", [])
    return path


def run_command(tmp_path, *words):
    """Start python -m crossings in its own process, output to a file."""
    environment = dict(os.environ, PYTHONPATH=str(ROOT), OMP_NUM_THREADS="1")
    output = open(tmp_path / "command.out", "w")
    return subprocess.Popen([sys.executable, "-u", "-m", "crossings", *words], cwd=ROOT,
                            env=environment, stdout=output, stderr=subprocess.STDOUT)


# Case 4: damaged stores

@pytest.mark.parametrize("damage", ["truncated", "empty", "garbage", "bit flipped"])
def test_damaged_store_names_the_file(small_build, tmp_path, damage):
    print(f"a {damage} store gives an error that names the file")
    path = copy_store(small_build, tmp_path)
    data = path.read_bytes()
    if damage == "truncated":
        path.write_bytes(data[:len(data) // 2])
    elif damage == "empty":
        path.write_bytes(b"")
    elif damage == "garbage":
        path.write_bytes(bytes(range(256)) * 16)
    else:
        flipped = bytearray(data)
        flipped[len(data) // 3] ^= 0x10
        path.write_bytes(bytes(flipped))
    with pytest.raises(store.StoreError, match=re.escape(str(path))):
        store.load(path)


@pytest.mark.parametrize("key", ["ramp_duration", "crossings", "dip_band", "meta failures"])
def test_store_lacking_a_key_names_the_file(small_build, tmp_path, key):
    print(f"a store lacking {key} names the file and the key")
    path = copy_store(small_build, tmp_path)
    arrays = arrays_of(path)
    if key.startswith("meta "):
        meta = json.loads(str(arrays["meta"]))
        del meta[key.split()[1]]
        arrays["meta"] = np.array(json.dumps(meta))
    else:
        del arrays[key]
    np.savez_compressed(path, **arrays)
    with pytest.raises(store.StoreError, match=re.escape(str(path)) + ".*" + key):
        store.load(path)


def test_nan_crossing_names_file_and_cell(small_build, tmp_path):
    print("a NaN crossing that no failure lists names the file and the cell")
    path = copy_store(small_build, tmp_path)
    arrays = arrays_of(path)
    arrays["crossings"][1, 0, 1, 4] = np.nan
    np.savez_compressed(path, **arrays)
    with pytest.raises(store.StoreError, match=re.escape(str(path)) + f".*{CELL}.*slew 0 load 1"):
        store.load(path)


def test_damaged_store_through_the_command(small_build, tmp_path, capsys):
    print("python -m crossings liberty on a truncated store exits 1 and names it")
    build = tmp_path / "build"
    path = store.store_path(build, KIT, CORNER, CELL)
    path.parent.mkdir(parents=True)
    data = store.store_path(small_build, KIT, CORNER, CELL).read_bytes()
    path.write_bytes(data[:100])
    code = main(["liberty", "--kit", KIT, "--corner", CORNER, "--cells", CELL,
                 "--build", str(build)])
    error = capsys.readouterr().err
    assert code == 1 and str(path) in error and "damaged store" in error


@pytest.mark.parametrize("damage, message", [
    ("failures text", "meta failures is not a list"),
    ("failures null", "meta failures is not a list"),
    ("stray related pin", r"arc_related holds \['Z'\]"),
    ("function missing", "functions do not name exactly the outputs"),
    ("text slews", "damaged store"),
])
def test_store_with_wrong_contents_fails(small_build, tmp_path, damage, message):
    print(f"a store with {damage} fails with the file named")
    path = copy_store(small_build, tmp_path)
    arrays = arrays_of(path)
    meta = json.loads(str(arrays["meta"]))
    if damage == "failures text":
        meta["failures"] = "x"
    elif damage == "failures null":
        meta["failures"] = None
    elif damage == "stray related pin":
        arrays["arc_related"] = np.array(["Z"] * arrays["arc_related"].size)
    elif damage == "function missing":
        meta["functions"] = {}
    else:
        arrays["slews"] = np.array(["fast", "slow"])
    arrays["meta"] = np.array(json.dumps(meta))
    np.savez_compressed(path, **arrays)
    with pytest.raises(store.StoreError, match=re.escape(str(path)) + ".*" + message):
        store.load(path)


@pytest.mark.parametrize("value, passes", [(0.0, True), (0.1099, True), (0.11, False),
                                           (-1e-9, False), (np.nan, False)])
def test_dip_band_just_inside_and_past_its_range(small_build, tmp_path, value, passes):
    print(f"a stored point with a dip band of {value!r}")
    path = copy_store(small_build, tmp_path)
    arrays = arrays_of(path)
    arrays["dip_band"][0, 0, 0] = value
    np.savez_compressed(path, **arrays)
    if passes:
        assert store.load(path)["dip_band"][0, 0, 0] == value
    else:
        with pytest.raises(store.StoreError, match=re.escape(str(path)) + ".*dip_band"):
            store.load(path)


def test_dip_band_at_a_failed_point_fails(small_build, tmp_path):
    print("a failed point must carry no dip band")
    path = copy_store(small_build, tmp_path)
    arrays = arrays_of(path)
    arrays["crossings"][0, 0, 0] = np.nan
    meta = json.loads(str(arrays["meta"]))
    meta["failures"] = ["planted failure"]
    arrays["meta"] = np.array(json.dumps(meta))
    np.savez_compressed(path, **arrays)
    with pytest.raises(store.StoreError, match="dip band at a failed point"):
        store.load(path)
    arrays["dip_band"][0, 0, 0] = np.nan
    np.savez_compressed(path, **arrays)
    assert store.load(path)["meta"]["failures"] == ["planted failure"]


# Case 3: axes that do not match the data

def test_store_whose_axes_miss_a_slew_fails(small_build, tmp_path):
    print("a store with one slew taken from its axis but not its data fails with the shapes")
    path = copy_store(small_build, tmp_path)
    arrays = arrays_of(path)
    arrays["slews"] = arrays["slews"][:-1]
    np.savez_compressed(path, **arrays)
    with pytest.raises(store.StoreError, match=r"crossings has shape \(2, 2, 2, 21\), its axes "
                                               r"give \(2, 1, 2, 21\)"):
        store.load(path)


def test_store_save_refuses_a_shape_mismatch(small_build, tmp_path):
    print("saving a record whose loads do not match its data fails and writes nothing")
    record = store.load(copy_store(small_build, tmp_path))
    record["loads"] = np.append(record["loads"], 1e-12)
    target = tmp_path / "out.npz"
    with pytest.raises(store.StoreError, match=r"crossings has shape \(2, 2, 2, 21\), its axes "
                                               r"give \(2, 2, 3, 21\)"):
        store.save(target, record)
    assert not target.exists()


# Case 2: a store made from other files

def test_stale_grid_and_deck_are_named(small_build, tmp_path):
    print("a store checked against a changed grid or deck names the store and the change")
    kit = load_kit(KIT)
    corner, cell, slews, loads = SMALL[KIT]
    path = store.store_path(small_build, KIT, corner, cell)
    record = store.load(path)
    same = small_grids(tmp_path, [v * 1e9 for v in slews], [v * 1e12 for v in loads])
    liberty.check_store_current(kit, corner, record, path, same)

    # Halve the last slew of the grids file
    other = small_grids(tmp_path, [slews[0] * 1e9, slews[1] * 0.5e9], [v * 1e12 for v in loads])
    with pytest.raises(store.StoreError, match=re.escape(str(path)) + ".*grid axes"):
        liberty.check_store_current(kit, corner, record, path, other)

    # Change the temperature line of the transient deck
    root = tmp_path / "root"
    for folder in ("decks", "crossings"):
        shutil.copytree(ROOT / folder, root / folder)
    deck = root / "decks" / "cell_transient.sp"
    text = deck.read_text()
    assert ".temp" in text
    deck.write_text(text.replace(".temp", ".temp 1 +", 1))
    same = small_grids(tmp_path, [v * 1e9 for v in slews], [v * 1e12 for v in loads])
    with pytest.raises(store.StoreError, match=re.escape(str(path)) + ".*deck templates"):
        liberty.check_store_current(kit, corner, record, path, same, root=root)
    deck.write_text(text)
    liberty.check_store_current(kit, corner, record, path, same, root=root)


def test_store_check_takes_simulation_modules_not_the_writer(small_build, tmp_path):
    print("a changed simulation module makes a store stale; a changed measurement or "
          "Liberty module leaves it to the cell group's check")
    kit = load_kit(KIT)
    corner, cell, slews, loads = SMALL[KIT]
    path = store.store_path(small_build, KIT, corner, cell)
    record = store.load(path)
    same = small_grids(tmp_path, [v * 1e9 for v in slews], [v * 1e12 for v in loads])
    root = tmp_path / "root"
    for folder in ("decks", "crossings"):
        shutil.copytree(ROOT / folder, root / folder)
    for name in ("measure", "liberty"):
        module = root / "crossings" / f"{name}.py"
        module.write_text(module.read_text() + "\n# changed\n")
    liberty.check_store_current(kit, corner, record, path, same, root=root)
    module = root / "crossings" / "netlist.py"
    module.write_text(module.read_text() + "\n# changed\n")
    with pytest.raises(store.StoreError, match=re.escape(str(path)) + ".*crossings/netlist.py"):
        liberty.check_store_current(kit, corner, record, path, same, root=root)
    module.unlink()
    with pytest.raises(KitError, match="netlist.py: can't read the module"):
        liberty.check_store_current(kit, corner, record, path, same, root=root)


def test_stale_grid_through_the_command(small_build, tmp_path, capsys):
    print("python -m crossings liberty exits 1 on a grid that differs from the store's")
    build = tmp_path / "build"
    shutil.copytree(small_build, build)
    corner, cell, slews, loads = SMALL[KIT]
    other = small_grids(tmp_path, [slews[0] * 1e9, slews[1] * 0.5e9], [v * 1e12 for v in loads])
    code = main(["liberty", "--kit", KIT, "--corner", corner, "--cells", cell,
                 "--build", str(build), "--grids", str(other)])
    error = capsys.readouterr().err
    assert code == 1 and "grid axes" in error
    assert str(store.store_path(build, KIT, corner, cell)) in error
    assert not liberty.group_path(build, KIT, corner, cell).exists()


def test_model_files_reach_includes_and_osdi():
    print("the PDK hash takes every model file reached and the OSDI files of the start-up file")
    kit = load_kit("sky130")
    sky130 = [p.name for p in provenance.model_files(kit.models, kit.spiceinit, kit.pdk)[0]]
    assert "sky130.lib.spice" in sky130 and "parameters_fet_tt.spice" in sky130
    kit = load_kit("sg13g2")
    sg13g2 = [p.name for p in provenance.model_files(kit.models, kit.spiceinit, kit.pdk)[0]]
    assert "cornerMOSlv.lib" in sg13g2 and "sg13g2_moslv_mod.lib" in sg13g2
    assert "psp103.osdi" in sg13g2


def test_changed_included_model_changes_the_pdk_hash(tmp_path):
    print("a change in a file that the model file includes changes the PDK hash")
    for name in ("cells.spice", "header.lib", "cells.lef"):
        (tmp_path / name).write_text(name + "\n")
    (tmp_path / "models").mkdir()
    (tmp_path / "top.lib").write_text(".lib tt\n.include models/fet.spice\n.endl tt\n")
    fet = tmp_path / "models" / "fet.spice"
    fet.write_text(".model n nmos level=54\n")
    kit = SimpleNamespace(netlist=tmp_path / "cells.spice", header=tmp_path / "header.lib",
                          lef=tmp_path / "cells.lef", spiceinit=None,
                          models=str(tmp_path / "top.lib"), pdk="")
    before = provenance.pdk_hash(kit)
    fet.write_text(".model n nmos level=54 vth0=0.5\n")
    assert provenance.pdk_hash(kit) != before
    fet.unlink()
    assert provenance.model_files(kit.models)[1] == [str(fet)]


def test_stale_grid_stops_the_remeasurement(small_build, tmp_path, capsys):
    print("python -m crossings remeasure exits 1 on a store made on another grid")
    corner, cell, slews, loads = SMALL[KIT]
    other = small_grids(tmp_path, [slews[0] * 1e9, slews[1] * 0.5e9], [v * 1e12 for v in loads])
    code = main(["remeasure", "--kit", KIT, "--corner", corner, "--cells", cell,
                 "--build", str(small_build), "--grids", str(other)])
    assert code == 1 and "grid axes" in capsys.readouterr().err


# Case 1: a failed characterisation

def old_outputs(build):
    """A corner library and a cell group that claim the cell, as an earlier run left them."""
    kit = load_kit(KIT)
    committed = liberty.committed_group_path(ROOT, KIT, CORNER, CELL)
    library = liberty.liberty_path(build, kit, CORNER)
    group = liberty.group_path(build, KIT, CORNER, CELL)
    for path in (library, group):
        path.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(committed, path)
    return library, group


def test_failed_points_leave_no_library(tmp_path, capsys):
    print("a run with failed points leaves no library or group that claims the cell")
    build = tmp_path / "build"
    library, group = old_outputs(build)
    grids_path = small_grids(tmp_path, [0.005, 0.2], [0.001, 5000])
    code = main(["characterise", "--kit", KIT, "--corner", CORNER, "--cells", CELL,
                 "--build", str(build), "--grids", str(grids_path)])
    output = capsys.readouterr().out
    assert code == 1
    assert not library.exists() and not group.exists()
    assert f"removed {library}" in output and "failed points" in output
    assert "not on" in output
    record = store.load(store.store_path(build, KIT, CORNER, CELL))
    assert 0 < len(record["meta"]["failures"]) < 8

    # Assembly leaves the cell out and writes no library
    code = main(["assemble", "--kit", KIT, "--corner", CORNER, "--cells", CELL,
                 "--build", str(build), "--grids", str(grids_path)])
    assert code == 1 and not library.exists()
    assert "no cell could be written" in capsys.readouterr().err


def test_broken_deck_leaves_a_marker(tmp_path, capsys, monkeypatch):
    print("a deck with a syntax error leaves a failure marker and no library")
    build = tmp_path / "build"
    library, group = old_outputs(build)
    decks = tmp_path / "decks"
    shutil.copytree(ROOT / "decks", decks)
    deck = decks / "truth_table.sp"
    deck.write_text(deck.read_text().replace(".control", ".tran 1p\n.control", 1))
    monkeypatch.setattr(ngspice, "DECKS", decks)
    code = main(["characterise", "--kit", KIT, "--corner", CORNER, "--cells", CELL,
                 "--build", str(build)])
    assert code == 1
    marker = store.failure_path(build, KIT, CORNER, CELL)
    assert marker.is_file() and "NgspiceError" in marker.read_text()
    assert not library.exists() and not group.exists()
    assert not store.store_path(build, KIT, CORNER, CELL).exists()
    capsys.readouterr()

    # A cell on the pending list is left out with exit 0
    pending = tmp_path / "pending"
    pending.write_text(f"{KIT}:liberty:{CELL}/*/present  deck under repair\n")
    code = main(["characterise", "--kit", KIT, "--corner", CORNER, "--cells", CELL,
                 "--build", str(build), "--pending", str(pending)])
    assert code == 0 and marker.is_file()
    capsys.readouterr()

    # Assembly leaves the cell out rather than take its committed group
    monkeypatch.undo()
    code = main(["assemble", "--kit", KIT, "--corner", CORNER, "--cells", CELL,
                 "--build", str(build)])
    assert code == 1 and not library.exists()
    assert "characterisation failed" in capsys.readouterr().out


# Case 11: a partial library

def test_partial_library_exits_non_zero_unless_pending(tmp_path, capsys):
    print("a corner library with a cell left out exits 1 unless the cell is pending")
    build = tmp_path / "build"
    marker = store.failure_path(build, KIT, CORNER, "sg13g2_nor2_1")
    files.write_text(marker, "NgspiceError: test\n")
    pending = tmp_path / "pending"
    pending.write_text("sg13g2:liberty:sg13g2_inv_4/typ_1p20V_25C/present  other cell\n")
    words = ["assemble", "--kit", KIT, "--corner", CORNER, "--build", str(build),
             "--pending", str(pending)]
    assert main(words) == 1
    kit = load_kit(KIT)
    text = liberty.liberty_path(build, kit, CORNER).read_text()
    assert "cell (sg13g2_inv_4)" in text and "cell (sg13g2_nor2_1)" not in text
    pending.write_text("sg13g2:LIBERTY:sg13g2_nor2_1/typ_1p20V_25C/present  failed here\n")
    assert main(words) == 0
    assert "stands on" in capsys.readouterr().out


def test_summary_names_a_failed_cell(tmp_path, capsys):
    print("the store summary gives a row for a cell whose characterisation failed")
    build = tmp_path / "build"
    files.write_text(store.failure_path(build, KIT, CORNER, CELL), "NgspiceError: test\n")
    assert main(["summary", "--build", str(build)]) == 0
    assert f"| {CELL} | | | | characterisation failed: NgspiceError: test |" in \
        capsys.readouterr().out


# Case 5: whole-file writes

def fail_rename(monkeypatch):
    def broken(source, target):
        raise OSError("stopped between write and rename")
    monkeypatch.setattr(os, "replace", broken)


def test_interrupted_store_write_keeps_the_old_file(small_build, tmp_path, monkeypatch):
    print("a store write stopped before its rename leaves the old store whole")
    path = copy_store(small_build, tmp_path)
    before = path.read_bytes()
    record = store.load(path)
    record["meta"]["failures"] = []
    fail_rename(monkeypatch)
    with pytest.raises(OSError, match="between write and rename"):
        store.save(path, record)
    monkeypatch.undo()
    assert path.read_bytes() == before
    assert sorted(p.name for p in tmp_path.iterdir()) == [path.name]


def test_interrupted_liberty_and_grid_writes_keep_the_old_files(tmp_path, monkeypatch):
    print("Liberty and grids writes stopped before their rename leave the old files whole")
    library = tmp_path / "corner.lib"
    liberty.write_text(library, ["library (old) {", "}"])
    grids_path = small_grids(tmp_path, [0.005, 0.2], [0.001, 0.01])
    before = grids_path.read_text()
    fail_rename(monkeypatch)
    with pytest.raises(OSError):
        liberty.write_text(library, ["library (new) {", "}"])
    with pytest.raises(OSError):
        grid.write_grid(grids_path, CELL, CORNER, [1e-11], [1e-15], "new", [])
    monkeypatch.undo()
    assert library.read_text() == "library (old) {\n}"
    assert grids_path.read_text() == before
    assert not list(tmp_path.glob(".*.tmp"))


# Case 6: a command ended by a signal

@pytest.mark.parametrize("number", [signal.SIGTERM, signal.SIGINT])
def test_signal_ends_every_ngspice(tmp_path, number):
    print(f"{signal.Signals(number).name} to a characterisation ends its ngspice children")
    build = tmp_path / "build"
    command = run_command(tmp_path, "characterise", "--kit", KIT, "--corner", CORNER,
                          "--cells", CELL, "--build", str(build), "--workers", "2")
    try:
        wait_for(lambda: ngspice.left_running(build), "an ngspice start", POLLS)
        for pid in ngspice.left_running(build):
            blocked = re.search(r"^SigBlk:\s*(\w+)", Path(f"/proc/{pid}/status").read_text(),
                                re.M)
            print(f"ngspice {pid} blocked signal mask {blocked.group(1)}")
            assert int(blocked.group(1), 16) == 0
        command.send_signal(number)
        code = command.wait(timeout=60)
    finally:
        command.kill()
    output = (tmp_path / "command.out").read_text()
    print(output[-400:])
    assert code == 128 + number
    assert "killed" in output
    assert ngspice.left_running(build) == []
    assert store.failure_path(build, KIT, CORNER, CELL).is_file()


def test_killed_command_leaves_its_marker(tmp_path):
    print("SIGKILL of a characterisation leaves the failure marker of its cell")
    build = tmp_path / "build"
    command = run_command(tmp_path, "characterise", "--kit", KIT, "--corner", CORNER,
                          "--cells", CELL, "--build", str(build))
    try:
        wait_for(lambda: ngspice.left_running(build), "an ngspice start", POLLS)
        command.send_signal(signal.SIGKILL)
        command.wait(timeout=60)
    finally:
        command.kill()
        for pid in ngspice.left_running(build):
            os.kill(pid, signal.SIGKILL)
    marker = store.failure_path(build, KIT, CORNER, CELL)
    assert "did not finish" in marker.read_text()


def test_run_refuses_an_ngspice_left_in_its_folder(tmp_path, capsys):
    print("a characterisation stops while an ngspice process runs in the cell's run folder")
    build = tmp_path / "build"
    folder = build / "runs" / KIT / CORNER / CELL / "survey0"
    folder.mkdir(parents=True)
    stand_in = tmp_path / "ngspice"
    shutil.copy(shutil.which("sleep"), stand_in)
    left = subprocess.Popen([str(stand_in), "600"], cwd=folder)
    try:
        wait_for(lambda: ngspice.left_running(build) == [left.pid], "the stand-in's start",
                 POLLS)
        code = main(["characterise", "--kit", KIT, "--corner", CORNER, "--cells", CELL,
                     "--build", str(build)])
        error = capsys.readouterr().err
    finally:
        left.kill()
        left.wait()
    assert code == 1 and str(left.pid) in error and "end them first" in error
    assert not store.failure_path(build, KIT, CORNER, CELL).exists()


def test_command_puts_back_the_signal_handlers(tmp_path):
    print("a command run in-process leaves the caller's signal handlers as they were")
    path = tmp_path / "pending"
    path.write_text("sky130:liberty:x/y/present  r\n")
    before = [signal.getsignal(number) for number in ngspice.ENDING_SIGNALS]
    assert main(["pending", str(path)]) == 0
    assert [signal.getsignal(number) for number in ngspice.ENDING_SIGNALS] == before


# Case 7: two runs of one cell

def test_second_run_of_a_cell_stops(tmp_path, capsys):
    print("a second characterisation of a cell being characterised stops with the holder")
    build = tmp_path / "build"
    lock = build / "runs" / KIT / CORNER / f"{CELL}.lock"
    first = run_command(tmp_path, "characterise", "--kit", KIT, "--corner", CORNER,
                        "--cells", CELL, "--build", str(build))
    try:
        wait_for(lambda: lock.is_file() and f"pid {first.pid}" in lock.read_text(),
                 "the first run's lock", POLLS)
        code = main(["characterise", "--kit", KIT, "--corner", CORNER, "--cells", CELL,
                     "--build", str(build)])
        error = capsys.readouterr().err
    finally:
        first.send_signal(signal.SIGTERM)
        first.wait(timeout=60)
    assert code == 1
    assert str(lock) in error and f"pid {first.pid}" in error


def test_run_locks_release_and_refuse(tmp_path):
    print("a held lock refuses a second holder and is free again once released")
    path = tmp_path / "cell.lock"
    with files.run_locks([path], "first"):
        with pytest.raises(files.LockError, match="first"):
            with files.run_locks([path], "second"):
                pass
    with files.run_locks([path], "third"):
        assert "third" in path.read_text()


# Case 8: bad supplies

def kit_root(tmp_path, edit):
    for folder in ("kits", "signoff"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    path = tmp_path / "kits" / "sky130.toml"
    path.write_text(edit(path.read_text()))
    return tmp_path


@pytest.mark.parametrize("name, edit, message", [
    ("no primary_ground", lambda t: t.replace('pg_type = "primary_ground"', 'pg_type = "pwell"'),
     "0 pins of pg_type primary_ground"),
    ("no level", lambda t: t.replace('VPWR = { level = "vdd", ', "VPWR = { "),
     r"\[supplies\] VPWR lacks level"),
    ("wrong level", lambda t: t.replace('VGND = { level = "0"', 'VGND = { level = "vdd"'),
     r"\[supplies\] VGND level 'vdd' does not suit"),
])
def test_bad_supplies_fail_on_load(tmp_path, name, edit, message):
    print(f"a kit file with {name} fails on load with the file and key")
    root = kit_root(tmp_path, edit)
    with pytest.raises(KitError, match=re.escape(str(root / "kits" / "sky130.toml")) + ".*"
                       + message):
        load_kit("sky130", root)


def test_missing_well_pin_fails_before_a_run(tmp_path):
    print("a kit file without the VNB well pin fails before any run, naming the pin")
    root = kit_root(tmp_path, lambda t: t.replace('VNB = { level = "0", pg_type = "pwell" }\n',
                                                  ""))
    kit = load_kit("sky130", root)
    with pytest.raises(KitError, match=r"\[supplies\] lacks VNB"):
        ch.setup_cells(kit, ["sky130_fd_sc_hd__inv_1"])


# Case 9: one ngspice a worker

@pytest.mark.parametrize("workers", [1, 2])
def test_workers_are_the_ngspice_count(tmp_path, workers):
    print(f"{workers} worker(s) run at most {workers} ngspice process(es) at once")
    kit = load_kit(KIT)
    ngspice.CHILDREN.peak = 0
    ch.characterise_cell(kit, kit.corner(CORNER), CELL, ([5e-12, 1.5e-9], [0.5e-15, 200e-15]),
                         tmp_path, workers)
    print(f"peak of live ngspice processes: {ngspice.CHILDREN.peak}")
    assert 1 <= ngspice.CHILDREN.peak <= workers


# Case 10: the pending list

def test_pending_check_names_ignore_case(tmp_path):
    print("accuracy checks on the pending list are found whatever their case")
    path = tmp_path / "pending"
    path.write_text("sky130:Arcs:*  no\nCROSSINGS:solver:x  no\nsky130:REFERENCE:y  no\n")
    found = violations(read_rows(path))
    assert len(found) == 3


def test_pending_list_not_utf8_fails(tmp_path):
    print("a pending list that is not UTF-8 gives an error that names it")
    path = tmp_path / "pending"
    path.write_bytes(b"sky130:liberty:x/y/present  caf\xe9\n")
    with pytest.raises(PendingError, match=re.escape(str(path)) + ".*UTF-8"):
        read_rows(path)


def test_unlisted_cells(tmp_path):
    print("a cell left out is listed only by its own liberty row of that corner")
    path = tmp_path / "pending"
    path.write_text("sg13g2:liberty:a/c1/present  r\nsg13g2:liberty:b/c2/present  r\n")
    rows = read_rows(path)
    assert unlisted(rows, "sg13g2", "c1", ["a", "b"]) == ["b"]
    assert unlisted(rows, "sg13g2", "c2", ["b", "a"]) == ["a"]
    assert unlisted(rows, "sky130", "c1", ["a"]) == ["a"]


def test_unlisted_cells_with_wildcards(tmp_path):
    print("'*' in NAME and ITEM, and a row without ITEM, cover cells as sign-off reads them")
    path = tmp_path / "pending"
    path.write_text("sg13g2:liberty:a/*/present  r\nsky*:liberty  r\nsg13g2:arcs:b/*  r\n")
    rows = read_rows(path)
    assert unlisted(rows, "sg13g2", "c9", ["a", "b"]) == ["b"]
    assert unlisted(rows, "sky130", "c9", ["b", "a"]) == []
    assert unlisted(rows, "sg13g2", "c9", ["A"]) == ["A"]


# Cells of one corner withdrawn at once

def test_withdraw_takes_a_library_that_another_task_removed(tmp_path, monkeypatch):
    print("withdrawing a cell whose corner library another task has just removed")
    kit = load_kit("sg13g2")
    library = liberty.liberty_path(tmp_path, kit, "typ_1p20V_25C")

    # Find the library holding the cell and present, and let it vanish before the removal
    monkeypatch.setattr(liberty, "holds_cell", lambda path, cell: path == library)
    monkeypatch.setattr(Path, "is_file", lambda path: True)
    liberty.withdraw(kit, "typ_1p20V_25C", "sg13g2_inv_4", tmp_path)
    assert not library.exists()


def test_library_that_vanished_holds_no_cell(tmp_path):
    assert liberty.holds_cell(tmp_path / "gone.lib", "sg13g2_inv_4") is False
