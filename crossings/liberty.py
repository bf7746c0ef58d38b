# Liberty writer

import math
import re
from pathlib import Path

import numpy as np

from . import characterise as ch
from . import files, grid, logic, provenance, store
from .kit import ROOT, THRESHOLD_KEYS, KitError, cell_area
from .measure import Thresholds, arc_tables

LIBRARY_PREFIX = "icy_"


def library_name(kit, corner_name, suffix=""):
    return f"{LIBRARY_PREFIX}{kit.library}{suffix}__{corner_name}"


def liberty_path(build, kit, corner_name, suffix=""):
    name = library_name(kit, corner_name, suffix)
    return Path(build) / "liberty" / kit.name / corner_name / f"{name}.lib"


# Folder of the libraries of some cells of a corner, below the corner's own folder, where
# sign-off's lib patterns (build/liberty/<kit>/<corner>/*.lib) do not reach
SUBSET_FOLDER = "subsets"


def subset_path(build, kit, corner_name, cells):
    """Library of some cells of a corner alone, named after them."""
    name = files.subset_name(library_name(kit, corner_name), cells)
    return Path(build) / "liberty" / kit.name / corner_name / SUBSET_FOLDER / f"{name}.lib"


def whole_corner(kit, corner_name, cells):
    """Whether cells are every cell built at the corner, in any order."""
    built = kit.built.get(corner_name, [])
    return bool(built) and sorted(cells) == sorted(built)


def values_text(table, indent):
    rows = [", ".join(f"{v:.6g}" for v in row) for row in np.atleast_2d(table)]
    joined = f'", \\\n{indent}"'.join(rows)
    return f'values ("{joined}");'


def limit_text(value):
    return f"{value:.6g}"


def index_text(values):
    return '"' + ", ".join(limit_text(v) for v in values) + '"'


def table_group(kind, template, table, indent):
    inner = indent + "  "
    return [f"{indent}{kind} ({template}) {{", f"{inner}{values_text(table, inner + '        ')}",
            f"{indent}}}"]


def arc_side(record, index):
    """Side state of a stored arc, ((pin, level), ...) in input order, from its key."""
    meta = record["meta"]
    inputs = meta["inputs"]
    key = str(record["arc_keys"][index])
    related = str(record["arc_related"][index])
    prefix = f"{related}>{record['arc_pin'][index]}:{record['arc_in_edge'][index]}:"
    if not key.startswith(prefix):
        raise KitError(f"{meta['cell']}: arc key {key!r} does not begin with {prefix!r}, "
                       f"which its pins and edge give")
    text = key[len(prefix):]
    if text == "-":
        return ()
    side = []
    for item in text.split(","):
        name, _, level = item.partition("=")
        if name not in inputs or name == related or level not in ("0", "1") \
                or name in dict(side):
            raise KitError(f"{meta['cell']}: arc key {key!r} holds side input {item!r}, not "
                           f"one other input of {', '.join(inputs)} at 0 or 1")
        side.append((name, int(level)))
    return tuple(sorted(side, key=lambda item: inputs.index(item[0])))


def state_text(side):
    return ",".join(f"{name}={level}" for name, level in side) or "-"


def when_text(side):
    return "&".join(name if level else f"!{name}" for name, level in side)


def sdf_text(side):
    return " && ".join(f"{name} == 1'b{level}" for name, level in side)


def cell_tables(record, thresholds):
    """Timing tables in seconds per (related pin, pin, side state), then per output edge."""
    found = {}
    for a in range(len(record["arc_keys"])):
        related, pin = str(record["arc_related"][a]), str(record["arc_pin"][a])
        in_edge, out_edge = str(record["arc_in_edge"][a]), str(record["arc_out_edge"][a])
        side = arc_side(record, a)
        tables = found.setdefault((related, pin, side), {})
        if out_edge in tables:
            raise KitError(f"{record['meta']['cell']}: two stored arcs {related}>{pin} at side "
                           f"state {state_text(side)} give a {out_edge} output")
        tables[out_edge] = arc_tables(record, a, thresholds, in_edge, out_edge)
    return found


def cell_text(kit, record, thresholds, template):
    meta = record["meta"]
    name = meta["cell"]
    inputs, outputs = meta["inputs"], meta["outputs"]
    tables = cell_tables(record, thresholds)
    lines = [f"  cell ({name}) {{", f"    area : {cell_area(kit.lef, name):g};"]

    # Write supply and well pins
    for pin, supply in kit.supplies.items():
        lines += [f"    pg_pin ({pin}) {{", f"      pg_type : {supply['pg_type']};",
                  f"      voltage_name : {pin};", "    }"]
    power = next(p for p, s in kit.supplies.items() if s["pg_type"] == "primary_power")
    ground = next(p for p, s in kit.supplies.items() if s["pg_type"] == "primary_ground")

    # Write inputs with their charge-over-swing capacitance (pF)
    for k, pin in enumerate(str(p) for p in record["cap_pins"]):
        rise, fall = record["cap_rise"][k] * 1e12, record["cap_fall"][k] * 1e12
        lines += [f"    pin ({pin}) {{", "      direction : input;",
                  f"      capacitance : {(rise + fall) / 2:.6g};",
                  f"      rise_capacitance : {rise:.6g};", f"      fall_capacitance : {fall:.6g};",
                  f"      related_power_pin : {power};", f"      related_ground_pin : {ground};",
                  "    }"]

    # Write outputs with one timing group per related input and side state
    for pin in outputs:
        function = meta["functions"][pin]
        truth = function_table(inputs, function)
        lines += [f"    pin ({pin}) {{", "      direction : output;",
                  f'      function : "{function}";', f"      related_power_pin : {power};",
                  f"      related_ground_pin : {ground};",
                  f"      max_capacitance : {limit_text(record['loads'][-1] * 1e12)};"]
        for related in inputs:
            states = sorted(side for r, p, side in tables if (r, p) == (related, pin))
            for side in states:
                lines += ["      timing () {", f'        related_pin : "{related}";',
                          f"        timing_sense : {logic.unateness(inputs, truth, related)};",
                          "        timing_type : combinational;"]
                if len(states) > 1:
                    lines += [f'        when : "{when_text(side)}";',
                              f'        sdf_cond : "{sdf_text(side)}";']
                for edge in ("rise", "fall"):
                    if edge not in tables[(related, pin, side)]:
                        continue
                    delays, slews = tables[(related, pin, side)][edge]
                    lines += table_group(f"cell_{edge}", template, delays * 1e9, "        ")
                    lines += table_group(f"{edge}_transition", template, slews * 1e9,
                                         "        ")
                lines.append("      }")
        lines.append("    }")
    lines.append("  }")
    return lines


def function_table(inputs, function):
    """Evaluate a Liberty function string (!, &, |, parentheses) over every vector."""
    expression = function.replace("!", " not ").replace("&", " and ").replace("|", " or ")
    for name in inputs:
        if not name.isidentifier():
            raise logic.LogicError(f"pin name {name!r} can't be evaluated")
    table = {}
    for vector in logic.vectors(inputs):
        table[vector] = int(bool(eval(expression, {"__builtins__": {}},
                                      dict(zip(inputs, vector)))))
    return table


def header_lines(kit, corner, header, name, max_transition):
    """Library attributes ahead of the templates, with max_transition as written in ns."""
    lines = [f"library ({name}) {{", "  delay_model : table_lookup;", "  technology (cmos);",
             '  time_unit : "1ns";', '  voltage_unit : "1V";', '  current_unit : "1mA";',
             '  pulling_resistance_unit : "1kohm";', '  leakage_power_unit : "1nW";',
             "  capacitive_load_unit (1, pf);"]
    for key in THRESHOLD_KEYS + ("slew_derate_from_library",):
        lines.append(f"  {key} : {header[key]:g};")
    lines.append(f"  default_max_transition : {max_transition};")
    lines += ["  nom_process : 1;", f"  nom_voltage : {corner.vdd:g};",
              f"  nom_temperature : {corner.temperature:g};"]
    for pin, supply in kit.supplies.items():
        level = corner.vdd if supply["level"] == "vdd" else 0.0
        lines.append(f"  voltage_map ({pin}, {level:g});")
    lines += [f"  operating_conditions ({corner.name}) {{", "    process : 1;",
              f"    voltage : {corner.vdd:g};", f"    temperature : {corner.temperature:g};",
              "  }", f"  default_operating_conditions : {corner.name};"]
    return lines


def template_lines(record):
    cell = record["meta"]["cell"]
    return [f"  lu_table_template (grid_{cell}) {{", "    variable_1 : input_net_transition;",
            "    variable_2 : total_output_net_capacitance;",
            f"    index_1 ({index_text(record['slews'] * 1e9)});",
            f"    index_2 ({index_text(record['loads'] * 1e12)});", "  }"]


def write_text(path, lines):
    """Write a Liberty file whole, so that a reader never sees part of it."""
    return files.write_text(path, "\n".join(lines))


def write_library(kit, corner_name, records, path, command, thresholds=None, suffix=""):
    """Write one library of stored cells of a kit and corner."""
    header = dict(kit.thresholds)
    if thresholds is not None:
        header.update(thresholds)
    corner = kit.corner(corner_name)
    engine = one_engine(path, [record["meta"]["engine"] for record in records])
    lines = [f"/* Generated by: {command} */",
             f"/* Tables re-measured from the icy-crossings waveform store ({engine}). */"]
    limit = min(record["slews"][-1] for record in records)
    lines += header_lines(kit, corner, header, library_name(kit, corner_name, suffix),
                          limit_text(limit * 1e9))
    body = []
    for record in records:
        lines += template_lines(record)
        body += cell_text(kit, record, Thresholds.from_header(header),
                          f"grid_{record['meta']['cell']}")
    return write_text(path, lines + body + ["}", ""])


# Cell groups

GROUP_FOLDER = "cells"
HASH_KEYS = ("decks", "kit", "grid", "pdk", "store")
HASHES = re.compile(r"/\* hashes: " + " ".join(rf"{key} (\w+)" for key in HASH_KEYS) + r" \*/")
CODE = re.compile(r"/\* code: ((?:\S+ \w+ )+)\*/")
BODY = re.compile(r"^/\* body: (\w+) \*/\n", re.M)
ENGINE = re.compile(r"waveform store \((ngspice|solver)\)\. \*/")
BLOCK = re.compile(r"  /\* begin (template|cell) (\S+) \*/\n(.*?)\n  /\* end \1 \*/", re.S)


def group_path(build, kit_name, corner_name, cell):
    return Path(build) / GROUP_FOLDER / kit_name / corner_name / f"{cell}.lib"


def committed_group_path(root, kit_name, corner_name, cell):
    return Path(root) / "liberty" / kit_name / corner_name / f"{cell}.lib"


def code_keys():
    return provenance.module_keys(provenance.SIMULATION_MODULES + provenance.WRITER_MODULES)


def write_cell_group(kit, corner_name, record, build, root=ROOT):
    """Write one cell of a corner as a library of its own, with the hashes it was made from.

    The store gives the hashes taken when the cell was simulated. The hashes of
    the measurement and Liberty modules are those of the modules writing it now.
    """
    cell = record["meta"]["cell"]
    corner = kit.corner(corner_name)
    recorded = record["meta"].get("hashes", {})
    missing = [key for key in (*provenance.STORE_HASHES,
                               *provenance.module_keys(provenance.SIMULATION_MODULES))
               if key not in recorded]
    if missing:
        raise KitError(f"{cell} at {corner_name}: the store records no hash of "
                       f"{', '.join(missing)} (characterise it again)")
    hashes = dict(recorded, store=provenance.store_digest(record),
                  **provenance.module_hashes(provenance.WRITER_MODULES, root))
    engine = record["meta"]["engine"]
    command = (f"python -m crossings liberty --kit {kit.name} --corner {corner_name} "
               f"--cells {cell}")
    if engine == "solver":
        command = (f"python -m crossings characterise --engine solver --kit {kit.name} "
                   f"--corner {corner_name} --cells {cell}")
    lines = [f"/* Generated by: {command} */",
             f"/* Cell group of {cell} at {corner_name}, re-measured from the icy-crossings "
             f"waveform store ({engine}). */",
             "/* hashes: " + " ".join(f"{key} {hashes[key]}" for key in HASH_KEYS) + " */",
             "/* code: " + " ".join(f"{key} {hashes[key]}" for key in code_keys()) + " */"]
    body = header_lines(kit, corner, kit.thresholds, library_name(kit, corner_name),
                        limit_text(record["slews"][-1] * 1e9))
    body += [f"  /* begin template {cell} */", *template_lines(record), "  /* end template */",
             f"  /* begin cell {cell} */",
             *cell_text(kit, record, Thresholds.from_header(kit.thresholds), f"grid_{cell}"),
             "  /* end cell */", "}", ""]
    body_text = "\n".join(body)
    lines.append(f"/* body: {provenance.digest(body_text)} */")
    return write_text(group_path(build, kit.name, corner_name, cell), lines + body)


def group_engine(path):
    """The engine whose store a cell group was written from."""
    found = ENGINE.search(Path(path).read_text(errors="replace"))
    if not found:
        raise KitError(f"{path}: the cell group names no engine of its waveform store")
    return found.group(1)


def one_engine(path, engines):
    """The one engine of the stores behind a library; a library never mixes them."""
    if len(set(engines)) != 1:
        raise KitError(f"{path}: its cells come from the stores of "
                       f"{', '.join(sorted(set(engines)))}"
                       f"; a library takes one engine's")
    return engines[0]


def read_group(path):
    """Hashes, template and cell text of a cell group file."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise KitError(f"{path}: can't read the cell group ({error})") from None
    hashes = HASHES.search(text)
    code = CODE.search(text)
    blocks = {kind: (name, body) for kind, name, body in BLOCK.findall(text)}
    if not hashes or not code or set(blocks) != {"template", "cell"}:
        raise KitError(f"{path}: not a cell group (hashes, code hashes, template or cell "
                       f"missing)")
    check_body(path, text)
    words = code.group(1).split()
    modules = dict(zip(words[::2], words[1::2]))
    if sorted(modules) != sorted(code_keys()):
        raise KitError(f"{path}: code hashes name {', '.join(sorted(modules))}, not "
                       f"{', '.join(code_keys())}")
    if blocks["template"][0] != path.stem or blocks["cell"][0] != path.stem:
        raise KitError(f"{path}: holds {blocks['cell'][0]}, not {path.stem}")
    check_limits(path, blocks["template"][1], blocks["cell"][1])
    check_tables(path, text, blocks["template"][0], blocks["template"][1])
    check_conditions(path, blocks["cell"][0], blocks["cell"][1])
    return ({**dict(zip(HASH_KEYS, hashes.groups())), **modules}, blocks["template"][1],
            blocks["cell"][1])


def check_body(path, text):
    """Fail unless the group's text after its body line has the hash that line records."""
    found = BODY.findall(text)
    if len(found) != 1:
        raise KitError(f"{path}: {len(found)} body hash lines, not one (write the group again "
                       f"with python -m crossings liberty)")
    body = text[BODY.search(text).end():]
    if provenance.digest(body) != found[0]:
        raise KitError(f"{path}: the group's text does not match its body hash {found[0]} "
                       f"(now {provenance.digest(body)}); it was changed or damaged after it "
                       f"was written")


# Table groups of a cell, with their template and values text
TABLE = re.compile(r"^ *(\w+) \(([^)]*)\) \{\n *values \((.*?)\);\n *\}", re.M | re.S)
VALUES_TEXT = re.compile(r'\s*"[^"]*"(?:\s*,\s*\\?\s*"[^"]*")*\s*')
NUMBERS = re.compile(r"^ *(area|capacitance|rise_capacitance|fall_capacitance|"
                     r"max_capacitance) : ([^;]*);", re.M)


def check_tables(path, text, cell, template):
    """Fail unless every table fits its template's axes and holds finite numbers only."""
    rows, columns = len(index_values(path, template, 1)), len(index_values(path, template, 2))

    # Check each table against the template's axes
    tables = list(TABLE.finditer(text))
    if len(tables) != text.count("values ("):
        raise KitError(f"{path}: {text.count('values (')} values entries, of which "
                       f"{len(tables)} stand in a table group of their own")
    for table in tables:
        line = text.count("\n", 0, table.start()) + 1
        where = f"{path}:{line}: {table.group(1)}"
        if table.group(2) != f"grid_{cell}":
            raise KitError(f"{where} uses template {table.group(2)}, not grid_{cell}")
        if not VALUES_TEXT.fullmatch(table.group(3)):
            raise KitError(f"{where} holds text besides its quoted rows")
        found = re.findall(r'"([^"]*)"', table.group(3))
        if len(found) != rows:
            raise KitError(f"{where} has {len(found)} rows, index_1 has {rows} slews")
        for number, row in enumerate(found, 1):
            words = row.split(",")
            if len(words) != columns:
                raise KitError(f"{where} row {number} has {len(words)} values, index_2 has "
                               f"{columns} loads")
            for word in words:
                if not finite(word):
                    raise KitError(f"{where} row {number} holds {word.strip()!r}, not a "
                                   f"finite number")

    # Check the area and capacitances
    for match in NUMBERS.finditer(text):
        if not finite(match.group(2)):
            line = text.count("\n", 0, match.start()) + 1
            raise KitError(f"{path}:{line}: {match.group(1)} {match.group(2)!r} is not a "
                           f"finite number")


def finite(word):
    try:
        return math.isfinite(float(word))
    except ValueError:
        return False


def index_values(path, template, index):
    """Values of index_1 or index_2 of a template, as written; finite, positive and rising."""
    match = re.search(rf'index_{index} \("([^"]*)"\);', template)
    try:
        values = [float(word) for word in match.group(1).split(",")]
    except (AttributeError, ValueError):
        raise KitError(f"{path}: template lacks a numeric index_{index}") from None
    if not all(math.isfinite(v) and v > 0 for v in values) \
            or any(b <= a for a, b in zip(values, values[1:])):
        raise KitError(f"{path}: template index_{index} is not a rising list of finite "
                       f"positive numbers")
    return values


def max_transition(templates):
    """Largest input slew (ns) that every cell's grid holds, from (path, template) pairs.

    A library's default_max_transition keeps OpenSTA inside the characterised range
    of every cell, so it is the least of the grids' last slews.
    """
    if not templates:
        raise KitError("no template to take a transition limit from")
    return min(index_values(path, template, 1)[-1] for path, template in templates)


def check_limits(path, template, body):
    """Fail unless every output's max_capacitance is the last load of the cell's own grid."""
    last = index_values(path, template, 2)[-1]
    outputs = re.findall(r"pin \((\S+)\) \{\n\s+direction : output;(.*?)\n    \}", body, re.S)
    if not outputs:
        raise KitError(f"{path}: cell has no output pin")
    for pin, text in outputs:
        found = re.findall(r"max_capacitance : ([^;]*);", text)
        if len(found) != 1:
            raise KitError(f"{path}: output {pin} has {len(found)} max_capacitance entries, "
                           f"not one")
        try:
            value = float(found[0])
        except ValueError:
            raise KitError(f"{path}: output {pin} max_capacitance {found[0]!r} is not a "
                           f"number") from None
        if value != last:
            raise KitError(f"{path}: output {pin} max_capacitance {found[0]} pF is not the "
                           f"last load of its grid, {limit_text(last)} pF")


# Pins of a cell, timing groups of a pin and attributes of a group, as the writer indents them
PIN = re.compile(r"^    pin \((\S+)\) \{\n      direction : (\w+);\n(.*?)^    \}$", re.M | re.S)
TIMING = re.compile(r"^      timing \(\) \{\n(.*?)^      \}$", re.M | re.S)
SDF_TERM = re.compile(r"\s*(\w+)\s*==\s*1'b([01])\s*")


def attribute(where, text, name, needed):
    """Value of an attribute of a timing group, without its quotes; None if absent and allowed."""
    found = re.findall(rf'^        {name} : "?([^";]*)"?;$', text, re.M)
    if len(found) != len(re.findall(rf"\b{name}\s*:", text)):
        raise KitError(f"{where}: a {name} entry is not in the form the writer gives it")
    if len(found) > 1 or (needed and not found):
        raise KitError(f"{where}: a timing group holds {len(found)} {name} entries, not one")
    return found[0] if found else None


def condition_states(where, others, related, when):
    """Side states, as level tuples over others, that a when expression allows."""
    if not re.fullmatch(r"[\w\s!&|()]+", when):
        raise KitError(f'{where}: when "{when}" can\'t be parsed')
    for word in re.findall(r"\w+", when):
        if word == related:
            raise KitError(f'{where}: when "{when}" names its own related pin {related}')
        if word not in others:
            raise KitError(f'{where}: when "{when}" names {word}, which is no other input '
                           f'({", ".join(others)})')
    try:
        table = function_table(others, when)
    except (SyntaxError, TypeError) as error:
        reason = error.msg if isinstance(error, SyntaxError) else str(error)
        raise KitError(f'{where}: when "{when}" can\'t be parsed ({reason})') from None
    return {vector for vector, level in table.items() if level}


def sdf_states(where, others, related, sdf_cond):
    """Side states, as level tuples over others, that an sdf_cond conjunction allows."""
    levels = {}
    for term in sdf_cond.split("&&"):
        match = SDF_TERM.fullmatch(term)
        if not match or match.group(1) in levels or match.group(1) not in others:
            raise KitError(f"{where}: sdf_cond \"{sdf_cond}\" is not a conjunction of other "
                           f"inputs ({', '.join(others)}) each == 1'b0 or 1'b1 once")
        levels[match.group(1)] = int(match.group(2))
    return {vector for vector in logic.vectors(others)
            if all(vector[others.index(name)] == level for name, level in levels.items())}


def states_text(others, states):
    return "; ".join(state_text(zip(others, vector)) for vector in sorted(states)) or "none"


def check_conditions(path, cell, body):
    """Fail unless each pin pair has one unconditional timing group or when groups alone.

    The when groups of a pin pair must allow disjoint side states, each with an
    sdf_cond of the same states, and together every side state that sensitises
    the pair, so that OpenSTA's worst over them is the worst state.
    """
    pins = PIN.findall(body)
    inputs = [name for name, direction, _ in pins if direction == "input"]
    groups = [(pin, timing) for pin, direction, text in pins if direction == "output"
              for timing in TIMING.findall(text)]
    if len(groups) != body.count("timing ("):
        raise KitError(f"{path}: {cell} has {body.count('timing (')} timing groups, of which "
                       f"{len(groups)} stand in an output pin in the writer's form")

    # Collect each pin pair's conditions
    pairs = {}
    for pin, timing in groups:
        where = f"{path}: {cell} pin {pin}"
        related = attribute(where, timing, "related_pin", True)
        if related not in inputs:
            raise KitError(f"{where}: related_pin {related} is not an input of the cell")
        where = f"{path}: {cell} {related}>{pin}"
        pairs.setdefault((related, pin), []).append(
            (attribute(where, timing, "when", False), attribute(where, timing, "sdf_cond", False)))

    # Check each pair's conditions
    functions = {pin: re.findall(r'^      function : "([^"]*)";$', text, re.M)
                 for pin, direction, text in pins if direction == "output"}
    for (related, pin), found in pairs.items():
        where = f"{path}: {cell} {related}>{pin}"
        others = [name for name in inputs if name != related]
        whens = [when for when, _ in found if when is not None]
        if any(when is None and sdf is not None for when, sdf in found):
            raise KitError(f"{where}: an sdf_cond stands in a timing group without when")
        if len(whens) < len(found):
            if len(found) > 1:
                named = "".join(f', when "{when}"' for when in whens)
                raise KitError(f"{where}: {len(found) - len(whens)} unconditional and "
                               f"{len(whens)} when timing groups{named}; an unconditional "
                               f"group stands alone")
            continue
        owners = {}
        for when, sdf_cond in found:
            allowed = condition_states(where, others, related, when)
            if not allowed:
                raise KitError(f'{where}: when "{when}" allows no side state')
            if sdf_cond is None:
                raise KitError(f'{where}: when "{when}" has no sdf_cond')
            named = sdf_states(where, others, related, sdf_cond)
            if named != allowed:
                raise KitError(f'{where}: sdf_cond "{sdf_cond}" names side state '
                               f'{states_text(others, named)}, when "{when}" allows '
                               f'{states_text(others, allowed)}')
            for vector in sorted(allowed):
                if vector in owners:
                    raise KitError(f'{where}: when "{owners[vector]}" and when "{when}" both '
                                   f'allow side state {states_text(others, [vector])}')
                owners[vector] = when

        # Check that the states are those the function sensitises
        if len(functions.get(pin, [])) != 1:
            raise KitError(f"{path}: {cell} output {pin} has {len(functions.get(pin, []))} "
                           f"function entries, not one")
        try:
            truth = function_table(inputs, functions[pin][0])
        except (SyntaxError, NameError, TypeError, logic.LogicError) as error:
            raise KitError(f'{path}: {cell} output {pin} function "{functions[pin][0]}" '
                           f"can't be evaluated ({error})") from None
        wanted = {tuple(level for _, level in arc.side)
                  for arc in logic.arcs_of(inputs, pin, truth) if arc.related_pin == related}
        if set(owners) != wanted:
            raise KitError(f"{where}: when groups allow side states "
                           f"{states_text(others, owners)}, the function "
                           f"\"{functions[pin][0]}\" sensitises {states_text(others, wanted)}")


def grids_file(kit, root=ROOT):
    return Path(root) / "kits" / f"{kit.name}.grids.toml"


def current_hashes(kit, corner_name, cell, grids_path, root=ROOT, writer=True):
    """Hashes of the files a cell would be made from now, with its grid from grids_path.

    With writer, the hashes of the measurement and Liberty modules are included,
    which a cell group records and a store does not.
    """
    axes = grid.read_grids(grids_path).get((cell, corner_name))
    if axes is None:
        raise KitError(f"{grids_path}: no grid for {cell} at {corner_name}")
    slews, loads = axes
    found = provenance.hashes(kit, kit.corner(corner_name), slews, loads, ch.settings(), root)
    if writer:
        found.update(provenance.module_hashes(provenance.WRITER_MODULES, root))
    return found


# What each hash stands for, in messages; a module stands for itself
HASH_NAMES = {"decks": "deck templates, simulator settings and ngspice version",
              "kit": "kit entries",
              "grid": "grid axes", "pdk": "PDK files"}


def changed_hashes(recorded, current):
    """Each hash that differs, as 'grid axes (grid hash a, now b)'."""
    return [f"{HASH_NAMES.get(key, key)} ({key} hash {recorded.get(key)}, now {current[key]})"
            for key in current if recorded.get(key) != current[key]]


def stale_groups(kit, root=ROOT):
    """Committed cell groups whose hashes differ from the current files, and missing ones."""
    root = Path(root)
    found = []
    wanted = {(cell, corner) for corner, cells in kit.built.items() for cell in cells}
    for path in sorted((root / "liberty" / kit.name).glob("*/*.lib")):
        cell, corner = path.stem, path.parent.name
        if (cell, corner) not in wanted:
            found.append(f"{path}: {cell} is not built at {corner} in {kit.path.name}")
            continue
        recorded, _, _ = read_group(path)
        try:
            current = current_hashes(kit, corner, cell, grids_file(kit, root), root)
        except KitError as error:
            found.append(f"{path}: {error}")
            continue
        found += [f"{path}: {change} differs" for change in changed_hashes(recorded, current)]
    for cell, corner in sorted(wanted):
        if not committed_group_path(root, kit.name, corner, cell).is_file():
            found.append(f"{committed_group_path(root, kit.name, corner, cell)}: "
                         f"no committed cell group")
    return found


def check_store_current(kit, corner_name, record, path, grids_path, root=ROOT):
    """Fail unless a store was made from the current files."""
    cell = record["meta"]["cell"]
    recorded = record["meta"].get("hashes")
    if recorded is None:
        raise store.StoreError(f"{path}: the store records no hashes (characterise "
                               f"{cell} again)")
    changes = changed_hashes(recorded, current_hashes(kit, corner_name, cell, grids_path, root,
                                                      writer=False))
    if changes:
        raise store.StoreError(stale_message(path, cell, changes))


def stale_message(path, cell, changes, advice="characterise it again"):
    return (f"{path}: {cell} was made from other files than the current ones: "
            f"{'; '.join(changes)} ({advice})")


# What to do about a committed group made from other files
RENEW_COMMITTED = "run make all, then make samples to commit every group afresh"


def built_advice(recorded, root=ROOT):
    """What to do about a group built here: write it again where only the writer changed."""
    writer = provenance.module_hashes(provenance.WRITER_MODULES, root)
    if any(recorded.get(key) != value for key, value in writer.items()):
        return "write it again with python -m crossings liberty, or characterise it again"
    return "characterise it again"


def holds_cell(path, cell):
    """Whether a library holds a cell; one that another cell's task removes holds none."""
    try:
        return f"  cell ({cell}) {{" in Path(path).read_text(errors="replace")
    except FileNotFoundError:
        return False


def withdraw(kit, corner_name, cell, build, keep=(), log=print):
    """Remove a cell's store, failure marker and group, and the corner library that holds it.

    A characterisation calls this before its first run, so that a run that fails
    leaves nothing in the build folder that claims the cell. Paths in keep stay.
    """
    paths = [store.store_path(build, kit.name, corner_name, cell),
             store.failure_path(build, kit.name, corner_name, cell),
             group_path(build, kit.name, corner_name, cell)]
    paths += [library for library in libraries(build, kit, corner_name)
              if holds_cell(library, cell)]
    # Another cell of the corner may remove the same library at the same time
    for path in paths:
        if path in keep:
            continue
        try:
            path.unlink()
        except FileNotFoundError:
            continue
        log(f"removed {path}, which {cell} replaces")


def libraries(build, kit, corner_name):
    """The corner's library and every library of some of its cells, as paths."""
    subsets = liberty_path(build, kit, corner_name).parent / SUBSET_FOLDER
    return [liberty_path(build, kit, corner_name), *sorted(subsets.glob("*.lib"))]


def withdraw_changed(kit, corner_name, cells, build, log=print):
    """Remove each library of the corner whose text of one of cells differs from its group.

    A library that holds the old tables of a cell whose group was just written
    again no longer agrees with the groups, so it goes until the next assembly.
    """
    for library in libraries(build, kit, corner_name):
        if not library.is_file():
            continue
        text = library.read_text(errors="replace")
        for cell in cells:
            if not holds_cell(library, cell):
                continue
            _, template, body = read_group(group_path(build, kit.name, corner_name, cell))
            if template not in text or body not in text:
                library.unlink()
                log(f"removed {library}, whose {cell} differs from the group just written "
                    f"(assemble the corner again)")
                break


def assemble(kit, corner_name, cells, build, root=ROOT, log=print, grids_path=None,
             command=None, committed=True, store_check=None):
    """Write a corner's library from the cell groups built here, else the committed ones.

    Cells that are every cell built at the corner give the corner's library.
    Fewer give a library of those cells alone under subset_path, which never
    takes the corner's name. A cell characterised here whose store holds failed
    points, or whose run ended before it could store the cell, is left out,
    never replaced by its committed group. Every group taken must match the
    current files. An assembly that stops removes the library it was writing.
    Without committed, a cell with no store here stops the assembly, and
    store_check(record, path) is called on each store taken.
    """
    if not cells:
        raise KitError(f"{kit.name} {corner_name}: no cells to assemble")
    if whole_corner(kit, corner_name, cells):
        cells, library = kit.built[corner_name], liberty_path(build, kit, corner_name)
    else:
        library = subset_path(build, kit, corner_name, cells)
    try:
        return assemble_groups(kit, corner_name, cells, build, root, log, grids_path,
                               library, command, committed, store_check)
    except (KitError, store.StoreError):
        library.unlink(missing_ok=True)
        raise


def assemble_groups(kit, corner_name, cells, build, root, log, grids_path, library, command,
                    committed, store_check):
    corner = kit.corner(corner_name)
    grids_path = grids_path or grids_file(kit, root)
    templates, bodies, left_out, sources = [], [], [], []
    for cell in cells:
        stored = store.store_path(build, kit.name, corner_name, cell)
        marker = store.failure_path(build, kit.name, corner_name, cell)
        built = group_path(build, kit.name, corner_name, cell)
        if marker.is_file():
            left_out.append(cell)
            reason = marker.read_text(errors="replace").strip()
            log(f"{cell} {corner_name}: left out, its characterisation failed ({reason})")
            continue
        if stored.is_file():
            record = store.load(stored)
            if store_check is not None:
                store_check(record, stored)
            failures = record["meta"]["failures"]
            if failures:
                left_out.append(cell)
                log(f"{cell} {corner_name}: left out, {len(failures)} failed points, first: "
                    f"{failures[0]}")
                continue
            if not built.is_file():
                raise KitError(f"{built}: no cell group beside the store {stored} "
                               f"(run python -m crossings liberty)")
            path = built
            if read_group(path)[0]["store"] != provenance.store_digest(record):
                raise KitError(f"{built}: was not written from the store {stored} "
                               f"(run python -m crossings liberty)")
        elif not committed:
            raise KitError(f"{cell} at {corner_name}: no store in {build}, and the committed "
                           f"groups are not of its engine (characterise it there)")
        else:
            path = committed_group_path(root, kit.name, corner_name, cell)
            if not path.is_file():
                raise KitError(f"{cell} at {corner_name}: neither a store in {build} nor a "
                               f"committed cell group {path}")
        recorded, template, body = read_group(path)
        grids_of_group = grids_path if path == built else grids_file(kit, root)
        changes = changed_hashes(recorded, current_hashes(kit, corner_name, cell,
                                                          grids_of_group, root))
        if changes:
            raise KitError(stale_message(path, cell, changes,
                                         built_advice(recorded, root) if path == built
                                         else RENEW_COMMITTED))
        templates.append(template)
        bodies.append(body)
        sources.append(str(path))
    if not bodies:
        raise KitError(f"{kit.name} {corner_name}: no cell could be written")
    whole = library == liberty_path(build, kit, corner_name)
    if command is None:
        command = f"python -m crossings assemble --kit {kit.name} --corner {corner_name}"
        command += "" if whole else f" --cells {' '.join(cells)}"
    engine = one_engine(library, [group_engine(source) for source in sources])
    lines = [f"/* Generated by: {command} */",
             f"/* Cell groups re-measured from the icy-crossings waveform store ({engine}). */"]
    if not whole:
        lines.append(f"/* Cells {', '.join(cells)} alone, not the library of {corner_name}. */")
    limit = max_transition(list(zip(sources, templates)))
    lines += header_lines(kit, corner, kit.thresholds, library_name(kit, corner_name),
                          limit_text(limit))
    path = write_text(library, lines + templates + bodies + ["}", ""])
    for source in sources:
        log(f"  {source}")
    return path, left_out
