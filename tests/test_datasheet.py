import re
import sys
from pathlib import Path

import pytest

from eftune import datasheet, library
from eftune.errors import InputError

sys.path.insert(0, str(Path(__file__).parent / "cases" / "verilog"))
from synthetic_library import CORNERS, clock_states, figures, lookup  # noqa: E402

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


SET_RESET_ROWS = DFF_ROWS[:3] + [
    ("Preset, SET_B falling to Q rising (ns)", DELAY_AT.format("SET_B"), ("Q", "SET_B", "preset", "cell_rise", DELAY)),
] + DFF_ROWS[3:9] + [
    ("Recovery, SET_B rising (ns)", CHECK_AT.format("SET_B"),
     ("SET_B", "CLK", "recovery_rising", "rise_constraint", CHECK)),
    ("Removal, SET_B rising (ns)", CHECK_AT.format("SET_B"),
     ("SET_B", "CLK", "removal_rising", "rise_constraint", CHECK)),
    ("Non-sequential setup, RESET_B rising before SET_B rising (ns)",
     "SET_B transition 0.01 ns, RESET_B transition 0.01 ns",
     ("RESET_B", "SET_B", "non_seq_setup_rising", "rise_constraint", CHECK)),
    ("Non-sequential hold, RESET_B rising after SET_B rising (ns)",
     "SET_B transition 0.01 ns, RESET_B transition 0.01 ns",
     ("RESET_B", "SET_B", "non_seq_hold_rising", "rise_constraint", CHECK)),
] + DFF_ROWS[9:12] + [
    ("Minimum pulse width, SET_B low (ns)", "SET_B transition 0.01 ns",
     ("SET_B", "SET_B", "min_pulse_width", "fall_constraint", CHECK[:1])),
] + DFF_ROWS[12:]


def gate_rows(output):
    timing = (output, "A", "combinational")
    return [
        (f"Delay A to {output}, {output} rising (ns)", DELAY_AT.format("A"), (*timing, "cell_rise", DELAY)),
        (f"Delay A to {output}, {output} falling (ns)", DELAY_AT.format("A"), (*timing, "cell_fall", DELAY)),
        (f"Transition of {output} rising (ns)", DELAY_AT.format("A"), (*timing, "rise_transition", DELAY)),
        (f"Transition of {output} falling (ns)", DELAY_AT.format("A"), (*timing, "fall_transition", DELAY)),
    ]


ROWS = {"INVX1": gate_rows("Y"), "BUFX2": gate_rows("X"), "DFFRX1": DFF_ROWS, "DFFSRX1": SET_RESET_ROWS}
FLOPS = ["DFFRX1", "DFFSRX1"]


def every_corner(cell):
    return {corner: figures(cell, corner) for corner in CORNERS}


def states(cell):
    return {corner: clock_states(cell, corner) for corner in CORNERS} if cell in FLOPS else None


def write(cell, data=None, by_state=None):
    data = every_corner(cell) if data is None else data
    return datasheet.text(cell, data, LIBERTY, COMMAND, states(cell) if by_state is None else by_state)


def rows(text):
    """Markdown table rows as lists of cells, by their first cell."""
    table = [[cell.strip() for cell in line.strip("|").split("|")] for line in text.splitlines()
             if line.startswith("| ")]
    return {cells[0]: cells[1:] for cells in table}


def pin_table(text):
    """Rows of the table of pins and directions, by pin."""
    section = text.split("## Pins")[1].split("## Size")[0]
    lines = section.split("| Pin | Direction")[1].split("\n\n")[0].splitlines()[2:]
    return rows("\n".join(lines))


def printed(source, value):
    return f"{value * 1000:.2f}" if source[3].endswith("_power") else f"{value:.4f}"


@pytest.mark.parametrize("cell", list(library.CELLS))
def test_names_command_and_liberty_files(cell):
    text = write(cell)
    assert text.startswith(f"# {cell}\n")
    assert f"written by `{COMMAND}`" in text
    for corner, name in LIBERTY.items():
        assert rows(text)[corner][-1] == f"`{name}`"
    assert not re.search(r"\b(19|20)\d\d[-/.]\d\d[-/.]\d\d\b|\b\d\d:\d\d\b|\b[0-9a-f]{7,40}\b|commit", text, re.I)
    assert text == write(cell)


@pytest.mark.parametrize("cell", ["INVX1", "BUFX2", "DFFRX1", "DFFSRX1"])
def test_figures_at_the_stated_entry(cell):
    data = every_corner(cell)
    table = rows(write(cell, data))
    for name, entry, source in ROWS[cell]:
        assert table[name] == [entry] + [printed(source, lookup(data[corner], *source)) for corner in CORNERS], name

    # input capacitance, rise / fall in fF
    for pin in library.CELLS[cell].inputs:
        wanted = [f"{data[corner]['pins'][pin]['rise_capacitance_pf'] * 1000:.2f} / "
                  f"{data[corner]['pins'][pin]['fall_capacitance_pf'] * 1000:.2f}" for corner in CORNERS]
        assert pin_table(write(cell, data))[pin] == ["input"] + wanted


def test_flip_flop_leakage_and_clock_energy():
    data = every_corner("DFFRX1")
    table = rows(write("DFFRX1", data))

    # the least and greatest state, whatever their order in the figures
    data["tt_025C_1v80"]["leakage"].reverse()
    assert rows(write("DFFRX1", data)) == table
    for corner, cells in zip(CORNERS, table["Leakage (nW)"][1:]):
        values = [state["nw"] for state in data[corner]["leakage"]]
        assert cells == f"{min(values):.3f} to {max(values):.3f}"

    for edge, key in (("rising", "rise_pj"), ("falling", "fall_pj")):
        power = [data[corner]["pins"]["CLK"]["power"][key][DELAY[0]] for corner in CORNERS]
        assert table[f"Internal energy, CLK {edge} with Q steady (fJ)"] == \
            ["CLK transition 0.06 ns"] + [f"{value * 1000:.2f}" for value in power]


@pytest.mark.parametrize("cell", list(library.CELLS))
def test_pins_and_size(cell):
    text = write(cell)
    assert list(pin_table(text)) == list(library.CELLS[cell].ports)
    area = figures(cell)["area_um2"]
    assert f"{area / 4.08:.2f} um wide and 4.08 um high (one row), with an area of {area:.4f} um2" in text
    if not library.CELLS[cell].has_logic:
        assert "## Function" not in text and "## Timing" not in text and "(fF)" not in text


def test_missing_corner_refused():
    data = every_corner("DFFRX1")
    with pytest.raises(InputError, match="DFFRX1: no figures for corner ss_100C_1v60"):
        datasheet.text("DFFRX1", {"tt_025C_1v80": data["tt_025C_1v80"]}, LIBERTY, COMMAND, states("DFFRX1"))
    with pytest.raises(InputError, match="DFFRX1: no Liberty file named for corner ss_100C_1v60"):
        datasheet.text("DFFRX1", data, {"tt_025C_1v80": LIBERTY["tt_025C_1v80"]}, COMMAND, states("DFFRX1"))
    with pytest.raises(InputError, match="no corner"):
        datasheet.text("DFFRX1", {}, {}, COMMAND, states("DFFRX1"))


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
        write("DFFRX1", data)


def test_area_within_rounding_taken():
    data = every_corner("DFFRX1")
    data["ss_100C_1v60"]["area_um2"] = 46.92 + 1e-12
    assert "with an area of 46.9200 um2" in write("DFFRX1", data)


def test_supply_cell_area_refused():
    data = every_corner("TAP")
    data["tt_025C_1v80"].pop("area_um2")
    with pytest.raises(InputError, match=re.escape("TAP at tt_025C_1v80: area_um2 is missing")):
        datasheet.text("TAP", data, LIBERTY, COMMAND)


def test_cell_without_description_refused(monkeypatch):
    monkeypatch.delitem(datasheet.SUMMARY, "BUFX2")
    with pytest.raises(InputError, match="BUFX2: the datasheet writer holds no description"):
        datasheet.text("BUFX2", every_corner("BUFX2"), LIBERTY, COMMAND)


# flip-flops: the input capacitance in both clock states, and DFFSRX1's both-low row

@pytest.mark.parametrize("cell", FLOPS)
def test_capacitance_in_both_clock_states(cell):
    by_state = states(cell)
    text = write(cell)
    section = text.split("## Pins")[1].split("## Size")[0]
    head = [line for line in section.splitlines() if line.startswith("| Pin | tt_025C_1v80, CLK low")]
    assert head == ["| Pin | tt_025C_1v80, CLK low (fF) | tt_025C_1v80, CLK high (fF) | "
                    "ss_100C_1v60, CLK low (fF) | ss_100C_1v60, CLK high (fF) |"]
    found = {line.split("|")[1].strip(): [cell.strip() for cell in line.strip("|").split("|")[1:]]
             for line in section.split(head[0])[1].splitlines() if line.startswith("| ")}
    others = [pin for pin in library.CELLS[cell].inputs if pin != "CLK"]
    assert list(found) == others
    for pin in others:
        assert found[pin] == [f"{by_state[corner][pin][key] * 1000:.2f}" for corner in CORNERS
                              for key in ("clk_low_pf", "clk_high_pf")]


CLOCK_STATES_MISSING = [
    (lambda by_state: by_state.pop("ss_100C_1v60"), "DFFSRX1 at ss_100C_1v60: no input capacitance by clock state"),
    (lambda by_state: by_state["tt_025C_1v80"].pop("SET_B"),
     "DFFSRX1 at tt_025C_1v80: capacitance of pin SET_B by clock state is missing"),
    (lambda by_state: by_state["tt_025C_1v80"]["D"].pop("clk_high_pf"),
     "DFFSRX1 at tt_025C_1v80: capacitance of pin D, clk_high_pf is missing"),
    (lambda by_state: by_state["ss_100C_1v60"]["RESET_B"].__setitem__("clk_low_pf", "2f"),
     "capacitance of pin RESET_B, clk_low_pf [] is '2f', not a number"),
]


@pytest.mark.parametrize("change, words", CLOCK_STATES_MISSING, ids=["corner", "pin", "state", "text"])
def test_missing_clock_state_refused(change, words):
    by_state = states("DFFSRX1")
    change(by_state)
    with pytest.raises(InputError, match=re.escape(words)):
        write("DFFSRX1", by_state=by_state)
    with pytest.raises(InputError, match="DFFRX1 at tt_025C_1v80: no input capacitance by clock state"):
        datasheet.text("DFFRX1", every_corner("DFFRX1"), LIBERTY, COMMAND)


def function_rows(text):
    section = text.split("## Function")[1].split("##")[0]
    table = [[cell.strip() for cell in line.strip("|").split("|")] for line in section.splitlines()
             if line.startswith("| ")]
    return [dict(zip(table[0], row)) for row in table[1:]]


def test_set_reset_function_table():
    found = function_rows(write("DFFSRX1"))
    assert found == [
        {"CLK": "rising", "D": "0", "RESET_B": "1", "SET_B": "1", "Q": "0"},
        {"CLK": "rising", "D": "1", "RESET_B": "1", "SET_B": "1", "Q": "1"},
        {"CLK": "not rising", "D": "any", "RESET_B": "1", "SET_B": "1", "Q": "Q held"},
        {"CLK": "any", "D": "any", "RESET_B": "0", "SET_B": "1", "Q": "0"},
        {"CLK": "any", "D": "any", "RESET_B": "1", "SET_B": "0", "Q": "1"},
        {"CLK": "any", "D": "any", "RESET_B": "0", "SET_B": "0", "Q": "0"},
    ]
    text = write("DFFSRX1")
    assert "When both are low, the clear wins and Q is 0." in text
    assert "Q ends at 1 if RESET_B rises first and at 0 if SET_B rises first" in text
