import re
from pathlib import Path

import pytest

from eftune import template as template_module
from eftune import widths as widths_module
from eftune.cells import GENERATORS
from eftune.errors import InputError
from eftune.netlist import (NFET, NFET_NARROW, PFET, check_against_widths, nfet_model, read_cdl,
                            write_widths)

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
    assert nfet_model(410) == NFET_NARROW == "sky130_fd_pr__special_nfet_01v8"
    assert nfet_model(420) == NFET == "sky130_fd_pr__nfet_01v8"


@pytest.mark.parametrize("case, width", [("cdl_nfet_0410.cdl", 410),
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


@pytest.mark.parametrize("width, model", [(410, NFET_NARROW), (420, NFET)])
def test_write_widths_nfet(tmp_path, width, model):
    source = CELLS / "INVX1.cdl"
    text = write_widths(source, {"MN": width, "MP": 840})
    lines = text.splitlines()
    original = source.read_text().splitlines()
    assert lines[2] == f"MN Y A VGND VNB {model} w={width / 1000:g} l=0.15"
    assert lines[:2] + lines[3:] == original[:2] + original[3:]

    written = tmp_path / "INVX1.cdl"
    written.write_text(text)
    assert check_against_widths(read_cdl(written), {"MN": width, "MP": 840}, written) == []


def test_write_widths_refuses_nfet_0415():
    path = CELLS / "INVX1.cdl"
    with pytest.raises(InputError, match=re.escape(f"{path}:3: MN at w=0.415 um is refused")) \
            as refusal:
        write_widths(path, {"MN": 415, "MP": 840})
    assert "use 0.41 or 0.42" in str(refusal.value)


def moved_widths(cell):
    """Widths that move every device: nfets alternate 0.41 and 0.42 um, pfets grow 10 nm."""
    widths = cell_widths(cell)
    nfets = [key for key in widths if key.startswith("MN")]
    moved = {key: width + 10 for key, width in widths.items()}
    for number, key in enumerate(nfets):
        moved[key] = 410 if number % 2 else 420
    return moved


WORDS = re.compile(r"(\S+)")


@pytest.mark.parametrize("cell", list(GENERATORS))
def test_write_widths_keeps_topology(tmp_path, cell):
    source = CELLS / f"{cell}.cdl"
    widths = moved_widths(cell)
    text = write_widths(source, widths)
    written = tmp_path / f"{cell}.cdl"
    written.write_text(text)

    # every character but the W and nfet model words
    before = read_cdl(source)
    moved = {device.line for device in before.devices}
    old_lines = source.read_text().splitlines(keepends=True)
    new_lines = text.splitlines(keepends=True)
    assert len(new_lines) == len(old_lines)
    for number, (old, new) in enumerate(zip(old_lines, new_lines), 1):
        if number not in moved:
            assert new == old
            continue
        old_parts, new_parts = WORDS.split(old), WORDS.split(new)
        assert len(new_parts) == len(old_parts)
        changed = [place for place, (a, b) in enumerate(zip(old_parts, new_parts)) if a != b]
        assert set(changed) <= {11, 13}, new

    # the same devices in the same order, at the new widths
    after = read_cdl(written)
    assert (after.name, after.ports, after.line) == (before.name, before.ports, before.line)
    assert len(after.devices) == len(before.devices)
    for old, new in zip(before.devices, after.devices):
        assert (new.name, new.drain, new.gate, new.source, new.body, new.length_nm, new.line) == \
            (old.name, old.drain, old.gate, old.source, old.body, old.length_nm, old.line)
        assert new.width_nm == widths[old.name]
        assert new.model == (PFET if old.model == PFET else nfet_model(new.width_nm))
    assert check_against_widths(after, widths, written) == []


@pytest.mark.parametrize("cell", list(GENERATORS))
def test_write_widths_round_trip(cell):
    source = CELLS / f"{cell}.cdl"
    assert write_widths(source, cell_widths(cell)) == source.read_text()


def test_write_widths_two_decimals_at_least():
    text = write_widths(CELLS / "INVX1.cdl", {"MN": 500, "MP": 1365})
    assert " w=0.50 l=0.15" in text.splitlines()[2]
    assert " w=1.365 l=0.15" in text.splitlines()[3]


# file, widths in nm, line of the refusal and words it must hold
WRITE_REFUSALS = [
    ("cdl_device_without_key.cdl", {"MN": 520, "MP": 840}, 5, ["MX", "no key"]),
    ("cdl_key_without_device.cdl", {"MN": 520, "MP": 840}, 2, ["no device MP", "widths.MP"]),
    ("cdl_garbled_word.cdl", {"MN": 520, "MP": 840}, 4, ["drain"]),
    ("cdl_garbled_no_width.cdl", {"MN": 520, "MP": 840}, 3, ["w and l"]),
    ("cdl_garbled_width.cdl", {"MN": 520, "MP": 840}, 3, ["0.5.2"]),
    ("cdl_special_nfet_0420.cdl", {"MN": 415, "MP": 840}, 3, ["refused"]),
]


@pytest.mark.parametrize("case, widths, line, words", WRITE_REFUSALS,
                         ids=[case for case, _, _, _ in WRITE_REFUSALS])
def test_write_widths_refuses(case, widths, line, words):
    path = CASES / case
    with pytest.raises(InputError, match=re.escape(f"{path}:{line}:")) as refusal:
        write_widths(path, widths)
    for word in words:
        assert word in str(refusal.value)
