import pytest

from eftune.extract import read_netlist
from eftune.measure import CELLS
from eftune.sim import corners, deck, session
from eftune.netlist import spice_number
from eftune.sim.netlist import schematic_spice
from eftune.sim.parse import SimulationError
from eftune.template import ROOT


def test_deck_carries_the_corner():
    corner = corners.corner("ss_100C_1v60")
    text = deck.deck(deck.bench_text("gate_INVX1"), corner, "INVX1.spice")
    lines = text.splitlines()
    assert lines[0].startswith("gate_INVX1 ")
    assert ".temp 100" in lines
    assert ".param vdd=1.6" in lines
    assert any(line.endswith("continuous/parameters_fet_ss.spice") for line in lines)
    assert any(line.endswith("corners/ss.spice") for line in lines)
    assert not any(line.lower().startswith(".lib") for line in lines)


def test_session_frees_each_run():
    script = deck.session_script("title", ["one", "two"]).splitlines()
    runs = [number for number, line in enumerate(script) if line == "run"]
    assert len(runs) == 2
    for number in runs:
        assert script[number + 2] == "destroy all"
    assert "num_threads=1" in " ".join(deck.SPICEINIT)


def test_schematic_becomes_subcircuit_calls(tmp_path):
    path = tmp_path / "DFFRX1.spice"
    path.write_text(schematic_spice(ROOT / "cells" / "DFFRX1.cdl"))
    netlist = read_netlist(path)
    assert tuple(netlist.ports) == CELLS["DFFRX1"].ports
    assert len(netlist.elements) == 26
    first = netlist.elements[0]
    assert (first.name, first.nodes, first.model) == (
        "XMN_CLKN", ["clkn", "CLK", "VGND", "VNB"], "sky130_fd_pr__special_nfet_01v8")
    assert (first.params["w"], first.params["l"]) == ("0.36", "0.15")


@pytest.mark.parametrize("text, value", [("5f", 5e-15), ("11n", 11e-9), ("2.141e-17", 2.141e-17),
                                         ("1meg", 1e6), ("0.5", 0.5)])
def test_spice_number(text, value):
    assert spice_number(text) == pytest.approx(value)


def test_hung_run_is_killed_and_is_an_error(tmp_path):
    corner = corners.corner("tt_025C_1v80")
    (tmp_path / "INVX1.spice").write_text((ROOT / "build/extracted/INVX1.spice").read_text())
    decks = {"gate_INVX1": deck.deck(deck.bench_text("gate_INVX1"), corner, "INVX1.spice")}
    with pytest.raises(SimulationError, match="time-out"):
        session.run(tmp_path, "hang", decks, {"gate_INVX1": ["energy_fj"]}, timeout_s=0.05)
