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
