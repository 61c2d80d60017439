import pytest

from eftune import template as template_module
from eftune.cells import columns
from eftune.cells.columns import Contact, Gate, Plan

TEMPLATE = template_module.load()
ROWS = {"N": 510, "R1": 1190, "R2": 1560, "R3": 1930, "R4": 2300, "R5": 2670, "P": 3570}
WIDTHS = {"MN_A": 420, "MP_A": 420, "MN_B": 420, "MP_B": 420, "MN_C": 360, "MP_C": 420}


def gate(n_key, p_key, net):
    return Gate((n_key, net), (p_key, net))


def pitches(island, plan, widths=WIDTHS):
    placed, _ = columns.place(TEMPLATE, [island], widths, plan)
    xs = [x for _, _, x in placed[0]]
    return [b - a for a, b in zip(xs, xs[1:])]


# contact to gate

def test_rail_contact_between_equal_gates_is_narrow():
    island = [Contact("y", "y"), gate("MN_A", "MP_A", "a"), Contact("VGND", "VPWR"),
              gate("MN_B", "MP_B", "b"), Contact("z", "z")]
    plan = Plan(ROWS, pads={(1, "both"): ("R1", True), (3, "both"): ("R3", True)})
    assert pitches(island, plan)[1:3] == [columns.NARROW, columns.NARROW]
    assert columns.NARROW == 215


def test_strap_beside_a_padded_gate_steps_toward_the_cell_side():
    # the strap steps away from the pad into the room at the cell's side and keeps the narrow pitch
    island = [Contact("y", "y"), gate("MN_A", "MP_A", "a"), Contact("VGND", "VPWR")]
    plan = Plan(ROWS, pads={(1, "both"): ("R1", True)})
    assert pitches(island, plan)[0] == columns.NARROW
    assert columns.WIDE == 340


def test_strap_beside_a_gate_without_pad_is_narrow():
    # a gate joined to its neighbour by a poly bar carries no li1 of its own
    island = [Contact("VGND", "VPWR"), gate("MN_A", "MP_A", "a"), Contact("VGND", "VPWR"),
              gate("MN_B", "MP_B", "a"), Contact("q", "q")]
    plan = Plan(ROWS, pads={(1, "both"): ("R2", True)}, bars=[(1, 3, "R2")])
    assert pitches(island, plan)[3] == columns.NARROW


def test_strap_steps_around_a_pad_and_keeps_the_narrow_pitch():
    island = [Contact("VGND", "VPWR"), gate("MN_A", "MP_A", "a"), Contact("y", "y"),
              gate("MN_B", "MP_B", "b"), Contact("VGND", "VPWR")]
    plan = Plan(ROWS, pads={(1, "both"): ("R1", True), (3, "both"): ("R4", True)})
    assert pitches(island, plan)[1:3] == [columns.NARROW, columns.NARROW]


def test_strap_between_pads_at_one_height_stays_wide():
    # a step away from one pad meets the other
    island = [Contact("VGND", "VPWR"), gate("MN_A", "MP_A", "a"), Contact("y", "y"),
              gate("MN_B", "MP_B", "b"), Contact("VGND", "VPWR")]
    plan = Plan(ROWS, pads={(1, "both"): ("R1", True), (3, "both"): ("R2", True)})
    assert sum(pitches(island, plan)[1:3]) == 2 * columns.WIDE


def test_jog_overlaps_the_straight_strap_by_li1_width():
    # R3 pad li1 from 1.76 to 2.1 um: li1 on the column stops 0.17 um short of it
    pieces = columns._jogged(360, 3690, [(360, 700), (3330, 3670)], [(1590, 2270, -125)])
    assert pieces == [(0, 360, 1590), (-125, 1420, 2440), (0, 2270, 3690)]


def test_jog_never_moves_a_cut():
    assert columns._jogged(360, 3690, [(360, 1000)], [(850, 1530, 125)]) is None


@pytest.mark.parametrize("left, right", [("MN_C", "MN_A"), ("MN_A", "MN_C")])
def test_width_step_keeps_poly4_on_the_narrower_side(left, right):
    # the contact takes the wider W, so only the narrower gate moves out to 0.275 um
    island = [Contact("y", "y"), gate(left, "MP_A", "a"), Contact("VGND", "VPWR"),
              gate(right, "MP_B", "b"), Contact("z", "z")]
    plan = Plan(ROWS, pads={(1, "both"): ("R1", True), (3, "both"): ("R3", True)})
    steps = pitches(island, plan)[1:3]
    narrow_side = 0 if left == "MN_C" else 1
    assert steps[narrow_side] == columns.STEP == 275
    assert steps[1 - narrow_side] == columns.NARROW


@pytest.mark.parametrize("second_row, apart", [("R1", True), ("R2", True), ("R3", False)])
def test_pads_across_a_contact_on_close_rows_keep_npc_spacing(second_row, apart):
    island = [Contact("y", "y"), gate("MN_A", "MP_A", "a"), Contact("VGND", "VPWR"),
              gate("MN_B", "MP_B", "b"), Contact("z", "z")]
    plan = Plan(ROWS, pads={(1, "both"): ("R1", True), (3, "both"): (second_row, True)})
    steps = pitches(island, plan)
    gate_to_gate = steps[1] + steps[2]
    if apart:
        assert gate_to_gate == columns.PAD_PAIR == 640
    else:
        assert gate_to_gate == 2 * columns.NARROW


# pins

LI1 = {0: (275, [(360, 3730)]), 1: (615, [(1020, 1360)]), 2: (830, [(0, 700)])}


def test_pin_takes_the_nearer_clear_track():
    # column 1 at 0.615 um: tracks at 0.23 and 0.69 um, the nearer clears column 2's li1
    assert columns._pin_crossing(TEMPLATE, "X", "A", 1, 1190, LI1) == 690


def test_pin_takes_the_other_track_when_the_nearer_is_blocked():
    # a strap 0.34 um to the right leaves 0.095 um beside a stub to 0.69 um, under li.3
    free_left = {1: (615, [(1020, 1360)]), 2: (955, [(0, 3730)])}
    assert columns._pin_crossing(TEMPLATE, "X", "A", 1, 1190, free_left) == 230
    # with a strap on the left too, neither track is clear
    blocked = {**free_left, 0: (275, [(360, 3730)])}
    with pytest.raises(ValueError, match="no li1 track"):
        columns._pin_crossing(TEMPLATE, "X", "A", 1, 1190, blocked)


def test_pin_off_its_column_li1_is_refused():
    with pytest.raises(ValueError, match="no li1 at y = 2300 nm"):
        columns._pin_crossing(TEMPLATE, "X", "A", 1, 2300, LI1)


# met1 rows

def test_met1_of_one_mcon_is_lengthened_to_the_area_rule():
    left, right = columns._met1_span(1000, 1000)
    assert (right - left) * 2 * columns.MET1_HALF >= 83000
    assert (left, right) == (1000 - columns.MET1_END - 40, 1000 + columns.MET1_END + 40)


@pytest.mark.parametrize("apart, lengthened", [(71, False), (70, True)])
def test_met1_just_long_enough_is_kept(apart, lengthened):
    # 361 nm at 230 nm wide meets m1.6; the mcons' met1 is 290 nm plus their distance
    left, right = columns._met1_span(1000, 1000 + apart)
    assert ((left, right) != (1000 - columns.MET1_END, 1000 + apart + columns.MET1_END)) is lengthened
    assert (right - left) * 2 * columns.MET1_HALF >= 83000


@pytest.mark.parametrize("gap, clash", [(140, False), (135, True)])
def test_met1_rows_keep_m12_in_both_orders(gap, clash):
    for first, second in (("a", "b"), ("b", "a")):
        drawn = {(first, "R1"): (0, 500), (second, "R1"): (500 + gap, 900)}
        if clash:
            with pytest.raises(ValueError, match="met1 row R1 has . and . too close"):
                columns._check_rows("X", drawn)
        else:
            columns._check_rows("X", drawn)
