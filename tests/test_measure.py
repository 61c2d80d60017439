import json
import os

import pytest

from eftune import measure
from eftune.errors import InputError
from eftune.extract import node_capacitance, read_netlist
from eftune.sim import corners, deck, session
from eftune.template import ROOT

TT = "tt_025C_1v80"
EPSILON_OX = 3.9 * 8.854e-12
# toxe of the kit's models (models_fet.spice and the special_nfet_01v8 pm3 file)
TOXE = {"sky130_fd_pr__nfet_01v8": 4.148e-9, "sky130_fd_pr__special_nfet_01v8": 4.148e-9,
        "sky130_fd_pr__pfet_01v8_hvt": 4.23e-9}

STAND_IN = """* a DFFRX1 whose Q edges come {rise} ps and {fall} ps after the CLK 50 % points
.subckt DFFRX1 CLK D RESET_B VGND VNB VPB VPWR Q
VQ Q VGND PWL(0 0 {rise_start}p 0 {rise_end}p {{vdd}} {fall_start}p {{vdd}} {fall_end}p 0)
.ends DFFRX1
"""


@pytest.mark.parametrize("rise, fall", [(300, 200), (200, 300)])
def test_mismatch_and_worst_in_both_orders(rise, fall):
    assert measure.mismatch_pct(rise, fall) == pytest.approx(100 / 3)
    assert measure.worst(rise, fall) == 300


def test_balance_bench_on_a_stand_in_in_both_orders(tmp_path):
    corner = corners.corner(TT)
    decks, expected = {}, {}
    for rise, fall in [(300, 200), (200, 300)]:
        name = f"ckq_{rise}_{fall}"
        # CLK crosses 50 % at 4150 ps and 9150 ps in the bench; Q ramps take 50 ps
        (tmp_path / f"{name}.spice").write_text(STAND_IN.format(
            rise=rise, fall=fall, rise_start=4125 + rise, rise_end=4175 + rise,
            fall_start=9125 + fall, fall_end=9175 + fall))
        decks[name] = deck.deck(deck.bench_text("ckq_DFFRX1"), corner, f"{name}.spice")
        expected[name] = ["ckq_rise_ps", "ckq_fall_ps", "mismatch_pct"]
    values = session.run(tmp_path, "stand-in", decks, expected).values

    for name, figures in values.items():
        rise, fall = (int(part) for part in name.split("_")[1:])
        assert figures["ckq_rise_ps"] == pytest.approx(rise, abs=0.01)
        assert figures["ckq_fall_ps"] == pytest.approx(fall, abs=0.01)
        assert figures["mismatch_pct"] == pytest.approx(100 / 3, abs=0.001)
        assert measure.worst(figures["ckq_rise_ps"], figures["ckq_fall_ps"]) == \
            pytest.approx(300, abs=0.01)


@pytest.fixture(scope="module")
def invx1(tmp_path_factory):
    out = tmp_path_factory.mktemp("measure")
    return measure.run(measure.plan("INVX1", TT, out=out)), out


def test_invx1_at_tt(invx1):
    result, out = invx1
    assert result["netlist"] == "build/extracted/INVX1.spice"
    assert json.loads((out / "INVX1" / f"{TT}.json").read_text()) == result
    figures = result["figures"]
    assert set(figures) == {f.name for f in measure.CELLS["INVX1"].figures}
    # a 100 ps input ramp into 5 fF: tens of picoseconds each way
    for name in ("delay_rise_ps", "delay_fall_ps", "transition_rise_ps", "transition_fall_ps"):
        assert 10 < figures[name] < 200, name


def test_invx1_energy_against_switched_capacitance(invx1):
    result, out = invx1
    path = out / "INVX1" / TT / "INVX1.spice"
    vdd = result["vdd"]
    # Over a cycle only the capacitors on Y cost VPWR energy, C VDD^2 each, and A to Y twice
    # that as it swings 2 VDD. A's capacitors are charged by A's driver and rail ones never move.
    miller = sum(element.value for element in read_netlist(path).elements
                 if sorted(element.nodes) == ["A", "Y"])
    switched = node_capacitance(path)["Y"] + miller
    estimate_fj = (5e-15 + switched) * vdd ** 2 * 1e15
    # junction, overlap and crowbar charge come on top, so the simulation lies above
    assert 1.0 < result["figures"]["energy_fj"] / estimate_fj < 1.5, estimate_fj


@pytest.fixture(scope="module")
def dffrx1(tmp_path_factory):
    out = tmp_path_factory.mktemp("measure")
    job = measure.plan("DFFRX1", TT, out=out, benches=("ckq_DFFRX1", "clockcap_DFFRX1"))
    return measure.run(job), out


def test_mismatch_against_its_delays(dffrx1):
    figures = dffrx1[0]["figures"]
    rise, fall = figures["ckq_rise_ps"], figures["ckq_fall_ps"]
    assert figures["mismatch_pct"] == pytest.approx(measure.mismatch_pct(rise, fall), abs=0.001)
    assert figures["mismatch_pct"] == pytest.approx(measure.mismatch_pct(fall, rise), abs=0.001)
    assert figures["ckq_worst_ps"] == max(rise, fall)


def test_clock_cap_against_gate_and_wire_capacitance(dffrx1):
    result, out = dffrx1
    assert result["netlist_kind"] == "extracted"
    path = out / "DFFRX1" / TT / "DFFRX1.spice"
    # gates from W L Cox of every device on CLK, plus the wire capacitors on CLK
    gates = sum(EPSILON_OX / TOXE[element.model] * float(element.params["w"]) *
                float(element.params["l"]) * 1e-12
                for element in read_netlist(path).elements if element.nodes[1] == "CLK")
    estimate_ff = (gates + node_capacitance(path).get("CLK", 0.0)) * 1e15
    assert 0.7 < result["figures"]["clock_cap_ff"] / estimate_ff < 1.4, estimate_ff


def test_unknown_cell_or_corner(eftune):
    code, out, err = eftune("measure", "TAP", "--corner", TT)
    assert code == 2 and out == ""
    assert "unknown cell TAP; known cells: INVX1, BUFX2, DFFRX1" in err
    code, out, err = eftune("measure", "INVX1", "--corner", "ff_n40C_1v95")
    assert code == 2 and out == ""
    assert "known corners: tt_025C_1v80, ss_100C_1v60" in err


def stale_figures(tmp_path, monkeypatch):
    monkeypatch.setattr(measure, "OUT", tmp_path / "measure")
    (tmp_path / "measure" / "INVX1").mkdir(parents=True)
    stale = tmp_path / "measure" / "INVX1" / f"{TT}.json"
    stale.write_text("{}")
    return stale


def extracted(tmp_path, monkeypatch, text):
    folder = tmp_path / "extracted"
    folder.mkdir()
    (folder / "INVX1.spice").write_text(text)
    monkeypatch.setattr(measure, "EXTRACTED", folder)


def test_ngspice_error_exits_1_with_no_figure(eftune, tmp_path, monkeypatch):
    stale = stale_figures(tmp_path, monkeypatch)
    benches = tmp_path / "benches"
    benches.mkdir()
    text = deck.bench_text("gate_INVX1").replace("\nX1 ", "\nXbroken a vgnd no_such_cell\nX1 ")
    (benches / "gate_INVX1.sp").write_text(text)
    monkeypatch.setattr(deck, "BENCHES", benches)
    code, out, err = eftune("measure", "INVX1", "--corner", TT)
    assert code == 1 and out == ""
    assert f"failed in {tmp_path / 'measure' / 'INVX1' / TT}: " in err
    assert err.rstrip().endswith("gate_INVX1: Error: unknown subckt: xbroken a vgnd no_such_cell")
    assert not stale.exists()


def test_failed_measure_exits_1_with_no_figure(eftune, tmp_path, monkeypatch):
    stale = stale_figures(tmp_path, monkeypatch)
    # without its pfet the inverter's Y never rises
    good = (ROOT / "build" / "extracted" / "INVX1.spice").read_text()
    extracted(tmp_path, monkeypatch, good.replace("\nX1 Y A VPWR", "\n* X1 Y A VPWR"))
    code, out, err = eftune("measure", "INVX1", "--corner", TT)
    assert code == 1 and out == ""
    assert f"failed in {tmp_path / 'measure' / 'INVX1' / TT}: " in err
    assert "gate_INVX1: Error: measure  delay_fall  trig(TARG) : out of interval" in err
    assert not stale.exists()


def test_port_order_is_refused(eftune, tmp_path, monkeypatch):
    stale_figures(tmp_path, monkeypatch)
    good = (ROOT / "build" / "extracted" / "INVX1.spice").read_text()
    extracted(tmp_path, monkeypatch, good.replace(".subckt INVX1 A VGND", ".subckt INVX1 VGND A"))
    code, out, err = eftune("measure", "INVX1", "--corner", TT)
    assert code == 1 and out == ""
    assert f"{tmp_path / 'measure' / 'INVX1' / TT / 'INVX1.spice'}:2:" in err
    assert "the schematic's order is A VGND VNB VPB VPWR Y" in err


def test_report_needs_extracted_figures(tmp_path, monkeypatch):
    monkeypatch.setattr(measure, "OUT", tmp_path)
    with pytest.raises(InputError, match="is missing"):
        measure.report_text("DFFRX1", [TT], 46.92)

    (tmp_path / "DFFRX1").mkdir()
    (tmp_path / "DFFRX1" / f"{TT}.json").write_text(json.dumps({"netlist_kind": "schematic"}))
    with pytest.raises(InputError, match="comes from the schematic"):
        measure.report_text("DFFRX1", [TT], 46.92)


def test_netlist_older_than_its_layout(eftune, tmp_path, monkeypatch):
    good = (ROOT / "build" / "extracted" / "INVX1.spice").read_text()
    extracted(tmp_path, monkeypatch, good)
    layouts = tmp_path / "mag"
    layouts.mkdir()
    (layouts / "INVX1.mag").write_text("magic\n")
    os.utime(tmp_path / "extracted" / "INVX1.spice", (1, 1))
    monkeypatch.setattr(measure, "LAYOUTS", layouts)
    code, out, err = eftune("measure", "INVX1", "--corner", TT)
    assert code == 2 and out == ""
    assert "is older than" in err and "run eftune extract" in err
