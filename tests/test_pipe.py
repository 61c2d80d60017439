import os
import re
from pathlib import Path

import pytest

from eftune.sim.parse import SimulationError
from eftune.sim.pipe import Pipe
from eftune.stimulus import Wave

STAND_IN = Path(__file__).parent / "cases" / "pipe"
NS = 1e-9

# ln 2 RC of 1 kOhm and 1 pF, driven by a 0.1 ns ramp at 1 ns
DECK = """rc delay
Va in 0 PWL(0 0 1n 0 1.1n 1)
R1 in out 1k
C1 out 0 1p
.options noinit
.end
"""
DELAY = "TRIG v(in) VAL=0.5 RISE=1 TARG v(out) VAL=0.5 RISE=1"
LATE = "TRIG v(in) VAL=0.5 RISE=1 TD=20n TARG v(out) VAL=0.5 RISE=1"
MIDDLE = "WHEN v(in)=0.5 RISE=1"


@pytest.fixture
def pipes():
    started = []

    def start(folder, **options):
        pipe = Pipe(folder, **options)
        started.append(pipe)
        return pipe

    yield start
    for pipe in started:
        if pipe.process.returncode is None:
            pipe.kill()


@pytest.fixture
def rc(pipes, tmp_path):
    pipe = pipes(tmp_path / "rc")
    (pipe.folder / "rc.sp").write_text(DECK)
    pipe.source(pipe.folder / "rc.sp")
    pipe.tran(1e-11, 10 * NS, 1e-11)
    return pipe


@pytest.fixture
def stand_in(pipes, tmp_path, monkeypatch):
    assert os.access(STAND_IN / "ngspice", os.X_OK)
    monkeypatch.setenv("PATH", f"{STAND_IN}{os.pathsep}{os.environ['PATH']}")

    def start(mode=""):
        monkeypatch.setenv("STAND_IN_MODE", mode)
        return pipes(tmp_path / "stand_in", timeout_s=20)

    return start


def sent_trans(pipe):
    """The tran lines as the stand-in echoed them back, as numbers."""
    log = (pipe.folder / "session.log").read_text()
    return [[float(word) for word in line.split()]
            for line in re.findall(r"^ngspice \d+ -> tran (.*)$", log, re.MULTILINE)]


# real ngspice

def test_measure_returns_values_by_their_own_names(rc):
    values = rc.measure({"DelayOut": DELAY, "InMiddle": MIDDLE})
    assert list(values) == ["DelayOut", "InMiddle"]
    assert values["DelayOut"] == pytest.approx(0.693 * NS, rel=0.02)
    assert values["InMiddle"] == pytest.approx(1.05 * NS, rel=1e-6)


def test_failed_measure_raises(rc):
    with pytest.raises(SimulationError, match="out of interval"):
        rc.measure({"Late": LATE, "DelayOut": DELAY})
    assert rc.measure({"DelayOut": DELAY})["DelayOut"] > 0


def test_failed_measure_may_fail(rc):
    values = rc.measure({"LateTrig": LATE, "DelayOut": DELAY}, may_fail=True)
    assert values["LateTrig"] is None
    assert values["DelayOut"] == pytest.approx(0.693 * NS, rel=0.02)


def test_measure_of_unknown_node_raises_even_when_it_may_fail(rc):
    with pytest.raises(SimulationError, match="no such vector"):
        rc.measure({"Typo": "WHEN v(nonode)=0.5 RISE=1"}, may_fail=True)


def test_alter_capacitor_and_source(rc):
    before = rc.measure({"DelayOut": DELAY})["DelayOut"]

    rc.alter({"c1[capacitance]": 2e-12})
    rc.tran(1e-11, 10 * NS, 1e-11)
    assert rc.measure({"DelayOut": DELAY})["DelayOut"] == pytest.approx(2 * before, rel=0.01)

    wave = Wave("in", 0)
    wave.edge(3 * NS, 1, 60e-12)
    rc.alter({"va[pwl]": wave.pwl(1.0)})
    rc.tran(1e-11, 10 * NS, 1e-11)
    values = rc.measure({"InMiddle": MIDDLE, "DelayOut": DELAY})
    assert values["InMiddle"] == pytest.approx(3 * NS, rel=1e-6)
    assert values["DelayOut"] == pytest.approx(2 * before, rel=0.01)


def test_clear_then_run_again(rc):
    first = rc.measure({"DelayOut": DELAY})["DelayOut"]
    rc.clear()
    with pytest.raises(SimulationError):
        rc.measure({"DelayOut": DELAY}, may_fail=True)
    rc.tran(1e-11, 10 * NS, 1e-11)
    assert rc.measure({"DelayOut": DELAY})["DelayOut"] == pytest.approx(first, rel=1e-9)
    assert rc.transients == 2


def test_close_reports_the_session(rc):
    rc.close()
    assert rc.process.returncode == 0
    assert rc.peak_mb > 0
    assert rc.cpu_s >= 0
    assert rc.retries == 0
    assert len(rc.tran_s) == rc.transients == 1
    # 10 ns at a largest step of 10 ps, and a few more points at the ramp's corners
    assert 1001 <= rc.points <= 1030


# stand-in ngspice

def test_step_too_small_is_run_again_longer(stand_in):
    pipe = stand_in("once")
    pipe.tran(1e-12, 10 * NS, 2e-12)
    assert (pipe.transients, pipe.retries, len(pipe.tran_s)) == (2, 1, 2)
    pipe.tran(1e-12, 10 * NS, 2e-12)
    assert (pipe.transients, pipe.retries) == (3, 1)
    pipe.close()
    assert pipe.peak_mb == 12.5

    first, second, third = sent_trans(pipe)
    assert first == pytest.approx([1e-12, 10 * NS, 0, 2e-12])
    assert second == pytest.approx([1.05e-12, 10 * NS, 0, 2.1e-12], rel=1e-4)
    assert third == first


def test_step_too_small_three_times_raises(stand_in):
    pipe = stand_in("always")
    with pytest.raises(SimulationError, match="Timestep too small"):
        pipe.tran(1e-12, 10 * NS, 2e-12)
    assert (pipe.transients, pipe.retries) == (3, 2)
    pipe.close()
    steps = [line[0] for line in sent_trans(pipe)]
    assert steps == pytest.approx([1e-12, 1.05e-12, 1.1025e-12], rel=1e-4)


def test_ngspice_ending_mid_command_raises(stand_in):
    pipe = stand_in("exit")
    with pytest.raises(SimulationError, match="ngspice ended during 'tran "):
        pipe.tran(1e-12, 10 * NS, 2e-12)
    assert pipe.retries == 0
    with pytest.raises(SimulationError, match="no longer running"):
        pipe.send("echo again")


def test_error_line_raises(stand_in):
    pipe = stand_in("subckt")
    with pytest.raises(SimulationError, match="^Error: unknown subckt"):
        pipe.source("cell.sp")


@pytest.mark.parametrize("may_fail", [False, True])
@pytest.mark.parametrize("value", ["nan", "inf", "-inf", "1.5e-10ps"])
def test_value_not_a_number_raises(stand_in, value, may_fail):
    pipe = stand_in()
    assert pipe.measure({"Good": "1.5e-10"}) == {"Good": 1.5e-10}
    with pytest.raises(SimulationError, match=f"{value}$"):
        pipe.measure({"Good": "1.5e-10", "Bad": value}, may_fail=may_fail)


def test_missing_value_raises(stand_in):
    pipe = stand_in()
    with pytest.raises(SimulationError, match="measure Quiet printed no value"):
        pipe.measure({"Quiet": ""})


def test_missing_value_raises_even_when_it_may_fail(stand_in):
    pipe = stand_in()
    with pytest.raises(SimulationError, match="measure Quiet printed no value"):
        pipe.measure({"Quiet": ""}, may_fail=True)


def test_a_session_without_a_count_of_time_points_fails_to_close(stand_in):
    pipe = stand_in("nopoints")
    pipe.tran(1e-12, 10 * NS, 2e-12)
    with pytest.raises(SimulationError, match="no count of transient time points"):
        pipe.close()


def test_time_points_are_counted_over_the_session(stand_in):
    pipe = stand_in()
    pipe.tran(1e-12, 10 * NS, 2e-12)
    pipe.tran(1e-12, 10 * NS, 2e-12)
    pipe.close()
    assert pipe.points == 200
