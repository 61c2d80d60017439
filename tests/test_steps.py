
import pytest

from eftune import steps
from eftune.errors import InputError, ToolError
from eftune.sim import deck

TT = "tt_025C_1v80"


@pytest.mark.parametrize("line, stepped", [
    (".tran 2p 11n 0 2p", ".tran 1p 11n 0 1p"),
    (".tran 5p 3.5n", ".tran 1p 3.5n 0 1p"),
    (".TRAN 5p 14.5n 1n", ".TRAN 1p 14.5n 1n 1p"),
])
def test_with_step(line, stepped):
    text = f"title\nX1 a b INVX1\n{line}\n.meas tran x PARAM='1'\n.end\n"
    assert deck.with_step(text, 1) == f"title\nX1 a b INVX1\n{stepped}\n.meas tran x PARAM='1'\n.end\n"
    assert deck.tran_step(deck.with_step(text, 2.5)) == pytest.approx(2.5e-12)


@pytest.mark.parametrize("text", ["title\n.end\n", "title\n.tran 1p 2n\n.tran 1p 3n\n.end\n"],
                         ids=["no tran", "two tran"])
def test_a_bench_needs_one_tran(text):
    for read in (lambda: deck.with_step(text, 1), lambda: deck.tran_stop(text),
                 lambda: deck.tran_step(text)):
        with pytest.raises(InputError, match="exactly one .tran"):
            read()


@pytest.mark.parametrize("text", ["1,2,5", "5,2,1", "2,5,1"])
def test_finest_step_comes_first_in_any_order(text):
    assert steps.step_list(text) == [1, 2, 5]


@pytest.mark.parametrize("text", ["1", "1,x", "0,1", "-1,1", "1,1", "1,,2"])
def test_bad_step_lists(text):
    with pytest.raises(InputError, match="--steps"):
        steps.step_list(text)


def test_difference_by_hand():
    assert steps.difference_pct(101.0, 100.0) == pytest.approx(1.0)
    assert steps.difference_pct(99.0, 100.0) == pytest.approx(1.0)
    assert steps.difference_pct(-3.0, -4.0) == pytest.approx(25.0)
    with pytest.raises(ToolError, match="gave 0"):
        steps.difference_pct(1.0, 0.0)


def test_invx1_at_two_steps(eftune, tmp_path, monkeypatch):
    monkeypatch.setattr(steps, "OUT", tmp_path)
    code, out, err = eftune("steps", "INVX1", "--corner", TT, "--steps", "5,1")
    assert (code, err) == (0, "")
    lines = out.splitlines()
    assert lines[0] == f"INVX1 at {TT}, each figure at every step and its difference from 1 ps"
    assert len(lines) == 2 + 5

    # each difference again from the two values printed beside it, which are rounded to 0.001
    for line in lines[2:]:
        name, own, unit, fine, coarse, difference, percent = line.split()
        assert (own, unit, percent) == ("1", "ps", "%")
        fine, coarse = float(fine), float(coarse)
        rounding = 100 * 0.001 / abs(fine) + 0.0005
        assert float(difference) == pytest.approx(100 * abs(coarse - fine) / abs(fine),
                                                  abs=rounding)
    assert sorted(path.name for path in tmp_path.iterdir()) == ["1ps", "5ps"]


def test_one_corner_only(eftune):
    code, out, err = eftune("steps", "INVX1", "--corner", f"{TT},ss_100C_1v60")
    assert code == 2 and "one corner" in err
