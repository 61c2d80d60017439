from pathlib import Path

import pytest

from eftune import block
from eftune.errors import InputError, ToolError

FIXTURES = Path(__file__).parent / "fixtures"

SIZES = {"eftune12t": (0.46, 4.08), "DFFRX1": (11.5, 4.08), "INVX1": (1.38, 4.08),
         "FILL1": (0.46, 4.08)}

DEF = """VERSION 5.8 ;
DESIGN small ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 40000 20000 ) ;
ROW ROW_0 eftune12t 2300 4080 N DO 50 BY 1 STEP 460 0 ;
ROW ROW_1 eftune12t 2300 8160 FS DO 50 BY 1 STEP 460 0 ;
COMPONENTS 4 ;
    - _0_ DFFRX1 + PLACED ( 2300 4080 ) N ;
    - inverter INVX1 + PLACED ( 13800 4080 ) N ;
    - FILLER_0_0 FILL1 + PLACED ( 15180 4080 ) N ;
    - FILLER_1_0 FILL1 + PLACED ( 2300 8160 ) FS ;
END COMPONENTS
END DESIGN
"""


def stat_text():
    return (FIXTURES / "johnson8_yosys_stat.txt").read_text()


# synthesis statistics

def test_stat_of_the_mapped_block():
    cells, area = block.read_stat(stat_text(), "johnson8")
    assert cells == {"BUFX2": 2, "DFFRX1": 8, "INVX1": 1}
    assert area == pytest.approx(399.7584)
    # the Liberty areas by hand: 2 x 9.384 + 8 x 46.92 + 5.63
    assert area == pytest.approx(2 * 9.384 + 8 * 46.92 + 5.63, abs=1e-3)


def test_stat_refuses_an_unmapped_flip_flop():
    text = stat_text().replace("       11  399.758 cells", "       12  399.758 cells")
    text = text.replace("        1     5.63   INVX1", "        1     5.63   INVX1\n"
                        "        1        0   $_DFF_PN0_")
    with pytest.raises(ToolError, match=r"\$_DFF_PN0_"):
        block.read_stat(text, "johnson8")


def test_stat_refuses_a_count_that_does_not_add_up():
    text = stat_text().replace("        8   375.36   DFFRX1", "        7   375.36   DFFRX1")
    with pytest.raises(ToolError, match="10 cells by kind against a total of 11"):
        block.read_stat(text, "johnson8")


def test_stat_refuses_a_log_cut_short():
    text = stat_text()
    with pytest.raises(ToolError, match="without a chip area"):
        block.read_stat(text[:text.index("Chip area")], "johnson8")
    with pytest.raises(ToolError, match="no statistics of johnson8"):
        block.read_stat("", "johnson8")
    with pytest.raises(ToolError, match="no statistics of other"):
        block.read_stat(text, "other")


def test_uses_every_cell_or_fails():
    block.check_uses({"INVX1": 1, "BUFX2": 2}, ["INVX1", "BUFX2"], "block")
    with pytest.raises(ToolError, match="does not use BUFX2"):
        block.check_uses({"INVX1": 1, "BUFX2": 0}, ["INVX1", "BUFX2"], "block")
    with pytest.raises(ToolError, match="does not use INVX1"):
        block.check_uses({"BUFX2": 2}, ["INVX1", "BUFX2"], "block")


# routing log

def test_route_log_gives_the_wire_length():
    assert block.read_route_log((FIXTURES / "johnson8_route_log.txt").read_text()) == 397.0


def test_route_log_with_one_violation_fails():
    text = (FIXTURES / "johnson8_route_log.txt").read_text()
    with pytest.raises(ToolError, match="left 1 violations"):
        block.read_route_log(text.replace("Number of violations = 0.", "Number of violations = 1."))


def test_route_log_without_its_figures_fails():
    text = (FIXTURES / "johnson8_route_log.txt").read_text()
    with pytest.raises(ToolError, match="no count of detailed-route violations"):
        block.read_route_log(text.replace("Number of violations", "Number of warnings"))
    with pytest.raises(ToolError, match="no total wire length"):
        block.read_route_log(text.replace("Total wire length = 397 um.", "Total wire length = ?"))


# DEF

def test_def_rows_and_instances():
    rows, core, kinds = block.read_def(DEF, SIZES)
    assert rows == 2
    # two rows of 50 sites of 0.46 x 4.08 um
    assert core == pytest.approx(2 * 50 * 0.46 * 4.08)
    assert kinds == {"DFFRX1": 1, "INVX1": 1, "FILL1": 2}


def test_def_with_an_unknown_site_or_cell_fails():
    with pytest.raises(ToolError, match="site unithd"):
        block.read_def(DEF.replace("eftune12t", "unithd"), SIZES)
    with pytest.raises(ToolError, match="places BUFX2"):
        block.read_def(DEF.replace("INVX1 +", "BUFX2 +"), SIZES)


def test_def_without_its_sections_fails():
    with pytest.raises(ToolError, match="UNITS"):
        block.read_def(DEF.replace("UNITS DISTANCE MICRONS 1000 ;\n", ""), SIZES)
    with pytest.raises(ToolError, match="no ROW"):
        block.read_def("\n".join(line for line in DEF.splitlines() if not line.startswith("ROW")),
                       SIZES)
    with pytest.raises(ToolError, match="no COMPONENTS"):
        block.read_def(DEF.replace("COMPONENTS 4 ;", "COMPS 4 ;"), SIZES)


def test_lef_sizes_of_the_committed_views():
    sizes = block.macro_sizes([block.ROOT / block.SITE_LEF, block.ROOT / "views/lef/INVX1.lef"])
    assert sizes == {"eftune12t": (0.46, 4.08), "INVX1": (1.38, 4.08)}


# command

def test_unknown_block_exits_2():
    with pytest.raises(InputError, match="no block 'counter9'"):
        block.check_design("counter9")


def test_a_failing_stage_stops_the_run(tmp_path, monkeypatch):
    monkeypatch.setattr(block, "folder", lambda design: tmp_path / design)
    ran = []

    def first(made, jobs):
        ran.append("first")
        return "fine"

    def second(made, jobs):
        raise ToolError("openroad exited 1")

    def third(made, jobs):
        ran.append("third")
        return "never"

    lines = []
    with pytest.raises(ToolError, match="openroad exited 1"):
        block.run("johnson8", 1, stages=(("a", first), ("b", second), ("c", third)),
                  echo=lines.append)
    assert ran == ["first"]
    assert lines == [line for line in lines if "fine" in line]
    assert not (tmp_path / "johnson8" / "block.json").exists()


def test_a_missing_tool_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ToolError, match="yosys is not on PATH"):
        block._run(["yosys", "-q"], "yosys", tmp_path / "yosys.log")
