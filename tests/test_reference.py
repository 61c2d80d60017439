import pytest

from eftune.characterise import reference
from eftune.characterise.bench import PS, REFERENCE
from eftune.errors import InputError


# after within today's distance, or within 0.5 ps and 0.1 % of the reference, whichever is looser
@pytest.mark.parametrize("ref, today, after, kept", [
    (100.0, 101.0, 100.99, True), (100.0, 101.0, 101.01, False),
    (100.0, 99.0, 100.99, True), (100.0, 99.0, 98.99, False),
    (100.0, 100.1, 100.5, True), (100.0, 100.1, 100.51, False),
    (1000.0, 1000.0, 1000.99, True), (1000.0, 1000.0, 1001.01, False),
    (-300.0, -300.0, -300.29, True), (-300.0, -300.0, -300.51, False),
])
def test_accuracy_kept_just_inside_and_past_each_limit(ref, today, after, kept):
    assert reference.accuracy_kept(ref, today, after) is kept


def test_the_reference_method_is_one_picosecond_and_halves_to_a_tenth():
    assert reference.method_from(exact=True) == REFERENCE
    assert REFERENCE.table_step == REFERENCE.search_step == 1 * PS
    assert REFERENCE.stop_absolute is None and REFERENCE.resolution == 0.1 * PS


def test_a_named_method_takes_its_steps():
    method = reference.method_from(5, 10)
    assert method.table_step == 5 * PS and method.search_step == 10 * PS and method.stop_absolute == 0.5 * PS


@pytest.mark.parametrize("table, search", [(0, 5), (-2, 5), (2, 0)])
def test_a_step_that_is_not_above_zero_is_refused(table, search):
    with pytest.raises(InputError, match="must be above 0"):
        reference.method_from(table, search)


def test_points_are_the_corners_of_each_table():
    from eftune import library

    chosen = reference.points(library.CELLS["DFFRX1"])
    assert ("setup_rising", "D", 0, 2) in chosen and ("setup_rising", "D", 1, 1) not in chosen
    assert ("removal_rising", "RESET_B", 2, 2) in chosen
    assert ("min_pulse_width", "CLK", 2, None) in chosen and ("min_pulse_width", "CLK", 1, None) not in chosen
    assert len(chosen) == 4 * 4 + 2 * 2


def test_figures_read_a_run_and_name_each_point():
    run = {"delays_ns": {"0,0": {"cell_rise": 0.3, "cell_fall": 0.25, "rise_transition": 0.04,
                                 "fall_transition": 0.05}},
           "constraints": [{"pin": "D", "related_pin": "CLK", "timing_type": "setup_rising",
                            "rise_ns": [[0.0114, None, 0.37], [None] * 3, [-0.135, None, 0.29]]}],
           "pulse_widths": [{"pin": "CLK", "high_ns": [0.193, None, 2.5]}]}
    found = reference.figures(run)
    assert found["CLK cell_rise, 0.01 ns and 0.5 fF"] == pytest.approx(300.0)
    assert found["setup D rise, CLK 1.5 ns, D 0.01 ns"] == pytest.approx(-135.0)
    assert found["min_pulse_width CLK high, 1.5 ns"] == pytest.approx(2500.0)


def test_a_report_without_its_reference_run_is_refused(tmp_path):
    with pytest.raises(InputError, match="reference.json does not exist"):
        reference.report("DFFRX1", ["tt_025C_1v80"], "HEAD", out=tmp_path)


def test_a_garbled_run_is_refused(tmp_path):
    folder = tmp_path / "DFFRX1" / "tt_025C_1v80"
    folder.mkdir(parents=True)
    (folder / "reference.json").write_text("{not json")
    with pytest.raises(InputError, match="reference.json: Expecting property name"):
        reference.report("DFFRX1", ["tt_025C_1v80"], "HEAD", out=tmp_path)


def test_a_report_needs_the_revision_of_today():
    with pytest.raises(InputError, match="--today"):
        reference.command("DFFRX1", "tt_025C_1v80", "reference", REFERENCE, report_only=True)


def test_a_liberty_of_an_earlier_revision_is_read_for_its_tables(tmp_path):
    """A Liberty without today's cell_footprint, as the one of 2319949: today's reader refuses it and the
    report's reader takes its tables."""
    from eftune import liberty
    from eftune.errors import ToolError
    from eftune.template import ROOT

    text = (ROOT / "views" / "lib" / "eftune__tt_025C_1v80.lib").read_text()
    earlier = tmp_path / "eftune__tt_025C_1v80.lib"
    earlier.write_text("\n".join(line for line in text.splitlines() if "cell_footprint" not in line) + "\n")
    with pytest.raises(ToolError, match="has no cell_footprint"):
        liberty.read(earlier)
    found = reference.figures(liberty.read(earlier, earlier=True)["cells"]["DFFRX1"])
    assert found == reference.figures(liberty.read(ROOT / "views" / "lib" / "eftune__tt_025C_1v80.lib")["cells"]["DFFRX1"])


def test_the_committed_liberty_is_read_through_git(tmp_path, monkeypatch):
    monkeypatch.setattr(reference, "OUT", tmp_path)
    assert "DFFRX1" in reference.committed_liberty("HEAD", "tt_025C_1v80")


def test_a_revision_that_is_not_there_is_refused(tmp_path, monkeypatch):
    from eftune.errors import ToolError

    monkeypatch.setattr(reference, "OUT", tmp_path)
    with pytest.raises(ToolError, match="git show 0000000:views/lib"):
        reference.committed_liberty("0000000", "tt_025C_1v80")
