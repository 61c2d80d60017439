import os
import re
from pathlib import Path

import pytest

from eftune import liberty, sta
from eftune.errors import InputError, ToolError
from eftune.template import ROOT

TT = "tt_025C_1v80"
SS = "ss_100C_1v60"
FIXTURE = Path(__file__).resolve().parent / "fixtures" / f"sta_{TT}.rpt"
REPORT = FIXTURE.read_text()


def section(text, name):
    """The heading and body of one section, as it stands in the report."""
    start = text.index(f"== {name}\n")
    end = text.index("\n== ", start + 1) + 1
    return text[start:end]


def with_paths_reversed(text, name):
    body = section(text, name)
    heading, paths = body.split("\n", 1)[0] + "\n", re.split(r"(?m)^(?=Startpoint:)", body)[1:]
    assert len(paths) == 2 and not paths[0].isspace()
    return text.replace(body, heading + "".join(reversed(paths)))


def replaced(text, old, new):
    assert text.count(old) == 1, old
    return text.replace(old, new)


def hand_period(path):
    return path.launch_clock_ps + path.data_delay_ps + path.check_ps - path.capture_clock_ps


def hand_pulse_period(check):
    """The period whose half, with the closing less the opening latency, is the required width."""
    return 2 * (check.width.required_ps - check.close_latency_ps + check.open_latency_ps)


def interpolated(axis_1, axis_2, table, x, y):
    """Bilinear within the table, as OpenSTA reads a 2-D constraint."""
    assert axis_1[0] <= x <= axis_1[-1] and axis_2[0] <= y <= axis_2[-1]
    i = max(k for k in range(len(axis_1) - 1) if axis_1[k] <= x)
    j = max(k for k in range(len(axis_2) - 1) if axis_2[k] <= y)
    u = (x - axis_1[i]) / (axis_1[i + 1] - axis_1[i])
    v = (y - axis_2[j]) / (axis_2[j + 1] - axis_2[j])
    corners = [table[i][j], table[i][j + 1], table[i + 1][j], table[i + 1][j + 1]]
    value = ((1 - u) * (1 - v) * corners[0] + (1 - u) * v * corners[1] + u * (1 - v) * corners[2]
             + u * v * corners[3])
    return value, min(corners), max(corners)


def interpolated_line(axis, values, x):
    assert axis[0] <= x <= axis[-1]
    i = max(k for k in range(len(axis) - 1) if axis[k] <= x)
    return values[i] + (x - axis[i]) / (axis[i + 1] - axis[i]) * (values[i + 1] - values[i])


# report

def test_fixture():
    timing = sta.parse(REPORT, TT)
    assert timing == sta.Timing(TT, 838.6, 367.0, 650.06, 1538.32, 2000.0, 679.53, "_0_/CLK", "high")
    assert (timing.pulse_period_ps, timing.shortest_period_ps, timing.limit) == (640.94, 650.06, "setup")
    assert sta.summary_line(timing) == ("sta tt_025C_1v80: setup slack 838.6 ps, hold slack 367.0 ps, "
                                        "pulse width slack 679.5 ps at _0_/CLK (high), shortest period "
                                        "650.1 ps set by setup (setup paths 650.1 ps, pulse width 640.9 ps)")


def test_fixture_path():
    path = sta.flop_path(REPORT, TT)
    assert (path.start, path.end, path.check) == ("_7_", "_0_", "setup")
    assert (path.launch_clock_ps, round(path.capture_clock_ps, 1)) == (234.6, 234.8)
    assert (path.data.description, path.data.edge, path.data.slew_ps) == ("_0_/D (DFFRX1)", "v", 69.2)
    assert (path.clock_slew_ps, path.check_ps) == (193.8, 78.0)


def test_fixture_pulse_check():
    check = sta.pulse_check(REPORT, TT)
    assert check.width == sta.PulseWidth("_0_/CLK", "high", 263.98, 943.50, 679.53)
    assert (check.open_edge_ps, check.close_edge_ps) == (0.0, 1000.0)
    assert (round(check.open_latency_ps, 2), round(check.close_latency_ps, 2)) == (234.85, 178.35)

    # four figures printed to 0.01 ps, two of them doubled
    assert abs(hand_pulse_period(check) - sta.parse(REPORT, TT).pulse_period_ps) <= 0.05


@pytest.mark.parametrize("name", ["setup", "hold"])
def test_worst_slack_in_either_order(name):
    reversed_report = with_paths_reversed(REPORT, name)
    assert reversed_report != REPORT
    assert sta.parse(reversed_report, TT) == sta.parse(REPORT, TT)


# the table lists the eight high checks (679.53 ps) ahead of the eight low ones (802.96 ps)
def with_pulse_rows_reversed(text):
    body = section(text, "pulse width")
    lines = body.splitlines(keepends=True)
    rows = [line for line in lines if "/CLK (" in line]
    assert len(rows) == 16 and lines[4:20] == rows
    return text.replace(body, "".join(lines[:4] + rows[::-1] + lines[20:]))


def test_worst_pulse_width_in_either_order():
    reversed_report = with_pulse_rows_reversed(REPORT)
    assert reversed_report != REPORT
    assert sta.parse(reversed_report, TT) == sta.parse(REPORT, TT)


# a row worse than the detailed check, first in the table or last
@pytest.mark.parametrize("order", [lambda text: text, with_pulse_rows_reversed], ids=["high first", "low first"])
@pytest.mark.parametrize("old, new", [
    ("_7_/CLK (high)                        263.98  943.50  679.53 (MET)",
     "_7_/CLK (high)                        263.98  943.49  679.52 (MET)"),
    ("_0_/CLK (low)                         253.53 1056.50  802.96 (MET)",
     "_0_/CLK (low)                         253.53  933.00  679.47 (MET)"),
], ids=["high", "low"])
def test_pulse_width_worse_than_detailed(order, old, new):
    with pytest.raises(ToolError, match="not the worst"):
        sta.parse(order(replaced(REPORT, old, new)), TT)


@pytest.mark.parametrize("name", sta.SECTIONS)
def test_missing_section(name):
    text = REPORT.replace(section(REPORT, name) if name != "end" else "== end\n", "")
    with pytest.raises(ToolError, match=f"no {name} section"):
        sta.parse(text, TT)


@pytest.mark.parametrize("name", [name for name in sta.SECTIONS if name != "end"])
def test_empty_section(name):
    text = REPORT.replace(section(REPORT, name), f"== {name}\n")
    with pytest.raises(ToolError):
        sta.parse(text, TT)


# (old text, new text, words of the refusal)
GARBLED = [
    ("838.6   slack (MET)", "83B.6   slack (MET)", "cannot read"),
    ("period_min = 650.06", "period_min = 650,06", "cannot read the shortest period"),
    ("clk                    2000.00", "clk                    2000.0O", "cannot read the clock"),
    ("2156.8   data required time\n-----", "2156.8   data requird time\n-----", "does not end in"),
    ("   7.4   69.2   93.2  806.6 v feedback_inverter/Y (INVX1)",
     "   7.4   69.2   93.2806.6 v feedback_inverter/Y (INVX1)", "cannot read"),
    ("Path Group: clk\nPath Type: min\n", "Path Group: clk\n", "lacks"),
    ("               -78.0 2156.8   library setup time\n", "", "not one"),
    ("== hold\n", "== hold\nWarning 1650: build/johnson8/final.spef line 503, net feedbackx not found.\n",
     "OpenSTA says"),
    ("== end\n", "== end\n== end\n", "repeated"),
    ("== end\n", "== end\nclk period_min = 650.06 fmax = 1538.32\n", "goes on after its end"),
    ("johnson8 at tt_025C_1v80", "johnson8 at ss_100C_1v60", "not with johnson8 at tt_025C_1v80"),
    ("clk period_min = 650.06 fmax = 1538.32", "clk period_min = 0.00 fmax = inf", "cannot read"),
    ("clk period_min = 650.06 fmax = 1538.32", "clk period_min = 0.00 fmax = 0.00", "no path"),
    ("clk                    2000.00        0.00   1000.00", "clk                    2000.00        0.00    800.00",
     "not at half its period"),
    ("_3_/CLK (high)                        263.98  943.50  679.53 (MET)",
     "_3_/CLK (high)                        263.98  943.50  679.5E (MET)", "cannot read the pulse width"),
    ("_2_/CLK (high)                        263.98  943.50  679.53 (MET)",
     "_2_/CLK (high)                        263.98  943.50  679.53 (VIOLATED)", "is not VIOLATED"),
    ("Check: sequential_clock_pulse_width", "Check: min_period", "not one sequential_clock_pulse_width"),
    ("Pin: _0_/CLK\n", "Pin: _0_/CLK\nPin: _1_/CLK\n", "details 2 pins"),
    (" 178.35 1178.35   clock network", " 178.35 1178.3S   clock network", "cannot read"),
    ("234.85   open edge arrival time", "234.85   open edge arrival", "no open or close edge"),
    ("1000.00   clock clk (fall edge)", "1000.00   clock clk (fell edge)", "does not run from two clock edges"),
    ("         679.53   slack (MET)\n", "", "does not run from two clock edges"),
    ("263.98   required pulse width (high)", "263.98   required pulse width (low)",
     "checks 'required pulse width (low)' between a rise and a fall edge"),
    ("943.50   actual pulse width", "943.40   actual pulse width", "does not follow from its edges"),
    ("         679.53   slack (MET)", "         679.53   slack (VIOLATED)", "is not VIOLATED"),
]


@pytest.mark.parametrize("old, new, words", GARBLED, ids=[words for _, _, words in GARBLED])
def test_garbled(old, new, words):
    with pytest.raises(ToolError, match=re.escape(words)):
        sta.parse(replaced(REPORT, old, new), TT)


def test_garbled_first_line():
    with pytest.raises(ToolError, match="begins"):
        sta.parse("\n" + REPORT, TT)


# a driver on a loaded net left out of the SPEF, a partial one, and a count unlike its list
ANNOTATION = [
    ("Found 2 unannotated drivers.\n VGND\n", "Found 3 unannotated drivers.\n VGND\n _7_/Q\n",
     "leaves _7_/Q unannotated"),
    ("Found 2 unannotated drivers.\n VGND\n", "Found 3 unannotated drivers.\n CLK\n VGND\n",
     "leaves CLK unannotated"),
    ("Found 0 partially unannotated drivers.\n", "Found 1 partially unannotated drivers.\n clock_buffer/X\n",
     "leaves clock_buffer/X unannotated"),
    ("Found 2 unannotated drivers.\n", "Found 3 unannotated drivers.\n", "a count unlike its list"),
    ("Found 0 partially unannotated drivers.\n", "", "no count of partially unannotated"),
    ("== unconnected nets\nVGND\n", "== unconnected nets\n", "leaves VGND unannotated"),
]


@pytest.mark.parametrize("old, new, words", ANNOTATION, ids=[words for _, _, words in ANNOTATION])
def test_unannotated(old, new, words):
    with pytest.raises(ToolError, match=re.escape(words)):
        sta.parse(replaced(REPORT, old, new), TT)


# The slack is printed to 0.1 ps and is checked against its required and arrival times to 0.15 ps.
@pytest.mark.parametrize("slack, accepted", [("838.7", True), ("838.8", False), ("838.5", True),
                                             ("838.4", False)])
def test_slack_sum_limit(slack, accepted):
    text = replaced(REPORT, "  838.6   slack (MET)", f"  {slack}   slack (MET)")
    if accepted:
        assert sta.parse(text, TT).setup_slack_ps == float(slack)
    else:
        with pytest.raises(ToolError, match="does not follow"):
            sta.parse(text, TT)


# 1e6 / 1538.32 is 650.060 ps; fmax is printed to 0.01 MHz and the period to 0.01 ps
@pytest.mark.parametrize("fmax, accepted", [("1538.34", True), ("1538.37", False), ("1538.30", True),
                                            ("1538.27", False)])
def test_fmax_limit(fmax, accepted):
    text = replaced(REPORT, "fmax = 1538.32", f"fmax = {fmax}")
    if accepted:
        assert sta.parse(text, TT).fmax_mhz == float(fmax)
    else:
        with pytest.raises(ToolError, match="not one over"):
            sta.parse(text, TT)


def test_violated_slack():
    text = replaced(REPORT, "              -400.0 1600.0   output external delay\n"
                            "                     1600.0   data required time\n"
                            "-------------------------------------------------------------------\n"
                            "                     1600.0   data required time\n"
                            "                     -761.4   data arrival time\n"
                            "-------------------------------------------------------------------\n"
                            "                      838.6   slack (MET)",
                    "             -1400.0  600.0   output external delay\n"
                    "                      600.0   data required time\n"
                    "-------------------------------------------------------------------\n"
                    "                      600.0   data required time\n"
                    "                     -761.4   data arrival time\n"
                    "-------------------------------------------------------------------\n"
                    "                     -161.4   slack (VIOLATED)")
    assert sta.parse(text, TT).setup_slack_ps == -161.4


# The pulse-width table prints the required width, actual width and slack to 0.01 ps, and 1056.50 less
# 253.53 is 802.97 ps.
@pytest.mark.parametrize("slack, accepted", [("802.96", True), ("802.95", False), ("802.98", True),
                                             ("802.99", False)])
def test_pulse_slack_sum_limit(slack, accepted):
    text = replaced(REPORT, "_1_/CLK (low)                         253.53 1056.50  802.96 (MET)",
                    f"_1_/CLK (low)                         253.53 1056.50  {slack} (MET)")
    if accepted:
        assert sta.parse(text, TT) == sta.parse(REPORT, TT)
    else:
        with pytest.raises(ToolError, match="not the actual less the required width"):
            sta.parse(text, TT)


def with_pulse_slack(text, required, slack, status):
    """The worst check, _0_/CLK high, at another required width, in both the table and the detail."""
    text = replaced(text, "_0_/CLK (high)                        263.98  943.50  679.53 (MET)",
                    f"_0_/CLK (high)                        {required}  943.50  {slack} ({status})")
    text = replaced(text, "         263.98   required pulse width (high)",
                    f"         {required}   required pulse width (high)")
    return replaced(text, "         679.53   slack (MET)", f"         {slack}   slack ({status})")


# OpenSTA prints a slack that rounds to zero as 0.00 with either status
@pytest.mark.parametrize("required, slack, status, period", [
    ("943.49", "0.01", "MET", 1999.98),
    ("943.50", "0.00", "MET", 2000.0),
    ("943.50", "0.00", "VIOLATED", 2000.0),
    ("943.51", "-0.01", "VIOLATED", 2000.02),
])
def test_pulse_slack_near_zero(required, slack, status, period):
    text = with_pulse_slack(REPORT, required, slack, status)
    timing = sta.parse(text, TT)
    assert (timing.pulse_slack_ps, timing.pulse_period_ps) == (float(slack), period)
    assert (timing.shortest_period_ps, timing.limit) == (period, "pulse width")
    assert abs(hand_pulse_period(sta.pulse_check(text, TT)) - period) <= 0.05


@pytest.mark.parametrize("required, slack, status", [("943.51", "-0.01", "MET"), ("943.49", "0.01", "VIOLATED")])
def test_pulse_slack_against_status(required, slack, status):
    with pytest.raises(ToolError, match=f"is not {status}"):
        sta.parse(with_pulse_slack(REPORT, required, slack, status), TT)


# (setup-path period, pulse slack at 2000 ps, shortest period, limit); a tie goes to setup
SHORTEST = [
    (650.06, 679.53, 650.06, "setup"),
    (650.06, 600.0, 800.0, "pulse width"),
    (1063.18, 405.92, 1188.16, "pulse width"),
    (1200.0, 405.92, 1200.0, "setup"),
    (800.0, 600.0, 800.0, "setup"),
    (800.01, 600.0, 800.01, "setup"),
    (799.99, 600.0, 800.0, "pulse width"),
]


@pytest.mark.parametrize("min_period, pulse_slack, shortest, limit", SHORTEST)
def test_shortest_period(min_period, pulse_slack, shortest, limit):
    timing = sta.Timing(TT, 838.6, 367.0, min_period, round(1e6 / min_period, 2), 2000.0, pulse_slack,
                        "_0_/CLK", "high")
    assert (timing.shortest_period_ps, timing.limit) == (shortest, limit)


# the shortest period against the terms of the worst path between flip-flops

def test_hand_period_fixture():
    path = sta.flop_path(REPORT, TT)
    assert abs(hand_period(path) - sta.parse(REPORT, TT).min_period_ps) <= 1.0


# runs

@pytest.mark.parametrize("corner", [TT, SS])
def test_run(corner):
    """OpenSTA on the built block; CI builds it before pytest."""
    assert (ROOT / "build/johnson8/final.v").is_file(), "the block is not built: eftune block johnson8"
    timing = sta.run(corner)
    assert timing.corner == corner and timing.period_ps == 2000.0
    assert 0 < timing.min_period_ps < timing.period_ps
    assert timing.shortest_period_ps == max(timing.min_period_ps, timing.pulse_period_ps)
    text = sta.report_path(corner).read_text()
    path = sta.flop_path(text, corner)

    # the period from the path's own terms, to 1 ps
    assert abs(hand_period(path) - timing.min_period_ps) <= 1.0
    assert abs(timing.period_ps - path.slack_ps - timing.min_period_ps) <= 0.2

    # the setup time from the capturing flip-flop's table at the path's clock and data slews
    cells = liberty.read(ROOT / "views" / "lib" / f"eftune__{corner}.lib")["cells"]
    cell = re.fullmatch(rf"{re.escape(path.end)}/D \((\w+)\)", path.data.description).group(1)
    assert cell in ("DFFRX1", "DFFSRX1")
    flop = cells[cell]
    setup = next(check for check in flop["constraints"]
                 if (check["pin"], check["timing_type"]) == ("D", "setup_rising"))
    table = setup["rise_ns" if path.data.edge == "^" else "fall_ns"]
    axis = flop["index"]["constraint_ns"]
    value, least, greatest = interpolated(axis, axis, table, path.clock_slew_ps / 1000,
                                          path.data.slew_ps / 1000)
    assert least * 1000 - 0.05 <= path.check_ps <= greatest * 1000 + 0.05
    assert abs(value * 1000 - path.check_ps) <= 0.2

    # the pulse-width period from the worst check's own edges
    check = sta.pulse_check(text, corner)
    assert (check.width.pin, check.width.sense, check.width.slack_ps) == \
        (timing.pulse_pin, timing.pulse_sense, timing.pulse_slack_ps)
    assert abs(hand_pulse_period(check) - timing.pulse_period_ps) <= 0.05

    # The required width from the CLK table of the pin's own cell. Every flip-flop is on the one
    # clock_buffer net, so the capture pin's rising slew stands for the others. The report holds
    # no falling slew, so a low pulse is only held between its entries at 0.01 ns and at the
    # rising slew, which the falling edge of BUFX2 does not exceed.
    instance, pin = check.width.pin.split("/")
    assert pin == "CLK"
    netlist = (ROOT / "build" / "johnson8" / "final.v").read_text()
    pulse_cell = re.search(rf"^\s*(\w+)\s+{re.escape(instance)}\s*\(", netlist, re.M).group(1)
    pulse = next(pulse for pulse in cells[pulse_cell]["pulse_widths"] if pulse["pin"] == "CLK")
    table = pulse[f"{check.width.sense}_ns"]
    at_rising = interpolated_line(axis, table, path.clock_slew_ps / 1000) * 1000
    if check.width.sense == "high":
        # the report prints slews to 0.1 ps, so the slew lies within 0.05 ps of the printed one, and
        # the one-ramp floor makes the table steep enough for that to show in the width
        ends = [interpolated_line(axis, table, (path.clock_slew_ps + shift) / 1000) * 1000 for shift in (-0.05, 0.05)]
        assert min(ends) - 0.005 <= check.width.required_ps <= max(ends) + 0.005
    else:
        assert table[0] * 1000 - 0.05 <= check.width.required_ps <= at_rising + 0.05


def test_run_unknown_corner():
    with pytest.raises(InputError, match="nokit"):
        sta.run("nokit")


def test_run_corner_without_liberty():
    with pytest.raises(ToolError, match="eftune__ff_n40C_1v95.lib"):
        sta.run("ff_n40C_1v95")


def test_run_missing_netlist(tmp_path):
    (tmp_path / "final.spef").write_text("")
    with pytest.raises(ToolError, match="final.v"):
        sta.run(TT, tmp_path)


def fake_sta(folder, body):
    program = folder / "bin" / "sta"
    program.parent.mkdir()
    program.write_text(f"#!/bin/sh\n{body}\n")
    program.chmod(0o755)
    return f"{program.parent}:{os.environ['PATH']}"


@pytest.fixture
def block(tmp_path):
    for name in ("final.v", "final.spef"):
        (tmp_path / name).write_text("")
    return tmp_path


def test_run_without_sta(block, monkeypatch):
    monkeypatch.setenv("PATH", str(block))
    with pytest.raises(ToolError, match="not on PATH"):
        sta.run(TT, block)


def test_run_sta_fails(block):
    (block / "final.v").write_text("module johnson8 (CLK\n")
    with pytest.raises(ToolError, match="sta exited 1"):
        sta.run(TT, block)


def test_run_no_report(block, monkeypatch):
    monkeypatch.setenv("PATH", fake_sta(block, "exit 0"))
    with pytest.raises(ToolError, match="wrote no"):
        sta.run(TT, block)

