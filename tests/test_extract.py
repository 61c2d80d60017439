import re
from pathlib import Path

import pytest

from eftune import build as build_module
from eftune.errors import InputError, ToolError
from eftune.extract import extract_all, extract_cells, guard, heaviest_nets, node_capacitance
from eftune.netlist import read_cdl

CASES = Path(__file__).resolve().parent / "cases"
INVX1_PORTS = read_cdl(build_module.ROOT / "cells" / "INVX1.cdl").ports

# file, line of the refusal, words the message must hold
REFUSALS = [
    ("netlist_vsubs.spice", 3, ["VSUBS"]),
    ("netlist_no_capacitor.spice", 2, ["no capacitor"]),
    ("netlist_missing_port.spice", 2, ["VNB", "lacks"]),
    ("netlist_port_order.spice", 2, ["order"]),
    ("netlist_nfet_lvt.spice", 3, ["sky130_fd_pr__nfet_01v8_lvt"]),
    ("netlist_nfet_0360.spice", 3, ["sky130_fd_pr__nfet_01v8", "w=0.36"]),
    ("netlist_nfet_0415.spice", 3, ["sky130_fd_pr__nfet_01v8", "w=0.415"]),
    ("netlist_special_nfet_0355.spice", 3, ["sky130_fd_pr__special_nfet_01v8", "w=0.355"]),
    ("netlist_special_nfet_0420.spice", 3, ["sky130_fd_pr__special_nfet_01v8", "w=0.42"]),
    ("netlist_pfet_0415.spice", 4, ["sky130_fd_pr__pfet_01v8_hvt", "w=0.415"]),
    ("netlist_length_018.spice", 4, ["l=0.18"]),
    ("netlist_length_0155.spice", 4, ["l=0.155"]),
    ("netlist_length_0145.spice", 4, ["l=0.145"]),
    ("netlist_position_body.spice", 4, ["w_n38_420#"]),
    ("netlist_few_nodes.spice", 3, ["four nodes"]),
    ("netlist_no_ends.spice", 2, [".ends"]),
]


@pytest.mark.parametrize("case, line, words", REFUSALS, ids=[case for case, _, _ in REFUSALS])
def test_guard_refuses(case, line, words):
    path = CASES / case
    with pytest.raises(ToolError, match=re.escape(f"{path}:{line}:")) as refusal:
        guard(path, INVX1_PORTS)
    for word in words:
        assert word in str(refusal.value)


def test_guard_accepts():
    summary = guard(CASES / "netlist_good.spice", INVX1_PORTS)
    assert [device.name for device in summary.devices] == ["X0", "X1"]
    assert summary.devices[1].width_nm == 840
    assert summary.capacitors == 12


# devices at the limits of the template, widths and lengths in nm
LIMITS = [
    ("netlist_nfet_0420.spice", [(420, 150), (840, 150)]),
    ("netlist_special_nfet_0360.spice", [(360, 150), (840, 150)]),
    ("netlist_special_nfet_0415.spice", [(415, 150), (840, 150)]),
    ("netlist_pfet_0420.spice", [(520, 150), (420, 150)]),
    ("netlist_length_0150.spice", [(520, 150), (840, 150)]),
]


@pytest.mark.parametrize("case, sizes", LIMITS, ids=[case for case, _ in LIMITS])
def test_guard_accepts_limit(case, sizes):
    summary = guard(CASES / case, INVX1_PORTS)
    assert [(device.width_nm, device.length_nm) for device in summary.devices] == sizes


def test_node_capacitance():
    # Cw0 to Cw4 touch A
    assert node_capacitance(CASES / "netlist_good.spice")["A"] == pytest.approx(4.45e-16)


# cells drawn with no device
@pytest.mark.parametrize("case, ports", [("netlist_tap.spice", ["VGND", "VPWR"]),
                                         ("netlist_fill.spice", ["VGND", "VNB", "VPB", "VPWR"])])
def test_guard_no_device(case, ports):
    assert guard(CASES / case, ports, has_devices=False).devices == []


def test_guard_device_where_none_is_drawn():
    path = CASES / "netlist_good.spice"
    with pytest.raises(ToolError, match=re.escape(f"{path}:3:")):
        guard(path, INVX1_PORTS, has_devices=False)


def test_guard_tap_as_a_cell_with_devices():
    path = CASES / "netlist_tap.spice"
    with pytest.raises(ToolError, match=re.escape(f"{path}:2:")):
        guard(path, ["VGND", "VPWR"])


def test_extract_invx1(tmp_path):
    build_module.build("INVX1", out=tmp_path / "build")
    netlists = extract_cells(["INVX1"], tmp_path / "signoff", tmp_path / "extracted",
                             variables={"layout_dir": tmp_path / "build" / "mag"})
    assert netlists == {"INVX1": tmp_path / "extracted" / "INVX1.spice"}

    summary = guard(netlists["INVX1"], INVX1_PORTS)
    assert len(summary.devices) == 2
    assert summary.capacitance["A"] > 0


def test_extract_wrong_kit(tmp_path):
    config = tmp_path / "nokit.toml"
    config.write_text('kind = "cells"\nkit = "nokit"\n')
    with pytest.raises(InputError, match="kit must be one of"):
        extract_cells(["INVX1"], tmp_path / "signoff", tmp_path / "extracted", config=config)


# stand-in signoff: exit code, last line, the error and what it says
BUSY = "SIGNOFF ERROR: another run is using build/signoff/eftune.extract; give another --out"
ANSWERS = [
    (2, BUSY, InputError, BUSY),
    (1, "FAIL  INVX1: lvs", ToolError, "exited 1: FAIL  INVX1: lvs"),
    (0, "wrote nothing", ToolError, "wrote no"),
]


def stand_in(folder, code, last):
    folder.mkdir()
    script = folder / "signoff"
    script.write_text(f"#!/bin/sh\necho starting\necho '{last}'\nexit {code}\n")
    script.chmod(0o755)
    return str(folder)


@pytest.mark.parametrize("code, last, error, words", ANSWERS, ids=["busy", "failed", "no netlist"])
def test_signoff_exit(tmp_path, monkeypatch, code, last, error, words):
    monkeypatch.setenv("PATH", stand_in(tmp_path / "bin", code, last))
    with pytest.raises(error, match=re.escape(words)):
        extract_cells(["INVX1"], tmp_path / "signoff", tmp_path / "extracted")


def test_extract_all_busy(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", stand_in(tmp_path / "bin", 2, BUSY))
    with pytest.raises(InputError, match=re.escape(BUSY)):
        extract_all(4)


def test_signoff_missing(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(InputError, match="not on PATH"):
        extract_cells(["INVX1"], tmp_path / "signoff", tmp_path / "extracted")


UNMATCHED = ("FAIL  DFFRX1: the layout does not match the schematic: MN_CLKN is nfet_01v8 "
             "W=0.42 L=0.15 in the schematic and W=0.52 L=0.15 in the layout")


def test_unmatched_layout_names_its_schematic(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", stand_in(tmp_path / "bin", 1, UNMATCHED))
    with pytest.raises(ToolError) as refusal:
        extract_all(4)
    assert str(refusal.value).startswith(f"signoff extract exited 1: {UNMATCHED} (LVS against "
                                         "cells/DFFRX1.cdl; ")

    with pytest.raises(ToolError, match=re.escape("(LVS against scratch/DFFRX1.cdl; ")):
        extract_cells(["DFFRX1"], tmp_path / "signoff", tmp_path / "extracted",
                      variables={"schematic_dir": "scratch"})


@pytest.mark.parametrize("capacitance", [
    {"clkn": 3.7e-15, "VNB": 8.4e-15, "clkp": 3.1e-15, "mb": 2.0e-15, "s": 1.9e-15},
    {"s": 1.9e-15, "mb": 2.0e-15, "clkp": 3.1e-15, "VNB": 8.4e-15, "clkn": 3.7e-15},
], ids=["heaviest first", "heaviest last"])
def test_heaviest_nets_in_either_order(capacitance):
    assert heaviest_nets(capacitance) == [("clkn", 3.7e-15), ("clkp", 3.1e-15), ("mb", 2.0e-15)]
    assert heaviest_nets(capacitance, 1) == [("clkn", 3.7e-15)]


def test_extract_prints_the_heaviest_nets(eftune, monkeypatch):
    from eftune import extract

    monkeypatch.setattr(extract, "extract_all", lambda jobs: {
        "DFFRX1": build_module.ROOT / "build" / "extracted" / "DFFRX1.spice"})
    code, out, err = eftune("extract")
    assert code == 0 and err == ""
    # the clock rows run the length of the cell, so the clock pair is the heaviest
    assert re.fullmatch(r"DFFRX1: build/extracted/DFFRX1\.spice, 26 devices, \d+ capacitors, "
                        r"[\d.]+ fF in all; heaviest nets clkn [\d.]+ fF, clkp [\d.]+ fF, "
                        r"\w+ [\d.]+ fF\n", out), out



# a flat block: ports in Magic's order, inner nets named by position
BLOCK_PORTS = ["A", "Y", "VGND", "VPWR"]
BLOCK = {"port_order": False, "inner_by_position": True}


def test_guard_accepts_block():
    summary = guard(CASES / "fmax_netlist_block.spice", BLOCK_PORTS, **BLOCK)
    assert [device.name for device in summary.devices] == ["X0", "X1", "X2", "X3"]
    assert summary.capacitors == 3
    assert summary.capacitance["a_120_340#"] == pytest.approx(0.53e-15)


@pytest.mark.parametrize("keywords, line, words", [
    ({"port_order": True, "inner_by_position": True}, 2, ["order Y VGND VPWR A"]),
    ({"port_order": False, "inner_by_position": False}, 3, ["a_120_340#", "position"]),
], ids=["ports in order", "no position-named nodes"])
def test_guard_block_needs_both_keywords(keywords, line, words):
    path = CASES / "fmax_netlist_block.spice"
    with pytest.raises(ToolError, match=re.escape(f"{path}:{line}:")) as refusal:
        guard(path, BLOCK_PORTS, **keywords)
    for word in words:
        assert word in str(refusal.value)


BLOCK_REFUSALS = [
    ("fmax_netlist_block_position_body.spice", BLOCK_PORTS, 4, ["w_n38_420#"]),
    ("fmax_netlist_block_position_port.spice", ["a_120_340#", "Y", "VGND", "VPWR"], 2,
     ["a_120_340#"]),
    ("fmax_netlist_block_vsubs.spice", BLOCK_PORTS, 5, ["VSUBS"]),
    ("fmax_netlist_block_no_capacitor.spice", BLOCK_PORTS, 2, ["no capacitor"]),
    ("fmax_netlist_block.spice", BLOCK_PORTS + ["B"], 2, ["lacks", "B"]),
]


@pytest.mark.parametrize("case, ports, line, words", BLOCK_REFUSALS,
                         ids=[case for case, _, _, _ in BLOCK_REFUSALS])
def test_guard_refuses_block(case, ports, line, words):
    path = CASES / case
    with pytest.raises(ToolError, match=re.escape(f"{path}:{line}:")) as refusal:
        guard(path, ports, **BLOCK)
    for word in words:
        assert word in str(refusal.value)
