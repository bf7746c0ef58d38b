# Command options, subset outputs and ngspice left by killed runs

import glob
import os
import shlex
import shutil
import signal
import subprocess
import sys
import tomllib
from pathlib import Path
from types import SimpleNamespace

import pytest

from crossings import files, liberty, ngspice, remeasure, store, sweep
from crossings.__main__ import main, set_lock
from crossings.kit import load_kit
from crossings.ngspice import NgspiceError
from conftest import SMALL, small_grids_file, wait_for

ROOT = Path(__file__).resolve().parent.parent
POLLS = 400

# An ngspice deck that counts until it is killed
SPIN_DECK = """spin
.control
let n = 0
while n < 1e12
  let n = n + 1
end
echo icy-done
.endc
.end
"""

# An ngspice deck that ends at once
QUICK_DECK = """quick
.control
echo icy-done
.endc
.end
"""

# A child that runs the spinning deck through the project's runner
CHILD = """
import sys
from types import SimpleNamespace
from crossings import ngspice
kit = SimpleNamespace(spiceinit=None, ngbehavior=None, pdk=None)
ngspice.run_deck(kit, sys.argv[1], "spin", sys.argv[2])
"""


def end_left(folder):
    for pid in ngspice.left_running(folder):
        os.kill(pid, signal.SIGKILL)


# Case 8: options that do nothing

def test_grid_without_cells_is_refused(capsys):
    print("python -m crossings grid with no --cells refuses and asks for the cells")
    with pytest.raises(SystemExit) as stop:
        main(["grid", "--kit", "sky130", "--corner", "tt_025C_1v80"])
    assert stop.value.code == 2
    assert "--cells" in capsys.readouterr().err


@pytest.mark.parametrize("count", ["0", "-3", "two"])
def test_worker_count_below_one_is_refused(capsys, count):
    print(f"--workers {count} is refused by the parser")
    for command in ("characterise", "grid"):
        with pytest.raises(SystemExit) as stop:
            main([command, "--kit", "sky130", "--corner", "tt_025C_1v80", "--cells", "x",
                  "--workers", count])
        assert stop.value.code == 2
        assert "--workers" in capsys.readouterr().err


def test_one_worker_is_accepted(monkeypatch):
    print("--workers 1, just inside the limit, reaches the handler")
    seen = {}

    def record(options, argv):
        seen["workers"] = options.workers
        return 0

    import crossings.__main__ as command_line
    monkeypatch.setattr(command_line, "run_grid", record)
    assert main(["grid", "--kit", "sky130", "--corner", "tt_025C_1v80", "--cells", "x",
                 "--workers", "1"]) == 0
    assert seen == {"workers": 1}


@pytest.mark.parametrize("option", [["--workers", "2"], ["--pending", "signoff/pending"]])
def test_step_check_takes_only_its_options(capsys, option):
    print(f"step-check refuses {option[0]}, which it would ignore")
    with pytest.raises(SystemExit) as stop:
        main(["step-check", "--kit", "sky130", "--corner", "tt_025C_1v80", *option])
    assert stop.value.code == 2
    assert option[0] in capsys.readouterr().err


def test_empty_and_repeated_cells_are_refused(capsys):
    print("--cells with no name, and a cell named twice, are refused")
    with pytest.raises(SystemExit):
        main(["assemble", "--kit", "sky130", "--corner", "tt_025C_1v80", "--cells"])
    capsys.readouterr()
    cell = "sky130_fd_sc_hd__inv_1"
    assert main(["assemble", "--kit", "sky130", "--corner", "tt_025C_1v80", "--cells", cell,
                 cell, "--build", "/nonexistent"]) == 1
    assert f"--cells names {cell} more than once" in capsys.readouterr().err


# Case 6: a subset run never takes the corner's names

def subset_build(small_build, tmp_path, kit_name):
    build = tmp_path / "build"
    shutil.copytree(small_build / "store", build / "store")
    return build, small_grids_file(tmp_path / "grids.toml", kit_name)


@pytest.mark.ngspice
@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
def test_liberty_of_some_cells_writes_a_subset_library(small_build, tmp_path, capsys, kit_name):
    print(f"{kit_name}: liberty --cells writes the group and a library named after the cell")
    kit = load_kit(kit_name)
    corner, cell = SMALL[kit_name][:2]
    build, grids = subset_build(small_build, tmp_path, kit_name)
    corner_library = liberty.liberty_path(build, kit, corner)
    words = ["liberty", "--kit", kit_name, "--corner", corner, "--cells", cell,
             "--build", str(build), "--grids", str(grids)]
    assert main(words) == 0
    subset = liberty.subset_path(build, kit, corner, [cell])
    print(f"  wrote {subset}")
    assert subset.is_file() and not corner_library.exists()
    assert subset.name == f"{liberty.library_name(kit, corner)}+{cell}.lib"
    text = subset.read_text()
    assert f"--cells {cell}" in text.splitlines()[0]
    assert f"Cells {cell} alone, not the library of {corner}" in text

    # A corner library that holds the same cell text is kept
    shutil.copy(subset, corner_library)
    assert main(words) == 0
    assert corner_library.is_file()

    # One that holds other tables of the cell is removed, not overwritten
    corner_library.write_text(f"library (old) {{\n  cell ({cell}) {{\n  }}\n}}\n")
    assert main(words) == 0
    assert not corner_library.exists()
    assert f"removed {corner_library}" in capsys.readouterr().out


@pytest.mark.ngspice
def test_assemble_of_some_cells_leaves_the_corner_library(small_build, tmp_path, capsys):
    print("assemble --cells writes a library of the cells alone and leaves the corner's as it was")
    kit_name = "sg13g2"
    kit = load_kit(kit_name)
    corner, cell = SMALL[kit_name][:2]
    build, grids = subset_build(small_build, tmp_path, kit_name)
    assert main(["liberty", "--kit", kit_name, "--corner", corner, "--cells", cell,
                 "--build", str(build), "--grids", str(grids)]) == 0
    corner_library = liberty.liberty_path(build, kit, corner)
    corner_library.write_text("library (whole) {\n}\n")
    subset = liberty.subset_path(build, kit, corner, [cell])
    subset.unlink()
    assert main(["assemble", "--kit", kit_name, "--corner", corner, "--cells", cell,
                 "--build", str(build), "--grids", str(grids)]) == 0
    assert corner_library.read_text() == "library (whole) {\n}\n"
    assert subset.is_file()
    assert f"--cells {cell}" in subset.read_text().splitlines()[0]
    assert "alone" in capsys.readouterr().out


@pytest.mark.ngspice
def test_every_built_cell_gives_the_corner_library(small_build, tmp_path):
    print("cells that are every cell built at the corner, in any order, give the corner's library")
    kit_name = "sg13g2"
    corner, cell = SMALL[kit_name][:2]
    root = tmp_path / "project"
    for folder in ("crossings", "decks", "kits", "signoff"):
        shutil.copytree(ROOT / folder, root / folder)
    kit_file = root / "kits" / f"{kit_name}.toml"
    text = kit_file.read_text()
    start = text.index(f"{corner} = [")
    kit_file.write_text(text[:start] + f'{corner} = ["{cell}"]' + text[text.index("]", start) + 1:])
    kit = load_kit(kit_name, root)
    assert kit.built[corner] == [cell]
    build, grids = subset_build(small_build, tmp_path, kit_name)
    record = store.load(store.store_path(build, kit_name, corner, cell))
    liberty.write_cell_group(kit, corner, record, build, root)
    path, left_out = liberty.assemble(kit, corner, [cell], build, root, grids_path=grids)
    assert path == liberty.liberty_path(build, kit, corner) and left_out == []
    assert "--cells" not in path.read_text().splitlines()[0]


def test_subset_names_follow_the_cells():
    print("a subset name lists its cells in order of name, and hashes a long list")
    assert files.subset_name("base", ["b", "a"]) == files.subset_name("base", ["a", "b"]) \
        == "base+a+b"
    long = [f"sky130_fd_sc_hd__cell_{n}" for n in range(8)]
    name = files.subset_name("base", long)
    assert name.startswith("base+8_cells_") and len(name) <= files.LISTED_LENGTH
    assert name != files.subset_name("base", long[:7] + ["sky130_fd_sc_hd__cell_9"])
    with pytest.raises(ValueError):
        files.subset_name("base", [])


def test_remeasure_of_some_cells_writes_a_subset_report(tmp_path, monkeypatch):
    print("remeasure --cells writes a report named after its cells, with them in its text")
    kit = load_kit("sg13g2")
    corner = "typ_1p20V_25C"
    built = kit.built[corner]
    assert len(built) > 1

    def canned(kit, corner, cell, build, count, seed, thresholds):
        return [(f"{cell} delay 50/50", 10e-12, 10.1e-12)]

    monkeypatch.setattr(remeasure, "direct_values", canned)
    passed, report = remeasure.check(kit, corner, built[:1], tmp_path, log=lambda line: None)
    assert passed
    assert report.name == f"sg13g2_{corner}+{built[0]}.md"
    text = report.read_text()
    assert f"--cells {built[0]}" in text and f"1 of the {len(built)} cells" in text
    assert not (tmp_path / "reports" / "remeasure" / f"sg13g2_{corner}.md").exists()

    # Every built cell, in another order, is the corner's report
    passed, report = remeasure.check(kit, corner, built[::-1], tmp_path,
                                     log=lambda line: None)
    assert report.name == f"sg13g2_{corner}.md"
    assert "every cell built" in report.read_text()


@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
def test_signoff_reads_no_subset_and_each_fault_copies_its_own(tmp_path, kit_name):
    print(f"{kit_name}: sign-off's lib patterns miss the subset folder, and a fault's copy "
          "takes the library that its liberty command writes")
    kit = load_kit(kit_name)
    config = tomllib.loads((ROOT / "signoff" / f"{kit_name}.toml").read_text())
    for corner in config["corner"]:
        whole = liberty.liberty_path(tmp_path / "build", kit, corner["name"])
        subset = liberty.subset_path(tmp_path / "build", kit, corner["name"], ["cell"])
        for path in (whole, subset):
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text("library (x) {\n}\n")
        for pattern in corner["lib"]:
            found = glob.glob(str(tmp_path / pattern), recursive=True)
            assert found == [str(whole)], (pattern, found)
    build = Path("build")
    for fault in config["fault"]:
        parts = [shlex.split(part) for part in fault.get("build", "").split("&&")]
        if parts[0][:2] != ["make", "liberty-from-store"]:
            continue
        settings = dict(word.split("=", 1) for word in parts[0][2:])
        cells = settings["CELLS"].split(",")
        source = liberty.subset_path(build, kit, settings["CORNER"], cells)
        target = liberty.liberty_path(build, kit, settings["CORNER"])
        print(f"  {fault['patch']}: {source} -> {target}")
        assert parts[1] == ["cp", str(source), str(target)]


# Case 10: ngspice left by a killed command

@pytest.mark.ngspice
def test_ngspice_ends_with_a_killed_command(tmp_path):
    print("SIGKILL of a command that runs ngspice through the runner ends its ngspice")
    folder = tmp_path / "runs" / "spin"
    child = subprocess.Popen([sys.executable, "-c", CHILD, str(folder), SPIN_DECK],
                             cwd=ROOT, env=dict(os.environ, PYTHONPATH=str(ROOT)))
    try:
        wait_for(lambda: len(ngspice.left_running(folder)) == 1, "the ngspice start", POLLS)
        pid = ngspice.left_running(folder)[0]
        print(f"  ngspice {pid} runs; killing its command {child.pid}")
        child.send_signal(signal.SIGKILL)
        child.wait()
        wait_for(lambda: ngspice.left_running(folder) == [], "the end of the ngspice", POLLS)
    finally:
        child.kill()
        child.wait()
        end_left(folder)


def test_missing_setpriv_fails_before_a_start(tmp_path, monkeypatch):
    print("with setpriv missing, a deck stops with a message that names it")
    which = shutil.which
    monkeypatch.setattr(ngspice.shutil, "which",
                        lambda name: None if name == "setpriv" else which(name))
    kit = SimpleNamespace(spiceinit=None, ngbehavior=None, pdk=None)
    with pytest.raises(NgspiceError, match="setpriv"):
        ngspice.run_deck(kit, tmp_path / "runs", "quick", QUICK_DECK)
    assert ngspice.left_running(tmp_path) == []


def stand_in(tmp_path, folder):
    """A process named ngspice that runs in folder until it is killed."""
    folder.mkdir(parents=True, exist_ok=True)
    program = tmp_path / "ngspice"
    shutil.copy(shutil.which("sleep"), program)
    process = subprocess.Popen([str(program), "600"], cwd=folder)
    wait_for(lambda: ngspice.left_running(folder) == [process.pid], "the stand-in's start",
             POLLS)
    return process


CELL_COMMANDS = {
    "remeasure": ("remeasure", "{cell}"),
    "step-check": ("step-check", "{cell}/steps"),
    "grid": ("grid", "grid_{cell}"),
    "liberty": ("liberty", "remeasure/{cell}"),
    "assemble": ("assemble", "{cell}/survey0"),
}


@pytest.mark.parametrize("name", list(CELL_COMMANDS))
def test_cell_command_refuses_a_left_ngspice(tmp_path, capsys, name):
    command, place = CELL_COMMANDS[name]
    print(f"{command} stops while an ngspice runs in {place} of its cell")
    kit_name = "sky130"
    corner, cell = SMALL[kit_name][:2]
    build = tmp_path / "build"
    folder = build / "runs" / kit_name / corner / place.format(cell=cell)
    left = stand_in(tmp_path, folder)
    try:
        code = main([command, "--kit", kit_name, "--corner", corner, "--cells", cell,
                     "--build", str(build)])
        error = capsys.readouterr().err
    finally:
        left.kill()
        left.wait()
    print(f"  {error.strip()}")
    assert code == 1 and f"{left.pid} in {folder}" in error and "end them first" in error


def test_assembly_runs_beside_a_live_solver_check(tmp_path, capsys):
    kit_name = "sg13g2"
    corner, cell = SMALL[kit_name][:2]
    build = tmp_path / "build"
    runs = build / "runs" / kit_name / corner
    print(f"assemble {cell} while a solver check holds its lock and runs ngspice in "
          f"solver_{cell}")
    with files.run_locks([runs / f"solver_{cell}.lock"], "solver-check stand-in"):
        left = stand_in(tmp_path, runs / f"solver_{cell}" / "ngspice" / "survey0")
        try:
            code = main(["assemble", "--kit", kit_name, "--corner", corner, "--cells", cell,
                         "--build", str(build)])
            error = capsys.readouterr().err
        finally:
            left.kill()
            left.wait()
    print(f"  {error.strip() or 'no error'}")
    assert code == 0 and "still run" not in error


def test_set_lock_refuses_a_left_ngspice(tmp_path):
    print("a table command's set lock stops while an ngspice runs in a folder of the set")
    kit = load_kit("sg13g2")
    sweep_set = sweep.find_set(kit, "tt", 25)
    build = tmp_path / "build"
    folder = build / "runs" / kit.name / f"sweep_{sweep_set.name}" / "geometry"
    options = SimpleNamespace(build=str(build))
    left = stand_in(tmp_path, folder)
    try:
        with pytest.raises(NgspiceError, match=f"{left.pid} in {folder}"):
            with set_lock(options, kit, sweep_set, ["sweep"]):
                pass
    finally:
        left.kill()
        left.wait()
    with set_lock(options, kit, sweep_set, ["sweep"]):
        print("  the set is free once the stand-in has ended")
