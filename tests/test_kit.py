from pathlib import Path

import pytest

from eftune.errors import InputError, ToolError
from eftune.kit import liberty_path, read_checks, read_flop

CASES = Path(__file__).resolve().parent / "cases"


def test_interpolation_by_hand():
    flop = read_flop("dfrtp_1", CASES / "liberty_small.lib")
    assert flop.area_um2 == 25.0
    assert flop.clock_pf == 0.0020

    # corners, then the middle of both axes: (0.2 + 0.3 + 0.4 + 0.5) / 4
    assert flop.clock_to_q_rise.at(0.01, 0.001) == pytest.approx(0.20)
    assert flop.clock_to_q_rise.at(0.1, 0.01) == pytest.approx(0.50)
    assert flop.clock_to_q_rise.at(0.055, 0.0055) == pytest.approx(0.35)

    # transition runs down the rows and load along them, never the other way round
    assert flop.clock_to_q_fall.at(0.1, 0.001) == pytest.approx(0.50)
    assert flop.clock_to_q_fall.at(0.01, 0.01) == pytest.approx(0.40)


def test_the_clear_arc_is_not_taken():
    flop = read_flop("dfrtp_1", CASES / "liberty_small.lib")
    assert flop.clock_to_q_fall.at(0.01, 0.001) == pytest.approx(0.30)


def test_kit_dfrtp_1_at_the_balance_point():
    # 100 ps rail-to-rail is 60 ps from 20 to 80 %, into 5 fF; interpolated by hand from
    # the kit's 7 by 7 tables between 0.0531 and 0.1225 ns and 3.52 and 9.35 fF
    flop = read_flop("dfrtp_1", liberty_path("tt_025C_1v80"))
    assert flop.area_um2 == pytest.approx(25.024)
    assert flop.clock_pf * 1000 == pytest.approx(1.788)
    assert flop.clock_to_q_rise.at(0.06, 0.005) * 1000 == pytest.approx(335.6, abs=0.5)
    assert flop.clock_to_q_fall.at(0.06, 0.005) * 1000 == pytest.approx(371.3, abs=0.5)


@pytest.mark.parametrize("transition, load", [(0.009, 0.005), (0.05, 0.011), (0.05, 0.0009)])
def test_outside_the_table(transition, load):
    flop = read_flop("dfrtp_1", CASES / "liberty_small.lib")
    with pytest.raises(ToolError, match="outside"):
        flop.clock_to_q_rise.at(transition, load)


@pytest.mark.parametrize("case, error, words", [
    ("liberty_value_count.lib", ToolError, "5 values for a 2 by 2 table"),
    ("liberty_no_clock_arc.lib", ToolError, "no rising_edge arc"),
    ("liberty_missing.lib", InputError, "no such Liberty file"),
])
def test_bad_liberty(case, error, words):
    with pytest.raises(error, match=words):
        read_flop("dfrtp_1", CASES / case)


def test_unknown_cell():
    with pytest.raises(ToolError, match="no cell"):
        read_flop("dfxtp_9", CASES / "liberty_small.lib")


def test_clear_arc():
    flop = read_flop("dfrtp_1", CASES / "liberty_small.lib")
    assert flop.clear_to_q_fall.at(0.05, 0.005) == pytest.approx(9.0)


def test_preset_arc_of_a_flip_flop_with_set():
    flop = read_flop("dfbbp_1", liberty_path("tt_025C_1v80"))
    # first entry of its SET_B preset arc and RESET_B clear arc, as printed in the kit's Liberty
    assert flop.preset_to_q_rise.values[0][0] == pytest.approx(0.327492)
    assert flop.clear_to_q_fall.values[0][0] == pytest.approx(0.2967494)
    assert read_flop("dfrtp_1", liberty_path("tt_025C_1v80")).preset_to_q_rise is None


def test_kit_checks_at_the_first_entry():
    checks, capacitance = read_checks("dfrtp_1", liberty_path("tt_025C_1v80"))
    at = {key: table.at(0.01, 0.01) * 1000 for key, table in checks.items()}
    # as printed in the kit's Liberty, first entry of each table
    assert at == pytest.approx({("D", "setup_rising", "rise"): 56.9316, ("D", "setup_rising", "fall"): 106.9805,
                                ("D", "hold_rising", "rise"): -32.1797, ("D", "hold_rising", "fall"): -39.5039,
                                ("RESET_B", "recovery_rising", "rise"): -228.7129,
                                ("RESET_B", "removal_rising", "rise"): 301.0723}, abs=1e-3)
    assert capacitance == {"D": 0.001977, "RESET_B": 0.003596}


def test_kit_checks_of_both_asynchronous_pins():
    checks, capacitance = read_checks("dfbbp_1", liberty_path("tt_025C_1v80"), ("D", "RESET_B", "SET_B"))
    at = {key: table.at(0.01, 0.01) * 1000 for key, table in checks.items() if key[0] != "D"}
    # as printed in the kit's Liberty, first entry of each table; the two pins differ in sign
    assert at == pytest.approx({("RESET_B", "recovery_rising", "rise"): 64.2559,
                                ("RESET_B", "removal_rising", "rise"): -38.2832,
                                ("SET_B", "recovery_rising", "rise"): -39.5039,
                                ("SET_B", "removal_rising", "rise"): 116.7461}, abs=1e-3)
    assert capacitance == {"D": 0.001595, "RESET_B": 0.001597, "SET_B": 0.003438}
    with pytest.raises(ToolError, match="no pin SET_B"):
        read_checks("dfrtp_1", liberty_path("tt_025C_1v80"), ("D", "RESET_B", "SET_B"))


def test_kit_checks_need_every_group():
    with pytest.raises(ToolError, match="no pin D"):
        read_checks("dfrtp_1", CASES / "liberty_small.lib")
