# Build tasks of the kits

import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KITS = ("sky130", "sg13g2")

# Cell groups that CI characterises afresh; every other group is taken as committed.
# The sample spans both kits, the typical and the -55 C corners, the two-stage cell and
# every multi-input cell. It is listed by kit, corner and cell, the most points first, so
# that two jobs finish close together.
SAMPLE = (("sky130", "ff_n55C_1v95", "sky130_fd_sc_hd__a21oi_1"),
          ("sky130", "ff_n55C_1v95", "sky130_fd_sc_hd__nand3_2"),
          ("sg13g2", "fast_1p32V_m55C", "sg13g2_nor2_1"),
          ("sky130", "tt_025C_1v80", "sky130_fd_sc_hd__clkbuf_8"),
          ("sg13g2", "typ_1p20V_25C", "sg13g2_inv_4"),
          ("sky130", "tt_025C_1v80", "sky130_fd_sc_hd__inv_1"))


# Cells whose receiver files the review cases need and CI does not characterise: the
# load of the review case with a nand3_2 pin at tt_025C_1v80
REVIEW_RECEIVERS = (("sky130", "tt_025C_1v80", "sky130_fd_sc_hd__nand3_2"),)


def sample_corners_of(kit):
    return list(dict.fromkeys(corner for name, corner, _ in SAMPLE if name == kit))


def built(kit):
    with open(ROOT / "kits" / f"{kit}.toml", "rb") as handle:
        return tomllib.load(handle).get("built", {})


def corners():
    """Every kit/corner at which a cell is built, the sample corners first."""
    found = []
    for kit in KITS:
        names = list(built(kit))
        names.sort(key=lambda name: name not in sample_corners_of(kit))
        found += [f"{kit}/{name}" for name in names]
    found.sort(key=lambda task: task.split("/")[1] not in sample_corners_of(task.split("/")[0]))
    return found


def cells():
    """Every kit/corner/cell that is built, in the order the kit file lists them."""
    found = []
    for task in corners():
        kit, corner = task.split("/")
        found += [f"{task}/{cell}" for cell in built(kit)[corner]]
    return found


def sample_cells():
    """The kit/corner/cell of every cell group that CI characterises, the most points first."""
    return ["/".join(task) for task in SAMPLE]


def receiver_cells():
    """The kit/corner/cell of every receiver file that CI measures: the sample and review cells."""
    return ["/".join(task) for task in SAMPLE + REVIEW_RECEIVERS]


def sample_corners():
    return [f"{kit}/{corner}" for kit in KITS for corner in sample_corners_of(kit)]


def set_of(task):
    """The table sweep task (kit/process/temperature) and set name of a kit/corner."""
    kit, corner = task.split("/")
    with open(ROOT / "signoff" / f"{kit}.limits.toml", "rb") as handle:
        corners = {entry["name"]: entry for entry in tomllib.load(handle).get("corner", [])}
    if corner not in corners:
        sys.exit(f"signoff/{kit}.limits.toml: no corner {corner}")
    process, temperature = corners[corner]["process"], float(corners[corner]["temp"])
    name = f"{process}_{'n' if temperature < 0 else ''}{abs(temperature):g}C"
    return f"{kit}/{process}/{temperature:g} {name}"


if __name__ == "__main__":
    what = sys.argv[1] if len(sys.argv) > 1 else ""
    if what == "set-of" and len(sys.argv) == 3:
        print(set_of(sys.argv[2]))
        sys.exit(0)
    lists = {"corners": corners, "cells": cells, "sample-cells": sample_cells,
             "sample-corners": sample_corners, "receiver-cells": receiver_cells}
    if what not in lists:
        sys.exit(f"usage: python3 -m crossings.tasks {'|'.join(lists)}, or set-of KIT/CORNER")
    print(" ".join(lists[what]()))
