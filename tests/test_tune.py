import csv
import os
import shutil
import signal
import time
from pathlib import Path

import pytest

from eftune import measure
from eftune import tune
from eftune.errors import InputError, Interrupted, ToolError
from eftune.netlist import read_cdl
from eftune.template import ROOT

CASES = Path(__file__).resolve().parent / "cases"
# DFFRX1 as it was before any tuner run, so that the tests do not follow the kept widths
START_WIDTHS = CASES / "tune_dffrx1.widths.toml"


def figures(rise, fall, clock=2.0, energy=80.0, area=35.66):
    return {"ckq_rise_ps": rise, "ckq_fall_ps": fall,
            "mismatch_pct": measure.mismatch_pct(rise, fall), "ckq_worst_ps": max(rise, fall),
            "clock_cap_ff": clock, "energy_fj": energy, "area_um2": area}


START = figures(380.0, 387.0)


# a response surface of DFFRX1's widths: wider clock and output devices load CLK and cost
# energy, a wider output pfet speeds the rise and a wider output nfet the fall
def surface(cell, widths, folder, group=None):
    (Path(folder) / "candidate").write_text("drawn\n")
    clock = widths["MN_CLKN"] + widths["MN_CLKP"] + widths["MP_CLKN"] + widths["MP_CLKP"]
    rise = 380.0 - 0.05 * (widths["MP_Q"] - 840) + 0.02 * (widths["MP_CLKN"] - 640)
    fall = 387.0 - 0.06 * (widths["MN_Q"] - 520) + 0.03 * (widths["MN_S"] - 360)
    energy = 80.0 + 0.01 * (sum(widths.values()) - 12820)
    return figures(rise, fall, 2.0 + 0.001 * (clock - 2120), energy)


def run(budget, evaluator=surface, tmp_path=None, workers=1, seed=1, cell="DFFRX1"):
    lines = []
    tuner = tune.tune(cell, budget, seed, workers, tmp_path / "tune", evaluator, lines.append,
                      START_WIDTHS)
    return tuner, lines


def log_rows(tuner):
    with open(tuner.log.path, newline="") as handle:
        return list(csv.DictReader(handle))


# budgets

def test_sobol_share():
    assert tune.sobol_count(40) == 8
    assert tune.sobol_count(25) == 8
    assert tune.sobol_count(24) == 4
    assert tune.sobol_count(6) == 1
    assert tune.sobol_count(3) == 0
    assert tune.sobol_count(2) == 0


def test_budget_1_is_refused(eftune):
    code, _, err = eftune("tune", "DFFRX1", "--goal", "balance", "--budget", 1)
    assert code == 2
    assert "at least 2 evaluations" in err


@pytest.mark.parametrize("args, words", [
    (["--goal", "speed", "--budget", 10], "unknown goal speed"),
    (["--goal", "balance"], "--budget N"),
    (["--budget", 10], "--goal balance"),
    (["--keep", 3, "--goal", "balance"], "--keep takes no --goal"),
    (["--goal", "balance", "--budget", 10, "--workers", 0], "--workers 0"),
])
def test_command_refuses(eftune, args, words):
    code, out, err = eftune("tune", "DFFRX1", *args)
    assert code == 2
    assert words in err


def test_unknown_cell(eftune):
    code, _, err = eftune("tune", "DFFX9", "--goal", "balance", "--budget", 10)
    assert code == 2
    assert "unknown cell DFFX9" in err


def test_budget_2_is_the_start_and_one_more(tmp_path):
    tuner, lines = run(2, tmp_path=tmp_path)
    rows = log_rows(tuner)
    assert [row["number"] for row in rows] == ["0", "1"]
    assert [row["phase"] for row in rows] == ["start", "cobyla"]
    assert len(lines) == 2


def test_budget_40_spends_40(tmp_path):
    tuner, _ = run(40, tmp_path=tmp_path, workers=2)
    rows = log_rows(tuner)
    assert len(rows) == 40
    assert [row["phase"] for row in rows[:9]] == ["start"] + ["sobol"] * 8
    vectors = [tuple(row[knob.name] for knob in tuner.space.knobs) for row in rows]
    assert len(set(vectors)) == len(vectors)


def test_failing_start_exits_1(tmp_path):
    def broken(cell, widths, folder, group=None):
        raise ToolError("signoff extract exited 1: the layout does not match")

    with pytest.raises(ToolError, match="starting design .* failed: signoff extract"):
        run(10, broken, tmp_path)
    rows = list(csv.DictReader(open(tmp_path / "tune" / "evals.csv")))
    assert [(row["number"], row["status"]) for row in rows] == [("0", "failed")]


def test_failed_candidate_is_a_row(tmp_path):
    def sometimes(cell, widths, folder, group=None):
        if widths["MP_Q"] < 700:
            raise ToolError("ngspice: could not find a valid modelname")
        return surface(cell, widths, folder)

    tuner, lines = run(20, sometimes, tmp_path)
    rows = log_rows(tuner)
    assert len(rows) == 20
    failed = [row for row in rows if row["status"] == "failed"]
    assert failed and all("valid modelname" in row["message"] for row in failed)
    assert any("failed: ngspice" in line for line in lines)


def test_signoff_exit_2_stops_the_run(tmp_path):
    calls = []

    def busy(cell, widths, folder, group=None):
        calls.append(1)
        if len(calls) == 3:
            raise InputError("another run is using build/signoff/eftune")
        return surface(cell, widths, folder)

    with pytest.raises(InputError, match="another run"):
        run(20, busy, tmp_path)
    rows = list(csv.DictReader(open(tmp_path / "tune" / "evals.csv")))
    assert len(rows) == 2
    assert all(row["status"] == "ok" for row in rows)


# knobs, snapping and repeats

def test_knob_at_both_bounds():
    space = tune.space("DFFRX1", START_WIDTHS)
    for index, knob in enumerate(space.knobs):
        below = [0.5] * len(space.knobs)
        above = [0.5] * len(space.knobs)
        below[index], above[index] = -0.3, 1.25
        assert space.snap(below)[index] == knob.low
        assert space.snap(above)[index] == knob.high
        assert space.snap([0.0] * len(space.knobs))[index] == knob.low
        assert space.snap([1.0] * len(space.knobs))[index] == knob.high


def test_start_at_its_upper_bound_is_inside():
    space = tune.space("DFFRX1", START_WIDTHS)
    output_n = next(knob for knob in space.knobs if knob.name == "output_n")
    assert output_n.high == 0
    zero = tuple(0 for _ in space.knobs)
    assert space.snap(space.unit(zero)) == zero


def test_snapping_skips_the_refused_nfet():
    space = tune.space("DFFRX1", START_WIDTHS)
    clock_n = next(knob for knob in space.knobs if knob.name == "clock_n")
    index = space.knobs.index(clock_n)
    # MN_CLKN and MN_CLKP start at 0.42 um, so an offset of -5 nm would draw 0.415 um
    assert -5 not in clock_n.offsets
    point = [0.5] * len(space.knobs)
    for wanted, got in ((-4, 0), (-6, -10), (-5, -10)):
        point[index] = (wanted - clock_n.low) / clock_n.span
        assert space.snap(point)[index] == got
    slave = next(knob for knob in space.knobs if knob.name == "slave_inverter")
    assert 55 not in slave.offsets and 50 in slave.offsets and 60 in slave.offsets


def test_repeated_vector_is_answered_from_the_log(tmp_path):
    calls = []

    def counted(cell, widths, folder, group=None):
        calls.append(dict(widths))
        return surface(cell, widths, folder)

    tuner, _ = run(2, counted, tmp_path)
    offsets = tuner.log.rows[1]["offsets"]
    again = tuner.point("cobyla", offsets)
    assert again is tuner.log.rows[1]
    assert len(calls) == 2
    assert tuner.log.repeats >= 1
    assert len(log_rows(tuner)) == 2


@pytest.mark.parametrize("case, words", [
    ("widths_dffrx1_unknown_knob_key.toml", ["tune.output_p", "MP_QX"]),
    ("tune_garbled_knob.toml", ["tune.output_n", "must list device keys"]),
])
def test_bad_tune_table(tmp_path, case, words):
    with pytest.raises(InputError) as error:
        tune.space("DFFRX1", CASES / case)
    for word in words:
        assert word in str(error.value)


def test_no_tune_table(tmp_path):
    path = tmp_path / "DFFRX1.widths.toml"
    text = (ROOT / "cells" / "DFFRX1.widths.toml").read_text()
    path.write_text(text[:text.index("# Knobs")])
    with pytest.raises(InputError, match="no \\[tune\\] table"):
        tune.space("DFFRX1", path)


# objective and constraints

def test_objective_is_the_normalised_sum():
    candidate = figures(380.0, 387.0, clock=1.0, energy=120.0, area=35.66)
    assert tune.objective(candidate, START) == pytest.approx(0.5 + 1.5 + 1.0)
    assert tune.objective(START, START) == pytest.approx(3.0)


@pytest.mark.parametrize("rise, fall", [(412.0, 382.0), (382.0, 412.0)])
def test_worst_delay_is_the_slower_edge(rise, fall):
    # the mismatch alone passes, so only the worst delay refuses the candidate
    candidate = figures(rise, fall)
    assert candidate["mismatch_pct"] < tune.MISMATCH_LIMIT_PCT
    assert not tune.feasible(candidate, START), "a candidate slower than the start passed"
    assert tune.worst(rise, fall) == 412.0
    assert tune.constraints(candidate, START)[1] == pytest.approx(100 * (387 - 412) / 387)


@pytest.mark.parametrize("rise, fall", [(380.0, 386.0), (386.0, 380.0)])
def test_faster_on_both_edges_passes(rise, fall):
    assert tune.feasible(figures(rise, fall), START)


@pytest.mark.parametrize("fall, ok", [(351.5, True), (351.0, False)])
@pytest.mark.parametrize("order", ["rise_slower", "fall_slower"])
def test_mismatch_just_under_and_over_the_limit(fall, ok, order):
    # 100 (386 - 351.5) / 386 = 8.94 %, 100 (386 - 351) / 386 = 9.07 %
    slow, fast = 386.0, fall
    candidate = figures(slow, fast) if order == "rise_slower" else figures(fast, slow)
    assert (candidate["mismatch_pct"] <= 9.0) is ok
    assert tune.feasible(candidate, START) is ok


# the Pareto front

def point(number, mismatch, clock, energy, area):
    return {"number": number, "mismatch_pct": mismatch, "clock_cap_ff": clock,
            "energy_fj": energy, "area_um2": area}


@pytest.mark.parametrize("reverse", [False, True])
def test_pareto_front(reverse):
    rows = [point(0, 1.0, 2.0, 80.0, 35.0),
            point(1, 1.0, 2.0, 80.0, 35.0),      # a tie with 0: both stay
            point(2, 2.0, 1.9, 80.0, 35.0),      # better CLK load, worse balance: stays
            point(3, 1.0, 2.0, 81.0, 35.0),      # beaten by 0 on energy alone
            point(4, 3.0, 2.1, 82.0, 36.0)]      # beaten on everything
    if reverse:
        rows.reverse()
    front = sorted(row["number"] for row in tune.pareto_front(rows))
    assert front == [0, 1, 2]


# the search on a hand-made surface

def test_search_improves_within_limits(tmp_path):
    tuner, lines = run(40, tmp_path=tmp_path, workers=2)
    best = tuner.best
    assert best["number"] != 0
    assert best["feasible"] == "yes"
    assert best["objective"] < 3.0
    assert tune.worst(best["ckq_rise_ps"], best["ckq_fall_ps"]) <= 387.0
    assert len(lines) == 40
    assert all(row["status"] == "ok" for row in tuner.log.rows)


def test_start_over_the_limit_searches_mismatch_first(tmp_path):
    def unbalanced(cell, widths, folder, group=None):
        values = surface(cell, widths, folder)
        # the output pfet starts too narrow: 15 % slow on the rise
        rise = values["ckq_rise_ps"] + 60 - 0.2 * (widths["MP_Q"] - 840)
        return figures(rise, values["ckq_fall_ps"], values["clock_cap_ff"], values["energy_fj"])

    tuner, _ = run(30, unbalanced, tmp_path)
    assert tuner.start["mismatch_pct"] > 9
    assert tuner.best["mismatch_pct"] < tuner.start["mismatch_pct"]


def test_seed_sets_the_sample(tmp_path):
    first, _ = run(12, tmp_path=tmp_path / "a", seed=1)
    again, _ = run(12, tmp_path=tmp_path / "b", seed=1)
    other, _ = run(12, tmp_path=tmp_path / "c", seed=2)
    vectors = [[row["offsets"] for row in tuner.log.rows] for tuner in (first, again, other)]
    assert vectors[0] == vectors[1]
    assert vectors[0] != vectors[2]


def test_report_and_plot(tmp_path):
    tuner, _ = run(12, tmp_path=tmp_path)
    text = tune.report(tuner, "eftune tune DFFRX1 --goal balance --budget 12", 60.0, 20.0)
    assert "12 evaluations were used, 0 of them failed" in text
    assert "| 0 (start) | 1.81 | 380.0 | 387.0 |" in text
    assert "Pareto front" in text
    tune.plot(tuner, tmp_path / "evals.png")
    assert (tmp_path / "evals.png").read_bytes()[:4] == b"\x89PNG"


# Ctrl-C

def test_ctrl_c_keeps_finished_rows(tmp_path):
    def interrupted(cell, widths, folder, group=None):
        values = surface(cell, widths, folder)
        if len(list(Path(folder).parent.glob("0*"))) >= 4:
            os.kill(os.getpid(), signal.SIGINT)
            time.sleep(0.5)
        return values

    with pytest.raises(Interrupted, match="finished evaluations kept") as error:
        run(40, interrupted, tmp_path)
    rows = list(csv.DictReader(open(tmp_path / "tune" / "evals.csv")))
    folders = sorted(path.name for path in (tmp_path / "tune").glob("0*"))
    assert folders == [f"{int(row['number']):04d}" for row in rows]
    assert "1 running ones removed" in str(error.value)
    assert signal.getsignal(signal.SIGINT) is signal.SIG_IGN
    signal.signal(signal.SIGINT, signal.default_int_handler)


# keep

def test_keep_writes_widths_and_schematic(tmp_path, monkeypatch):
    cells = tmp_path / "cells"
    cells.mkdir()
    shutil.copy(START_WIDTHS, cells / "DFFRX1.widths.toml")
    shutil.copy(CASES / "tune_dffrx1.cdl", cells / "DFFRX1.cdl")
    monkeypatch.setattr(tune, "CELLS", cells)
    tuner, _ = run(12, tmp_path=tmp_path)
    row = next(row for row in tuner.log.rows[1:] if row["widths"]["MN_Q"] != 520)

    tune.keep("DFFRX1", row["number"], tmp_path / "tune")
    kept = tune.space("DFFRX1", cells / "DFFRX1.widths.toml")
    assert kept.start == row["widths"]
    text = (cells / "DFFRX1.widths.toml").read_text()
    assert "# Knobs for the tuner" in text and "[tune]" in text
    schematic = read_cdl(cells / "DFFRX1.cdl")
    assert {device.name: device.width_nm for device in schematic.devices} == row["widths"]

    # the log now starts from other widths than the file
    with pytest.raises(InputError, match="started from other widths"):
        tune.keep("DFFRX1", 0, tmp_path / "tune")


@pytest.mark.parametrize("number, words", [(99, "has no evaluation 99")])
def test_keep_refuses(tmp_path, monkeypatch, number, words):
    tuner, _ = run(4, tmp_path=tmp_path)
    with pytest.raises(InputError, match=words):
        tune.keep("DFFRX1", number, tmp_path / "tune")


def test_keep_refuses_a_failed_evaluation(tmp_path):
    def second_fails(cell, widths, folder, group=None):
        if Path(folder).name == "0001":
            raise ToolError("not drawn")
        return surface(cell, widths, folder)

    run(3, second_fails, tmp_path)
    with pytest.raises(InputError, match="evaluation 1 failed: not drawn"):
        tune.keep("DFFRX1", 1, tmp_path / "tune")


def test_keep_without_a_log(tmp_path):
    with pytest.raises(InputError, match="run eftune tune first"):
        tune.keep("DFFRX1", 1, tmp_path / "none")


# one real evaluation: the written CDL passes signoff's LVS in its extraction

def test_real_evaluation_of_a_tuned_candidate(tmp_path):
    space = tune.space("DFFRX1", START_WIDTHS)
    offsets = [0] * len(space.knobs)
    names = [knob.name for knob in space.knobs]
    offsets[names.index("output_n")] = -110       # MN_Q 0.41 um, the narrow nfet model
    offsets[names.index("clock_p")] = 40
    widths = space.widths(tuple(offsets))
    folder = ROOT / "build" / "tune_test" / f"{os.getpid()}"
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    try:
        values = tune.evaluate("DFFRX1", widths, folder)
        spice = (folder / "extracted" / "DFFRX1.spice").read_text()
        schematic = (folder / "schematic" / "DFFRX1.cdl").read_text()
    finally:
        shutil.rmtree(folder.parent, ignore_errors=True)
    assert "MN_Q Q s VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.41 l=0.15" in schematic
    assert "MP_CLKN clkn CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.68 l=0.15" in schematic
    assert "special_nfet_01v8" in spice
    assert 300 < values["ckq_rise_ps"] < 500 and 300 < values["ckq_fall_ps"] < 500
    assert values["area_um2"] == pytest.approx(8.74 * 4.08)
