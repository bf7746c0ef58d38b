# Device sweep in ngspice

import hashlib
import json
import math
import os
import re
import resource
import string
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import files, ngspice, provenance, tables
from .kit import KitError
from .netlist import read_subckt

# Table reach past the highest supply
MARGIN = 0.6

# What each model family reports at a DC point
FAMILIES = {
    "bsim4": {
        "charges": ("qg", "qd", "qs", "qb"),
        "capacitances": ("cgg", "cgd", "cgs", "cgb", "cdg", "cdd", "cds", "cdb", "csg", "csd",
                         "css", "csb", "cbg", "cbd", "cbs", "cbb"),
        "extrinsic": ("cgso", "cgdo", "cgbo", "capbd", "capbs"),
        "internal": ("vgs", "vds", "vbs", "#dbody", "#sbody", "#body"),
    },
    "psp": {
        "charges": (),
        "capacitances": ("cgg", "cgd", "cgs", "cgb", "cdg", "cdd", "cds", "cdb", "csg", "csd",
                         "css", "csb", "cbg", "cbd", "cbs", "cbb"),
        "extrinsic": ("cgsol", "cgdol", "cjs", "cjd", "lp_cgbov", "mult"),
        "internal": (),
    },
}

CURRENTS = ("id", "ig", "ib")
SOURCES = {"id": "vd", "ig": "vg", "ib": "vb"}

# Fields that the [sweep] instance template may name
INSTANCE_FIELDS = ("instance", "model")

# Records beside a set's tables; a sweep removes them before it writes its first table
SET_RECORDS = ("sweep.json", "check.json", "charge.json")


class SweepError(Exception):
    """A sweep that can't be set up, run or read."""


@dataclass(frozen=True)
class Geometry:
    model: str
    polarity: str
    params: str
    cells: tuple
    reference: bool
    fingers: int = 1

    @property
    def name(self):
        digest = hashlib.sha256(f"{self.model} {self.params}".encode()).hexdigest()[:8]
        return f"{self.model}-{digest}"

    @property
    def sign(self):
        return 1.0 if self.polarity == "n" else -1.0


@dataclass(frozen=True)
class SweepSet:
    process: str
    temperature: float

    @property
    def name(self):
        temperature = f"{abs(self.temperature):g}C"
        return f"{self.process}_{'n' if self.temperature < 0 else ''}{temperature}"


@dataclass(frozen=True)
class Plan:
    family: str
    instance: str
    axes: tuple
    segments: tuple


# Kit settings

def sweep_settings(kit):
    data = kit.raw.get("sweep")
    if not isinstance(data, dict):
        raise KitError(f"{kit.path}: no [sweep] table")
    for key in ("family", "instance", "vgs", "vds", "vbs"):
        if key not in data:
            raise KitError(f"{kit.path}: [sweep] lacks {key}")
    if data["family"] not in FAMILIES:
        raise KitError(f"{kit.path}: [sweep] family {data['family']!r} is not one of "
                       f"{', '.join(FAMILIES)}")
    check_instance(kit, data["instance"])
    if "fingers" in data and (not isinstance(data["fingers"], str) or not data["fingers"].strip()):
        raise KitError(f"{kit.path}: [sweep] fingers is {data['fingers']!r}, not the name of a "
                       f"device parameter")
    return data


def check_instance(kit, template):
    """Fail unless the instance template names only known fields, {instance} among them."""
    where = f"{kit.path}: [sweep] instance {template!r}"
    if not isinstance(template, str):
        raise KitError(f"{where} is not a string")
    try:
        names = [parsed[1] for parsed in string.Formatter().parse(template)
                 if parsed[1] is not None]
    except ValueError as error:
        raise KitError(f"{where} is not a valid template ({error})") from None
    unknown = [name for name in names if name not in INSTANCE_FIELDS]
    if unknown:
        raise KitError(f"{where} names {{{unknown[0]}}}; the fields are "
                       f"{', '.join('{' + name + '}' for name in INSTANCE_FIELDS)}")
    if "instance" not in names:
        raise KitError(f"{where} lacks {{instance}}, so every device would share one path")
    try:
        template.format(instance="x1", model="m")
    except (ValueError, IndexError, KeyError) as error:
        raise KitError(f"{where} is not a valid template ({error})") from None


def model_sections(kit):
    """The model file of a kit, found as ngspice finds it, and the .lib sections it defines."""
    folders, _ = provenance.spiceinit_paths(kit.spiceinit, kit.pdk)
    path = Path(kit.models)
    if not path.is_absolute():
        path = next((folder / path for folder in folders if (folder / path).is_file()), path)
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise KitError(f"{kit.path}: models file {kit.models} can't be read "
                       f"({error.strerror})") from None
    found = re.findall(r"^[ \t]*\.lib[ \t]+(\S+)[ \t]*$", text, re.I | re.M)
    return path, {name.lower() for name in found}


def check_sections(kit):
    """Fail unless the model file defines the section of every process the sweep sets use."""
    path, defined = model_sections(kit)
    for process in sorted({item.process for item in sweep_sets(kit)}):
        section = kit.sections.get(process)
        if not isinstance(section, str) or section.lower() not in defined:
            raise KitError(f"{kit.path}: [sections] {process} = {section!r} is not a .lib "
                           f"section of {path} (it defines {', '.join(sorted(defined))})")


def device_types(kit):
    data = kit.raw.get("devices")
    if not isinstance(data, dict) or not data:
        raise KitError(f"{kit.path}: no [devices] table")
    for model, entry in data.items():
        if not isinstance(entry, dict) or entry.get("type") not in ("n", "p"):
            raise KitError(f"{kit.path}: [devices] {model} needs type = \"n\" or \"p\"")
        if not isinstance(entry.get("reference"), str) or not entry["reference"].strip():
            raise KitError(f"{kit.path}: [devices] {model} needs its reference parameters")
    return data


def vdd_max(kit):
    return max(corner.vdd for corner in kit.corners.values())


def required_range(kit):
    """Bias box in n-type terms: (low, high) for Vgs, Vds and Vbs."""
    reach = round(vdd_max(kit) + MARGIN, 9)
    return ((-reach, reach), (-reach, reach), (-reach, tables.JUNCTION_REACH))


def parse_axis(spec, where):
    """An axis written as [v0, step, v1, step, v2, ...] with whole steps in each segment."""
    if not isinstance(spec, list) or len(spec) < 3 or len(spec) % 2 == 0:
        raise KitError(f"{where}: an axis is [start, step, stop, step, stop ...] in volts")
    for number, value in enumerate(spec):
        if isinstance(value, bool) or not isinstance(value, (int, float)) \
                or not math.isfinite(value):
            raise KitError(f"{where}: entry {number} ({value!r}) is not a finite number "
                           f"of volts")
    segments = []
    start = float(spec[0])
    for index in range(1, len(spec), 2):
        step, stop = float(spec[index]), float(spec[index + 1])
        count = (stop - start) / step if step > 0 else -1
        if step <= 0 or count < 1 or abs(count - round(count)) > 1e-6:
            raise KitError(f"{where}: segment {start:g} to {stop:g} is not a whole number "
                           f"of {step:g} V steps")
        segments.append((start, step, int(round(count)) + 1))
        start = stop
    values = np.unique(np.round(np.concatenate(
        [first + step * np.arange(count) for first, step, count in segments]), 9))
    return values, tuple(segments)


def sweep_plan(kit):
    settings = sweep_settings(kit)
    axes, segments = [], []
    for name, (low, high) in zip(("vgs", "vds", "vbs"), required_range(kit)):
        values, parts = parse_axis(settings[name], f"{kit.path} [sweep] {name}")
        if values[0] > low + 1e-9 or values[-1] < high - 1e-9:
            raise KitError(f"{kit.path}: [sweep] {name} spans {values[0]:g} to {values[-1]:g} V, "
                           f"but the tables must reach {low:g} to {high:g} V")
        if values.size < 4:
            raise KitError(f"{kit.path}: [sweep] {name} needs at least 4 values")
        if not np.any(np.abs(values) < 1e-9):
            raise KitError(f"{kit.path}: [sweep] {name} has no 0 V value; the charges are "
                           f"integrated from the origin")
        axes.append(values)
        segments.append(parts)
    check_sections(kit)
    return Plan(settings["family"], settings["instance"], tuple(axes), tuple(segments))


def sub_plan(plan, ranges):
    """The part of a plan inside (low, high) n-type ranges, on the same grid lines."""
    axes, segments = [], []
    for axis, parts, (low, high) in zip(plan.axes, plan.segments, ranges):
        kept = []
        for first, step, count in parts:
            points = np.round(first + step * np.arange(count), 9)
            inside = points[(points >= low - 1e-9) & (points <= high + 1e-9)]
            if inside.size >= 2:
                kept.append((float(inside[0]), step, int(inside.size)))
        values = axis[(axis >= low - 1e-9) & (axis <= high + 1e-9)]
        if values.size < 4:
            raise SweepError(f"range {low:g} to {high:g} V holds fewer than 4 grid values")
        axes.append(values)
        segments.append(tuple(kept))
    return Plan(plan.family, plan.instance, tuple(axes), tuple(segments))


def sweep_sets(kit):
    sets = {SweepSet(corner.process, corner.temperature) for corner in kit.corners.values()}
    return sorted(sets, key=lambda item: (item.process, item.temperature))


def find_set(kit, process, temperature):
    for item in sweep_sets(kit):
        if item.process == process and abs(item.temperature - float(temperature)) < 1e-9:
            return item
    known = ", ".join(f"{item.process} {item.temperature:g}" for item in sweep_sets(kit))
    raise KitError(f"{kit.name}: no corner of {kit.limits_name()} has process {process!r} "
                   f"at {temperature} C (sets: {known})")


def set_vdd(kit, sweep_set):
    """Supply of the corners of a set's process, which the fits and checks use."""
    levels = {corner.vdd for corner in kit.corners.values()
              if corner.process == sweep_set.process}
    if len(levels) != 1:
        raise KitError(f"{kit.name}: process {sweep_set.process} has supplies {sorted(levels)}")
    return levels.pop()


# Geometries

def geometries(kit):
    """Every device geometry that the listed cells use, plus one reference per device type."""
    types = device_types(kit)
    found = {}
    for cell in kit.cells:
        subckt = read_subckt(kit.netlist, cell)
        for line in subckt.lines:
            words = line.split()
            if not words or words[0][0].upper() not in "XM":
                continue
            if len(words) < 6:
                raise KitError(f"{kit.netlist}: {cell}: device line {line!r} is too short")
            model, params = words[5], " ".join(words[6:])
            if model not in types:
                raise KitError(f"{kit.netlist}: {cell} uses {model}, which {kit.path} does not "
                               f"list under [devices]")
            key = (model, params)
            cells = found.get(key, ())
            if cell not in cells:
                found[key] = cells + (cell,)

    result = []
    for model, entry in types.items():
        reference = " ".join(entry["reference"].split())
        for (used, params), cells in found.items():
            if used == model:
                result.append(Geometry(model, entry["type"], params, cells, params == reference,
                                       finger_count(kit, model, params)))
        if (model, reference) not in found:
            result.append(Geometry(model, entry["type"], reference, (), True,
                                   finger_count(kit, model, reference)))
    return result


def finger_count(kit, model, params):
    """Finger count of a device line, from the parameter that [sweep] fingers names.

    PSP reports its gate-bulk overlap capacitance for one finger only, so a kit of
    that family names the parameter of its device lines that gives the count.
    """
    settings = kit.raw.get("sweep", {})
    key = settings.get("fingers") if isinstance(settings, dict) else None
    if key is None:
        return 1
    found = re.findall(rf"(?:^|\s){re.escape(key)}=(\S+)", params)
    try:
        count = float(found[0]) if len(found) == 1 else None
    except ValueError:
        count = None
    if count is None or count < 1 or count != int(count):
        raise KitError(f"{kit.netlist}: {model} {params!r} gives no whole finger count "
                       f"{key}=, which {kit.path} [sweep] fingers names")
    return int(count)


def gate_bulk_overlap(caps, geometry):
    """PSP's gate-bulk overlap of a whole device: one finger's times fingers and mult."""
    return caps["lp_cgbov"] * caps["mult"] * geometry.fingers


def find_geometry(kit, model, params):
    params = " ".join(params.split())
    for geometry in geometries(kit):
        if geometry.model == model and geometry.params == params:
            return geometry
    raise KitError(f"{kit.netlist}: no cell of {kit.limits_name()} has {model} {params}, and it "
                   f"is not the reference geometry")


# Deck

def device_path(plan, index, geometry):
    return "@" + plan.instance.format(instance=f"x{index}", model=geometry.model).lower()


def device_lines(geometries_list):
    lines = []
    for index, geometry in enumerate(geometries_list, 1):
        suffix = "" if geometry.polarity == "n" else "p"
        for terminal in ("d", "g", "b"):
            lines.append(f"v{terminal}{index} {terminal}{suffix} {terminal}{index} 0")
        lines.append(f"x{index} d{index} g{index} 0 b{index} {geometry.model} {geometry.params}")
    return "\n".join(lines)


def vector_names(plan, geometries_list, quantities):
    names = {}
    for index, geometry in enumerate(geometries_list, 1):
        path = device_path(plan, index, geometry)
        for current in CURRENTS:
            names[(index, current)] = f"i({SOURCES[current]}{index})"
        for quantity in quantities:
            if quantity.startswith("#"):
                names[(index, quantity)] = f"v({path[1:]}{quantity})"
            else:
                names[(index, quantity)] = f"{path}[{quantity}]"
    return names


def junction_voltages(internal, sign):
    """Source and drain junction voltages of BSIM4 in n-type terms.

    BSIM4 reports vbs and vds between its internal body and its internal source
    and drain. Its junctions sit between the body nodes next to source and drain
    (#sbody, #dbody) and those internal nodes, so the drops on the body resistors,
    which the substrate current sets, are added.
    """
    source = sign * (internal["#sbody"] - internal["#body"]) + internal["vbs"]
    drain = sign * (internal["#dbody"] - internal["#body"]) + internal["vbs"] - internal["vds"]
    return source, drain


def deck_text(kit, sweep_set, geometries_list, runs, template="device_sweep.sp", extra=()):
    """A device deck of the geometries on their bias sources, with extra lines after them."""
    devices = "\n".join([device_lines(geometries_list), *extra])
    return ngspice.render(template, kit=kit.name, process=sweep_set.process,
                          temperature=f"{sweep_set.temperature:g}",
                          models=f".lib {kit.models} {kit.sections[sweep_set.process]}",
                          devices=devices, runs="\n".join(runs))


def slice_runs(plan, vbs_values, names, prefix):
    """One nested .dc for each pair of Vgs and Vds segments at each body bias.

    Vds is the inner sweep and Vgs the outer one.
    """
    runs = ["save v(d) v(g) v(b) " + " ".join(names.values())]
    files = []
    for k, vbs in enumerate(vbs_values):
        runs.append(f"alter vb dc={vbs:.9g}")
        for j, (gate, drain) in enumerate((g, d) for g in plan.segments[0] for d in plan.segments[1]):
            drain_stop = drain[0] + drain[1] * (drain[2] - 1)
            gate_stop = gate[0] + gate[1] * (gate[2] - 1)
            runs.append(f"dc vd {drain[0]:.9g} {drain_stop:.9g} {drain[1]:.9g} "
                        f"vg {gate[0]:.9g} {gate_stop:.9g} {gate[1]:.9g}")
            name = f"{prefix}_{k:03d}_{j:02d}.raw"
            runs += [f"write {name}", "destroy all"]
            files.append((k, gate, drain, name))
    return runs, files


def axis_index(values, segment):
    first, step, count = segment
    points = np.round(first + step * np.arange(count), 9)
    index = np.searchsorted(values, points)
    if np.any(index >= values.size) or np.any(np.abs(values[np.minimum(index, values.size - 1)]
                                                     - points) > 1e-9):
        raise SweepError(f"segment {segment} does not lie on its axis")
    return index, points


def assemble(plan, geometries_list, files, folder, quantities, log):
    """Fill [vgs, vds, vbs] arrays in n-type index order from the slice files."""
    vgs, vds, vbs = plan.axes
    shape = (vgs.size, vds.size, vbs.size)
    names = vector_names(plan, geometries_list, quantities)
    data = {key: np.full(shape, np.nan) for key in names}
    for number, (k, gate, drain, name) in enumerate(files):
        path = Path(folder) / name
        vectors = ngspice.read_vectors(path, ["v(d)", "v(g)", "v(b)", *names.values()])
        gate_index, gate_points = axis_index(vgs, gate)
        drain_index, drain_points = axis_index(vds, drain)
        expected = (gate_points.size, drain_points.size)

        # Check the point order: Vds inner, Vgs outer
        if vectors["v(d)"].size != expected[0] * expected[1]:
            raise SweepError(f"{path}: {vectors['v(d)'].size} points, expected "
                             f"{expected[0] * expected[1]}")
        checks = ((vectors["v(d)"].reshape(expected), drain_points[None, :]),
                  (vectors["v(g)"].reshape(expected), gate_points[:, None]),
                  (vectors["v(b)"].reshape(expected), vbs[k]))
        for found, wanted in checks:
            if np.max(np.abs(found - wanted)) > 1e-6:
                raise SweepError(f"{path}: bias vectors do not follow the sweep order")

        for key, vector in names.items():
            data[key][np.ix_(gate_index, drain_index, [k])] = \
                vectors[vector].reshape(expected)[:, :, None]
        path.unlink()
        if number % 20 == 0:
            log(f"  read slice {number + 1} of {len(files)}")
    for key, array in data.items():
        if not np.all(np.isfinite(array)):
            raise SweepError(f"{folder}: {names[key]} has points that no slice filled")
    return data


# One-dimensional sweeps of the junction and overlap parts

CURVE_STEP = 0.002
CURVE_MARGIN = 0.15


def curve_ranges(plan):
    """Junction voltage (Vbs and Vbd) and overlap voltage (Vgs, Vgd and Vgb) reach.

    Both cover every grid point of the box. BSIM4's internal voltages differ from
    the terminal ones by the drops on its series resistances, so each sweep reaches
    0.15 V further each way.
    """
    (g_low, g_high), (d_low, d_high), (b_low, b_high) = ((a[0], a[-1]) for a in plan.axes)
    junction = (min(b_low, b_low - d_high), max(b_high, b_high - d_low))
    overlap = (min(g_low, g_low - d_high, g_low - b_high),
               max(g_high, g_high - d_low, g_high - b_low))
    return {"junction": (junction[0] - CURVE_MARGIN, junction[1] + CURVE_MARGIN),
            "overlap": (overlap[0] - CURVE_MARGIN, overlap[1] + CURVE_MARGIN)}


def curve_runs(plan, geometries_list, prefix):
    """Junction sweep over Vbs with Vgs = Vds = 0; overlap sweep over Vgs with Vds = Vbs = 0."""
    family = FAMILIES[plan.family]
    names = vector_names(plan, geometries_list, family["extrinsic"] + family["internal"])
    runs = ["delete all", "save v(d) v(g) v(b) " + " ".join(names.values())]
    files = {}
    for group, source in (("junction", "vb"), ("overlap", "vg")):
        low, high = curve_ranges(plan)[group]
        low = np.floor(low / CURVE_STEP - 1e-6) * CURVE_STEP
        high = np.ceil(high / CURVE_STEP + 1e-6) * CURVE_STEP
        runs += ["alter vg dc=0", "alter vd dc=0", "alter vb dc=0",
                 f"dc {source} {low:.9g} {high + CURVE_STEP / 2:.9g} {CURVE_STEP:.9g}",
                 f"write {prefix}_{group}.raw", "destroy all"]
        files[group] = (f"{prefix}_{group}.raw", "v(b)" if group == "junction" else "v(g)")
    return names, runs, files


def curves_of(family_name, geometry, index, vectors, names, along, group):
    """1-D parts of one geometry in n-type voltage, as name: (axis, values).

    BSIM4 junction curves run over its own internal junction voltage, which is what
    the table gives them at every point; PSP's run over the terminal voltage.
    """
    family = FAMILIES[family_name]
    caps = {name: vectors[names[(index, name)]] for name in family["extrinsic"]}
    zero = np.zeros_like(along)
    if family_name == "bsim4":
        overlap = {"gs": caps["cgso"], "gd": caps["cgdo"], "gb": caps["cgbo"]}
        junction = {"bs": caps["capbs"], "bd": caps["capbd"]}
    else:
        overlap = {"gs": caps["cgsol"], "gd": caps["cgdol"],
                   "gb": gate_bulk_overlap(caps, geometry) + zero}
        junction = {"bs": caps["cjs"], "bd": caps["cjd"]}
    origin = tables.origin_index(along)

    def charge(axis, slope):
        total = tables.cumulative(axis, geometry.sign * slope, 0)
        return total - total[origin]

    if group == "overlap":
        return {"qogs": (along, charge(along, overlap["gs"])),
                "qogd": (along, charge(along, overlap["gd"])),
                "qogb": (along, charge(along, overlap["gb"]))}

    source_axis = drain_axis = along
    if family["internal"]:
        internal = {name: vectors[names[(index, name)]] for name in family["internal"]}
        source_axis, drain_axis = junction_voltages(internal, geometry.sign)
    drain = vectors[names[(index, "id")]]
    source = -(drain + vectors[names[(index, "ig")]] + vectors[names[(index, "ib")]])
    result = {"tjd": (along, drain_axis), "tjs": (along, source_axis)}
    for name, axis, values in (("jd", drain_axis, drain), ("js", source_axis, source),
                               ("qjd", drain_axis, junction["bd"]),
                               ("qjs", source_axis, junction["bs"])):
        kept = rising_part(axis, origin)
        if kept.stop - kept.start < 100:
            raise SweepError(f"geometry {geometry.name}: internal junction voltage does not "
                             f"rise with the body bias")
        axis, values = axis[kept], values[kept]
        if name.startswith("q"):
            values = tables.cumulative(axis, geometry.sign * values, 0)
            values = values - values[origin - kept.start]
        result[name] = (axis, values)
    return result


def rising_part(axis, origin):
    """The run of strictly rising values around the origin.

    Far into forward bias the internal junction voltage of BSIM4 stops rising
    while the series resistances take the rest, so a curve ends there.
    """
    falls = np.flatnonzero(np.diff(axis) <= 0)
    start = int(falls[falls < origin].max()) + 1 if np.any(falls < origin) else 0
    stop = int(falls[falls >= origin].min()) + 1 if np.any(falls >= origin) else axis.size
    return slice(start, stop)


def curve_to_actual(geometry, axis, values, voltage=False):
    """A curve over a p-type device's own voltages: axis negated and reversed."""
    if geometry.polarity == "n":
        return axis, values
    values = np.asarray(values)[::-1]
    return -np.asarray(axis)[::-1], -values if voltage else values


def extrinsic_charges(curves, vgs, vds, junctions, in_reach=None):
    """Overlap and junction charges of each terminal.

    vgs and vds set the overlaps, and junctions gives the source and drain junction
    voltages, the same voltages that the junction curves run over. BSIM4 places its
    junctions and overlaps behind the source and drain resistances, so its own
    internal voltages are passed; for PSP they are the terminal voltages. Past the
    junction reach (in_reach false) an internal voltage may leave its 1-D sweep,
    and the curve is held at its end there.
    """
    def at(name, voltage):
        axis, values = curves[name]
        outside = (voltage < axis[0] - 1e-9) | (voltage > axis[-1] + 1e-9)
        if np.any(outside if in_reach is None else outside & in_reach):
            raise SweepError(f"{name}: internal voltage {np.min(voltage):.4g} to "
                             f"{np.max(voltage):.4g} V leaves its sweep")
        spline = tables.make_interp_spline(axis, values, k=3)
        return spline(np.clip(voltage, axis[0], axis[-1]))

    source, drain = junctions
    gs, gd, gb = at("qogs", vgs), at("qogd", vgs - vds), at("qogb", vgs - source)
    bs, bd = at("qjs", source), at("qjd", drain)
    return {"qg": gs + gd + gb, "qd": -gd - bd, "qs": -gs - bs, "qb": -gb + bs + bd}


# Intrinsic charge paths from the origin, for the integration checks

def edge_lines(plan):
    """Lines of two paths from the origin to the far corner, in n-type terms."""
    high = [axis[-1] for axis in plan.axes]
    path_a = [(0, (None, 0.0, 0.0)), (1, (high[0], None, 0.0)), (2, (high[0], high[1], None))]
    path_b = [(2, (0.0, 0.0, None)), (1, (0.0, None, high[2])), (0, (None, high[1], high[2]))]
    return {"a": path_a, "b": path_b}


def line_runs(plan, names, prefix):
    """1-D sweeps with capacitances saved, one file a segment of each line."""
    runs = ["delete all", "save v(d) v(g) v(b) " + " ".join(names.values())]
    files = []
    sources = ("vg", "vd", "vb")
    for path, lines in edge_lines(plan).items():
        for position, (axis, fixed) in enumerate(lines):
            for other, value in enumerate(fixed):
                if other != axis:
                    runs.append(f"alter {sources[other]} dc={value:.9g}")
            for part, (first, step, count) in enumerate(plan.segments[axis]):
                stop = first + step * (count - 1)
                runs.append(f"dc {sources[axis]} {first:.9g} {stop:.9g} {step:.9g}")
                name = f"{prefix}_{path}{position}_{part}.raw"
                runs += [f"write {name}", "destroy all"]
                files.append((path, position, axis, part, name))
    return runs, files


def read_lines(plan, files, folder, names):
    """Line vectors on the axis values, keyed by (path, position)."""
    result = {}
    for path, position, axis, part, name in files:
        vectors = ngspice.read_vectors(Path(folder) / name, ["v(d)", *names.values()])
        index, _ = axis_index(plan.axes[axis], plan.segments[axis][part])
        entry = result.setdefault((path, position),
                                  (axis, {key: np.full(plan.axes[axis].size, np.nan)
                                          for key in names}))
        for key, vector in names.items():
            if vectors[vector].size != index.size:
                raise SweepError(f"{folder / name}: {vectors[vector].size} points, "
                                 f"expected {index.size}")
            entry[1][key][index] = vectors[vector]
        entry[1].setdefault("vds", np.full(plan.axes[axis].size, np.nan))[index] = vectors["v(d)"]
        (Path(folder) / name).unlink()
    return result


# Task

def run_sweep(kit, sweep_set, build, log=print, geometries_list=None, plan=None):
    """Sweep every geometry of a kit at one process and temperature in one ngspice run.

    Returns the arrays per geometry in n-type index order, the 1-D sweeps, the line
    data of the integration check and the run's timing.
    """
    # Check the kit's [sweep] and model sections even when a part of the plan is given
    kit_plan = sweep_plan(kit)
    plan = plan or kit_plan
    for axis in plan.axes:
        tables.origin_index(axis)
    geometries_list = geometries_list or geometries(kit)
    family = FAMILIES[plan.family]
    folder = Path(build) / "runs" / kit.name / f"sweep_{sweep_set.name}"
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.glob("*.raw"):
        stale.unlink()

    # Save the intrinsic charges and internal voltages a model reports, or its
    # intrinsic capacitances
    stored = (family["charges"] + family["internal"]) or family["capacitances"]
    names = vector_names(plan, geometries_list, stored)
    runs, files = slice_runs(plan, plan.axes[2], names, "slice")
    curve_names, extra, curve_files = curve_runs(plan, geometries_list, "curve")
    runs += extra

    # Check reported charges against their capacitances along two paths
    line_names, line_files = {}, []
    if family["charges"]:
        line_names = vector_names(plan, geometries_list,
                                  family["charges"] + family["capacitances"])
        extra, line_files = line_runs(plan, line_names, "line")
        runs += extra
    text = deck_text(kit, sweep_set, geometries_list, runs)

    points = plan.axes[0].size * plan.axes[1].size * plan.axes[2].size
    log(f"sweeping {len(geometries_list)} geometries of {kit.name} at {sweep_set.name}: "
        f"{points} points each, {len(files)} slices")
    wall = time.time()
    children = children_cpu()
    ngspice.run_deck(kit, folder, "sweep", text)
    ngspice_wall = time.time() - wall
    ngspice_cpu = children_cpu() - children
    log(f"  ngspice took {ngspice_wall:.1f} s wall, {ngspice_cpu:.1f} s CPU")

    data = assemble(plan, geometries_list, files, folder, stored, log)
    curve_data = {}
    for group, (name, along) in curve_files.items():
        curve_data[group] = ngspice.read_vectors(folder / name, [along, *curve_names.values()])
        (folder / name).unlink()
    line_data = read_lines(plan, line_files, folder, line_names)
    timing = {"ngspice_wall_s": round(ngspice_wall, 2), "ngspice_cpu_s": round(ngspice_cpu, 2),
              "points": points, "slices": len(files)}
    return plan, geometries_list, data, (curve_names, curve_files, curve_data), line_data, timing


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def write_summary(path, summary):
    files.write_text(path, json.dumps(summary, indent=1, sort_keys=True) + "\n")


# Set records and table reads

# Modules that turn a sweep's vectors into tables
TABLE_MODULES = ("sweep", "tables")


def deck_digest(kit, sweep_set):
    """Hash of what a set's tables are made from besides the kit's axes and devices.

    It covers the sweep deck template, the model line of the set's process, the
    model files that line reaches and the modules that build the tables, so a table
    from another model section, PDK release or table code is refused.
    """
    models, missing = provenance.reached_files(kit.models, kit.spiceinit, kit.pdk)
    stamps = tuple((str(path), os.stat(path).st_size, os.stat(path).st_mtime_ns)
                   for path in models)
    parts = [(ngspice.DECKS / "device_sweep.sp").read_text(),
             f".lib {kit.models} {kit.sections[sweep_set.process]}",
             provenance.stamped_hash(stamps, tuple(missing)),
             json.dumps(provenance.module_hashes(TABLE_MODULES), sort_keys=True)]
    return ngspice.deck_hash("\n".join(parts))


def charge_source(plan):
    return "reported" if FAMILIES[plan.family]["charges"] else "integrated"


def table_meta(kit, sweep_set, plan, geometry, version, deck):
    return {"format": tables.FORMAT, "kit": kit.name, "process": sweep_set.process,
            "temperature": f"{sweep_set.temperature:g}", "ngspice": version,
            "model": geometry.model, "polarity": geometry.polarity,
            "params": geometry.params, "cells": " ".join(geometry.cells),
            "reference": str(geometry.reference), "charges": charge_source(plan), "deck": deck}


def set_command(kit, sweep_set, command="sweep"):
    return (f"python -m crossings {command} --kit {kit.name} --process {sweep_set.process} "
            f"--temp {sweep_set.temperature:g}")


def axis_difference(found, wanted):
    """How one axis differs from another, or None where they agree within 1 nV."""
    found, wanted = np.asarray(found, dtype=float), np.asarray(wanted, dtype=float)
    if found.shape == wanted.shape:
        apart = np.flatnonzero(np.abs(found - wanted) > 1e-9)
        if apart.size == 0:
            return None
        return (f"value {apart[0]} is {found[apart[0]]:.9g} V against "
                f"{wanted[apart[0]]:.9g} V")
    if found.size == 0:
        return f"no values against {wanted.size}"
    return (f"{found.size} values from {found[0]:g} to {found[-1]:g} V against "
            f"{wanted.size} from {wanted[0]:g} to {wanted[-1]:g} V")


def load_table(kit, sweep_set, build, geometry, plan=None):
    """A geometry's table, checked against the kit, the set, this ngspice and the plan."""
    plan = plan or sweep_plan(kit)
    path = tables.table_path(build, kit.name, sweep_set.name, geometry.name)
    expected = {"model": geometry.model, "polarity": geometry.polarity,
                "params": geometry.params, "charges": charge_source(plan),
                "ngspice": ngspice.version(), "deck": deck_digest(kit, sweep_set)}
    table = tables.read_table(path, kit.name, sweep_set.process, sweep_set.temperature,
                              expected)
    axes = table.axes if geometry.polarity == "n" else tuple(-axis[::-1] for axis in table.axes)
    for name, found, wanted in zip(tables.AXES, axes, plan.axes):
        difference = axis_difference(found, wanted)
        if difference:
            raise tables.TableError(f"{path}: axis {name} differs from the [sweep] plan of "
                                    f"{kit.path} ({difference}); sweep the set again "
                                    f"({set_command(kit, sweep_set)})")
    return table


def read_record(path, what):
    """A JSON record beside the tables."""
    try:
        data = json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise tables.TableError(f"{path}: {what} not found") from None
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise tables.TableError(f"{path}: damaged {what} ({error})") from None
    if not isinstance(data, dict):
        raise tables.TableError(f"{path}: damaged {what}, not a JSON object")
    return data


KINDS = {str: "a string", int: "a whole number", float: "a finite number", bool: "true or false",
         list: "a list", dict: "an object"}


def record_field(data, path, key, kind, where="", error=tables.TableError, what="record"):
    """data[key], failing with the file and key unless it is there and of its kind."""
    if not isinstance(data, dict) or key not in data:
        raise error(f"{path}: damaged {what}, lacks {where}{key}")
    value = data[key]
    if kind is float:
        fits = (isinstance(value, (int, float)) and not isinstance(value, bool)
                and math.isfinite(value))
    else:
        fits = isinstance(value, kind) and (kind is bool or not isinstance(value, bool))
    if not fits:
        raise error(f"{path}: damaged {what}, {where}{key} is {value!r}, not {KINDS[kind]}")
    return value


def named_entries(path, items):
    """(where, entry, name) of each geometry entry of a record, each an object with a name."""
    found = []
    for number, item in enumerate(items):
        where = f"geometries.{number}."
        if not isinstance(item, dict):
            raise tables.TableError(f"{path}: damaged record, {where[:-1]} is not an object")
        found.append((where, item, record_field(item, path, "name", str, where)))
    return found


def check_names(path, found, wanted, what):
    missing = [name for name in wanted if name not in found]
    extra = [name for name in found if name not in wanted]
    if missing:
        raise tables.TableError(f"{path}: {what} lacks the tables {', '.join(missing)} that "
                                f"the kit's cells need")
    if extra or len(found) != len(wanted):
        raise tables.TableError(f"{path}: {what} lists tables the kit does not have or lists "
                                f"one twice: {', '.join(extra) or ', '.join(found)}")


def check_summary(path, summary, kit, sweep_set, plan, geometries_list):
    """Fail unless a set's summary is whole and made for this kit, set, ngspice and plan."""
    if summary.get("format") != tables.FORMAT:
        found = repr(summary["format"]) if "format" in summary else "an earlier format"
        raise tables.TableError(f"{path}: written for {found}, expected {tables.FORMAT!r}; "
                                f"sweep the set again ({set_command(kit, sweep_set)})")
    for key, kind in (("kit", str), ("set", str), ("ngspice", str),
                      ("family", str), ("command", str), ("vdd", float), ("timing", dict),
                      ("axes", dict), ("geometries", list)):
        record_field(summary, path, key, kind)
    for key in ("points", "slices", "ngspice_wall_s", "ngspice_cpu_s", "python_cpu_s",
                "total_wall_s"):
        record_field(summary["timing"], path, key, float, "timing.")
    wanted = {"kit": kit.name, "set": sweep_set.name, "family": plan.family,
              "ngspice": ngspice.version()}
    for key, value in wanted.items():
        if summary[key] != value:
            raise tables.TableError(f"{path}: {key} is {summary[key]!r}, not {value!r}")
    for name, axis in zip(tables.AXES, plan.axes):
        values = record_field(summary["axes"], path, name, list, "axes.")
        for number in range(len(values)):
            record_field(dict(enumerate(values)), path, number, float, f"axes.{name}.")
        difference = axis_difference(values, axis)
        if difference:
            raise tables.TableError(f"{path}: axis {name} differs from the [sweep] plan of "
                                    f"{kit.path} ({difference}); sweep the set again "
                                    f"({set_command(kit, sweep_set)})")
    entries = named_entries(path, summary["geometries"])
    for where, item, _ in entries:
        for key, kind in (("model", str), ("params", str), ("cells", list),
                          ("reference", bool), ("charges", dict)):
            record_field(item, path, key, kind, where)
        for charge in tables.CHARGES:
            part = record_field(item["charges"], path, charge, dict, f"{where}charges.")
            record_field(part, path, "worst_of_span_pct", float, f"{where}charges.{charge}.")
    check_names(path, [name for _, _, name in entries],
                [geometry.name for geometry in geometries_list], "the summary")


def check_record(path, check, kit, sweep_set, checksums):
    """Fail unless a table check is whole and was made on these very tables."""
    for key, kind in (("kit", str), ("set", str), ("seed", int), ("points", int),
                      ("segments", int), ("current_bound", float), ("current_floor", float),
                      ("charge_bound", float), ("charge_floor", float), ("pass", bool),
                      ("geometries", list), ("tables", dict)):
        record_field(check, path, key, kind)
    for key, value in (("kit", kit.name), ("set", sweep_set.name)):
        if check[key] != value:
            raise tables.TableError(f"{path}: {key} is {check[key]!r}, not {value!r}")
    entries = named_entries(path, check["geometries"])
    for where, item, _ in entries:
        for quantity in (*tables.CURRENTS, *tables.CHARGES):
            part = record_field(item, path, quantity, dict, where)
            record_field(part, path, "worst_pct", float, f"{where}{quantity}.")
            record_field(part, path, "pass", bool, f"{where}{quantity}.")
    check_names(path, [name for _, _, name in entries], list(checksums), "the check")
    for name, value in checksums.items():
        if check["tables"].get(name) != value:
            raise tables.TableError(f"{path}: was made on other tables than these "
                                    f"({name}.npz has changed since); run the check again "
                                    f"({set_command(kit, sweep_set, 'table-check')})")


def on_current(table, vdd, sign):
    """Drain current magnitude at |Vgs| = |Vds| = VDD and Vbs = 0, if the table holds it."""
    try:
        return abs(float(table.value("id", sign * vdd, sign * vdd, 0.0)))
    except tables.RangeError:
        return None


def path_checks(plan, geometry, index, line_data, charges, slopes):
    """How far intrinsic charges integrated along two paths disagree at the far corner.

    With line data, the model's intrinsic capacitances are integrated along each path
    from the origin and compared with its own charge difference. Without, the
    integrated table (path b) is compared with path a.
    """
    axes = plan.axes
    origin = tuple(tables.origin_index(axis) for axis in axes)
    result = {}
    for name in tables.CHARGES:
        table_difference = float(charges[name][-1, -1, -1] - charges[name][origin])
        span = float(np.ptp(charges[name]))
        if line_data:
            integrated = {}
            for path in ("a", "b"):
                total = 0.0
                for position in range(3):
                    axis, vectors = line_data[(path, position)]
                    caps = tables.physical("bsim4", {
                        key: vectors[(index, key)]
                        for key in FAMILIES["bsim4"]["capacitances"]}, vectors["vds"] < 0)
                    caps.update({key: np.zeros_like(caps["cgg"])
                                 for key in FAMILIES["bsim4"]["extrinsic"]})
                    slope = tables.charge_slopes("bsim4", caps, geometry.sign,
                                                 "intrinsic")[name][axis]
                    total += tables.from_origin(axes[axis], slope)
                integrated[path] = total
            worst = max(abs(value - table_difference) for value in integrated.values())
            result[name] = {"own_fC": round(table_difference * 1e15, 4),
                            "path_a_fC": round(integrated["a"] * 1e15, 4),
                            "path_b_fC": round(integrated["b"] * 1e15, 4),
                            "span_fC": round(span * 1e15, 4),
                            "worst_of_span_pct": round(100 * worst / span, 3)}
        else:
            along_gate, along_drain, along_body = slopes[name]
            path_a = (tables.from_origin(axes[0], along_gate[:, origin[1], origin[2]])
                      + tables.from_origin(axes[1], along_drain[-1, :, origin[2]])
                      + tables.from_origin(axes[2], along_body[-1, -1, :]))
            result[name] = {"path_a_fC": round(path_a * 1e15, 4),
                            "path_b_fC": round(table_difference * 1e15, 4),
                            "span_fC": round(span * 1e15, 4),
                            "worst_of_span_pct": round(100 * abs(path_a - table_difference)
                                                       / span, 3)}
    return result


def to_actual(geometry, axes, arrays):
    """Turn n-type index order into a p-type device's own voltages, ascending."""
    if geometry.polarity == "n":
        return axes, arrays
    axes = tuple(-np.asarray(axis)[::-1] for axis in axes)
    return axes, {name: np.flip(array) for name, array in arrays.items()}


@dataclass
class TableSet:
    """A set's summary, its table check and the tables kept in memory, checked together."""
    sweep_set: SweepSet
    folder: Path
    plan: Plan
    geometries: list
    summary: dict
    check: dict | None
    tables: dict = field(default_factory=dict)


def load_set(kit, sweep_set, build, plan=None, geometries_list=None, checked=False, keep=None):
    """Read and check a whole set: its summary, every table and, when checked, its check.

    keep names the geometries whose tables stay in memory, every one by default;
    the others are read, checked and dropped.
    """
    plan = plan or sweep_plan(kit)
    geometries_list = geometries_list or geometries(kit)
    folder = tables.table_folder(build, kit.name, sweep_set.name)
    summary_path = folder / "sweep.json"
    if not summary_path.is_file():
        raise tables.TableError(f"{summary_path}: sweep summary not found; the set was never "
                                f"swept or its last sweep did not finish "
                                f"({set_command(kit, sweep_set)})")
    summary = read_record(summary_path, "sweep summary")
    check_summary(summary_path, summary, kit, sweep_set, plan, geometries_list)

    kept, checksums = {}, {}
    for geometry in geometries_list:
        table = load_table(kit, sweep_set, build, geometry, plan)
        checksums[geometry.name] = table.checksum
        if keep is None or geometry.name in keep:
            kept[geometry.name] = table
        del table

    check = None
    if checked:
        check_path = folder / "check.json"
        if not check_path.is_file():
            raise tables.TableError(f"{check_path}: table check not found; check the set "
                                    f"({set_command(kit, sweep_set, 'table-check')})")
        check = read_record(check_path, "table check")
        check_record(check_path, check, kit, sweep_set, checksums)
    return TableSet(sweep_set, folder, plan, list(geometries_list), summary, check, kept)


def clear_set(folder):
    """Remove a set's records, so that no reader takes a set in the making for a whole one."""
    for name in SET_RECORDS:
        (Path(folder) / name).unlink(missing_ok=True)


def build_set(kit, sweep_set, build, command, log=print, geometries_list=None, plan=None):
    """Sweep a set, write one table a geometry and a summary of the run."""
    wall = time.time()
    plan, geometries_list, data, curves, line_data, timing = run_sweep(
        kit, sweep_set, build, log, geometries_list, plan)
    curve_names, curve_files, curve_data = curves
    started = time.process_time()
    family = FAMILIES[plan.family]
    version = ngspice.version()
    vdd = set_vdd(kit, sweep_set)
    folder = tables.table_folder(build, kit.name, sweep_set.name)
    origin = tuple(tables.origin_index(axis) for axis in plan.axes)
    reverse = (plan.axes[1] < 0)[None, :, None]
    deck = deck_digest(kit, sweep_set)
    summary = {"format": tables.FORMAT, "kit": kit.name, "set": sweep_set.name,
               "process": sweep_set.process, "temperature": sweep_set.temperature, "vdd": vdd,
               "ngspice": version, "command": command, "family": plan.family,
               "timing": timing,
               "axes": {name: [float(value) for value in axis]
                        for name, axis in zip(tables.AXES, plan.axes)},
               "geometries": []}

    # Remove the summary and checks first and write the summary last, so that an
    # interrupted sweep leaves a set that every reader refuses
    clear_set(folder)
    for index, geometry in enumerate(geometries_list, 1):
        arrays = {name: data.pop((index, name)) for name in CURRENTS}
        arrays["is"] = -(arrays["id"] + arrays["ig"] + arrays["ib"])

        # Junction and overlap parts, in n-type voltage
        curves = {}
        for group, (_, along) in curve_files.items():
            curves.update(curves_of(plan.family, geometry, index, curve_data[group],
                                    curve_names, curve_data[group][along], group))

        # Take the model's intrinsic charges, or integrate its intrinsic capacitances
        if family["charges"]:
            # ngspice's BSIM4 reports p-type charges with the n-type sign
            charges = tables.physical(plan.family, {name: geometry.sign * data.pop((index, name))
                                                    for name in family["charges"]}, reverse)
            checks = path_checks(plan, geometry, index, line_data, charges, None)
            internal = {name: data.pop((index, name)) for name in family["internal"]}
            voltages = [internal["vgs"], internal["vds"]]
            junctions = junction_voltages(internal, geometry.sign)
            del internal
        else:
            caps = tables.physical(plan.family, {name: data.pop((index, name))
                                                 for name in family["capacitances"]}, reverse)
            caps.update({name: np.zeros_like(caps["cgg"])
                         for name in (*family["extrinsic"], "cgbov")})
            slopes = tables.charge_slopes(plan.family, caps, geometry.sign, "intrinsic")
            del caps
            charges = tables.integrate_table(plan.axes, slopes, origin)
            checks = path_checks(plan, geometry, index, {}, charges, slopes)
            del slopes
            gate, drain, body = np.meshgrid(*plan.axes, indexing="ij")
            voltages = [gate, drain]
            junctions = (body, body - drain)
            del gate, drain, body
        # Add the overlap and junction charges inside the junction reach
        grid = np.meshgrid(*plan.axes, indexing="ij")
        in_reach = grid[2] - grid[1] <= tables.JUNCTION_REACH + 1e-12
        extrinsic = extrinsic_charges(curves, *voltages, junctions, in_reach=in_reach)
        arrays.update({name: charges[name] + extrinsic[name] for name in tables.CHARGES})

        # Keep how far the junction voltages differ from their no-channel curves
        for name, terminal, junction in (("vjs", grid[2], junctions[0]),
                                         ("vjd", grid[2] - grid[1], junctions[1])):
            axis, values = curves["t" + name[1:]]
            base = tables.make_interp_spline(axis, values, k=3)(terminal)
            arrays[name] = geometry.sign * (junction - base)
        del grid, voltages, extrinsic, charges, junctions
        axes, arrays = to_actual(geometry, plan.axes, arrays)
        junction_curves = {name: curve_to_actual(geometry, *curves[name], name.startswith("t"))
                           for name in tables.CURVES}

        meta = table_meta(kit, sweep_set, plan, geometry, version, deck)
        path = folder / f"{geometry.name}.npz"
        tables.write_table(path, meta, axes, arrays, junction_curves)
        del arrays
        load_table(kit, sweep_set, build, geometry, plan)
        summary["geometries"].append({
            "name": geometry.name, "model": geometry.model, "params": geometry.params,
            "cells": list(geometry.cells), "reference": geometry.reference, "charges": checks})
        log(f"  wrote {path}")

    summary["timing"]["python_cpu_s"] = round(time.process_time() - started, 2)
    summary["timing"]["total_wall_s"] = round(time.time() - wall, 2)
    write_summary(folder / "sweep.json", summary)
    return summary
