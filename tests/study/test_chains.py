# Two-stage chains in one ngspice session

from concurrent.futures import ThreadPoolExecutor

import numpy as np
import pytest

from crossings import characterise as ch
from crossings import store
from crossings.kit import load_kit
from crossings.logic import Arc
from crossings.study import chains as cn

INV = "sky130_fd_sc_hd__inv_1"
NAND = "sky130_fd_sc_hd__nand3_2"
SKY_CORNER = "tt_025C_1v80"

# Figures of the plan's review case R4-2: inv_1 into inv_1, 1.5 ns, 0.5 fF net and out
R4_2_DRIVER = 6.8e-12
R4_2_PATH = 71.2e-12

HALF = list(store.SHARES).index(0.5)


def ps(seconds):
    return seconds * 1e12


def arc_of(arcs, related_pin, in_edge, side=None):
    return next(a for a in arcs if a.related_pin == related_pin and a.in_edge == in_edge
                and (side is None or dict(a.side) == side))


def lumped(driver, driver_arc, load, load_arc, slew, c_net, out_load):
    return cn.Chain(driver, driver_arc, load, load_arc, slew, "lumped", c_net, 0.0, 0.0,
                    out_load)


def inverter_chain(arcs, in_edge, slew=1.5e-9, c_net=0.5e-15, out_load=0.5e-15):
    first = arc_of(arcs[INV], "A", in_edge)
    second = arc_of(arcs[INV], "A", first.out_edge)
    return lumped(INV, first, INV, second, slew, c_net, out_load)


def half_times(result):
    return {node: result[node].times[HALF] for node in cn.NODES}


def outcome(result):
    if isinstance(result, str):
        return f"failed: {result}"
    times = half_times(result)
    return f"path {ps(times['output'] - times['input']):.2f} ps"


def report(label, session):
    print(f"{label}: {session.count} chains in {session.seconds:.1f} s of ngspice, "
          f"{session.seconds_per_chain:.1f} s a chain, deck {session.deck_hash}")


def largest_move(first, second):
    """Largest difference of any share's crossing at any node of two chain results."""
    return max(float(np.max(np.abs(first[node].times - second[node].times)))
               for node in cn.NODES)


@pytest.fixture(scope="module")
def sky130():
    kit = load_kit("sky130")
    return kit, kit.corner(SKY_CORNER)


@pytest.fixture(scope="module")
def sky130_arcs(sky130, tmp_path_factory):
    kit, corner = sky130
    print(f"truth tables of {INV} and {NAND} at {SKY_CORNER}")
    return cn.cell_arcs(kit, corner, [INV, NAND], tmp_path_factory.mktemp("truth"))


@pytest.fixture(scope="module")
def three_chains(sky130_arcs):
    return [inverter_chain(sky130_arcs, "rise"),
            inverter_chain(sky130_arcs, "rise", slew=300e-12, c_net=2e-15, out_load=3e-15),
            inverter_chain(sky130_arcs, "fall")]


@pytest.fixture(scope="module")
def three_session(sky130, three_chains, tmp_path_factory):
    kit, corner = sky130
    session = cn.run_chains(kit, corner, three_chains, [None] * 3,
                            tmp_path_factory.mktemp("three"))
    report("inv_1 -> inv_1 lumped, three chains", session)
    return session


# Deck and refusals, without ngspice

def hand_arcs():
    """Arcs of inv_1 and nand3_2 pin A as the truth tables give them."""
    inverter = {edge: Arc("A", "Y", edge, {"rise": "fall", "fall": "rise"}[edge], ())
                for edge in ("rise", "fall")}
    nand = {edge: Arc("A", "Y", edge, {"rise": "fall", "fall": "rise"}[edge],
                      (("B", 1), ("C", 1))) for edge in ("rise", "fall")}
    return inverter, nand


def test_pi_deck_wires_the_net_between_the_pins(sky130):
    kit, corner = sky130
    inverter, nand = hand_arcs()
    chain = cn.Chain(INV, inverter["rise"], NAND, nand["fall"], 100e-12, "pi", 1e-15, 500.0,
                     2e-15, 3e-15)
    setups = ch.setup_cells(kit, [INV, NAND])
    text = cn.chain_deck(kit, corner, setups, [chain], [cn.default_plan(kit, chain)])
    print("pi deck of inv_1 -> nand3_2 pin A:")
    print("\n".join(line for line in text.splitlines() if line[:2] in ("x0", "x1", "cn", "rn",
                                                                       "cf", "vc", "cc")))
    assert "cnear c0_y 0 1.000000e-15" in text
    assert "rnet c0_y c1_a 5.000000e+02" in text
    assert "cfar c1_a 0 2.000000e-15" in text
    assert "vc1_a " not in text and "vc1_b " in text and "vc1_c " in text
    assert "write r00000.raw v(c0_a) v(c0_y) v(c1_a) v(c1_y)" in text
    assert "alter cc1_y capacitance=3.000000e-15" in text


def test_lumped_deck_puts_the_load_pin_on_the_driver_pin(sky130):
    kit, corner = sky130
    inverter, _ = hand_arcs()
    chain = lumped(INV, inverter["rise"], INV, inverter["fall"], 100e-12, 1e-15, 2e-15)
    setups = ch.setup_cells(kit, [INV, INV])
    text = cn.chain_deck(kit, corner, setups, [chain], [(1e-12, 1e-9)])
    lines = text.splitlines()
    print("lumped deck of inv_1 -> inv_1:", [line for line in lines if line[:1] in "xc"])
    load_line = next(line for line in lines if line.startswith("x1 "))
    assert load_line.split()[1] == "c0_y"
    assert "cnet c0_y 0 1.000000e-15" in lines
    assert "rnet" not in text and "vc1_a" not in text


def test_default_plan_follows_the_ramp(sky130):
    kit, _ = sky130
    inverter, _ = hand_arcs()
    for slew, step in ((1.5e-9, 2e-12), (30e-12, 30e-12 / 0.6 / 40)):
        chain = lumped(INV, inverter["rise"], INV, inverter["fall"], slew, 1e-15, 1e-15)
        plan = cn.default_plan(kit, chain)
        print(f"slew {ps(slew):.0f} ps: step {ps(plan[0]):.3f} ps, stop {ps(plan[1]):.0f} ps")
        assert plan[0] == pytest.approx(step)
        assert plan[1] == pytest.approx(ch.RAMP_START + slew / 0.6 + 10e-9)


def test_plan_must_stop_after_the_ramp(sky130):
    kit, _ = sky130
    inverter, _ = hand_arcs()
    chain = lumped(INV, inverter["rise"], INV, inverter["fall"], 600e-12, 1e-15, 1e-15)
    end = ch.RAMP_START + ch.ramp_duration(600e-12, kit.thresholds, "rise")
    print(f"ramp ends at {ps(end):.1f} ps; plans stopping at it and just after")
    with pytest.raises(cn.ChainError, match="stop after the input ramp ends"):
        cn.check_plan(kit, chain, (1e-12, end), 0)
    assert cn.check_plan(kit, chain, (1e-12, end * (1 + 1e-9)), 0) == (1e-12, end * (1 + 1e-9))
    for garbled in ((0.0, 2e-9), (1e-12,), (np.nan, 2e-9), "fast"):
        with pytest.raises(cn.ChainError):
            cn.check_plan(kit, chain, garbled, 0)


def refused_cases():
    inverter, nand = hand_arcs()
    good = lumped(INV, inverter["rise"], INV, inverter["fall"], 100e-12, 1e-15, 1e-15)
    other_driver = lumped(NAND, nand["fall"], INV, inverter["rise"], 100e-12, 1e-15, 1e-15)
    b_pin = Arc("B", "Y", "fall", "rise", (("A", 1), ("C", 1)))
    return {
        "mixed drivers": ([good, other_driver], "driver sky130_fd_sc_hd__nand3_2 against"),
        "mixed load pins": ([lumped(INV, inverter["rise"], NAND, nand["fall"], 100e-12, 1e-15,
                                    1e-15),
                             lumped(INV, inverter["rise"], NAND, b_pin, 100e-12, 1e-15,
                                    1e-15)], "load pin B against A"),
        "load edge against driver edge": ([lumped(INV, inverter["rise"], INV,
                                                  inverter["rise"], 100e-12, 1e-15, 1e-15)],
                                          "takes a rise edge, the driver gives fall"),
        "lumped with a resistance": ([cn.Chain(INV, inverter["rise"], INV, inverter["fall"],
                                               100e-12, "lumped", 1e-15, 10.0, 0.0, 1e-15)],
                                     "takes no resistance"),
        "pi without resistance": ([cn.Chain(INV, inverter["rise"], INV, inverter["fall"],
                                            100e-12, "pi", 1e-15, 0.0, 1e-15, 1e-15)],
                                  "positive resistance"),
        "unknown net": ([cn.Chain(INV, inverter["rise"], INV, inverter["fall"], 100e-12,
                                  "star", 1e-15, 0.0, 0.0, 1e-15)], "not one of lumped, pi"),
        "side pin missing": ([lumped(INV, inverter["rise"], NAND,
                                     Arc("A", "Y", "fall", "rise", (("B", 1),)), 100e-12,
                                     1e-15, 1e-15)], "must hold each of"),
        "negative load": ([lumped(INV, inverter["rise"], INV, inverter["fall"], 100e-12,
                                  1e-15, -1e-15)], "not negative"),
        "no chains": ([], "Chain"),
    }


@pytest.mark.parametrize("case", list(refused_cases()))
def test_chains_that_cannot_share_a_session_are_refused(sky130, tmp_path, case):
    kit, corner = sky130
    chains, reason = refused_cases()[case]
    print(f"{case}: expect refusal '{reason}'")
    with pytest.raises(cn.ChainError, match=reason):
        cn.run_chains(kit, corner, chains, [None] * len(chains), tmp_path)
    assert not list(tmp_path.glob("*.sp"))


def test_plans_must_match_the_chains(sky130, tmp_path):
    kit, corner = sky130
    inverter, _ = hand_arcs()
    chain = lumped(INV, inverter["rise"], INV, inverter["fall"], 100e-12, 1e-15, 1e-15)
    print("two chains with one plan")
    with pytest.raises(cn.ChainError, match="2 chains but 1 plans"):
        cn.run_chains(kit, corner, [chain, chain], [None], tmp_path)


# ngspice sessions

@pytest.mark.ngspice
def test_inverter_chain_against_review_case_r4_2(three_session, three_chains):
    figures = {}
    for chain, result in zip(three_chains, three_session.results):
        assert not isinstance(result, str), f"{chain.label}: {result}"
        times = half_times(result)
        driver = times["driver"] - times["input"]
        path = times["output"] - times["input"]
        print(f"{chain.label}, {chain.c_near * 1e15:g} fF net, {chain.out_load * 1e15:g} fF "
              f"out: driver {ps(driver):.2f} ps, net {ps(times['load'] - times['driver']):.2f}"
              f" ps, path {ps(path):.2f} ps")
        if chain.slew == 1.5e-9:
            figures[chain.driver_arc.in_edge] = (driver, path)
    for edge, (driver, path) in figures.items():
        print(f"R4-2 against the driver input {edge}: driver {ps(driver):.2f} ps against "
              f"{ps(R4_2_DRIVER):.1f} ps, path {ps(path):.2f} ps against {ps(R4_2_PATH):.1f} ps")
    matching = [edge for edge, (_, path) in figures.items() if abs(path - R4_2_PATH) <= 1e-12]
    print(f"edges within 1 ps of the R4-2 path: {matching}")
    assert matching


@pytest.mark.ngspice
def test_pi_net_of_no_resistance_and_a_pi_deck_match_the_lumped_net(sky130, sky130_arcs, three_chains,
                                                        three_session, tmp_path):
    kit, corner = sky130
    lumped_chains = [three_chains[0], three_chains[2]]
    lumped_results = [three_session.results[0], three_session.results[2]]
    pi_chains = [cn.Chain(c.driver, c.driver_arc, c.load, c.load_arc, c.slew, "pi", 0.2e-15,
                          1e-3, 0.3e-15, c.out_load) for c in lumped_chains]

    # Run the lumped chains again in the same pi-wired deck, where they take SHORT
    session = cn.run_chains(kit, corner, pi_chains + lumped_chains, [None] * 4, tmp_path)
    report("inv_1 -> inv_1 pi of 1 mohm, and the lumped chains in the same deck", session)
    for chain, lumped_result, mixed in zip(lumped_chains, lumped_results, session.results[2:]):
        assert not isinstance(mixed, str), f"{chain.label}: {mixed}"
        move = largest_move(mixed, lumped_result)
        print(f"{chain.driver_arc.in_edge}: lumped chain in the pi deck against its own lumped "
              f"deck, largest move {move * 1e15:.4f} fs")
        assert move < 0.1e-12
    for chain, pi_result, lumped_result in zip(pi_chains, session.results, lumped_results):
        assert not isinstance(pi_result, str), f"{chain.label}: {pi_result}"
        move = largest_move(pi_result, lumped_result)
        pin_gap = np.max(np.abs(pi_result["load"].times - pi_result["driver"].times))
        print(f"{chain.driver_arc.in_edge}: 0.2 + 1 mohm + 0.3 fF against 0.5 fF lumped, "
              f"largest move {move * 1e15:.4f} fs, driver to load pin {pin_gap * 1e15:.4f} fs")
        assert move < 0.1e-12
        assert pin_gap < 0.1e-12


@pytest.mark.ngspice
def test_session_of_three_matches_sessions_of_one(sky130, three_chains, three_session,
                                                        tmp_path):
    kit, corner = sky130

    def alone(index):
        return cn.run_chains(kit, corner, [three_chains[index]], [None],
                             tmp_path / f"alone{index}")

    # Run the second and third chains alone: the first runs before any alter in both decks
    with ThreadPoolExecutor(max_workers=2) as pool:
        singles = list(pool.map(alone, (1, 2)))
    for index, chain, single in zip((1, 2), three_chains[1:], singles):
        report(f"chain {index} alone", single)
        shared = three_session.results[index]
        assert not isinstance(single.results[0], str), single.results[0]
        move = largest_move(single.results[0], shared)
        print(f"{chain.label}: largest move between sessions {move * 1e15:.4f} fs")
        assert move < 0.01e-12


@pytest.mark.ngspice
def test_failures_stay_with_their_chain(sky130, sky130_arcs, tmp_path, monkeypatch):
    kit, corner = sky130
    driver_arc = arc_of(sky130_arcs[INV], "A", "rise")
    sensitised = arc_of(sky130_arcs[NAND], "A", "fall", {"B": 1, "C": 1})
    blocked = Arc("A", "Y", "fall", "rise", (("B", 0), ("C", 1)))
    chains = [lumped(INV, driver_arc, NAND, sensitised, 100e-12, 1e-15, 2e-15),
              lumped(INV, driver_arc, NAND, blocked, 100e-12, 1e-15, 2e-15),
              lumped(INV, driver_arc, NAND, sensitised, 200e-12, 1e-15, 2e-15)]

    # Remove the third chain's raw file once ngspice has written it
    original = cn.ngspice.run_deck

    def losing_a_raw_file(kit, folder, name, text):
        log = original(kit, folder, name, text)
        (folder / cn.raw_name(2)).unlink()
        return log

    monkeypatch.setattr(cn.ngspice, "run_deck", losing_a_raw_file)
    session = cn.run_chains(kit, corner, chains, [None] * 3, tmp_path)
    report("inv_1 -> nand3_2 lumped", session)
    for chain, result in zip(chains, session.results):
        print(f"{chain.load_arc.key}, slew {ps(chain.slew):.0f} ps: {outcome(result)}")
    assert not isinstance(session.results[0], str)
    assert isinstance(session.results[1], str) and session.results[1].startswith("output node")
    assert isinstance(session.results[2], str) and "raw file missing" in session.results[2]


@pytest.mark.ngspice
def test_sg13g2_chain_gives_all_four_nodes(tmp_path):
    kit = load_kit("sg13g2")
    corner = kit.corner("typ_1p20V_25C")
    arcs = cn.cell_arcs(kit, corner, ["sg13g2_inv_4", "sg13g2_nor2_1"], tmp_path / "truth")
    chains = []
    for edge in ("rise", "fall"):
        first = arc_of(arcs["sg13g2_inv_4"], "A", edge)
        second = arc_of(arcs["sg13g2_nor2_1"], "A", first.out_edge, {"B": 0})
        chains.append(lumped("sg13g2_inv_4", first, "sg13g2_nor2_1", second, 100e-12, 2e-15,
                             5e-15))
    session = cn.run_chains(kit, corner, chains, [None, None], tmp_path / "chains")
    report("sg13g2_inv_4 -> sg13g2_nor2_1 lumped", session)
    for chain, result in zip(chains, session.results):
        assert not isinstance(result, str), f"{chain.label}: {result}"
        assert sorted(result) == sorted(cn.NODES)
        times = half_times(result)
        print(f"{chain.label}: " + ", ".join(f"{node} 50% at {ps(times[node]):.2f} ps"
                                              for node in cn.NODES))
        for node in cn.NODES:
            assert np.all(np.isfinite(result[node].times))
            assert np.all(np.diff(result[node].times) > 0)
        assert times["input"] < times["output"]
