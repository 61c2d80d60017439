import shutil
from pathlib import Path

import pytest

from eftune import measure
from eftune.extract import node_capacitance, read_netlist
from eftune.sim import corners, deck, session

CASES = Path(__file__).resolve().parent / "cases"
TT = "tt_025C_1v80"

# Times each node charges from VPWR in the energy bench's 2 ns to 22 ns window. m charges
# from the D source through the master's pass gate, so it costs VPWR nothing.
CHARGES = {"clkn": 2, "clkp": 2, "m": 0, "mb": 1, "mf": 1, "s": 1, "sb": 1, "sf": 1, "Q": 1}
LOAD_F = 5e-15

# stand-in file, Q delay after RESET_B with CLK high, with CLK low (ps)
RESET_STAND_INS = [("stand_in_dffrx1_reset_300_200.spice", 300, 200),
                   ("stand_in_dffrx1_reset_200_300.spice", 200, 300)]


@pytest.fixture(scope="module")
def dffrx1_energy(tmp_path_factory):
    out = tmp_path_factory.mktemp("benches")
    job = measure.plan("DFFRX1", TT, out=out, benches=("energy_DFFRX1",))
    return measure.run(job), out


def test_energy_against_switched_capacitance(dffrx1_energy, gate_farads):
    result, out = dffrx1_energy
    path = out / "DFFRX1" / TT / "DFFRX1.spice"
    vdd = result["vdd"]

    # wire capacitors of each switching node
    wires = node_capacitance(path)
    switched = sum(wires[node] * count for node, count in CHARGES.items())

    # Gates from W L Cox are added, since the extraction holds wire capacitors only and the
    # estimate without them lies at half the simulation.
    for element in read_netlist(path).elements:
        gate = element.nodes[1] if element.name[0].lower() in "mx" else None
        if gate in CHARGES:
            switched += gate_farads(element) * CHARGES[gate]

    # the bench divides the window's energy by its two clock periods
    estimate_fj = (switched + LOAD_F) * vdd ** 2 * 1e15 / 2

    # The simulation read 1.30 times the hand sum. Junction and overlap charge, crowbar current
    # in the clock pair and the slow internal edges, and leakage only add to it, so the band
    # starts at 1. Its top leaves a third of headroom and stays under a factor of 2 of its foot.
    assert 1.0 < result["figures"]["energy_fj"] / estimate_fj < 1.7, estimate_fj


def test_reset_bench_on_a_stand_in_in_both_orders(tmp_path):
    corner = corners.corner(TT)
    decks, expected = {}, {}
    for case, _, _ in RESET_STAND_INS:
        name = case.removesuffix(".spice")
        shutil.copyfile(CASES / case, tmp_path / case)
        decks[name] = deck.deck(deck.bench_text("reset_DFFRX1"), corner, case)
        expected[name] = ["reset_clk_high_ps", "reset_clk_low_ps"]
    values = session.run(tmp_path, "stand-in", decks, expected).values

    for case, clock_high, clock_low in RESET_STAND_INS:
        figures = values[case.removesuffix(".spice")]
        assert figures["reset_clk_high_ps"] == pytest.approx(clock_high, abs=0.01), case
        assert figures["reset_clk_low_ps"] == pytest.approx(clock_low, abs=0.01), case
