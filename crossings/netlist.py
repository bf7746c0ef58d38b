# Cell netlists

from dataclasses import dataclass
from pathlib import Path

from .kit import KitError


@dataclass(frozen=True)
class Subckt:
    name: str
    ports: tuple
    lines: tuple


def logical_lines(path):
    """Yield SPICE lines with '+' continuations joined."""
    current = None
    try:
        handle = open(path, errors="replace")
    except FileNotFoundError:
        raise KitError(f"{path}: netlist not found") from None
    with handle:
        for raw in handle:
            line = raw.rstrip("\n")
            if line.startswith("+"):
                if current is None:
                    raise KitError(f"{path}: continuation line with nothing before it")
                current += " " + line[1:].strip()
                continue
            if current is not None:
                yield current
            current = line
    if current is not None:
        yield current


def read_subckt(path, cell):
    inside = None
    for line in logical_lines(path):
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1] == cell:
            ports = tuple(word for word in words[2:] if "=" not in word)
            inside = (ports, [])
            continue
        if inside is not None:
            if keyword == ".ends":
                return Subckt(cell, inside[0], tuple(inside[1]))
            if not line.startswith("*"):
                inside[1].append(line)
    if inside is not None:
        raise KitError(f"{path}: subckt {cell} has no .ends")
    raise KitError(f"{path}: no subckt {cell}")


def signal_ports(subckt, supplies):
    """Ports that are neither supply nor well pins, in .subckt order."""
    return [port for port in subckt.ports if port not in supplies]


def classify_ports(subckt, supplies, outputs):
    signals = signal_ports(subckt, supplies)
    inputs = [port for port in signals if port not in outputs]
    return inputs, [port for port in signals if port in outputs]


def device_drains(subckt):
    """Nets that a device's drain or source touches (for output detection)."""
    nets = set()
    for line in subckt.lines:
        words = line.split()
        if words and words[0][0].upper() in "XM" and len(words) >= 5:
            nets.update((words[1], words[3]))
    return nets


def find_outputs(subckt, supplies):
    """A signal port is an output when a channel terminal reaches it."""
    channel = device_drains(subckt)
    outputs = [port for port in signal_ports(subckt, supplies) if port in channel]
    if not outputs:
        raise KitError(f"subckt {subckt.name}: no output port found")
    return outputs


def write_subckt(subckt, path):
    text = [f".subckt {subckt.name} {' '.join(subckt.ports)}", *subckt.lines,
            f".ends {subckt.name}", ""]
    Path(path).write_text("\n".join(text))
