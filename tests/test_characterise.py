import pytest

from eftune import characterise, library
from eftune.sim import corners

TT = "tt_025C_1v80"
SS = "ss_100C_1v60"


@pytest.mark.parametrize("delays, index", [
    ([0.35, 0.44], 1), ([0.44, 0.35], 0), ([0.30, 0.44, 0.44, 0.20], 1), ([0.44, 0.44], 0),
])
def test_slowest_side_state_is_the_largest_delay(delays, index):
    assert characterise.slowest_of(delays) == index


@pytest.mark.parametrize("found, width", [
    ({"high_rise": 162e-12, "high_fall": 150e-12}, 162e-12),
    ({"high_rise": 150e-12, "high_fall": 162e-12}, 162e-12),
])
def test_pulse_width_is_the_widest_run(found, width):
    assert characterise.widest(found, ("high_rise", "high_fall")) == width


def test_pulse_width_needs_every_run():
    with pytest.raises(KeyError):
        characterise.widest({"high_rise": 1e-10}, ("high_rise", "high_fall"))


def test_flip_flops_at_ss_start_first():
    jobs = [characterise.Job(cell, corners.corner(corner), None)
            for corner in (TT, SS) for cell in library.CELLS]
    order = [(job.cell, job.corner.name) for job in sorted(jobs, key=lambda job: job.weight,
                                                           reverse=True)]
    assert order[:2] == [("DFFRX1", SS), ("DFFRX1", TT)]
    assert {cell for cell, _ in order[-4:]} == {"TAP", "FILL1"}


def test_settle_grows_with_load_and_at_ss():
    tt, ss = corners.corner(TT), corners.corner(SS)
    assert characterise.settle(0.175, tt) > characterise.settle(0.005, tt)
    assert characterise.settle(0.005, ss) > characterise.settle(0.005, tt)


def test_views_name_an_unknown_corner_before_any_session(eftune, tmp_path, monkeypatch):
    monkeypatch.setattr(characterise, "OUT", tmp_path)
    code, out, err = eftune("views", "--corners", "xx_000C_0v00", "--out", tmp_path / "views")
    assert code == 2 and out == ""
    assert "unknown corner xx_000C_0v00" in err
    assert not list(tmp_path.iterdir())


def test_comparison_takes_the_balance_point_and_the_first_constraint_entry():
    import sys
    from pathlib import Path

    from eftune import views

    sys.path.insert(0, str(Path(__file__).resolve().parent / "cases" / "verilog"))
    from synthetic_figures import figures

    ours = figures("DFFRX1", TT)
    rows = {line.split(" | ")[0].lstrip("| "): line.split(" | ")[1]
            for line in views.comparison("DFFRX1", ours, "dfrtp_1", TT).splitlines()[3:]}
    arcs = {arc["related_pin"]: arc["tables"] for arc in ours["arcs"]}
    setup = next(entry for entry in ours["constraints"] if entry["timing_type"] == "setup_rising")
    assert float(rows["clock to Q, Q rising (ps)"]) == pytest.approx(
        arcs["CLK"]["cell_rise"][1][1] * 1000, abs=0.005)
    assert float(rows["RESET_B to Q (ps)"]) == pytest.approx(
        arcs["RESET_B"]["cell_fall"][1][1] * 1000, abs=0.005)
    assert float(rows["setup, D falling (ps)"]) == pytest.approx(
        setup["fall_ns"][0][0] * 1000, abs=0.005)


class StandInBench(characterise.Bench):
    """The measures of one probe run given in advance, with no ngspice."""

    def __init__(self, values):
        self.cell = library.CELLS["DFFRX1"]
        self.vdd = 1.8
        self.values = values
        self.pipe = type("Pipe", (), {"clear": lambda self: None})()

    def run(self, waves, load_pf, stop, step):
        pass

    def measure(self, specs, may_fail=False):
        assert set(specs) == set(self.values)
        return dict(self.values)


def slot_results(delay, level, most=400e-12, high=True):
    slots = characterise.Slots(StandInBench({"rise_d": delay, "rise_v": level}), 0.005)
    slots.expect_delay("rise", 2e-9, 0.01e-9, True, most)
    slots.expect_level("rise", 5e-9, high)
    return slots.results()["rise"]


@pytest.mark.parametrize("delay, level, passed", [
    (400e-12, 1.62, True), (400.1e-12, 1.62, False), (None, 1.62, False),
    (300e-12, 1.6199, False),
], ids=["at the push-out", "just past it", "Q never moved", "just short of the rail"])
def test_a_slot_passes_within_its_push_out_and_rail(delay, level, passed):
    assert slot_results(delay, level) is passed


@pytest.mark.parametrize("level, passed", [(0.18, True), (0.1801, False)])
def test_a_low_slot_ends_within_a_tenth_of_vdd(level, passed):
    assert slot_results(300e-12, level, high=False) is passed


def test_a_slot_whose_level_was_not_read_fails():
    from eftune.sim.parse import SimulationError

    with pytest.raises(SimulationError, match="rise_v printed no value"):
        slot_results(300e-12, None)


@pytest.mark.parametrize("highest, passed", [(0.8999, True), (0.9, False)])
def test_removal_needs_q_under_half_vdd_throughout(highest, passed):
    slots = characterise.Slots(StandInBench({"rise_m": highest, "rise_v": 0.0}), 0.005)
    slots.expect_low_throughout("rise", 1e-9, 5e-9)
    slots.expect_level("rise", 5e-9, False)
    assert slots.results()["rise"] is passed
