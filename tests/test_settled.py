"""Two DFFSRX1 entries of the committed Liberty against direct ngspice runs that start from a settled
cell: clock-to-Q falling into the largest load with Q at its rail long before the edge, and the
recovery of SET_B released after a preset held since the operating point."""

import os
import shutil
import subprocess

import pytest

from eftune import liberty, registry
from eftune.errors import InputError, ToolError
from eftune.sim import corners
from eftune.sim import deck as deck_module
from eftune.sim.parse import measures
from eftune.stimulus import FULL_RAMP
from eftune.template import ROOT

CELL = "DFFSRX1"
NETLIST = ROOT / "build" / "extracted" / f"{CELL}.spice"
LIBERTY_FOLDER = ROOT / "views" / "lib"
NS, PS = 1e-9, 1e-12
STEP = 1 * PS
FAST = 0.01 * NS
# the specification's re-simulation tolerance
SHARE, FLOOR = 0.05, 2 * PS
# the characteriser's pass rule of a release: Q takes D, no more than 10 % late, within 10 % of its rail
PUSH_OUT, RAIL_SHARE = 1.10, 0.10
# how far from its rail Q may be when the measured edge starts, for the run to stand
SETTLED = 0.001
EARLIER = 2 * PS


def cell_figures(corner_name):
    path = LIBERTY_FOLDER / f"eftune__{corner_name}.lib"
    for needed, how in ((path, "eftune views"), (NETLIST, "eftune extract")):
        if not needed.is_file():
            raise InputError(f"{needed} does not exist; run {how}")
    cells = liberty.read(path)["cells"]
    if CELL not in cells:
        raise InputError(f"{path} holds no {CELL}")
    return cells[CELL]


def pwl(vdd, level, *edges):
    """A source from its first level and (50 % time, level, 20 to 80 % time) edges."""
    points = [(0.0, level)]
    for middle, new, transition in edges:
        half = transition * FULL_RAMP / 2
        points += [(middle - half, level), (middle + half, new)]
        level = new
    return "PWL(" + " ".join(f"{time:.6e} {value * vdd:g}" for time, value in points) + ")"


def deck(corner, title, waves, load_pf, stop, lines):
    ports = " ".join({"VPWR": "vpwr", "VPB": "vpwr", "VGND": "vgnd", "VNB": "vgnd"}.get(port, port.lower())
                     for port in registry.CELLS[CELL].ports)
    return "\n".join([
        title, *deck_module.model_lines(corner), f".temp {corner.temp:g}", f".include {NETLIST.name}",
        f"VPWR vpwr 0 {corner.vdd:g}", "VGND vgnd 0 0",
        *(f"V{pin.lower()} {pin.lower()} 0 {pwl(corner.vdd, *wave)}" for pin, wave in waves.items()),
        f"CQ q 0 {load_pf:g}p", f"X1 {ports} {CELL}",
        ".options noinit", f".tran {STEP:.3e} {stop:.6e} 0 {STEP:.3e}", *lines, ".end"]) + "\n"


def simulate(folder, name, text, names):
    """One batch ngspice run of a deck; {measure: value}, and any failed measure raises."""
    ngspice = shutil.which("ngspice")
    if not ngspice:
        raise ToolError("ngspice is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(deck_module.SPICEINIT) + "\n")
    shutil.copyfile(NETLIST, folder / NETLIST.name)
    (folder / f"{name}.sp").write_text(text)
    script = [f"{CELL} settled runs", ".control", f"echo eftune bench {name}", f"source {name}.sp", "run",
              f"echo eftune end {name}", "quit", ".endc", ".end"]
    (folder / "session.sp").write_text("\n".join(script) + "\n")
    done = subprocess.run([ngspice, "-b", "session.sp"], cwd=folder, capture_output=True, text=True,
                          timeout=900, env=dict(os.environ, HOME=str(folder)))
    log = done.stdout + done.stderr
    (folder / "session.log").write_text(log)
    if done.returncode:
        raise ToolError(f"ngspice exited with status {done.returncode}; see {folder}/session.log")
    return measures(log, {name: names})[name]


def within_tolerance(liberty_s, run_s):
    return abs(liberty_s - run_s) <= max(SHARE * abs(run_s), FLOOR)


def delay(vdd, trigger, trigger_rises, target_rises, after):
    half = f"{vdd / 2:.6g}"
    return (f"TRIG v({trigger}) VAL={half} {'RISE' if trigger_rises else 'FALL'}=1 TD={after:.6e} "
            f"TARG v(q) VAL={half} {'RISE' if target_rises else 'FALL'}=1 TD={after:.6e}")


@pytest.mark.parametrize("liberty_s, run_s, within", [
    (1.0499e-9, 1.0e-9, True), (1.0501e-9, 1.0e-9, False), (0.9499e-9, 1.0e-9, False),
    (11.99e-12, 10e-12, True), (12.01e-12, 10e-12, False), (7.99e-12, 10e-12, False)],
    ids=["inside 5 % over", "past 5 % over", "past 5 % under", "inside 2 ps over", "past 2 ps over", "past 2 ps under"])
def test_tolerance_is_five_percent_or_two_picoseconds(liberty_s, run_s, within):
    assert within_tolerance(liberty_s, run_s) is within


def test_a_missing_liberty_is_refused(monkeypatch, tmp_path):
    monkeypatch.setattr(__import__(__name__), "LIBERTY_FOLDER", tmp_path)
    with pytest.raises(InputError, match="does not exist; run eftune views"):
        cell_figures("tt_025C_1v80")


def test_clock_to_q_fall_into_the_largest_load_from_a_settled_q(tmp_path):
    """CLK at 0.01 ns, 175 fF, Q held at VDD for 25 ns before the measured CLK edge."""
    corner = corners.corner("tt_025C_1v80")
    figures = cell_figures(corner.name)
    arc, = (arc for arc in figures["arcs"] if arc["related_pin"] == "CLK")
    i = figures["index"]["transition_ns"].index(0.01)
    j = len(figures["index"]["load_pf"]) - 1
    load_pf = figures["index"]["load_pf"][j]
    entry = arc["tables"]["cell_fall"][i][j] * NS

    edge = 27 * NS
    waves = {"CLK": (0, (2 * NS, 1, FAST), (4 * NS, 0, FAST), (edge, 1, FAST)),
             "D": (0, (0.6 * NS, 1, FAST), (5 * NS, 0, FAST)),
             "RESET_B": (0, (0.3 * NS, 1, FAST)), "SET_B": (0, (0.2 * NS, 1, FAST))}
    start = edge - FAST * FULL_RAMP / 2
    lines = [f".meas tran q_start FIND v(q) AT={start:.6e}",
             f".meas tran fall {delay(corner.vdd, 'clk', True, False, start - 0.1 * NS)}"]
    values = simulate(tmp_path, "settled_fall", deck(corner, "clock-to-Q fall from a settled Q", waves, load_pf,
                                                      edge + 8 * NS, lines), ["q_start", "fall"])
    assert values["q_start"] >= (1 - SETTLED) * corner.vdd, values
    assert within_tolerance(entry, values["fall"]), (entry, values)


def test_set_recovery_after_a_long_preset(tmp_path):
    """At ss, CLK and SET_B at 0.01 ns, 5 fF, D low: SET_B low since the operating point and released 2 ps
    earlier than the Liberty's recovery must let Q take D by the characteriser's pass rule."""
    corner = corners.corner("ss_100C_1v60")
    vdd = corner.vdd
    figures = cell_figures(corner.name)
    check, = (entry for entry in figures["constraints"]
              if entry["pin"] == "SET_B" and entry["timing_type"] == "recovery_rising")
    recovery = check["rise_ns"][0][0] * NS
    load_pf = registry.LOADS_PF[1]

    edge = 3 * NS
    release = edge - (recovery + EARLIER)
    end = edge + 4 * NS
    # then the push-out reference: Q loaded high by a CLK pulse, D low long before the next CLK edge
    load_edge, reference_edge = 8 * NS, 14 * NS
    waves = {"CLK": (0, (edge, 1, FAST), (end + 0.1 * NS, 0, FAST), (load_edge, 1, FAST),
                     (load_edge + 2 * NS, 0, FAST), (reference_edge, 1, FAST)),
             "D": (0, (6 * NS, 1, FAST), (load_edge + 3 * NS, 0, FAST)),
             "RESET_B": (1,), "SET_B": (0, (release, 1, FAST))}
    after = edge - FAST * FULL_RAMP / 2
    lines = [f".meas tran q_start FIND v(q) AT={after:.6e}",
             f".meas tran released {delay(vdd, 'clk', True, False, after)}",
             f".meas tran q_end FIND v(q) AT={end:.6e}",
             f".meas tran reference {delay(vdd, 'clk', True, False, reference_edge - 0.1 * NS)}"]
    values = simulate(tmp_path, "set_recovery", deck(corner, "SET_B released after a long preset", waves, load_pf,
                                                      reference_edge + 4 * NS, lines),
                      ["q_start", "released", "q_end", "reference"])
    assert values["q_start"] >= (1 - SETTLED) * vdd, values
    assert values["released"] <= PUSH_OUT * values["reference"], (recovery, values)
    assert values["q_end"] <= RAIL_SHARE * vdd, (recovery, values)
