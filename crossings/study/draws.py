# Drawn chains of a kit and corner

import numpy as np

from ..logic import Arc

# Seed of every draw, with the kit, corner, pair and net kind folded in
SEED = 20261221

NET_KINDS = ("lumped", "pi")

# Pi resistance range, and the part of the driver's heaviest load that a net may take
RESISTANCE = (100.0, 2000.0)
NET_SHARE_OF_LOAD = 0.5

# Largest 10-90 time of a pi net's far node alone (2.2 R C_far) as a part of the load cell's
# largest slew, so that the load pin's slew stays inside the load's receiver grid
FAR_SHARE_OF_SLEW = 0.5

# Slew and net of the point drawn in the slow-slew, light-net corner: the top fifth of the
# slew range in log, and nets up to twice the lightest grid load
SLOW_PART = 0.2
LIGHT_FACTOR = 2.0

# Nearest a drawn value may come to a grid line, as a ratio
OFF_GRID = 1.005


class DrawError(Exception):
    """A cell or arc that a chain can't be drawn from."""


def parse_arc(key):
    """The Arc of a stored key such as 'B1>Y:fall:A1=0,A2=1'."""
    try:
        pins, in_edge, state = key.split(":")
        related, pin = pins.split(">")
        side = () if state == "-" else tuple(
            (name, int(level)) for name, level in (item.split("=") for item in state.split(",")))
    except ValueError:
        raise DrawError(f"arc key {key!r} is not PIN>OUT:EDGE:STATE") from None
    if in_edge not in ("rise", "fall") or any(level not in (0, 1) for _, level in side):
        raise DrawError(f"arc key {key!r} has an unknown edge or level")
    return Arc(related, pin, in_edge, None, side)


def arcs_of(keys, out_edges):
    """Arcs of a cell from its stored keys and output edges."""
    arcs = []
    for key, out_edge in zip(keys, out_edges):
        arc = parse_arc(str(key))
        arcs.append(Arc(arc.related_pin, arc.pin, arc.in_edge, str(out_edge), arc.side))
    return arcs


def log_uniform(generator, low, high, grid=()):
    """A value drawn log-uniform in [low, high] and never within OFF_GRID of a grid line."""
    if not 0 < low < high:
        raise DrawError(f"range {low:.4g} to {high:.4g} is empty")
    for _ in range(100):
        value = float(np.exp(generator.uniform(np.log(low), np.log(high))))
        if all(abs(np.log(value / line)) > np.log(OFF_GRID) for line in grid):
            return value
    raise DrawError(f"no value off the grid in {low:.4g} to {high:.4g} after 100 draws")


def seed_of(kit, corner, driver, load, net):
    """A fixed seed for one kit, corner, pair and net kind (or 'pin' for the pair's pin)."""
    text = "/".join((kit, corner, driver, load, net))
    return [SEED] + [ord(character) for character in text]


def draw(kit, corner, driver, load, net, count, chain_type):
    """count chains of a pair and net kind; driver and load are dicts of name, arcs, slews, loads.

    The driver switches on its first input, both input edges in turn. The load pin is
    drawn once for the pair, the same for both net kinds, because the chains of one
    ngspice session share their net pins. Any side state of either stage is drawn for each chain. The
    first chain lies in the slow-slew, light-net corner.
    """
    if net not in NET_KINDS:
        raise DrawError(f"net kind {net!r} is not one of {', '.join(NET_KINDS)}")
    pins = np.random.default_rng(seed_of(kit, corner, driver["name"], load["name"], "pin"))
    pin = load["inputs"][int(pins.integers(len(load["inputs"])))]
    generator = np.random.default_rng(seed_of(kit, corner, driver["name"], load["name"], net))
    first_pin = driver["inputs"][0]
    slews, loads = np.asarray(driver["slews"]), np.asarray(driver["loads"])
    heaviest = loads[-1] * NET_SHARE_OF_LOAD
    chains = []
    for index in range(count):
        in_edge = "rise" if index % 2 == 0 else "fall"
        choices = [a for a in driver["arcs"] if a.related_pin == first_pin and a.in_edge == in_edge]
        if not choices:
            raise DrawError(f"{driver['name']}: no {in_edge} arc from {first_pin}")
        driver_arc = choices[int(generator.integers(len(choices)))]
        choices = [a for a in load["arcs"]
                   if a.related_pin == pin and a.in_edge == driver_arc.out_edge]
        if not choices:
            raise DrawError(f"{load['name']}: no {driver_arc.out_edge} arc from {pin}")
        load_arc = choices[int(generator.integers(len(choices)))]

        # Draw slew and net, the first in the slow-slew, light-net corner
        slow = index == 0
        low_slew = np.exp(np.log(slews[-1]) - SLOW_PART * np.log(slews[-1] / slews[0])) \
            if slow else slews[0]
        slew = log_uniform(generator, low_slew, slews[-1], slews)
        top = loads[0] * LIGHT_FACTOR if slow else heaviest
        if net == "lumped":
            near, resistance, far = log_uniform(generator, loads[0], top, loads), 0.0, 0.0
        else:
            near = log_uniform(generator, loads[0] / 2, top / 2)
            for _ in range(100):
                far = log_uniform(generator, loads[0] / 2, top / 2)
                resistance = log_uniform(generator, *RESISTANCE)
                if 2.2 * resistance * far <= FAR_SHARE_OF_SLEW * load["slews"][-1]:
                    break
            else:
                raise DrawError(f"no pi net with a far node faster than "
                                f"{FAR_SHARE_OF_SLEW * load['slews'][-1] * 1e12:.0f} ps after "
                                f"100 draws")
        out_load = log_uniform(generator, load["loads"][0], load["loads"][-1], load["loads"])
        chains.append(chain_type(driver=driver["name"], driver_arc=driver_arc,
                                 load=load["name"], load_arc=load_arc, slew=slew, net=net,
                                 c_near=near, resistance=resistance, c_far=far,
                                 out_load=out_load))
    return chains
