# The planted slew-threshold fault changes transition tables only

import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from liberty.parser import parse_liberty

from conftest import SMALL, small_grids_file

pytestmark = pytest.mark.ngspice

ROOT = Path(__file__).resolve().parent.parent
PATCH = ROOT / "tests" / "faults" / "slew_lower_threshold.patch"


def copy_project(target):
    for folder in ("crossings", "decks", "kits", "signoff"):
        shutil.copytree(ROOT / folder, target / folder)
    return target


def build_liberty(project, build, kit, corner, cell):
    grids = small_grids_file(build / "grids.toml", kit)
    subprocess.run([sys.executable, "-m", "crossings", "liberty", "--kit", kit, "--corner",
                    corner, "--cells", cell, "--build", str(build), "--grids", str(grids)],
                   cwd=project, env={**os.environ, "PYTHONPATH": str(project)}, check=True)
    files = list((build / "liberty" / kit / corner / "subsets").glob("*.lib"))
    assert len(files) == 1 and f"+{cell}.lib" in files[0].name
    assert not list((build / "liberty" / kit / corner).glob("*.lib"))
    return parse_liberty(files[0].read_text())


def tables(library):
    found = {}
    for cell in library.get_groups("cell"):
        for pin in cell.get_groups("pin"):
            for timing in pin.get_groups("timing"):
                for group in timing.groups:
                    found[group.group_name] = np.array(group.get_array("values"), dtype=float)
            if pin.get("capacitance") is not None:
                found[f"capacitance {pin.args[0]}"] = float(pin["capacitance"])
    return found


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_slew_fault_moves_transition_tables_only(small_build, tmp_path, kit):
    print(f"{kit}: apply the planted fault to a copy and rebuild Liberty from the store")
    corner, cell = SMALL[kit][:2]
    clean_build, faulty_build = tmp_path / "clean_build", tmp_path / "faulty_build"
    for build in (clean_build, faulty_build):
        shutil.copytree(small_build / "store", build / "store")
    clean = copy_project(tmp_path / "clean")
    faulty = copy_project(tmp_path / "faulty")
    subprocess.run(["patch", "-p1", "-i", str(PATCH)], cwd=faulty, check=True)
    assert PATCH.read_text().splitlines()[0].startswith("Deliberate test bug")

    before = build_liberty(clean, clean_build, kit, corner, cell)
    after = build_liberty(faulty, faulty_build, kit, corner, cell)
    for key in ("slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall"):
        assert float(before[key]) == float(after[key]) == 20
    first, second = tables(before), tables(after)
    assert first.keys() == second.keys()
    for name in first:
        same = np.allclose(first[name], second[name], rtol=1e-9, atol=0)
        print(f"{name}: {'unchanged' if same else 'changed'}")
        if name.endswith("_transition"):
            assert not same
            assert np.all(np.asarray(second[name]) > np.asarray(first[name]))
        else:
            assert same
