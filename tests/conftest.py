# Shared test set-up

import sys
import time
from pathlib import Path

import numpy as np
import pytest

from crossings import characterise as ch
from crossings import grid, store
from crossings.kit import load_kit

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tests"))


# Small grids around the points the tests need
SMALL = {"sky130": ("tt_025C_1v80", "sky130_fd_sc_hd__inv_1", [5e-12, 1.5e-9], [0.5e-15, 20e-15]),
         "sg13g2": ("typ_1p20V_25C", "sg13g2_inv_4", [5e-12, 1.5e-9], [0.5e-15, 200e-15])}


@pytest.fixture(scope="session")
def small_build(tmp_path_factory):
    """Stores of one cell per kit on a 2 x 2 grid."""
    build = tmp_path_factory.mktemp("build")
    for kit_name, (corner, cell, slews, loads) in SMALL.items():
        print(f"characterising {cell} at {corner} on a 2 x 2 grid")
        ch.characterise(load_kit(kit_name), corner, [cell], {(cell, corner): (slews, loads)},
                        build)
    return build


def text(value):
    """A Liberty attribute value without its quotes."""
    return str(value).strip('"')


def table_values(group, name):
    """Values of the one table of a kind in a Liberty group."""
    tables = group.get_groups(name)
    assert len(tables) == 1, f"{name} appears {len(tables)} times"
    return np.array(tables[0].get_array("values"), dtype=float)


def record_of(build, kit_name):
    corner, cell = SMALL[kit_name][:2]
    return store.load(store.store_path(build, kit_name, corner, cell))




def small_grids_file(path, kit_name):
    """A grids file that holds the small grid of a kit, for commands that take --grids."""
    corner, cell, slews, loads = SMALL[kit_name]
    grid.write_grid(path, cell, corner, slews, loads, "small test grid", [])
    return path


def wait_for(condition, label, polls):
    """Poll a condition every 50 ms, at most polls times."""
    for _ in range(polls):
        if condition():
            return
        time.sleep(0.05)
    raise AssertionError(f"{label} did not happen within {polls} polls")
