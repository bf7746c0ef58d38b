# Device table files, interpolation and charge integration

import numpy as np
import pytest

from crossings import tables
from crossings.tables import Interpolant, RangeError, TableError

AXES = (np.array([-1.0, -0.4, 0.0, 0.5, 1.2]), np.array([-0.8, -0.2, 0.0, 0.3, 0.9, 1.5]),
        np.array([-1.5, -0.7, -0.2, 0.0, 0.6]))


def cubic(x, a, b, c, d):
    return a + b * x + c * x ** 2 + d * x ** 3


def slope(x, a, b, c, d):
    return b + 2 * c * x + 3 * d * x ** 2


# A product of cubics: every corner differs, and a not-a-knot spline holds it exactly
GATE, DRAIN, BODY = (1.0, 0.5, -0.3, 0.1), (2.0, -0.4, 0.1, 0.05), (0.5, 0.3, 0.2, -0.1)


def synthetic(vgs, vds, vbs):
    return cubic(vgs, *GATE) * cubic(vds, *DRAIN) * cubic(vbs, *BODY)


def synthetic_slopes(vgs, vds, vbs):
    return (slope(vgs, *GATE) * cubic(vds, *DRAIN) * cubic(vbs, *BODY),
            cubic(vgs, *GATE) * slope(vds, *DRAIN) * cubic(vbs, *BODY),
            cubic(vgs, *GATE) * cubic(vds, *DRAIN) * slope(vbs, *BODY))


def grid_values(axes):
    return synthetic(*np.meshgrid(*axes, indexing="ij"))


# Points between grid lines in all three axes, and in the last interval of each
OFF_GRID = np.array([[-0.7, -0.5, -1.1], [0.25, 0.1, -0.45], [0.85, 1.2, 0.3],
                     [1.0, 0.6, -0.1], [-0.2, 1.35, -1.0], [0.9, -0.05, 0.45]])


def test_corners_all_differ():
    print("checking the synthetic table's corners")
    values = grid_values(AXES)
    corners = [values[i, j, k] for i in (0, -1) for j in (0, -1) for k in (0, -1)]
    assert len(set(np.round(corners, 12))) == 8


@pytest.mark.parametrize("flipped", [(), (0,), (1,), (2,), (0, 1, 2)])
def test_interpolation_exact_in_both_orders(flipped):
    print(f"interpolating with axes {flipped} descending")
    axes = [axis[::-1] if number in flipped else axis for number, axis in enumerate(AXES)]
    values = grid_values(axes)
    interpolant = Interpolant(axes, values)
    value, *slopes = interpolant(*OFF_GRID.T)
    assert np.allclose(value, synthetic(*OFF_GRID.T), rtol=1e-10, atol=1e-12)
    for found, expected in zip(slopes, synthetic_slopes(*OFF_GRID.T)):
        assert np.allclose(found, expected, rtol=1e-9, atol=1e-11)


def test_last_intervals_are_used():
    print("checking points in the last interval of each axis")
    lasts = np.array([[1.0, 0.0, -1.0], [0.2, 1.4, -1.0], [0.2, 0.0, 0.4], [1.1, 1.2, 0.3]])
    for number in range(3):
        assert lasts[number, number] > AXES[number][-2]
    value = Interpolant(AXES, grid_values(AXES))(*lasts.T, derivatives=False)
    assert np.allclose(value, synthetic(*lasts.T), rtol=1e-10)


@pytest.mark.parametrize("axis", [0, 1, 2])
@pytest.mark.parametrize("end", [0, -1])
def test_just_past_each_edge_fails(axis, end):
    interpolant = Interpolant(AXES, grid_values(AXES))
    point = [0.1, 0.1, -0.1]
    edge = AXES[axis][end]
    point[axis] = edge
    interpolant(*point)
    point[axis] = edge + (1e-9 if end == -1 else -1e-9)
    print(f"evaluating {tables.AXES[axis]} = {point[axis]:.9f} V, just past the edge")
    with pytest.raises(RangeError, match=tables.AXES[axis]):
        interpolant(*point)


def test_nan_voltage_fails():
    with pytest.raises(RangeError):
        Interpolant(AXES, grid_values(AXES))(np.nan, 0.0, 0.0)


def test_curve_fails_past_its_ends():
    curve = tables.Curve(np.linspace(-1, 1, 9), np.linspace(-1, 1, 9) ** 3, "curve")
    value, derivative = curve(0.5)
    assert np.isclose(value, 0.125) and np.isclose(derivative, 0.75)
    for voltage in (-1.0 - 1e-9, 1.0 + 1e-9):
        with pytest.raises(RangeError):
            curve(voltage)


def test_integration_recovers_a_conservative_charge():
    print("integrating the slopes of a known charge from the origin")
    axes = tuple(np.linspace(low, high, count) for low, high, count in
                 ((-1.0, 1.0, 21), (-1.0, 1.5, 26), (-1.5, 0.5, 21)))
    grid = np.meshgrid(*axes, indexing="ij")
    charge = synthetic(*grid)
    slopes = {"qg": synthetic_slopes(*grid)}
    origin = tuple(tables.origin_index(axis) for axis in axes)
    found = tables.integrate_table(axes, slopes, origin)["qg"]
    assert np.allclose(found, charge - charge[origin], atol=1e-9)


def test_origin_must_be_on_the_grid():
    with pytest.raises(TableError):
        tables.origin_index(np.array([-1.0, -0.3, 0.4, 1.0]))


def test_psp_and_bsim4_conventions_agree():
    print("one gate charge slope in both capacitance conventions")
    ones = np.ones(1)
    psp = {name: 0 * ones for name in ("cgg", "cgd", "cgb", "cdg", "cdd", "cdb", "csg", "csd",
                                      "csb", "cbg", "cbd", "cbb", "cgsol", "cgdol", "cjs",
                                      "cjd", "cgbov")}
    psp.update(cgg=3 * ones, cgd=1 * ones, cgb=0.5 * ones, cgbov=0.2 * ones)
    bsim = {name: 0 * ones for name in ("cgg", "cgd", "cgb", "cdg", "cdd", "cdb", "csg", "csd",
                                       "csb", "cbg", "cbd", "cbb", "cgso", "cgdo", "cgbo",
                                       "capbd", "capbs")}
    bsim.update(cgg=3 * ones, cgd=-1 * ones, cgb=-0.5 * ones, cgbo=0.2 * ones)
    for sign in (1, -1):
        for name in ("qg", "qb"):
            first = tables.charge_slopes("psp", psp, sign)[name]
            second = tables.charge_slopes("bsim4", bsim, sign)[name]
            assert np.allclose(first, second)

        # Gate charge: the intrinsic slopes plus the gate-bulk overlap along Vgs
        first = tables.charge_slopes("psp", psp, sign)["qg"]
        assert np.allclose(np.ravel(first), (3.2 * sign, -1 * sign, -0.7 * sign))


# Files

def write_synthetic(path, **changes):
    meta = {"format": tables.FORMAT, "kit": "sky130", "process": "tt", "temperature": "25",
            "ngspice": "45", "model": "sky130_fd_pr__nfet_01v8", "polarity": "n",
            "params": "w=650000u l=150000u", "cells": "sky130_fd_sc_hd__inv_1",
            "reference": "False", "charges": "reported", "deck": "0"}
    meta.update(changes)
    values = grid_values(AXES)
    arrays = {name: values * (number + 1) for number, name in enumerate(tables.QUANTITIES)}
    grid = np.meshgrid(*AXES, indexing="ij")
    arrays.update(vjs=0 * grid[2], vjd=0 * grid[2])
    junction = np.linspace(-3, 3, 61)
    curves = {"jd": (junction, 1e-9 * junction ** 3), "js": (junction, -1e-9 * junction),
              "tjd": (junction, junction), "tjs": (junction, junction)}
    tables.write_table(path, meta, AXES, arrays, curves)
    return path


def test_table_round_trip(tmp_path):
    path = write_synthetic(tmp_path / "good.npz")
    table = tables.read_table(path, "sky130", "tt", 25)
    point = OFF_GRID[1]
    assert np.isclose(table.value("qg", *point), 5 * synthetic(*point))
    # The junction curves are taken out of the drain current and added back
    assert np.isclose(table.value("id", *point), synthetic(*point))
    assert sorted(p.name for p in tmp_path.iterdir()) == ["good.npz"]


@pytest.mark.parametrize("damage", ["truncated", "empty", "garbage", "flipped"])
def test_damaged_table_names_the_file(tmp_path, damage):
    path = write_synthetic(tmp_path / "damaged.npz")
    data = path.read_bytes()
    if damage == "truncated":
        path.write_bytes(data[: len(data) // 2])
    elif damage == "empty":
        path.write_bytes(b"")
    elif damage == "garbage":
        path.write_bytes(b"not a table" * 100)
    else:
        middle = len(data) // 2
        path.write_bytes(data[:middle] + bytes([data[middle] ^ 0xFF]) + data[middle + 1:])
    print(f"reading a {damage} table")
    with pytest.raises(TableError, match="damaged.npz"):
        tables.read_table(path)


def test_table_lacking_an_array_fails(tmp_path):
    path = write_synthetic(tmp_path / "lacking.npz")
    with np.load(path) as handle:
        contents = {key: handle[key] for key in handle.files if key != "qb"}
    np.savez(path, **contents)
    with pytest.raises(TableError, match="lacks qb"):
        tables.read_table(path)


def rewrite(path, change):
    """Change a table's arrays and give it a matching checksum."""
    with np.load(path) as handle:
        contents = {key: handle[key] for key in handle.files}
    change(contents)
    contents["meta_checksum"] = np.array(tables.checksum(contents))
    np.savez(path, **contents)


@pytest.mark.parametrize("key, value", [("ngspice", "44"), ("deck", "0000"), ("polarity", "x"),
                                        ("model", "sky130_fd_pr__pfet_01v8")])
def test_checksum_covers_the_metadata(tmp_path, key, value):
    path = write_synthetic(tmp_path / "meta.npz")
    with np.load(path) as handle:
        contents = {name: handle[name] for name in handle.files}
    contents[f"meta_{key}"] = np.array(value)
    np.savez(path, **contents)
    print(f"reading a table re-saved with {key} = {value!r} and its old checksum")
    with pytest.raises(TableError, match="meta.npz: damaged table file, checksum"):
        tables.read_table(path)


@pytest.mark.parametrize("key, found, wanted", [("polarity", "n", "p"), ("deck", "0", "1")])
def test_table_for_another_geometry_or_deck_fails(tmp_path, key, found, wanted):
    path = write_synthetic(tmp_path / "other.npz", **{key: found})
    tables.read_table(path, expected={key: found})
    with pytest.raises(TableError, match=f"other.npz: built for {key} '{found}', not '{wanted}'"):
        tables.read_table(path, expected={key: wanted})


def test_table_whose_shape_differs_from_its_axes_fails(tmp_path):
    path = write_synthetic(tmp_path / "shape.npz")
    rewrite(path, lambda contents: contents.update(axis_vbs=contents["axis_vbs"][:-1]))
    with pytest.raises(TableError, match="shape"):
        tables.read_table(path)


def test_table_with_nan_fails(tmp_path):
    path = write_synthetic(tmp_path / "nan.npz")
    rewrite(path, lambda contents: contents["id"].__setitem__((1, 1, 1), np.nan))
    with pytest.raises(TableError, match="not finite"):
        tables.read_table(path)


@pytest.mark.parametrize("key, wanted", [("kit", ("sg13g2", "tt", 25)),
                                         ("process", ("sky130", "ff", 25)),
                                         ("temperature", ("sky130", "tt", -55))])
def test_table_of_another_set_fails(tmp_path, key, wanted):
    path = write_synthetic(tmp_path / "other.npz")
    with pytest.raises(TableError, match=f"built for {key}"):
        tables.read_table(path, *wanted)


def test_missing_table_fails(tmp_path):
    with pytest.raises(TableError, match="not found"):
        tables.read_table(tmp_path / "absent.npz")


def test_junction_past_its_reach_fails(tmp_path):
    table = tables.read_table(write_synthetic(tmp_path / "reach.npz"))
    table.value("id", 0.1, -0.3, 0.3)
    print("evaluating a drain junction 1 nV past 0.6 V forward")
    with pytest.raises(RangeError, match="drain junction"):
        table.value("id", 0.1, -0.3 - 1e-9, 0.3)
    for name in tables.QUANTITIES:
        with pytest.raises(RangeError):
            table.evaluate(name, 0.1, -0.31, 0.3)
