import hashlib
import json
import os
import shutil

import pytest

from eftune import files, measure
from eftune.errors import InputError
from eftune.extract import node_capacitance, read_netlist
from eftune.sim import corners, deck, session
from eftune.template import ROOT

TT = "tt_025C_1v80"
SS = "ss_100C_1v60"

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

    for name, measured in values.items():
        rise, fall = (int(part) for part in name.split("_")[1:])
        figures = measure.derived(measured)
        assert figures["ckq_rise_ps"] == pytest.approx(rise, abs=0.01)
        assert figures["ckq_fall_ps"] == pytest.approx(fall, abs=0.01)
        assert figures["mismatch_pct"] == pytest.approx(100 / 3, abs=0.001)
        assert figures["ckq_worst_ps"] == pytest.approx(max(rise, fall), abs=0.01)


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


def test_clock_cap_against_gate_and_wire_capacitance(dffrx1, gate_farads):
    result, out = dffrx1
    assert result["netlist_kind"] == "extracted"
    path = out / "DFFRX1" / TT / "DFFRX1.spice"
    # gates from W L Cox of every device on CLK, plus the wire capacitors on CLK
    gates = sum(gate_farads(element) for element in read_netlist(path).elements
                if element.nodes[1] == "CLK")
    estimate_ff = (gates + node_capacitance(path).get("CLK", 0.0)) * 1e15
    assert 0.7 < result["figures"]["clock_cap_ff"] / estimate_ff < 1.4, estimate_ff


@pytest.mark.parametrize("arguments, words", [
    (["measure", "NOCELL", "--corner", TT], "unknown cell NOCELL; known cells: INVX1, BUFX2, DFFRX1"),
    (["measure", "TAP", "--corner", TT], "TAP has no benches; cells with benches: INVX1, BUFX2"),
    (["measure", "INVX1", "--corner", "xx_000C_0v00"],
     "unknown corner xx_000C_0v00; known corners: tt_025C_1v80, ss_100C_1v60, ff_n40C_1v95"),
    (["measure", "INVX1", "--corners", f"{TT},"], f"--corners '{TT},' holds an empty name"),
    (["measure", "INVX1", "--corners", f"{TT},,{SS}"], "holds an empty name"),
    (["report", "DFFRX1", "--corners", f"{TT},"], "holds an empty name"),
    (["report", "TAP"], "TAP has no benches"),
], ids=["unknown cell", "no benches", "unknown corner", "trailing comma", "double comma",
        "report trailing comma", "report no benches"])
def test_bad_names(eftune, arguments, words):
    code, out, err = eftune(*arguments)
    assert code == 2 and out == ""
    assert words in err
    assert len(err.splitlines()) == 1


def test_report_names_an_unknown_corner_before_any_file(eftune, tmp_path, monkeypatch):
    monkeypatch.setattr(measure, "OUT", tmp_path)
    code, out, err = eftune("report", "DFFRX1", "--corners", "xx_000C_0v00")
    assert code == 2 and out == ""
    assert err == ("eftune: unknown corner xx_000C_0v00; known corners: tt_025C_1v80, "
                   "ss_100C_1v60, ff_n40C_1v95\n")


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


@pytest.fixture(scope="module")
def invx1_copy(tmp_path_factory):
    """INVX1 measured at tt from a copy of its extracted netlist, which a test may spoil."""
    folder = tmp_path_factory.mktemp("report")
    extracted = folder / "extracted"
    extracted.mkdir()
    shutil.copyfile(ROOT / "build" / "extracted" / "INVX1.spice", extracted / "INVX1.spice")
    return folder, extracted


@pytest.fixture
def reported(invx1_copy, tmp_path, monkeypatch):
    """The INVX1 figures at tt in a fresh OUT, and the netlist copy they were measured on."""
    folder, extracted = invx1_copy
    monkeypatch.setattr(measure, "EXTRACTED", extracted)
    monkeypatch.setattr(measure, "OUT", tmp_path / "measure")
    monkeypatch.setattr(measure, "REPORTS", tmp_path / "reports")
    json_path = tmp_path / "measure" / "INVX1" / f"{TT}.json"
    if not (folder / "INVX1.json").is_file():
        measure.run(measure.plan("INVX1", TT))
        shutil.copyfile(json_path, folder / "INVX1.json")
    json_path.parent.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(folder / "INVX1.json", json_path)
    netlist = tmp_path / "INVX1.spice"
    shutil.copyfile(extracted / "INVX1.spice", netlist)
    monkeypatch.setattr(measure, "EXTRACTED", tmp_path)
    result = json.loads(json_path.read_text())
    result["netlist"] = str(netlist)
    json_path.write_text(json.dumps(result))
    return json_path, netlist


def test_report_of_fresh_figures(eftune, reported):
    json_path, netlist = reported
    code, out, err = eftune("report", "INVX1", "--corners", TT)
    assert (code, err) == (0, "")
    assert "| delay_rise_ps | ps |" in (measure.REPORTS / "INVX1.md").read_text()


def edit_json(json_path, change):
    result = json.loads(json_path.read_text())
    change(result)
    json_path.write_text(json.dumps(result))


@pytest.mark.parametrize("spoil, words", [
    (lambda json_path, netlist: netlist.unlink(), "which is missing"),
    (lambda json_path, netlist: netlist.write_text(netlist.read_text()[:200]),
     "on another"),
    (lambda json_path, netlist: netlist.write_text(netlist.read_text() + "* one more line\n"),
     "on another"),
    (lambda json_path, netlist: edit_json(json_path, lambda result: result["bench_sha256"].update(
        gate_INVX1=hashlib.sha256(b"an older bench").hexdigest())),
     "was not measured with the benches/gate_INVX1.sp there now"),
], ids=["netlist deleted", "netlist truncated", "netlist changed", "bench changed"])
def test_report_refuses_figures_of_another_netlist_or_bench(eftune, reported, spoil, words):
    json_path, netlist = reported
    spoil(json_path, netlist)
    code, out, err = eftune("report", "INVX1", "--corners", TT)
    assert code == 2 and out == ""
    assert words in err and "run eftune measure INVX1 --corner tt_025C_1v80" in err
    assert not (measure.REPORTS / "INVX1.md").exists()


@pytest.mark.parametrize("change, words", [
    (lambda result: result["figures"].pop("energy_fj"), "has no figure energy_fj"),
    (lambda result: result["figures"].update(energy_fj="21.8"), "has no figure energy_fj"),
    (lambda result: result.pop("netlist_sha256"), "has no netlist_sha256"),
    (lambda result: result.pop("bench_sha256"), "has no bench_sha256"),
    (lambda result: result.update(bench_sha256="0" * 64), "has no bench_sha256"),
    (lambda result: result.update(netlist_kind="schematic"), "comes from the schematic"),
], ids=["figure missing", "figure as text", "no checksum", "no bench checksum",
        "bench checksum as text", "schematic"])
def test_report_refuses_incomplete_figures(eftune, reported, change, words):
    json_path, _ = reported
    edit_json(json_path, change)
    code, out, err = eftune("report", "INVX1", "--corners", TT)
    assert code == 2 and out == ""
    assert words in err


@pytest.mark.parametrize("text", ["", '{"cell": "INVX1"', "\x00\xff"], ids=["empty", "cut", "binary"])
def test_report_refuses_garbled_figures(eftune, reported, text):
    json_path, _ = reported
    json_path.write_bytes(text.encode("latin-1"))
    code, out, err = eftune("report", "INVX1", "--corners", TT)
    assert code == 2 and "cannot be read" in err


def test_report_refuses_a_netlist_older_than_its_layout(eftune, reported):
    _, netlist = reported
    os.utime(netlist, (1, 1))
    code, out, err = eftune("report", "INVX1", "--corners", TT)
    assert code == 2 and "is older than" in err


def test_measure_writes_the_checksum_through_a_replace(reported, monkeypatch):
    json_path, netlist = reported
    replaced = []
    real_replace = os.replace
    monkeypatch.setattr(measure.os, "replace",
                        lambda source, target: replaced.append((source, target)) or
                        real_replace(source, target))
    result = measure.run(measure.plan("INVX1", TT))
    assert replaced == [(json_path.with_suffix(".json.partial"), json_path)]
    assert result["netlist_sha256"] == hashlib.sha256(netlist.read_bytes()).hexdigest()
    assert sorted(path.name for path in json_path.parent.iterdir()) == [TT, f"{TT}.json"]


# stand-in ngspice: lists the figures that exist when it starts, then prints nothing
LISTER = """#!/bin/sh
ls "{out}"/*/*.json >> "{seen}" 2>/dev/null
echo started >> "{seen}"
"""


def test_measure_removes_every_asked_figure_before_any_session(eftune, tmp_path, monkeypatch):
    out = tmp_path / "measure"
    for corner in (TT, SS):
        (out / "INVX1").mkdir(parents=True, exist_ok=True)
        (out / "INVX1" / f"{corner}.json").write_text("{}")
    (out / "BUFX2").mkdir()
    (out / "BUFX2" / f"{TT}.json").write_text("{}")
    monkeypatch.setattr(measure, "OUT", out)

    # one worker, so the second session is still queued when the first starts
    folder = tmp_path / "bin"
    folder.mkdir()
    seen = tmp_path / "seen"
    (folder / "ngspice").write_text(LISTER.format(out=out, seen=seen))
    (folder / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}:{os.environ['PATH']}")
    monkeypatch.setattr(os, "cpu_count", lambda: 1)

    code, out_text, err = eftune("measure", "INVX1", "--corners", f"{TT},{SS}")
    assert code == 1 and out_text == ""
    assert seen.read_text().splitlines() == [str(out / "BUFX2" / f"{TT}.json"), "started",
                                             str(out / "BUFX2" / f"{TT}.json"), "started"]


def test_measure_needs_the_layout(eftune, tmp_path, monkeypatch):
    good = (ROOT / "build" / "extracted" / "INVX1.spice").read_text()
    extracted(tmp_path, monkeypatch, good)
    monkeypatch.setattr(files, "LAYOUTS", tmp_path / "no_layouts")
    code, out, err = eftune("measure", "INVX1", "--corner", TT)
    assert code == 2 and out == ""
    assert "no_layouts/INVX1.mag does not exist" in err and "eftune build INVX1" in err


def test_netlist_older_than_its_layout(eftune, tmp_path, monkeypatch):
    good = (ROOT / "build" / "extracted" / "INVX1.spice").read_text()
    extracted(tmp_path, monkeypatch, good)
    layouts = tmp_path / "mag"
    layouts.mkdir()
    (layouts / "INVX1.mag").write_text("magic\n")
    os.utime(tmp_path / "extracted" / "INVX1.spice", (1, 1))
    monkeypatch.setattr(files, "LAYOUTS", layouts)
    code, out, err = eftune("measure", "INVX1", "--corner", TT)
    assert code == 2 and out == ""
    assert "is older than" in err and "run eftune extract" in err
