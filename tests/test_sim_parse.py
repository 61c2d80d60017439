from pathlib import Path

import pytest

from eftune.sim.parse import SimulationError, elapsed, measures, peak_mb

CASES = Path(__file__).parent / "cases"
GATE = {"gate_INVX1": ["delay_rise_ps", "delay_fall_ps", "transition_rise_ps",
                       "transition_fall_ps", "energy_fj"]}


def capture(name):
    return (CASES / f"ngspice_{name}.txt").read_text()


def test_clean_session():
    values = measures(capture("clean"), GATE)
    assert values == {"gate_INVX1": {"delay_rise_ps": 89.5105, "delay_fall_ps": 53.4601,
                                     "transition_rise_ps": 78.7269,
                                     "transition_fall_ps": 37.4888, "energy_fj": 21.8284}}
    assert elapsed(capture("clean"))["gate_INVX1"]["load_s"] > 0
    assert peak_mb(capture("clean")) > 0


@pytest.mark.parametrize("case, line", [
    ("failed_measure", "Error: measure  delay_fall  trig(TARG) : out of interval"),
    ("error", "Error on line 10044 or its substitute:"),
    ("missing_measure", "measure energy_fj is missing"),
])
def test_broken_session_raises(case, line):
    with pytest.raises(SimulationError) as caught:
        measures(capture(case), GATE)
    assert caught.value.line == line
    assert caught.value.bench == "gate_INVX1"


def test_failed_value_alone_raises():
    # only the bench markers and the "name = value" lines of the failed run
    lines = [line for line in capture("failed_measure").splitlines()
             if line.startswith("eftune ") or " = " in line and "Total" not in line]
    assert "delay_rise_ps       =   failed" in lines
    with pytest.raises(SimulationError) as caught:
        measures("\n".join(lines), GATE)
    assert caught.value.line == "delay_rise_ps       =   failed"


def test_bench_that_never_ran_raises():
    with pytest.raises(SimulationError) as caught:
        measures(capture("clean"), {**GATE, "ckq_DFFRX1": ["ckq_rise_ps"]})
    assert caught.value.bench == "ckq_DFFRX1"


def test_no_program_size():
    with pytest.raises(SimulationError, match="program size"):
        peak_mb("eftune bench gate_INVX1\neftune end gate_INVX1\n")


@pytest.mark.parametrize("sizes", [(38.5, 41.25), (41.25, 38.5)])
def test_peak_is_the_larger_size_in_either_order(sizes):
    log = "".join(f"Maximum ngspice program size =   {size} MB\n" for size in sizes)
    assert peak_mb(log) == 41.25
