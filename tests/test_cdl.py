import re
from pathlib import Path

import pytest

from eftune import template as template_module
from eftune import widths as widths_module
from eftune.cells import GENERATORS
from eftune.errors import InputError
from eftune.netlist import NFET, NFET_NARROW, check_against_widths, nfet_model, read_cdl

CASES = Path(__file__).resolve().parent / "cases"
CELLS = template_module.ROOT / "cells"


def cell_widths(cell):
    _, keys, _ = GENERATORS[cell]
    return widths_module.load(CELLS / f"{cell}.widths.toml", keys, template_module.load())


@pytest.mark.parametrize("cell", list(GENERATORS))
def test_cdl_matches_widths(cell):
    path = CELLS / f"{cell}.cdl"
    subckt = read_cdl(path)
    widths = cell_widths(cell)
    assert subckt.name == cell
    assert {device.name: device.width_nm for device in subckt.devices} == widths
    assert check_against_widths(subckt, widths, path) == []


def test_nfet_model_edge():
    assert nfet_model(415) == NFET_NARROW == "sky130_fd_pr__special_nfet_01v8"
    assert nfet_model(420) == NFET == "sky130_fd_pr__nfet_01v8"


@pytest.mark.parametrize("case, width", [("cdl_nfet_0415.cdl", 415),
                                         ("cdl_special_nfet_0420.cdl", 420)])
def test_wrong_model(case, width):
    path = CASES / case
    problems = check_against_widths(read_cdl(path), {"MN": width, "MP": 840}, path)
    assert len(problems) == 1
    assert f"{path}:3: MN" in problems[0]
    assert nfet_model(width) in problems[0]


# file, then words that every problem must hold
MISMATCHES = [
    ("cdl_width_differs.cdl", ["MN", "0.6", "0.52"]),
    ("cdl_device_without_key.cdl", ["MX", "no key"]),
    ("cdl_key_without_device.cdl", ["widths.MP", "no device"]),
]


@pytest.mark.parametrize("case, words", MISMATCHES, ids=[c for c, _ in MISMATCHES])
def test_mismatch(case, words):
    path = CASES / case
    problems = check_against_widths(read_cdl(path), cell_widths("INVX1"), path)
    assert len(problems) == 1
    for word in words:
        assert word in problems[0]


@pytest.mark.parametrize("case, line", [("cdl_garbled_word.cdl", 4),
                                        ("cdl_garbled_no_width.cdl", 3),
                                        ("cdl_garbled_width.cdl", 3)])
def test_garbled(case, line):
    path = CASES / case
    with pytest.raises(InputError, match=re.escape(f"{path}:{line}:")):
        read_cdl(path)


def test_missing_file(tmp_path):
    path = tmp_path / "INVX1.cdl"
    with pytest.raises(InputError, match=re.escape(str(path))):
        read_cdl(path)
