import math
import re
from pathlib import Path
from types import SimpleNamespace

import pytest

from eftune import extract, fmax, liberty
from eftune.errors import InputError, ToolError
from eftune.sim import corners

CASES = Path(__file__).resolve().parent / "cases"
LIBERTY = fmax.ROOT / "views" / "lib" / "eftune__tt_025C_1v80.lib"
VDD = 1.8
THRESHOLDS = {"input_threshold_pct_rise": 50, "input_threshold_pct_fall": 50,
              "slew_lower_threshold_pct_rise": 20, "slew_upper_threshold_pct_rise": 80,
              "slew_lower_threshold_pct_fall": 20, "slew_upper_threshold_pct_fall": 80,
              "slew_derate_from_library": 1.0}

# made-up setup tables in ns, both axes 0.01, 0.1 and 0.5 ns: rows are the CLK slew,
# columns the D slew, and each table is a plane, rise 0.02 + 0.5 x + 0.25 y and fall
# 0.05 + 0.25 x + 0.5 y, so bilinear interpolation inside it is exact
AXIS = [0.01, 0.1, 0.5]
RISE = [[0.0275, 0.05, 0.15], [0.0725, 0.095, 0.195], [0.2725, 0.295, 0.395]]
FALL = [[0.0575, 0.1025, 0.3025], [0.08, 0.125, 0.325], [0.18, 0.225, 0.425]]
TABLES = {"rise": (AXIS, AXIS, RISE), "fall": (AXIS, AXIS, FALL)}


def wave(points_ps):
    return fmax.Wave([t * 1e-12 for t, _ in points_ps], [v for _, v in points_ps])


def clock(start_ps):
    """Three 100 ps ramps to VDD, 2 ns apart, each held high for 1 ns."""
    points = [(0, 0.0)]
    for edge in (start_ps, start_ps + 2000, start_ps + 4000):
        points += [(edge, 0.0), (edge + 100, VDD), (edge + 1000, VDD), (edge + 1100, 0.0)]
    return wave(points + [(7000, 0.0)])


# D rises over 1500 to 1700 ps and falls over 3400 to 3500 ps
DATA = wave([(0, 0.0), (1500, 0.0), (1700, VDD), (3400, VDD), (3500, 0.0), (7000, 0.0)])


def timing(launch, capture, edge, launch_to_d, setup, skew=0.0):
    return fmax.Timing(launch, capture, edge, launch_to_d, skew, setup, 100.0, 60.0)


# the sum

def test_period_by_hand():
    # Launch CLK crosses 50 % at 1050, 3050 and 5050 ps, capture CLK 20 ps later at 1070,
    # 3070 and 5070 ps, so the skew is +20 ps. Every clock ramp is 100 ps, 60 ps from 20 to 80 %.
    # D rise: 50 % at 1600 ps, 550 ps after the launch at 1050. Its slew is 0.6 x 200 = 120 ps.
    #   setup = 0.02 + 0.5 x 0.06 + 0.25 x 0.12 = 0.080 ns, period 550 + 80 - 20 = 610 ps.
    # D fall: 50 % at 3450 ps, 400 ps after the launch at 3050. Its slew is 0.6 x 100 = 60 ps.
    #   setup = 0.05 + 0.25 x 0.06 + 0.5 x 0.06 = 0.095 ns, period 400 + 95 - 20 = 475 ps.
    timings = fmax.time_path("_0_", "_1_", (clock(1000), clock(1020), DATA), VDD, THRESHOLDS,
                             TABLES)
    rise, fall = timings
    assert (rise.edge, fall.edge) == ("rise", "fall")
    assert rise.launch_to_d_ps == pytest.approx(550)
    assert rise.skew_ps == pytest.approx(20)
    assert rise.d_slew_ps == pytest.approx(120)
    assert rise.clock_slew_ps == pytest.approx(60)
    assert rise.setup_ps == pytest.approx(80)
    assert rise.period_ps == pytest.approx(610)
    assert fall.launch_to_d_ps == pytest.approx(400)
    assert fall.d_slew_ps == pytest.approx(60)
    assert fall.setup_ps == pytest.approx(95)
    assert fall.period_ps == pytest.approx(475)
    assert fmax.worst(timings) is rise


def test_d_that_never_falls():
    held = wave([(0, 0.0), (1500, 0.0), (1700, VDD), (7000, VDD)])
    with pytest.raises(ToolError, match="D of _1_ never falls after a launching clock edge"):
        fmax.time_path("_0_", "_1_", (clock(1000), clock(1000), held), VDD, THRESHOLDS, TABLES)


def test_clock_edges_differ_between_pins():
    stopped = wave([(0, 0.0), (1000, 0.0), (1100, VDD), (7000, VDD)])
    with pytest.raises(ToolError, match="3 clock edges at the launch pin and 1 at the capture"):
        fmax.time_path("_0_", "_1_", (clock(1000), stopped, DATA), VDD, THRESHOLDS, TABLES)


def test_d_edge_without_its_slew_points():
    # D stops at 70 % of the supply, short of the upper slew point
    short = wave([(0, 0.0), (1500, 0.0), (1700, 0.7 * VDD), (3400, 0.7 * VDD), (3500, 0.0),
                  (7000, 0.0)])
    with pytest.raises(ToolError, match="does not pass both slew points"):
        fmax.time_path("_0_", "_1_", (clock(1000), clock(1000), short), VDD, THRESHOLDS, TABLES)


@pytest.mark.parametrize("order", [0, 1], ids=["longest first", "longest last"])
def test_worst_in_either_order(order):
    short, long = timing("_2_", "_3_", "rise", 500, 30), timing("_7_", "_0_", "fall", 600, 60)
    timings = [long, short] if order == 0 else [short, long]
    assert fmax.worst(timings) is long


@pytest.mark.parametrize("order", [0, 1], ids=["longest first", "longest last"])
def test_worst_by_edge_in_either_order(order):
    early, late = timing("_0_", "_1_", "rise", 520, 30), timing("_0_", "_1_", "rise", 530, 30)
    other = timing("_0_", "_1_", "fall", 510, 90)
    timings = [late, other, early] if order == 0 else [early, other, late]
    assert set(fmax.worst_by_edge(timings)) == {late, other}


def test_skew_is_taken_off():
    # a later capture clock lends its time to the path
    assert timing("_0_", "_1_", "rise", 550, 80, skew=20).period_ps == pytest.approx(610)
    assert timing("_0_", "_1_", "rise", 550, 80, skew=-20).period_ps == pytest.approx(650)


# Liberty

def test_interpolation_at_a_corner():
    assert fmax.interpolate(AXIS, AXIS, RISE, 0.01, 0.5) == pytest.approx(0.15)
    assert fmax.interpolate(AXIS, AXIS, RISE, 0.5, 0.01) == pytest.approx(0.2725)


def test_interpolation_between_points():
    # halfway along both axes of the first cell: the mean of its four corners
    values = [[1.0, 2.0, 4.0], [3.0, 8.0, 16.0], [5.0, 32.0, 64.0]]
    assert fmax.interpolate(AXIS, AXIS, values, 0.055, 0.055) == pytest.approx(3.5)
    # a quarter of the way along the clock axis of the last cell, on its lower D row
    assert fmax.interpolate(AXIS, AXIS, values, 0.2, 0.1) == pytest.approx(8 + 0.25 * 24)


def test_interpolation_carries_the_outer_segment_on():
    assert fmax.interpolate(AXIS, AXIS, RISE, 0.9, 0.1) == pytest.approx(0.02 + 0.45 + 0.025)


def test_d_edge_takes_its_own_constraint():
    # a rising D is checked against rise_constraint and a falling D against fall_constraint
    tables = {"rise": (AXIS, AXIS, [[0.1] * 3] * 3), "fall": (AXIS, AXIS, [[0.3] * 3] * 3)}
    assert fmax.setup_ps(tables, "rise", 60, 120) == pytest.approx(100)
    assert fmax.setup_ps(tables, "fall", 60, 120) == pytest.approx(300)


def test_setup_tables_follow_the_liberty():
    constraint = next(item for item in liberty.read(LIBERTY)["cells"]["DFFRX1"]["constraints"]
                      if (item["pin"], item["timing_type"]) == ("D", "setup_rising"))
    tables = fmax.setup_tables(LIBERTY)
    assert tables["rise"][2] == constraint["rise_ns"]
    assert tables["fall"][2] == constraint["fall_ns"]
    # a swap of the two would show, because they differ
    assert tables["rise"][2] != tables["fall"][2]


def test_slews_between_the_liberty_points():
    thresholds = dict(THRESHOLDS, slew_lower_threshold_pct_rise=10,
                      slew_upper_threshold_pct_rise=90)
    assert fmax.slew(DATA, 1600e-12, "rise", VDD, thresholds) == pytest.approx(160e-12)
    # a derate of 0.5 doubles the table slew: 0.06 ns -> 0.12 ns of the rise table
    assert fmax.setup_ps(TABLES, "rise", 30, 60, derate=0.5) == pytest.approx(80)


def test_thresholds_of_the_library():
    values = fmax.read_thresholds(LIBERTY)
    assert values["slew_lower_threshold_pct_rise"] == 20
    assert values["slew_upper_threshold_pct_fall"] == 80
    assert values["input_threshold_pct_fall"] == 50


@pytest.mark.parametrize("case, words", [
    ("fmax_header_no_upper.lib", "slew_upper_threshold_pct_fall 0 times"),
    ("fmax_header_equal_points.lib", "the rise slew thresholds are not two points"),
], ids=["missing", "equal points"])
def test_thresholds_refused(case, words):
    with pytest.raises(ToolError, match=re.escape(words)):
        fmax.read_thresholds(CASES / case)


# waveforms

def test_waves_read():
    waves = fmax.read_waves(CASES / "fmax_waves_good.txt", ["v(clk)", "v(q_0_)"], 2e-9)
    assert waves["v(q_0_)"].values == [0.0, 0.0, 1.8]
    assert waves["v(clk)"].times == [0.0, 1e-9, 2e-9]


@pytest.mark.parametrize("case, line, words", [
    ("fmax_waves_word.txt", 3, "cannot read"),
    ("fmax_waves_short_row.txt", 3, "cannot read"),
    ("fmax_waves_header.txt", 1, "v(q_1_)"),
    ("fmax_waves_backwards.txt", 4, "time runs backwards"),
    ("fmax_waves_cut.txt", None, "end at 1.999 ns, before the stop time of 2 ns"),
    ("fmax_waves_empty.txt", 1, "names nothing"),
    ("fmax_waves_none.txt", None, "no waveforms"),
], ids=["word", "short row", "header", "backwards", "cut", "empty", "missing"])
def test_waves_refused(case, line, words):
    path = CASES / case
    where = f"{path}:{line}: " if line else f"{path}: "
    with pytest.raises(ToolError, match=re.escape(where) + ".*" + re.escape(words)):
        fmax.read_waves(path, ["v(clk)", "v(q_0_)"], 2e-9)


def stand_in(folder, name, lines, code):
    folder.mkdir(exist_ok=True)
    script = folder / name
    script.write_text("#!/bin/sh\n" + "".join(f"echo '{line}'\n" for line in lines) + f"exit {code}\n")
    script.chmod(0o755)
    return str(folder)


@pytest.mark.parametrize("lines, code, words", [
    (["Circuit: ring", "Error on line 12: unknown subckt johnson8"], 0,
     "Error on line 12: unknown subckt johnson8"),
    (["Circuit: ring"], 1, "exited 1: Circuit: ring"),
], ids=["error line", "exit 1"])
def test_ngspice_failure(tmp_path, monkeypatch, lines, code, words):
    monkeypatch.setenv("PATH", stand_in(tmp_path / "bin", "ngspice", lines, code))
    with pytest.raises(ToolError, match=re.escape(f"ngspice in {tmp_path / 'run'}") + ".*"
                       + re.escape(words)):
        fmax.simulate(tmp_path / "run", "ring\n.end\n")


def test_magic_pin_not_found(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", stand_in(tmp_path / "bin", "magic",
                                        ["extract_block: no pin label D in DFFRX1_3 (DFFRX1)"], 0))
    (tmp_path / "final.gds").write_bytes(b"")
    with pytest.raises(ToolError, match=re.escape("no pin label D in DFFRX1_3")):
        fmax.extract("johnson8", tmp_path)


def test_magic_writes_nothing(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", stand_in(tmp_path / "bin", "magic", ["extract_block: wrote"], 0))
    (tmp_path / "final.gds").write_bytes(b"")
    with pytest.raises(ToolError, match="wrote no .*johnson8.spice"):
        fmax.extract("johnson8", tmp_path)


# routed netlist

def test_ring_paths():
    design = fmax.read_verilog(CASES / "fmax_ring.v", "ring3")
    assert design.ports == ["CLK", "RESET_B", "Q[2]", "Q[1]", "Q[0]", "VGND", "VPWR"]
    assert design.directions["Q[1]"] == "output"
    assert sorted(fmax.flop_paths(design)) == [("_0_", "_1_", ("stage",)),
                                               ("_1_", "_2_", ()),
                                               ("_2_", "_0_", ("feedback_inverter",))]


def test_ring_paths_through_a_flip_flop_with_set():
    design = fmax.read_verilog(CASES / "fmax_ring_dffsr.v", "ring3")
    assert design.instances["_0_"].cell == "DFFSRX1"
    assert sorted(fmax.flop_paths(design)) == [("_0_", "_1_", ("stage",)),
                                               ("_1_", "_2_", ()),
                                               ("_2_", "_0_", ("feedback_inverter",))]


def test_deck_holds_set_b_high():
    corner = corners.corner("tt_025C_1v80")
    design = fmax.read_verilog(CASES / "fmax_ring_dffsr.v", "ring3")
    text = fmax.deck_text(design, corner, Path("ring3.spice"), design.ports, "ring3", [], 0.0055)
    assert "Vset_b set_b 0 {vdd}" in text


def test_d_on_an_input_port():
    design = fmax.read_verilog(CASES / "fmax_ring_port_d.v", "ring3")
    with pytest.raises(ToolError, match="D of _2_ traces back to net RESET_B"):
        fmax.flop_paths(design)


def test_netlist_statement_refused():
    path = CASES / "fmax_ring_assign.v"
    with pytest.raises(ToolError, match=re.escape(f"{path}:16: cannot read 'assign")):
        fmax.read_verilog(path, "ring3")


def test_netlist_of_another_module():
    path = CASES / "fmax_ring.v"
    with pytest.raises(ToolError, match="module ring3, and the file must hold module johnson8"):
        fmax.read_verilog(path, "johnson8")


# pins to nodes

RING = fmax.read_verilog(CASES / "fmax_ring.v", "ring3")
SIZES = {"DFFRX1": (11.5, 4.08)}
# _0_ and _2_ upright, _1_ flipped in the row above
COMPONENTS = {"_0_": ("DFFRX1", 0.0, 0.0, "N"), "_1_": ("DFFRX1", 0.0, 4.08, "FS"),
              "_2_": ("DFFRX1", 20.0, 0.0, "N"), "stage": ("BUFX2", 12.0, 0.0, "N")}
PINS = {"DFFRX1_0_CLK": ("DFFRX1", "CLK", 0.69, 1.19), "DFFRX1_0_D": ("DFFRX1", "D", 2.07, 1.87),
        "DFFRX1_1_CLK": ("DFFRX1", "CLK", 0.69, 6.97), "DFFRX1_1_D": ("DFFRX1", "D", 2.07, 6.29),
        "DFFRX1_2_CLK": ("DFFRX1", "CLK", 20.69, 1.19), "DFFRX1_2_D": ("DFFRX1", "D", 22.07, 1.87)}
ALIASES = {"DFFRX1_1_CLK": "DFFRX1_0_CLK", "DFFRX1_2_CLK": "DFFRX1_0_CLK", "DFFRX1_2_D": "Q[1]"}
NODES = {"DFFRX1_0_CLK", "DFFRX1_0_D", "DFFRX1_1_D", "Q[1]", "a_10_20#"}


def test_pin_nodes():
    assert fmax.pin_nodes(RING, PINS, COMPONENTS, SIZES, ALIASES, NODES) == {
        ("_0_", "CLK"): "DFFRX1_0_CLK", ("_1_", "CLK"): "DFFRX1_0_CLK",
        ("_2_", "CLK"): "DFFRX1_0_CLK", ("_0_", "D"): "DFFRX1_0_D", ("_1_", "D"): "DFFRX1_1_D",
        ("_2_", "D"): "Q[1]"}


@pytest.mark.parametrize("pins, aliases, nodes, words", [
    ({**PINS, "DFFRX1_2_D": ("DFFRX1", "D", 16.0, 1.87)}, ALIASES, NODES,
     "DFFRX1_2_D at (16.0, 1.87) um lies in 0 placed DFFRX1 outlines"),
    (PINS, {**ALIASES, "DFFRX1_2_D": "Q[2]"}, NODES, "DFFRX1_2_D (_2_/D) names no node"),
    ({key: value for key, value in PINS.items() if key != "DFFRX1_1_D"}, ALIASES, NODES,
     "labelled no _1_/D"),
    (PINS, {**ALIASES, "DFFRX1_2_CLK": "a_10_20#"}, NODES,
     "net clock falls apart into nodes DFFRX1_0_CLK, a_10_20#"),
    (PINS, {**ALIASES, "DFFRX1_2_D": "a_10_20#"}, NODES, "_2_/D is on port Q[1], but its node is"),
    (PINS, {**ALIASES, "DFFRX1_1_D": "DFFRX1_0_D"}, NODES - {"DFFRX1_1_D"},
     "node DFFRX1_0_D joins nets that the routed netlist keeps apart"),
], ids=["outside", "no node", "unlabelled", "split net", "port", "joined nets"])
def test_pin_nodes_refused(pins, aliases, nodes, words):
    with pytest.raises(ToolError, match=re.escape(words)):
        fmax.pin_nodes(RING, pins, COMPONENTS, SIZES, aliases, nodes)


def test_pins_and_aliases_refused(tmp_path):
    pins, aliases = tmp_path / "pins.txt", tmp_path / "johnson8.al"
    pins.write_text("DFFRX1_0_CLK DFFRX1_0 DFFRX1 CLK locali 5.29\n")
    aliases.write_text("= Q[0] DFFRX1_0_D\nequiv Q[1] DFFRX1_1_D\n")
    with pytest.raises(ToolError, match=re.escape(f"{pins}:1: cannot read")):
        fmax.read_pins(pins)
    with pytest.raises(ToolError, match=re.escape(f"{aliases}:2: cannot read")):
        fmax.read_aliases(aliases)
    with pytest.raises(ToolError, match="no pin list"):
        fmax.read_pins(tmp_path / "none.txt")


# the deck

def test_deck_loads_and_drives_the_ports():
    corner = corners.corner("tt_025C_1v80")
    text = fmax.deck_text(RING, corner, Path("ring3.spice"), RING.ports, "ring3",
                          ["v(xblock.dffrx1_0_clk)", "v(q_1_)"], 0.0055)
    assert "Cq_1_ q_1_ 0 5.5f" in text
    assert "Vvpwr vpwr 0 {vdd}" in text
    assert "VCLK clk 0 PULSE(0 {vdd} 3n 0.1n 0.1n 1.4n 3n)" in text
    assert "Xblock clk reset_b q_2_ q_1_ q_0_ vgnd vpwr ring3" in text
    assert ".save v(xblock.dffrx1_0_clk) v(q_1_)" in text
    assert f".tran {fmax.STEP_PS}p 63n 0 {fmax.STEP_PS}p" in text


def test_deck_refuses_an_input_without_stimulus():
    corner = corners.corner("tt_025C_1v80")
    design = fmax.Design("ring3", RING.ports + ["ENABLE"], {**RING.directions, "ENABLE": "input"},
                         RING.instances)
    with pytest.raises(ToolError, match="port ENABLE of ring3 has no stimulus"):
        fmax.deck_text(design, corner, Path("ring3.spice"), design.ports, "ring3", [], 0.0055)


# OpenSTA and the report

TIMINGS = [timing("_7_", "_0_", "fall", 600.0, 50.0), timing("_2_", "_3_", "rise", 500.0, 30.0)]
SECONDS = {"extract": 1.0, "ngspice": 30.0}


def answer(period):
    return SimpleNamespace(min_period_ps=period, fmax_mhz=1e6 / period)


@pytest.fixture
def measured(monkeypatch, tmp_path):
    """run() with the extraction and ngspice stood in by two timed paths, worst 650 ps."""
    monkeypatch.setattr(fmax, "measure", lambda design, corner: (list(TIMINGS), dict(SECONDS)))
    monkeypatch.setattr(fmax, "ROOT", tmp_path)
    monkeypatch.setattr(fmax, "_git", lambda: "abc1234")
    return tmp_path


def test_sta_failure_fails_fmax(measured, monkeypatch):
    def fail(corner_name):
        raise ToolError(f"sta exited 1 at {corner_name}: Error: final.spef not found")

    monkeypatch.setattr(fmax.sta, "run", fail)
    with pytest.raises(ToolError, match="sta exited 1 at tt_025C_1v80"):
        fmax.run()
    assert not (measured / "runs" / "fmax" / "johnson8.md").exists()


@pytest.mark.parametrize("reply", [
    SimpleNamespace(min_period_ps=math.nan, fmax_mhz=1538.3),
    SimpleNamespace(min_period_ps=650.0, fmax_mhz=1700.0),
    SimpleNamespace(fmax_mhz=1538.3),
    SimpleNamespace(min_period_ps=-650.0, fmax_mhz=-1538.46),
], ids=["nan", "period and fmax disagree", "no period", "negative"])
def test_garbled_sta_answer_fails_fmax(measured, monkeypatch, reply):
    monkeypatch.setattr(fmax.sta, "run", lambda corner_name: reply)
    with pytest.raises(ToolError, match="do not make one answer"):
        fmax.run()


# ngspice gives 650 ps, so 10 % is at 590.9 and 722.2 ps of OpenSTA's period
@pytest.mark.parametrize("sta_period, missed", [
    (650.0, False), (591.0, False), (590.5, True), (722.0, False), (723.0, True),
], ids=["equal", "just inside, faster", "just past, faster", "just inside, slower",
        "just past, slower"])
def test_miss_past_ten_percent(measured, monkeypatch, capsys, sta_period, missed):
    monkeypatch.setattr(fmax.sta, "run", lambda corner_name: answer(sta_period))
    assert fmax.command(SimpleNamespace(design="johnson8", corner="tt_025C_1v80")) == 0
    out = capsys.readouterr().out
    report = (measured / "runs" / "fmax" / "johnson8.md").read_text()
    assert ("miss:" in out) == missed
    assert ("\nmiss:" in report) == missed
    assert "shortest legal period           650.00 ps" in out
    assert "worst path: _7_ -> _0_, D fall" in out
    assert "at commit abc1234 on" in report


def test_unknown_design(measured):
    with pytest.raises(InputError, match="johnson9"):
        fmax.run("johnson9")


@pytest.mark.parametrize("pulse, named", [(660.0, True), (640.0, False), (None, False)],
                         ids=["pulse width longer", "setup longer", "no pulse figure"])
def test_pulse_width_named_when_it_sets_the_period(measured, monkeypatch, pulse, named):
    reply = SimpleNamespace(min_period_ps=650.0, fmax_mhz=1e6 / 650.0, pulse_period_ps=pulse)
    monkeypatch.setattr(fmax.sta, "run", lambda corner_name: reply)
    fmax.run()
    report = (measured / "runs" / "fmax" / "johnson8.md").read_text()
    assert ("pulse width sets the block's shortest period" in report) == named


@pytest.mark.parametrize("sta_period, pulse, words", [
    (640.0, 645.0, "the pulse width sets OpenSTA's shortest period and the ngspice sum is longer still"),
    (640.0, 655.0, "longer than either"), (660.0, 655.0, None)],
    ids=["pulse between the two", "pulse past both", "pulse under OpenSTA's setup"])
def test_pulse_width_against_both_sums(measured, monkeypatch, sta_period, pulse, words):
    # the ngspice sum of the measured block is 650 ps
    reply = SimpleNamespace(min_period_ps=sta_period, fmax_mhz=1e6 / sta_period, pulse_period_ps=pulse)
    monkeypatch.setattr(fmax.sta, "run", lambda corner_name: reply)
    fmax.run()
    report = (measured / "runs" / "fmax" / "johnson8.md").read_text()
    assert ("longer than either" in report) == (words == "longer than either")
    assert ("longer still" in report) == (words is not None and "longer still" in words)
    if words:
        assert words in report


def test_another_corner_writes_its_own_report(measured, monkeypatch):
    monkeypatch.setattr(fmax.sta, "run", lambda corner_name: answer(650.0))
    monkeypatch.setattr(fmax.corners, "corner", lambda name: SimpleNamespace(name=name))
    fmax.run(corner_name="ss_100C_1v60")
    assert (measured / "runs" / "fmax" / "johnson8_ss_100C_1v60.md").is_file()
    assert not (measured / "runs" / "fmax" / "johnson8.md").exists()


def test_coupling_capacitance_is_needed():
    fmax.check_coupling(extract.read_netlist(CASES / "fmax_netlist_block.spice"))
    for name in ("fmax_netlist_block_no_coupling.spice", "fmax_netlist_block_zero_coupling.spice"):
        with pytest.raises(ToolError, match="without coupling capacitance"):
            fmax.check_coupling(extract.read_netlist(CASES / name))
