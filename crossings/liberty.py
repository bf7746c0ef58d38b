# Liberty writer

from pathlib import Path

import numpy as np

from . import logic, store
from .kit import THRESHOLD_KEYS, cell_area
from .measure import Thresholds, arc_tables

LIBRARY_PREFIX = "icy_"


def library_name(kit, corner_name, suffix=""):
    return f"{LIBRARY_PREFIX}{kit.library}{suffix}__{corner_name}"


def liberty_path(build, kit, corner_name, suffix=""):
    name = library_name(kit, corner_name, suffix)
    return Path(build) / "liberty" / kit.name / corner_name / f"{name}.lib"


def values_text(table, indent):
    rows = [", ".join(f"{v:.6g}" for v in row) for row in np.atleast_2d(table)]
    joined = f'", \\\n{indent}"'.join(rows)
    return f'values ("{joined}");'


def index_text(values):
    return '"' + ", ".join(f"{v:.6g}" for v in values) + '"'


def table_group(kind, template, table, indent):
    inner = indent + "  "
    return [f"{indent}{kind} ({template}) {{", f"{inner}{values_text(table, inner + '        ')}",
            f"{indent}}}"]


def pick_slowest(candidates):
    """Per point, the delay of the slowest candidate and the slew of that same candidate."""
    delays = np.array([d for d, s in candidates])
    slews = np.array([s for d, s in candidates])
    which = np.argmax(delays, axis=0)
    rows, columns = np.indices(which.shape)
    return delays[which, rows, columns], slews[which, rows, columns]


def cell_tables(record, thresholds):
    """Timing tables in seconds per (related pin, pin, output edge)."""
    found = {}
    for a in range(len(record["arc_keys"])):
        related, pin = str(record["arc_related"][a]), str(record["arc_pin"][a])
        in_edge, out_edge = str(record["arc_in_edge"][a]), str(record["arc_out_edge"][a])
        found.setdefault((related, pin, out_edge), []).append(
            arc_tables(record, a, thresholds, in_edge, out_edge))
    return {key: pick_slowest(candidates) for key, candidates in found.items()}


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

    # Write outputs with one timing group per related input
    for pin in outputs:
        function = meta["functions"][pin]
        truth = function_table(inputs, function)
        lines += [f"    pin ({pin}) {{", "      direction : output;",
                  f'      function : "{function}";', f"      related_power_pin : {power};",
                  f"      related_ground_pin : {ground};"]
        for related in inputs:
            if (related, pin, "rise") not in tables and (related, pin, "fall") not in tables:
                continue
            lines += ["      timing () {", f'        related_pin : "{related}";',
                      f"        timing_sense : {logic.unateness(inputs, truth, related)};",
                      "        timing_type : combinational;"]
            for edge in ("rise", "fall"):
                if (related, pin, edge) not in tables:
                    continue
                delays, slews = tables[(related, pin, edge)]
                lines += table_group(f"cell_{edge}", template, delays * 1e9, "        ")
                lines += table_group(f"{edge}_transition", template, slews * 1e9, "        ")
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


def write_library(kit, corner_name, records, path, command, thresholds=None, suffix=""):
    """Write one library of every stored cell of a kit and corner."""
    header = dict(kit.thresholds)
    if thresholds is not None:
        header.update(thresholds)
    measure_thresholds = Thresholds.from_header(header)
    corner = kit.corner(corner_name)
    name = library_name(kit, corner_name, suffix)
    lines = [f"/* Generated by: {command} */",
             "/* Tables re-measured from the icy-crossings waveform store (ngspice). */",
             f"library ({name}) {{", "  delay_model : table_lookup;",
             "  technology (cmos);",
             '  time_unit : "1ns";', '  voltage_unit : "1V";', '  current_unit : "1mA";',
             '  pulling_resistance_unit : "1kohm";', '  leakage_power_unit : "1nW";',
             "  capacitive_load_unit (1, pf);"]
    for key in THRESHOLD_KEYS + ("slew_derate_from_library",):
        lines.append(f"  {key} : {header[key]:g};")
    lines += [f"  nom_process : 1;", f"  nom_voltage : {corner.vdd:g};",
              f"  nom_temperature : {corner.temperature:g};"]
    for pin, supply in kit.supplies.items():
        level = corner.vdd if supply["level"] == "vdd" else 0.0
        lines.append(f"  voltage_map ({pin}, {level:g});")
    lines += [f"  operating_conditions ({corner.name}) {{", "    process : 1;",
              f"    voltage : {corner.vdd:g};", f"    temperature : {corner.temperature:g};",
              "  }", f"  default_operating_conditions : {corner.name};"]

    # Add one template per cell grid
    body = []
    for record in records:
        cell = record["meta"]["cell"]
        template = f"grid_{cell}"
        lines += [f"  lu_table_template ({template}) {{",
                  "    variable_1 : input_net_transition;",
                  "    variable_2 : total_output_net_capacitance;",
                  f"    index_1 ({index_text(record['slews'] * 1e9)});",
                  f"    index_2 ({index_text(record['loads'] * 1e12)});", "  }"]
        body += cell_text(kit, record, measure_thresholds, template)
    lines += body + ["}", ""]
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))
    return path


def usable_records(kit, corner_name, cells, build, log=print):
    """Stores of the cells, leaving out any with a failed point."""
    records, left_out = [], []
    for cell in cells:
        record = store.load(store.store_path(build, kit.name, corner_name, cell))
        failures = record["meta"]["failures"]
        if failures:
            left_out.append((cell, failures))
            log(f"{cell} {corner_name}: left out, {len(failures)} failed points, first: "
                f"{failures[0]}")
            continue
        records.append(record)
    return records, left_out
