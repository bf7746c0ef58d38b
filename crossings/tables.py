# Device look-up tables

import hashlib
import zipfile
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.interpolate import NdBSpline, make_interp_spline

from . import files

FORMAT = "icy-crossings device table 5"
DEGREE = 3
AXES = ("vgs", "vds", "vbs")
QUANTITIES = ("id", "ig", "ib", "is", "qg", "qd", "qs", "qb")
CURRENTS = ("id", "ig", "ib", "is")
CHARGES = ("qg", "qd", "qs", "qb")

# Junction currents into the drain and the source over their junction voltage, and
# that voltage over the terminal voltage when no channel current flows (tjd, tjs).
# At each point the table holds how far the junction voltages differ from the
# curves (vjd, vjs), which the channel current through the series resistances sets.
VOLTAGES = ("vjs", "vjd")
CURVES = ("jd", "js", "tjd", "tjs")

# Forward bias that either junction may reach
JUNCTION_REACH = 0.6
META = ("format", "kit", "process", "temperature", "ngspice", "model", "polarity", "params",
        "cells", "reference", "charges", "deck")


class TableError(Exception):
    """A table file that is missing, damaged or built for something else."""


class RangeError(TableError):
    """A bias point outside a table."""


def table_folder(build, kit_name, set_name):
    return Path(build) / "tables" / kit_name / set_name


def table_path(build, kit_name, set_name, geometry_name):
    return table_folder(build, kit_name, set_name) / f"{geometry_name}.npz"


# Interpolation

class Interpolant:
    """Tensor-product cubic spline over (Vgs, Vds, Vbs) with first derivatives.

    Any axis may be given in either order. A point outside the table raises
    RangeError; nothing is clamped.
    """

    def __init__(self, axes, values, label="table"):
        values = np.asarray(values, dtype=float)
        axes = [np.asarray(axis, dtype=float) for axis in axes]
        if values.shape != tuple(axis.size for axis in axes):
            raise TableError(f"{label}: values of shape {values.shape} do not match axes "
                             f"{tuple(axis.size for axis in axes)}")
        for number, axis in enumerate(axes):
            if axis.size < 4:
                raise TableError(f"{label}: axis {AXES[number]} has fewer than 4 values")
            if axis[0] > axis[-1]:
                axes[number] = axis[::-1]
                values = np.flip(values, axis=number)
            if np.any(np.diff(axes[number]) <= 0):
                raise TableError(f"{label}: axis {AXES[number]} is not monotonic")
        if not np.all(np.isfinite(values)):
            raise TableError(f"{label}: values are not all finite")

        # Fit one axis at a time; not-a-knot ends keep cubics exact
        coefficients, knots = values, []
        for number, axis in enumerate(axes):
            spline = make_interp_spline(axis, coefficients, k=DEGREE, axis=number)
            knots.append(spline.t)
            coefficients = np.moveaxis(spline.c, 0, number)
        self.spline = NdBSpline(tuple(knots), coefficients, DEGREE, extrapolate=False)
        self.axes = tuple(axes)
        self.label = label

    def check(self, points):
        for number, axis in enumerate(self.axes):
            column = points[:, number]
            outside = (column < axis[0]) | (column > axis[-1]) | ~np.isfinite(column)
            if np.any(outside):
                value = column[np.argmax(outside)]
                raise RangeError(f"{self.label}: {AXES[number]} = {value:.6g} V is outside "
                                 f"{axis[0]:.6g} to {axis[-1]:.6g} V")

    def __call__(self, vgs, vds, vbs, derivatives=True):
        shape = np.broadcast(vgs, vds, vbs).shape
        points = np.stack([np.broadcast_to(np.asarray(value, dtype=float), shape).ravel()
                           for value in (vgs, vds, vbs)], axis=-1)
        self.check(points)
        value = self.spline(points).reshape(shape)
        if not derivatives:
            return value
        slopes = [self.spline(points, nu=order).reshape(shape)
                  for order in ((1, 0, 0), (0, 1, 0), (0, 0, 1))]
        return value, *slopes


def cumulative(axis, values, along):
    """Integral from the first axis value to each axis value, along one array axis."""
    spline = make_interp_spline(axis, values, k=3, axis=along)
    primitive = spline.antiderivative()
    return primitive(axis) - primitive(axis[0])


# Charges from capacitances

def swapped_name(family, name):
    """The reported name that holds a quantity in reverse mode.

    Both models report their d and s labelled outputs in their own frame, which
    swaps drain and source where Vds < 0 (n-type terms): BSIM4 its charges qd and
    qs and intrinsic capacitances, PSP every capacitance.
    """
    if name in ("qd", "qs"):
        return {"qd": "qs", "qs": "qd"}[name]
    swap = str.maketrans("ds", "sd")
    if len(name) == 3 and name[0] == "c" and set(name[1:]) <= set("gdsb"):
        return "c" + name[1:].translate(swap)
    if family == "psp" and name in ("cgdol", "cgsol", "cjd", "cjs"):
        return {"cgdol": "cgsol", "cgsol": "cgdol", "cjd": "cjs", "cjs": "cjd"}[name]
    return name


def physical(family, values, reverse):
    """Reported quantities relabelled to the physical drain and source."""
    result = dict(values)
    for name, value in values.items():
        partner = swapped_name(family, name)
        if partner != name:
            if partner not in values:
                raise TableError(f"{name} needs {partner} to be relabelled in reverse mode")
            result[name] = np.where(reverse, values[partner], value)
    return result


def charge_slopes(family, caps, sign, part="total"):
    """dQ/dV of each terminal charge against the n-type bias axes (Vgs, Vds, Vbs).

    part is "total", "intrinsic" or "extrinsic" (overlap and junction). The models
    give slopes against their own terminal voltages, so a p-type device, whose table
    axes are the negated voltages, takes every slope with the sign -1.
    """
    c = caps
    zero = np.zeros_like(c["cgg"])
    if family == "bsim4":
        # BSIM4 gives cxy = dQx/dVy of the intrinsic charge
        intrinsic = {"qg": (c["cgg"], c["cgd"], c["cgb"]), "qd": (c["cdg"], c["cdd"], c["cdb"]),
                     "qs": (c["csg"], c["csd"], c["csb"]), "qb": (c["cbg"], c["cbd"], c["cbb"])}
        overlap = {"gs": c["cgso"], "gd": c["cgdo"], "gb": c["cgbo"]}
        junction = {"bs": c["capbs"], "bd": c["capbd"]}
    elif family == "psp":
        # PSP gives cxx = dQx/dVx and cxy = -dQx/dVy of the intrinsic charge
        intrinsic = {"qg": (c["cgg"], -c["cgd"], -c["cgb"]),
                     "qd": (-c["cdg"], c["cdd"], -c["cdb"]),
                     "qs": (-c["csg"], -c["csd"], -c["csb"]),
                     "qb": (-c["cbg"], -c["cbd"], c["cbb"])}
        overlap = {"gs": c["cgsol"], "gd": c["cgdol"], "gb": c["cgbov"]}
        junction = {"bs": c["cjs"], "bd": c["cjd"]}
    else:
        raise TableError(f"no capacitance convention for model family {family!r}")

    # Overlaps follow Vgs, Vgd and Vgb; junctions follow Vbs and Vbd
    gs, gd, gb = overlap["gs"], overlap["gd"], overlap["gb"]
    bs, bd = junction["bs"], junction["bd"]
    extrinsic = {"qg": (gs + gd + gb, -gd, -gb), "qd": (-gd, gd + bd, -bd),
                 "qs": (-gs, zero, -bs), "qb": (-gb, -bd, gb + bs + bd)}
    if part == "intrinsic":
        slopes = intrinsic
    elif part == "extrinsic":
        slopes = extrinsic
    elif part == "total":
        slopes = {name: tuple(a + b for a, b in zip(intrinsic[name], extrinsic[name]))
                  for name in intrinsic}
    else:
        raise TableError(f"no charge part {part!r}")
    return {name: tuple(sign * value for value in parts) for name, parts in slopes.items()}


def integrate_table(axes, slopes, origin):
    """Charges on the whole grid from their slopes, zero at the origin indices.

    The path runs along Vbs at the origin's Vgs and Vds, then along Vds at the
    origin's Vgs, then along Vgs.
    """
    gate, drain, body = axes
    g0, d0, b0 = origin
    charges = {}
    for name, (along_gate, along_drain, along_body) in slopes.items():
        line = cumulative(body, along_body[g0, d0, :], 0)
        line = line - line[b0]
        plane = cumulative(drain, along_drain[g0, :, :], 0)
        plane = line[None, :] + plane - plane[d0][None, :]
        volume = cumulative(gate, along_gate, 0)
        charges[name] = plane[None, :, :] + volume - volume[g0][None, :, :]
    return charges


def from_origin(axis, values):
    """Integral of a line of slopes from 0 V to the last axis value."""
    total = cumulative(axis, values, 0)
    return float(total[-1] - total[origin_index(axis)])


def origin_index(axis):
    found = np.flatnonzero(np.abs(np.asarray(axis)) < 1e-9)
    if found.size != 1:
        raise TableError("0 V is not a grid value of the axis")
    return int(found[0])


class Curve:
    """Cubic spline of one voltage with its derivative; fails outside its axis."""

    def __init__(self, axis, values, label):
        self.axis = np.asarray(axis, dtype=float)
        self.spline = make_interp_spline(self.axis, np.asarray(values, dtype=float), k=3)
        self.slope = self.spline.derivative()
        self.label = label

    def __call__(self, voltage):
        voltage = np.asarray(voltage, dtype=float)
        outside = (voltage < self.axis[0]) | (voltage > self.axis[-1]) | ~np.isfinite(voltage)
        if np.any(outside):
            value = voltage[outside].flat[0]
            raise RangeError(f"{self.label}: {value:.6g} V is outside {self.axis[0]:.6g} to "
                             f"{self.axis[-1]:.6g} V")
        return self.spline(voltage), self.slope(voltage)


# Files

def write_table(path, meta, axes, arrays, curves):
    """Write a table: 3-D currents, charges and junction voltages, 1-D junction currents."""
    payload = {f"axis_{name}": np.asarray(axis, dtype=float) for name, axis in zip(AXES, axes)}
    for name in (*QUANTITIES, *VOLTAGES):
        payload[name] = np.asarray(arrays[name], dtype=float)
    for name in CURVES:
        axis, values = curves[name]
        payload[f"axis_{name}"] = np.asarray(axis, dtype=float)
        payload[name] = np.asarray(values, dtype=float)
    for key in META:
        payload[f"meta_{key}"] = np.array(str(meta[key]))
    payload["meta_checksum"] = np.array(checksum(payload))
    files.write_whole(path, lambda handle: np.savez(handle, **payload), "wb")


def checksum(payload):
    """Hash of every array and metadata entry of a table but the checksum itself."""
    digest = hashlib.sha256()
    for key in sorted(payload):
        if key != "meta_checksum":
            digest.update(key.encode())
            digest.update(np.ascontiguousarray(payload[key]).tobytes())
    return digest.hexdigest()


@dataclass
class Table:
    path: Path
    meta: dict
    axes: tuple
    arrays: dict
    curve_axes: dict
    checksum: str = ""

    def __post_init__(self):
        self._interpolants = {}
        self._curves = {}
        self.sign = 1.0 if self.meta["polarity"] == "n" else -1.0

    def curve(self, name):
        if name not in self._curves:
            self._curves[name] = Curve(self.curve_axes[name], self.arrays[name],
                                       f"{self.path.name} {name}")
        return self._curves[name]

    def interpolant(self, name):
        """Spline of a 3-D quantity, with the junction currents taken out of the currents.

        The junction currents rise exponentially along Vbs - Vds and Vbs, which a
        tensor grid can't follow, so they are carried by their own 1-D curves over
        the junction voltage of each point.
        """
        if name not in self._interpolants:
            values = self.arrays[name]
            drain = self.grid_curve("jd", self.grid_junction("d"))
            source = self.grid_curve("js", self.grid_junction("s"))
            if name == "id":
                values = values - drain
            elif name == "is":
                values = values - source
            elif name == "ib":
                values = values + drain + source
            self._interpolants[name] = Interpolant(self.axes, values, f"{self.path.name} {name}")
        return self._interpolants[name]

    def grid_junction(self, terminal):
        """Junction voltage of the drain or source at every grid point."""
        gate, drain, body = np.meshgrid(*self.axes, indexing="ij")
        terminal_voltage = body - drain if terminal == "d" else body
        return self.curve(f"tj{terminal}")(terminal_voltage)[0] + self.arrays[f"vj{terminal}"]

    def junction(self, terminal, vgs, vds, vbs):
        """Junction voltage of the drain or source with its slopes."""
        terminal_voltage = vbs - vds if terminal == "d" else vbs
        chain = (0, -1, 1) if terminal == "d" else (0, 0, 1)
        base, slope = self.curve(f"tj{terminal}")(terminal_voltage)
        value, *slopes = self.interpolant(f"vj{terminal}")(vgs, vds, vbs)
        return value + base, *(part + link * slope for part, link in zip(slopes, chain))

    def grid_curve(self, name, junction):
        """A junction curve at every grid point.

        Grid points past the junction reach may hold internal junction voltages
        beyond the 1-D sweep; there the curve is held at its end. Such points lie
        outside what the table answers, so no answer uses the held value.
        """
        curve = self.curve(name)
        held = (junction < curve.axis[0]) | (junction > curve.axis[-1])
        if np.any(held & self.in_reach):
            raise TableError(f"{self.path.name}: a junction voltage leaves the {name} curve "
                             f"inside the junction reach")
        return curve.spline(np.clip(junction, curve.axis[0], curve.axis[-1]))

    @property
    def in_reach(self):
        if "_in_reach" not in self.__dict__:
            drain, body = self.axes[1][None, :, None], self.axes[2][None, None, :]
            reach = self.sign * (body - drain) <= JUNCTION_REACH + 1e-12
            self._in_reach = np.broadcast_to(reach, tuple(a.size for a in self.axes))
        return self._in_reach

    def check_junctions(self, vgs, vds, vbs):
        """Fail where the drain junction is forward-biased past the table's reach."""
        forward = self.sign * (np.asarray(vbs, dtype=float) - np.asarray(vds, dtype=float))
        outside = forward > JUNCTION_REACH + 1e-12
        if np.any(outside):
            value = forward[outside].flat[0]
            raise RangeError(f"{self.path.name}: the drain junction is {value:.4g} V forward, "
                             f"past the {JUNCTION_REACH} V the table holds")

    def evaluate(self, name, vgs, vds, vbs):
        """A terminal current or charge with its slopes against Vgs, Vds and Vbs."""
        self.check_junctions(vgs, vds, vbs)
        value, d_gate, d_drain, d_body = self.interpolant(name)(vgs, vds, vbs)
        vgs, vds, vbs = (np.asarray(voltage, dtype=float) for voltage in (vgs, vds, vbs))
        parts = {"id": [("jd", "d", 1)], "is": [("js", "s", 1)],
                 "ib": [("jd", "d", -1), ("js", "s", -1)]}.get(name, [])
        for curve, terminal, sign in parts:
            junction, *chain = self.junction(terminal, vgs, vds, vbs)
            part, slope = self.curve(curve)(junction)
            value = value + sign * part
            d_gate = d_gate + sign * slope * chain[0]
            d_drain = d_drain + sign * slope * chain[1]
            d_body = d_body + sign * slope * chain[2]
        return value, d_gate, d_drain, d_body

    def value(self, name, vgs, vds, vbs):
        return self.evaluate(name, vgs, vds, vbs)[0]


def read_table(path, kit=None, process=None, temperature=None, expected=None):
    """Read a table and check that it is whole and built for this kit and set.

    expected maps further metadata keys (model, polarity, params, ngspice, deck
    and so on) to the values the reader needs.
    """
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: table file not found (run python -m crossings sweep)")
    try:
        with np.load(path, allow_pickle=False) as handle:
            contents = {key: handle[key] for key in handle.files}
    except (OSError, ValueError, EOFError, zipfile.BadZipFile, KeyError) as error:
        raise TableError(f"{path}: damaged table file ({type(error).__name__}: {error})") from None

    required = [*(f"axis_{name}" for name in (*AXES, *CURVES)), *QUANTITIES, *VOLTAGES, *CURVES,
                "meta_checksum", *(f"meta_{key}" for key in META)]
    missing = [key for key in required if key not in contents]
    if missing:
        raise TableError(f"{path}: damaged table file, lacks {', '.join(missing)}")
    meta = {key: str(contents[f"meta_{key}"]) for key in META}
    if meta["format"] != FORMAT:
        raise TableError(f"{path}: format {meta['format']!r}, expected {FORMAT!r} (sweep the "
                         f"set again)")
    if str(contents["meta_checksum"]) != checksum(contents):
        raise TableError(f"{path}: damaged table file, checksum does not match its arrays "
                         f"and metadata")
    wanted = {"kit": kit, "process": process,
              "temperature": None if temperature is None else f"{float(temperature):g}",
              **(expected or {})}
    for key, value in wanted.items():
        if key not in meta:
            raise TableError(f"{path}: tables hold no metadata {key!r}")
        if value is not None and meta[key] != str(value):
            raise TableError(f"{path}: built for {key} {meta[key]!r}, not {str(value)!r}")

    # Check every array against its axes
    axes = tuple(contents[f"axis_{name}"] for name in AXES)
    curve_axes = {name: contents[f"axis_{name}"] for name in CURVES}
    for name, axis in [*zip(AXES, axes), *curve_axes.items()]:
        if axis.ndim != 1 or axis.size < 4 or np.any(np.diff(axis) <= 0):
            raise TableError(f"{path}: damaged table file, axis {name} is not ascending")
    shape = tuple(axis.size for axis in axes)
    arrays = {}
    for name in (*QUANTITIES, *VOLTAGES, *CURVES):
        wanted_shape = curve_axes[name].shape if name in CURVES else shape
        array = contents[name]
        if array.shape != wanted_shape:
            raise TableError(f"{path}: {name} has shape {array.shape}, axes give {wanted_shape}")
        if not np.all(np.isfinite(array)):
            raise TableError(f"{path}: {name} holds values that are not finite")
        arrays[name] = array
    return Table(path, meta, axes, arrays, curve_axes, str(contents["meta_checksum"]))
