import re
import sys
from pathlib import Path

import pytest

from eftune import datasheet, library
from eftune.errors import InputError

sys.path.insert(0, str(Path(__file__).parent / "cases" / "verilog"))
from synthetic_figures import CORNERS, figures, lookup  # noqa: E402

COMMAND = "eftune views --corners tt_025C_1v80,ss_100C_1v60"
LIBERTY = {corner: f"views/lib/eftune__{corner}.lib" for corner in CORNERS}
DELAY = library.VERILOG_DELAY_ENTRY
CHECK = library.VERILOG_CONSTRAINT_ENTRY
DELAY_AT = "{} transition 0.06 ns, load 5 fF"
CHECK_AT = "CLK transition 0.01 ns, {} transition 0.01 ns"

# label, table entry and the Liberty table behind each figure
DFF_ROWS = [
    ("Clock to Q, Q rising (ns)", DELAY_AT.format("CLK"), ("Q", "CLK", "rising_edge", "cell_rise", DELAY)),
    ("Clock to Q, Q falling (ns)", DELAY_AT.format("CLK"), ("Q", "CLK", "rising_edge", "cell_fall", DELAY)),
    ("Clear, RESET_B falling to Q falling (ns)", DELAY_AT.format("RESET_B"),
     ("Q", "RESET_B", "clear", "cell_fall", DELAY)),
    ("Setup, D rising (ns)", CHECK_AT.format("D"), ("D", "CLK", "setup_rising", "rise_constraint", CHECK)),
    ("Setup, D falling (ns)", CHECK_AT.format("D"), ("D", "CLK", "setup_rising", "fall_constraint", CHECK)),
    ("Hold, D rising (ns)", CHECK_AT.format("D"), ("D", "CLK", "hold_rising", "rise_constraint", CHECK)),
    ("Hold, D falling (ns)", CHECK_AT.format("D"), ("D", "CLK", "hold_rising", "fall_constraint", CHECK)),
    ("Recovery, RESET_B rising (ns)", CHECK_AT.format("RESET_B"),
     ("RESET_B", "CLK", "recovery_rising", "rise_constraint", CHECK)),
    ("Removal, RESET_B rising (ns)", CHECK_AT.format("RESET_B"),
     ("RESET_B", "CLK", "removal_rising", "rise_constraint", CHECK)),
    ("Minimum pulse width, CLK high (ns)", "CLK transition 0.01 ns",
     ("CLK", "CLK", "min_pulse_width", "rise_constraint", CHECK[:1])),
    ("Minimum pulse width, CLK low (ns)", "CLK transition 0.01 ns",
     ("CLK", "CLK", "min_pulse_width", "fall_constraint", CHECK[:1])),
    ("Minimum pulse width, RESET_B low (ns)", "RESET_B transition 0.01 ns",
     ("RESET_B", "RESET_B", "min_pulse_width", "fall_constraint", CHECK[:1])),
    ("Internal energy, CLK to Q rising (fJ)", DELAY_AT.format("CLK"),
     ("Q", "CLK", "rising_edge", "rise_power", DELAY)),
    ("Internal energy, CLK to Q falling (fJ)", DELAY_AT.format("CLK"),
     ("Q", "CLK", "rising_edge", "fall_power", DELAY)),
]


def gate_rows(output):
    timing = (output, "A", "combinational")
    return [
        (f"Delay A to {output}, {output} rising (ns)", DELAY_AT.format("A"), (*timing, "cell_rise", DELAY)),
        (f"Delay A to {output}, {output} falling (ns)", DELAY_AT.format("A"), (*timing, "cell_fall", DELAY)),
        (f"Transition of {output} rising (ns)", DELAY_AT.format("A"), (*timing, "rise_transition", DELAY)),
        (f"Transition of {output} falling (ns)", DELAY_AT.format("A"), (*timing, "fall_transition", DELAY)),
    ]


ROWS = {"INVX1": gate_rows("Y"), "BUFX2": gate_rows("X"), "DFFRX1": DFF_ROWS}


def every_corner(cell):
    return {corner: figures(cell, corner) for corner in CORNERS}


def rows(text):
    """Markdown table rows as lists of cells, by their first cell."""
    table = [[cell.strip() for cell in line.strip("|").split("|")] for line in text.splitlines()
             if line.startswith("| ")]
    return {cells[0]: cells[1:] for cells in table}


def printed(source, value):
    return f"{value * 1000:.2f}" if source[3].endswith("_power") else f"{value:.4f}"


@pytest.mark.parametrize("cell", list(library.CELLS))
def test_names_command_and_liberty_files(cell):
    text = datasheet.text(cell, every_corner(cell), LIBERTY, COMMAND)
    assert text.startswith(f"# {cell}\n")
    assert f"written by `{COMMAND}`" in text
    for corner, name in LIBERTY.items():
        assert rows(text)[corner][-1] == f"`{name}`"
    assert not re.search(r"\b(19|20)\d\d[-/.]\d\d[-/.]\d\d\b|\b\d\d:\d\d\b|\b[0-9a-f]{7,40}\b|commit", text, re.I)
    assert text == datasheet.text(cell, every_corner(cell), LIBERTY, COMMAND)


@pytest.mark.parametrize("cell", ["INVX1", "BUFX2", "DFFRX1"])
def test_figures_at_the_stated_entry(cell):
    data = every_corner(cell)
    table = rows(datasheet.text(cell, data, LIBERTY, COMMAND))
    for name, entry, source in ROWS[cell]:
        assert table[name] == [entry] + [printed(source, lookup(data[corner], *source)) for corner in CORNERS], name

    # input capacitance, rise / fall in fF
    for pin in library.CELLS[cell].inputs:
        wanted = [f"{data[corner]['pins'][pin]['rise_capacitance_pf'] * 1000:.2f} / "
                  f"{data[corner]['pins'][pin]['fall_capacitance_pf'] * 1000:.2f}" for corner in CORNERS]
        assert table[pin] == ["input"] + wanted


def test_flip_flop_leakage_and_clock_energy():
    data = every_corner("DFFRX1")
    table = rows(datasheet.text("DFFRX1", data, LIBERTY, COMMAND))

    # the least and greatest state, whatever their order in the figures
    data["tt_025C_1v80"]["leakage"].reverse()
    assert rows(datasheet.text("DFFRX1", data, LIBERTY, COMMAND)) == table
    for corner, cells in zip(CORNERS, table["Leakage (nW)"][1:]):
        values = [state["nw"] for state in data[corner]["leakage"]]
        assert cells == f"{min(values):.3f} to {max(values):.3f}"

    for edge, key in (("rising", "rise_pj"), ("falling", "fall_pj")):
        power = [data[corner]["pins"]["CLK"]["power"][key][DELAY[0]] for corner in CORNERS]
        assert table[f"Internal energy, CLK {edge} with Q steady (fJ)"] == \
            ["CLK transition 0.06 ns"] + [f"{value * 1000:.2f}" for value in power]


@pytest.mark.parametrize("cell", list(library.CELLS))
def test_pins_and_size(cell):
    text = datasheet.text(cell, every_corner(cell), LIBERTY, COMMAND)
    pins = text.split("## Pins")[1].split("##")[0]
    assert [line.split("|")[1].strip() for line in pins.splitlines() if line.startswith("| ")][1:] == \
        list(library.CELLS[cell].ports)
    area = figures(cell)["area_um2"]
    assert f"{area / 4.08:.2f} um wide and 4.08 um high (one row), with an area of {area:.4f} um2" in text
    if not library.CELLS[cell].has_logic:
        assert "## Function" not in text and "## Timing" not in text and "(fF)" not in text


def test_missing_corner_refused():
    data = every_corner("DFFRX1")
    with pytest.raises(InputError, match="DFFRX1: no figures for corner ss_100C_1v60"):
        datasheet.text("DFFRX1", {"tt_025C_1v80": data["tt_025C_1v80"]}, LIBERTY, COMMAND)
    with pytest.raises(InputError, match="DFFRX1: no Liberty file named for corner ss_100C_1v60"):
        datasheet.text("DFFRX1", data, {"tt_025C_1v80": LIBERTY["tt_025C_1v80"]}, COMMAND)
    with pytest.raises(InputError, match="no corner"):
        datasheet.text("DFFRX1", {}, {}, COMMAND)


def corner(data, name):
    return data["ss_100C_1v60"] if name == "ss" else data["tt_025C_1v80"]


MISSING = [
    (lambda data: corner(data, "ss").pop("leakage"), "DFFRX1 at ss_100C_1v60: the figures hold no leakage"),
    (lambda data: corner(data, "ss")["leakage"][2].pop("nw"), "leakage of state 2 is missing"),
    (lambda data: corner(data, "tt")["pins"]["CLK"].pop("power"), "internal power rise_pj of pin CLK is missing"),
    (lambda data: corner(data, "tt")["pins"].pop("D"), "DFFRX1 at tt_025C_1v80: the figures hold no pin D"),
    (lambda data: corner(data, "tt")["pins"]["RESET_B"].__setitem__("fall_capacitance_pf", None),
     "fall_capacitance_pf of pin RESET_B is missing"),
    (lambda data: corner(data, "ss")["arcs"][0]["power"].pop("fall_pj"),
     "fall_power of Q (rising_edge on CLK) is missing"),
    (lambda data: corner(data, "ss")["arcs"][1]["tables"]["cell_fall"][1].__delitem__(slice(1, None)),
     "cell_fall of Q (clear on RESET_B) has no entry [1, 1]"),
    (lambda data: corner(data, "tt")["pulse_widths"].pop(), "0 pulse_widths with pin RESET_B, not one"),
    (lambda data: corner(data, "ss").__setitem__("area_um2", 46.92 + 2e-9),
     "area_um2 differs between corners (46.92, 46.920000002)"),
    (lambda data: corner(data, "ss")["corner"].__setitem__("name", "tt_025C_1v80"),
     "the figures given for corner ss_100C_1v60 are of 'tt_025C_1v80'"),
    (lambda data: corner(data, "tt")["corner"].pop("vdd"), "corner vdd is missing"),
]


@pytest.mark.parametrize("change, words", MISSING, ids=[
    "no leakage", "leakage state", "no clock power", "no pin", "no capacitance", "no arc energy",
    "short row", "no width", "area", "other corner", "no vdd"])
def test_missing_figure_refused(change, words):
    data = every_corner("DFFRX1")
    change(data)
    with pytest.raises(InputError, match=re.escape(words)):
        datasheet.text("DFFRX1", data, LIBERTY, COMMAND)


def test_area_within_rounding_taken():
    data = every_corner("DFFRX1")
    data["ss_100C_1v60"]["area_um2"] = 46.92 + 1e-12
    assert "with an area of 46.9200 um2" in datasheet.text("DFFRX1", data, LIBERTY, COMMAND)


def test_supply_cell_area_refused():
    data = every_corner("TAP")
    data["tt_025C_1v80"].pop("area_um2")
    with pytest.raises(InputError, match=re.escape("TAP at tt_025C_1v80: area_um2 is missing")):
        datasheet.text("TAP", data, LIBERTY, COMMAND)


def test_cell_without_description_refused(monkeypatch):
    monkeypatch.delitem(datasheet.SUMMARY, "BUFX2")
    with pytest.raises(InputError, match="BUFX2: the datasheet writer holds no description"):
        datasheet.text("BUFX2", every_corner("BUFX2"), LIBERTY, COMMAND)
