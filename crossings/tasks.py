# Build tasks of the kits

import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KITS = ("sky130", "sg13g2")

# Corners that CI runs in full, the sample of the table-based parts
SAMPLE = {"sky130": ("tt_025C_1v80", "ff_n55C_1v95"),
          "sg13g2": ("typ_1p20V_25C", "fast_1p32V_m55C")}


def built(kit):
    with open(ROOT / "kits" / f"{kit}.toml", "rb") as handle:
        return tomllib.load(handle).get("built", {})


def corners():
    """Every kit/corner at which a cell is built, the sample corners first."""
    found = []
    for kit in KITS:
        names = list(built(kit))
        names.sort(key=lambda name: name not in SAMPLE[kit])
        found += [f"{kit}/{name}" for name in names]
    found.sort(key=lambda task: task.split("/")[1] not in SAMPLE[task.split("/")[0]])
    return found


def cells():
    """Every kit/corner/cell that is built, in the order the kit file lists them."""
    found = []
    for task in corners():
        kit, corner = task.split("/")
        found += [f"{task}/{cell}" for cell in built(kit)[corner]]
    return found


def samples():
    return [f"{kit}/{corner}" for kit in KITS for corner in SAMPLE[kit] if corner in built(kit)]


if __name__ == "__main__":
    what = sys.argv[1] if len(sys.argv) > 1 else ""
    lists = {"corners": corners, "cells": cells, "samples": samples}
    if what not in lists:
        sys.exit(f"usage: python3 -m crossings.tasks {'|'.join(lists)}")
    print(" ".join(lists[what]()))
