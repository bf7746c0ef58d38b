# Two-stage chains in ngspice

import math
import time
from dataclasses import dataclass
from pathlib import Path

from .. import characterise as ch
from .. import ngspice, store
from ..logic import Arc
from ..ngspice import NgspiceError, number

# Net kinds of a chain
NETS = ("lumped", "pi")

# Resistance that stands for no resistance where a lumped chain runs in a deck wired for pi
# nets. With the load pin's few femtofarads it is a few femtoseconds, and ngspice runs a
# deck of sky130_fd_sc_hd__clkbuf_8 chains about six times faster than with 1 mohm.
SHORT = 1.0

# Default plan: step limit as a share of the input ramp, its ceiling, and the settling window
DEFAULT_STEPS_PER_RAMP = 40
DEFAULT_STEP_CEILING = 2e-12
DEFAULT_SETTLE = 10e-9

# Nodes of a chain's results, in the order they are written
NODES = ("input", "driver", "load", "output")


class ChainError(Exception):
    """A chain or a set of chains that cannot share one ngspice session."""


@dataclass(frozen=True)
class Chain:
    driver: str
    driver_arc: Arc
    load: str
    load_arc: Arc
    slew: float
    net: str
    c_near: float
    resistance: float
    c_far: float
    out_load: float

    @property
    def label(self):
        return (f"{self.driver} {self.driver_arc.key} -> {self.load} {self.load_arc.key}, "
                f"{self.net} net, slew {self.slew * 1e12:.1f} ps")


@dataclass(frozen=True)
class Session:
    """Results of one ngspice session of chains: per chain a dict of store.Edge or a reason."""
    results: list
    deck_hash: str
    seconds: float
    count: int

    @property
    def seconds_per_chain(self):
        return self.seconds / self.count


def cell_arcs(kit, corner, cells, folder):
    """Arcs of each named cell, from one truth-table session of the distinct cells."""
    names = list(dict.fromkeys(cells))
    setups = ch.setup_cells(kit, names)
    ch.truth_tables(kit, corner, setups, folder)
    return {setup.name: setup.arcs for setup in setups}


def input_duration(kit, chain):
    return ch.ramp_duration(chain.slew, kit.thresholds, chain.driver_arc.in_edge)


def default_plan(kit, chain):
    """Step limit and stop time of a chain that is given no plan.

    The step is the smaller of a 40th of the input ramp and 2 ps, and the run stops
    10 ns after the ramp ends. No survey is run first, since a survey session would
    pay the model load a second time. The study passes plans from its own
    prediction of the edges, and this default serves tests and one-off runs.
    """
    duration = input_duration(kit, chain)
    return (min(duration / DEFAULT_STEPS_PER_RAMP, DEFAULT_STEP_CEILING),
            ch.RAMP_START + duration + DEFAULT_SETTLE)


# Checks

def check_arc(setup, arc, side_of, where):
    if not isinstance(arc, Arc):
        raise ChainError(f"{where}: {side_of} arc is not a logic.Arc")
    if arc.related_pin not in setup.inputs or arc.pin not in setup.outputs:
        raise ChainError(f"{where}: {side_of} arc {arc.key} does not run from an input to an "
                         f"output of {setup.name} (inputs {setup.inputs}, outputs "
                         f"{setup.outputs})")
    others = sorted(pin for pin in setup.inputs if pin != arc.related_pin)
    if sorted(pin for pin, _ in arc.side) != others \
            or any(level not in (0, 1) for _, level in arc.side):
        raise ChainError(f"{where}: {side_of} arc {arc.key} must hold each of {others} at 0 "
                         f"or 1")
    for edge in (arc.in_edge, arc.out_edge):
        if edge not in ("rise", "fall"):
            raise ChainError(f"{where}: {side_of} arc {arc.key} has edge {edge!r}")


def check_values(chain, where):
    values = {"slew": chain.slew, "c_near": chain.c_near, "resistance": chain.resistance,
              "c_far": chain.c_far, "out_load": chain.out_load}
    strange = [name for name, value in values.items()
               if not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0]
    if strange:
        raise ChainError(f"{where}: {', '.join(strange)} must be finite and not negative")
    if chain.slew <= 0 or chain.c_near <= 0 or chain.out_load <= 0:
        raise ChainError(f"{where}: slew, c_near and out_load must be positive")
    if chain.net == "lumped" and (chain.resistance != 0 or chain.c_far != 0):
        raise ChainError(f"{where}: a lumped net takes no resistance or c_far (given "
                         f"{chain.resistance:g} ohm, {chain.c_far:g} F)")
    if chain.net == "pi" and (chain.resistance <= 0 or chain.c_far <= 0):
        raise ChainError(f"{where}: a pi net needs a positive resistance and c_far")


def check_chains(chains, setups):
    """Fail unless the chains can share one deck: one driver, load and pair of net pins."""
    if not chains:
        raise ChainError("no chains to run")
    first = chains[0]
    for index, chain in enumerate(chains):
        if not isinstance(chain, Chain):
            raise ChainError(f"chain {index} is not a Chain")
        where = f"chain {index} ({chain.driver} -> {chain.load})"

        # Refuse a chain that the first chain's deck cannot hold
        shared = {"driver": (chain.driver, first.driver), "load": (chain.load, first.load),
                  "driver pin": (chain.driver_arc.pin, first.driver_arc.pin),
                  "load pin": (chain.load_arc.related_pin, first.load_arc.related_pin)}
        differing = [f"{name} {mine} against {theirs}" for name, (mine, theirs)
                     in shared.items() if mine != theirs]
        if differing:
            raise ChainError(f"{where}: one session runs one driver, load and pair of net "
                             f"pins; this chain has {'; '.join(differing)} of chain 0")
        if chain.net not in NETS:
            raise ChainError(f"{where}: net {chain.net!r} is not one of {', '.join(NETS)}")

        check_arc(setups[0], chain.driver_arc, "driver", where)
        check_arc(setups[1], chain.load_arc, "load", where)
        if chain.load_arc.in_edge != chain.driver_arc.out_edge:
            raise ChainError(f"{where}: load arc {chain.load_arc.key} takes a "
                             f"{chain.load_arc.in_edge} edge, the driver gives "
                             f"{chain.driver_arc.out_edge}")
        check_values(chain, where)


def check_plan(kit, chain, plan, index):
    try:
        step, stop = (float(value) for value in plan)
    except (TypeError, ValueError):
        raise ChainError(f"chain {index}: plan {plan!r} is not (step, stop)") from None
    end = ch.RAMP_START + input_duration(kit, chain)
    if not (math.isfinite(step) and math.isfinite(stop)) or step <= 0 or stop <= end:
        raise ChainError(f"chain {index}: plan step {step:g} s and stop {stop:g} s must be "
                         f"positive and stop after the input ramp ends at {end:g} s")
    return step, stop


# Deck

def driver_pin(setups, chain):
    return setups[0].node(chain.driver_arc.pin)


def wiring_of(chains):
    """Net of a deck: pi where any chain has a pi net, else lumped."""
    return "pi" if any(chain.net == "pi" for chain in chains) else "lumped"


def load_pin(setups, chain, wiring):
    """Node of the load pin; in a lumped deck the driver pin node itself."""
    if wiring == "lumped":
        return driver_pin(setups, chain)
    return setups[1].node(chain.load_arc.related_pin)


def probes(setups, chain, wiring):
    """Node of each result, in the order of NODES."""
    return (setups[0].node(chain.driver_arc.related_pin), driver_pin(setups, chain),
            load_pin(setups, chain, wiring), setups[1].node(chain.load_arc.pin))


def instance_lines(kit, setups, chain, wiring):
    """Both cells, their input sources and their idle output loads."""
    net_pins = {(0, chain.driver_arc.pin): driver_pin(setups, chain),
                (1, chain.load_arc.related_pin): load_pin(setups, chain, wiring)}
    lines = []
    for setup in setups:
        nets = []
        for port in setup.subckt.ports:
            if port in kit.supplies:
                nets.append("nvdd" if kit.supplies[port]["level"] == "vdd" else "0")
            else:
                nets.append(net_pins.get((setup.index, port), setup.node(port)))
        lines.append(f"x{setup.index} {' '.join(nets)} {setup.name}")
    driver, load = setups
    for setup in setups:
        for pin in setup.inputs:
            if (setup.index, pin) not in net_pins:
                lines.append(f"{setup.source(pin)} {setup.node(pin)} 0 pwl(0 0 1m 0 2m 0 1 0)")
    for pin in driver.outputs:
        if pin != chain.driver_arc.pin:
            lines.append(f"{driver.load(pin)} {driver.node(pin)} 0 {number(ch.IDLE_LOAD)}")
    for pin in load.outputs:
        lines.append(f"{load.load(pin)} {load.node(pin)} 0 {number(ch.IDLE_LOAD)}")
    return lines


def net_lines(setups, chain, wiring):
    """Net elements at the first chain's values; every run sets its own with alter."""
    near = driver_pin(setups, chain)
    if wiring == "lumped":
        return [f"cnet {near} 0 {number(chain.c_near)}"]
    far = load_pin(setups, chain, wiring)
    return [f"cnear {near} 0 {number(chain.c_near)}",
            f"rnet {near} {far} {number(max(chain.resistance, SHORT))}",
            f"cfar {far} 0 {number(chain.c_far)}"]


def chain_runs(kit, corner, setups, chain, index, plan, wiring):
    """Alter lines, transient and raw file of one chain, cleared for the next."""
    driver, load = setups
    arc = chain.driver_arc
    duration = input_duration(kit, chain)
    low, high = (0.0, corner.vdd) if arc.in_edge == "rise" else (corner.vdd, 0.0)
    lines = [ch.ramp(driver, arc.related_pin, ch.RAMP_START, duration, low, high,
                     ch.STEPS_PER_EDGE)]

    # Hold the side inputs of both cells
    for pin, level in arc.side:
        lines.append(ch.hold(driver, pin, level * corner.vdd))
    for pin, level in chain.load_arc.side:
        lines.append(ch.hold(load, pin, level * corner.vdd))

    # Set the net and the output loads; a lumped net in a pi deck is its near capacitor
    if wiring == "lumped":
        lines.append(f"alter cnet capacitance={number(chain.c_near)}")
    elif chain.net == "lumped":
        lines += [f"alter cnear capacitance={number(chain.c_near)}",
                  f"alter rnet resistance={number(SHORT)}", "alter cfar capacitance=0"]
    else:
        lines += [f"alter cnear capacitance={number(chain.c_near)}",
                  f"alter rnet resistance={number(chain.resistance)}",
                  f"alter cfar capacitance={number(chain.c_far)}"]
    for pin in load.outputs:
        value = chain.out_load if pin == chain.load_arc.pin else ch.IDLE_LOAD
        lines.append(f"alter {load.load(pin)} capacitance={number(value)}")

    # Run and keep the four nodes
    step, stop = plan
    written = " ".join(f"v({node})" for node in dict.fromkeys(probes(setups, chain, wiring)))
    lines.append(f"tran {number(step)} {number(stop)} 0 {number(step)}")
    lines.append(f"write {raw_name(index)} {written}")
    lines.append("destroy all")
    return lines


def raw_name(index):
    return f"r{index:05d}.raw"


def chain_deck(kit, corner, setups, chains, plans):
    wiring = wiring_of(chains)
    runs = []
    for index, (chain, plan) in enumerate(zip(chains, plans)):
        runs += chain_runs(kit, corner, setups, chain, index, plan, wiring)
    values = ch.deck_values(kit, corner, [])
    values["instances"] = "\n".join(instance_lines(kit, setups, chains[0], wiring))
    return ngspice.render("chain.sp", runs="\n".join(runs),
                          net="\n".join(net_lines(setups, chains[0], wiring)), **values)


# Results

def chain_edges(setups, chain, path, vdd, wiring):
    """store.Edge of the driver input, driver pin, load pin and load output of one run."""
    nodes = probes(setups, chain, wiring)
    traces = ngspice.read_raw(path, [f"v({node})" for node in dict.fromkeys(nodes)])
    edges = (chain.driver_arc.in_edge, chain.driver_arc.out_edge, chain.driver_arc.out_edge,
             chain.load_arc.out_edge)
    found = {}
    for name, node, edge in zip(NODES, nodes, edges):
        try:
            found[name] = store.edge(traces["time"], traces[f"v({node})"], vdd, edge,
                                     ch.RAMP_START)
        except store.CrossingError as error:
            raise store.CrossingError(f"{name} node {node} ({edge}): {error}") from None
    return found


def run_chains(kit, corner, chains, plans, folder):
    """Run chains of one driver and load in one ngspice session; return a Session.

    The chains also share the driver's output pin and the load's input pin, because
    the deck wires the net once. A deck that holds a pi net is wired as one, and its
    lumped chains run with SHORT between the pins and no far capacitor. plans holds (step, stop) for each chain, or None
    for default_plan. Each result is a dict of store.Edge at NODES or the text of
    the chain's failure; a failure of the whole session raises NgspiceError.
    """
    chains = list(chains)
    plans = list(plans)
    if len(plans) != len(chains):
        raise ChainError(f"{len(chains)} chains but {len(plans)} plans")
    if not chains or not isinstance(chains[0], Chain):
        raise ChainError("no chains to run, or the first is not a Chain")
    setups = ch.setup_cells(kit, [chains[0].driver, chains[0].load])
    check_chains(chains, setups)
    plans = [default_plan(kit, chain) if plan is None else check_plan(kit, chain, plan, index)
             for index, (chain, plan) in enumerate(zip(chains, plans))]

    # Write the deck and the distinct cells, and clear raw files of an earlier session
    text = chain_deck(kit, corner, setups, chains, plans)
    folder = Path(folder)
    distinct = list({setup.name: setup for setup in setups}.values())
    ch.write_cells(kit, distinct, folder)
    for stale in folder.glob("r[0-9]*.raw"):
        stale.unlink()

    # Run the session
    started = time.time()
    ngspice.run_deck(kit, folder, "chains", text)
    seconds = time.time() - started

    # Read each chain's crossings
    results = []
    for index, chain in enumerate(chains):
        try:
            results.append(chain_edges(setups, chain, folder / raw_name(index), corner.vdd,
                                       wiring_of(chains)))
        except (store.CrossingError, NgspiceError) as error:
            results.append(str(error))
    return Session(results, ngspice.deck_hash(text), seconds, len(chains))
