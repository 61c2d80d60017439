import pytest

from eftune import characterise, library
from eftune.characterise import bench as bench_module, jobs, searches, slots as slots_module, static, tables
from eftune.sim import corners

TT = "tt_025C_1v80"
SS = "ss_100C_1v60"


@pytest.mark.parametrize("delays, index", [
    ([0.35, 0.44], 1), ([0.44, 0.35], 0), ([0.30, 0.44, 0.44, 0.20], 1), ([0.44, 0.44], 0),
])
def test_slowest_side_state_is_the_largest_delay(delays, index):
    assert tables.slowest_of(delays) == index


@pytest.mark.parametrize("found, width", [
    ({"high_rise": 162e-12, "high_fall": 150e-12}, 162e-12),
    ({"high_rise": 150e-12, "high_fall": 162e-12}, 162e-12),
])
def test_pulse_width_is_the_widest_run(found, width):
    assert searches.widest(found, ("high_rise", "high_fall")) == width


def test_pulse_width_needs_every_run():
    with pytest.raises(KeyError):
        searches.widest({"high_rise": 1e-10}, ("high_rise", "high_fall"))


def test_flip_flops_at_ss_start_first():
    jobs = [characterise.Job(cell, corners.corner(corner), None)
            for corner in (TT, SS) for cell in library.CELLS]
    order = [(job.cell, job.corner.name) for job in sorted(jobs, key=lambda job: job.weight,
                                                           reverse=True)]
    assert order[:4] == [("DFFSRX1", SS), ("DFFSRX1", TT), ("DFFRX1", SS), ("DFFRX1", TT)]
    assert {cell for cell, _ in order[-4:]} == {"TAP", "FILL1"}


def test_settle_grows_with_load_and_at_ss():
    tt, ss = corners.corner(TT), corners.corner(SS)
    assert bench_module.settle(0.175, tt) > bench_module.settle(0.005, tt)
    assert bench_module.settle(0.005, ss) > bench_module.settle(0.005, tt)


def test_views_name_an_unknown_corner_before_any_session(eftune, tmp_path, monkeypatch):
    monkeypatch.setattr(jobs, "OUT", tmp_path)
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
    assert float(rows["setup, D falling (ps)"]) == pytest.approx(
        setup["fall_ns"][0][0] * 1000, abs=0.005)


@pytest.mark.parametrize("slower", [1, 2])
def test_comparison_takes_the_slower_clock_state_of_the_clear(slower):
    import sys
    from pathlib import Path

    from eftune import views

    sys.path.insert(0, str(Path(__file__).resolve().parent / "cases" / "verilog"))
    from synthetic_figures import figures

    ours = figures("DFFRX1", TT)
    clears = [ours["arcs"][1]["tables"]["cell_fall"], ours["arcs"][2]["tables"]["cell_fall"]]
    clears[slower - 1][1][1] = 0.5
    clears[2 - slower][1][1] = 0.4
    rows = {line.split(" | ")[0].lstrip("| "): line.split(" | ")[1]
            for line in views.comparison("DFFRX1", ours, "dfrtp_1", TT).splitlines()[3:]}
    assert float(rows["RESET_B to Q, slower clock state (ps)"]) == pytest.approx(500.0)


def test_comparison_takes_each_pin_of_a_flip_flop_with_set_and_reset():
    import sys
    from pathlib import Path

    from eftune import views

    sys.path.insert(0, str(Path(__file__).resolve().parent / "cases" / "verilog"))
    from synthetic_library import figures

    ours = figures("DFFSRX1", TT)
    rows = {line.split(" | ")[0].lstrip("| "): (float(line.split(" | ")[1]), float(line.split(" | ")[2].rstrip(" |")))
            for line in views.comparison("DFFSRX1", ours, "dfbbp_1", TT).splitlines()[3:]}
    checks = {(entry["pin"], entry["timing_type"]): entry["rise_ns"][0][0] * 1000 for entry in ours["constraints"]
              if entry["related_pin"] == "CLK" and entry["pin"] != "D"}
    slowest_preset = max(arc["tables"]["cell_rise"][1][1] for arc in ours["arcs"] if arc["related_pin"] == "SET_B")
    assert rows["SET_B to Q, slower clock state (ps)"][0] == pytest.approx(slowest_preset * 1000, abs=0.005)
    for pin in ("RESET_B", "SET_B"):
        for kind in ("recovery", "removal"):
            assert rows[f"{kind}, {pin} (ps)"][0] == pytest.approx(checks[pin, f"{kind}_rising"], abs=0.005)
    # the kit's two pins differ, so a swap of RESET_B and SET_B shows
    assert rows["recovery, RESET_B (ps)"][1] == pytest.approx(64.26, abs=0.005)
    assert rows["recovery, SET_B (ps)"][1] == pytest.approx(-39.50, abs=0.005)
    assert rows["SET_B capacitance (fF)"][1] == pytest.approx(3.44, abs=0.005)


class StandInBench(bench_module.Bench):
    """The measures of one probe run given in advance, with no ngspice."""

    def __init__(self, values):
        self.cell = library.CELLS["DFFRX1"]
        self.vdd = 1.8
        self.values = values
        self.pipe = type("Pipe", (), {"clear": lambda self: None})()
        self.corner = corners.corner(TT)
        self.method = bench_module.METHOD
        self.table_step = self.method.table_step
        self.search_step = self.method.search_step

    def run(self, waves, load_pf, stop, step):
        pass

    def measure(self, specs, may_fail=False):
        assert set(specs) <= set(self.values)
        return {name: self.values[name] for name in specs}

    # the output's start is read only where a test gives it (settled_values)
    def start_level(self, specs, name, after):
        if f"{name}_start" in self.values:
            super().start_level(specs, name, after)

    def settled(self, values, name, rises, where):
        if f"{name}_start" in self.values:
            super().settled(values, name, rises, where)

    def settle(self, load_pf):
        return bench_module.settle(load_pf, self.corner)


def slot_results(delay, level, most=400e-12, high=True, q=1.0):
    slots = slots_module.Slots(StandInBench({"rise_d": delay, "rise_v": level, "rise_q": q}), 0.005)
    slots.expect_delay("rise", 2e-9, 0.01e-9, True, most)
    slots.expect_level("rise", 5e-9, high)
    return slots.results()["rise"][0]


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
    slots = slots_module.Slots(StandInBench({"rise_m": highest, "rise_v": 0.0}), 0.005)
    slots.expect_low_throughout("rise", 1e-9, 5e-9)
    slots.expect_level("rise", 5e-9, False)
    assert slots.results()["rise"][0] is passed


# DFFSRX1

def test_leakage_states_of_both_flip_flops():
    states = static.leakage_states(library.CELLS["DFFRX1"])
    assert [tuple(state.values()) for state in states] == [
        (1, 1, 1, 1), (1, 1, 0, 1), (1, 0, 1, 1), (1, 0, 0, 1), (1, 1, 1, 0), (1, 1, 0, 0), (1, 0, 1, 0),
        (1, 0, 0, 0), (0, 1, 1, 0), (0, 1, 0, 0), (0, 0, 1, 0), (0, 0, 0, 0)]
    assert list(states[0]) == ["RESET_B", "CLK", "D", "Q"]

    states = static.leakage_states(library.CELLS["DFFSRX1"])
    assert len(states) == 20 and len({tuple(state.values()) for state in states}) == 20
    assert list(states[0]) == ["RESET_B", "SET_B", "CLK", "D", "Q"]
    # Q is forced wherever a pin is low, and the clear wins
    for state in states:
        if not state["RESET_B"]:
            assert state["Q"] == 0
        elif not state["SET_B"]:
            assert state["Q"] == 1
    assert sum(1 for state in states if not state["RESET_B"] and not state["SET_B"]) == 4


def test_side_states():
    flop, set_reset = library.CELLS["DFFRX1"], library.CELLS["DFFSRX1"]
    assert tables.side_states(flop, "clear") == tables.CLEAR_STATES
    clear = tables.side_states(set_reset, "clear")
    assert len(clear) == 8 and clear[:4] == tuple(state + (1,) for state in tables.CLEAR_STATES)
    assert tables.side_states(set_reset, "preset") == tables.CLEAR_STATES
    assert tables.state_name((1, 0, 0)) == "CLK&!D&!SET_B"
    assert tables.state_name((0, 1)) == "!CLK&D"


def test_constraints_of_each_flip_flop():
    assert slots_module.constraint_kinds(library.CELLS["DFFRX1"]) == [
        ("setup_rising", "D"), ("hold_rising", "D"), ("recovery_rising", "RESET_B"), ("removal_rising", "RESET_B")]
    assert slots_module.constraint_kinds(library.CELLS["DFFSRX1"]) == [
        ("setup_rising", "D"), ("hold_rising", "D"), ("recovery_rising", "RESET_B"), ("removal_rising", "RESET_B"),
        ("recovery_rising", "SET_B"), ("removal_rising", "SET_B"), ("non_seq_setup_rising", "RESET_B"),
        ("non_seq_hold_rising", "RESET_B")]


def test_plan_refuses_a_flip_flop_without_its_extraction(tmp_path, monkeypatch):
    from eftune.errors import InputError

    monkeypatch.setattr(jobs, "EXTRACTED", tmp_path)
    for cell in ("DFFRX1", "DFFSRX1"):
        with pytest.raises(InputError, match=f"{cell}.spice does not exist; run eftune extract"):
            characterise.plan(cell, TT, tmp_path)


class SetResetBench(StandInBench):
    def __init__(self, values):
        super().__init__(values)
        self.cell = library.CELLS["DFFSRX1"]


@pytest.mark.parametrize("lowest, passed", [(0.9001, True), (0.9, False)])
def test_set_removal_needs_q_over_half_vdd_throughout(lowest, passed):
    slots = slots_module.Slots(SetResetBench({"rise_m": lowest, "rise_v": 1.8}), 0.005)
    times = 0.01e-9, 0.01e-9, {"rise": 3e-10, "fall": 3e-10}, 4e-10, 1e-9
    slots_module._release(slots, 1e-11, times, removal=True, pin="SET_B")
    assert slots.specs["rise_m"].startswith("MIN v(q)")
    assert slots.results()["rise"][0] is passed


@pytest.mark.parametrize("delay, level, passed", [(330e-12, 0.18, True), (330.1e-12, 0.18, False),
                                                  (300e-12, 0.1801, False)])
def test_set_recovery_needs_q_to_take_d_low(delay, level, passed):
    slots = slots_module.Slots(SetResetBench({"rise_d": delay, "rise_v": level, "rise_q": 0.5,
                                                    "ref_rise": 2e-10, "ref_fall": 3e-10}), 0.005)
    times = 0.01e-9, 0.01e-9, {"rise": 2e-10, "fall": 3e-10}, 4e-10, 1e-9
    slots_module._recovery(slots, {"rise": 1e-11}, times, pin="SET_B")
    # Q falls, against the falling clock-to-Q of this transient
    assert "TARG v(q)" in slots.specs["rise_d"] and "FALL=1" in slots.specs["rise_d"].split("TARG")[1]
    assert slots.results()["rise"][0] is passed


def test_release_of_both_pins_checks_each_clock_phase():
    times = 0.01e-9, 0.01e-9, {"clk_low": 3e-10, "clk_high": 2e-10}, 4e-10, 1e-9
    setup = slots_module.Slots(SetResetBench({"clk_low_d": 330e-12, "clk_low_v": 1.7,
                                              "clk_high_d": 220.1e-12, "clk_high_v": 1.7,
                                              "clk_low_q": 1.0, "clk_high_q": 0.8}), 0.005)
    slots_module._non_seq_setup(setup, {"clk_low": 5e-11, "clk_high": 5e-11}, times)
    assert setup.specs["clk_low_d"].startswith("TRIG v(reset_b)")
    assert {edge: passed for edge, (passed, _) in setup.results().items()} == {"clk_low": True, "clk_high": False}

    hold = slots_module.Slots(SetResetBench({"clk_low_m": 0.8999, "clk_low_v": 0.0,
                                             "clk_high_m": 0.9, "clk_high_v": 0.0}), 0.005)
    slots_module._non_seq_hold(hold, {"clk_low": -5e-11, "clk_high": 5e-11}, times)
    assert {edge: passed for edge, (passed, _) in hold.results().items()} == {"clk_low": True, "clk_high": False}

    # RESET_B rises the offset after SET_B in each slot, the first with CLK low and the second with CLK high
    def rises(pin):
        points = hold.run.waves[pin].points
        return [(start + end) / 2 for (start, low), (end, high) in zip(points, points[1:]) if low < high]

    preset, reset = rises("SET_B")[-2:], rises("RESET_B")[-2:]
    assert [b - a for a, b in zip(preset, reset)] == [pytest.approx(-5e-11, abs=1e-15), pytest.approx(5e-11, abs=1e-15)]
    clock = rises("CLK")
    assert len(clock) == 1 and preset[0] < clock[0] < preset[1]


def test_views_of_named_cells_only(tmp_path, monkeypatch):
    import sys
    from concurrent.futures import Future
    from pathlib import Path

    from eftune import liberty, views

    sys.path.insert(0, str(Path(__file__).resolve().parent / "cases" / "verilog"))
    from synthetic_library import clock_states, figures

    def plan(cell, corner, out):
        return characterise.Job(cell, corners.corner(corner), tmp_path / "char" / cell / corner)

    def run_all(jobs, runner):
        found = {}
        for job in jobs:
            result = figures(job.cell, job.corner.name)
            for pin, states in clock_states(job.cell, job.corner.name).items():
                result["pins"][pin].update(states)
            found[id(job)] = Future()
            found[id(job)].set_result(result)
        return found

    monkeypatch.setattr(views.characterise, "plan", plan)
    monkeypatch.setattr(views, "run_all", run_all)
    assert views.command(f"{TT},{SS}", tmp_path / "views", cells=["DFFSRX1"]) == 0
    text = (tmp_path / "views" / "lib" / f"eftune__{TT}.lib").read_text()
    assert text.startswith(f"/* Written by eftune views --corners {TT},{SS}, for DFFSRX1 only from")
    assert list(liberty.read(tmp_path / "views" / "lib" / f"eftune__{TT}.lib")["cells"]) == ["DFFSRX1"]
    assert [path.name for path in (tmp_path / "views" / "verilog").iterdir()] == ["DFFSRX1.v"]

    # the datasheet's capacitance by clock state comes from the characterisation's own figures
    sheet = (tmp_path / "views" / "datasheets" / "DFFSRX1.md").read_text()
    set_b = clock_states("DFFSRX1", SS)["SET_B"]
    assert f"| {set_b['clk_low_pf'] * 1000:.2f} | {set_b['clk_high_pf'] * 1000:.2f} |" in sheet

    from eftune.errors import InputError

    with pytest.raises(InputError, match="unknown cell DFFSRX9"):
        views.command(TT, tmp_path / "views", cells=["DFFSRX9"])


class PulseBench:
    """What a pulse search reads of its bench: the method and the progress line."""

    def __init__(self):
        self.method = bench_module.METHOD
        self.progress = bench_module.Progress("DFFRX1 at tt", type("Pipe", (), {"transients": 0})())


def pulse_probe(least):
    """Stores when the pulse is at least the least width of its edge; margins grow with the width."""
    calls = []

    def probe(offsets):
        calls.append(dict(offsets))
        return {edge: (width >= least[edge], float((width - least[edge]) / 1e-10)) for edge, width in offsets.items()}

    return probe, calls


def test_a_pulse_that_stores_at_one_ramp_takes_one_run():
    floor = searches.ramp_floor(0.5e-9)
    assert floor == pytest.approx(0.5e-9 / 0.6)
    probe, calls = pulse_probe({"high": 0.31e-9, "low": 0.55e-9})
    found, runs = searches.pulse_search(PulseBench(), probe, {"high": 1.5e-10, "low": 1.5e-10}, 2e-9, floor, "CLK")
    assert found == {"high": floor, "low": floor} and runs == 1 == len(calls)


@pytest.mark.parametrize("least", [{"high": 0.9e-9, "low": 0.5e-9}, {"high": 0.5e-9, "low": 0.9e-9}])
def test_a_pulse_wider_than_one_ramp_is_searched_and_no_edge_falls_under_the_floor(least):
    floor = searches.ramp_floor(0.5e-9)
    probe, calls = pulse_probe(least)
    found, runs = searches.pulse_search(PulseBench(), probe, {"high": 1.5e-10, "low": 1.5e-10}, 3e-9, floor, "CLK")
    wide = max(least, key=least.get)
    narrow = min(least, key=least.get)
    assert least[wide] <= found[wide] <= least[wide] + 0.5e-12
    assert found[narrow] == floor
    assert runs == len(calls) > 1


def test_every_committed_pulse_width_is_at_least_one_ramp():
    from eftune import liberty
    from eftune.stimulus import FULL_RAMP
    from eftune.template import ROOT

    for corner in (TT, SS):
        cells = liberty.read(ROOT / "views" / "lib" / f"eftune__{corner}.lib")["cells"]
        for cell in ("DFFRX1", "DFFSRX1"):
            for pulse in cells[cell]["pulse_widths"]:
                for level in ("high_ns", "low_ns"):
                    for transition, width in zip(library.CONSTRAINT_TRANSITIONS_NS, pulse.get(level) or ()):
                        assert width >= transition * FULL_RAMP - 5e-4, (corner, cell, pulse["pin"], level, transition)


def test_progress_prints_a_line_every_fifty_transients(capsys):
    pipe = type("Pipe", (), {"transients": 0})()
    progress = bench_module.Progress("DFFRX1 at tt_025C_1v80", pipe)
    progress.plan(42)
    for transient in range(1, 121):
        pipe.transients = transient
        if transient % 10 == 0:
            progress.searched()
        progress.tick()
    lines = capsys.readouterr().out.splitlines()
    assert lines == ["DFFRX1 at tt_025C_1v80: 50 transients done, 37 searches left",
                     "DFFRX1 at tt_025C_1v80: 100 transients done, 32 searches left"]


def test_a_repeated_transient_that_jumps_past_fifty_still_prints_once(capsys):
    pipe = type("Pipe", (), {"transients": 49})()
    progress = bench_module.Progress("DFFRX1 at ss_100C_1v60", pipe)
    progress.tick()
    pipe.transients = 51
    progress.tick()
    pipe.transients = 52
    progress.tick()
    assert capsys.readouterr().out.splitlines() == ["DFFRX1 at ss_100C_1v60: 51 transients done, 0 searches left"]


# settling: the wait after an output edge, and the settled output at each measured edge

SETTLING = {"aim": 0.005, "loads_pf": [0.0005, 0.175], "rise_ns": [0.41, 9.22], "fall_ns": [0.40, 2.95],
            "slower_ns": [0.41, 9.22]}


def test_settling_time_is_linear_between_the_settling_loads():
    assert bench_module.settling_time(SETTLING, 0.0005) == pytest.approx(0.41e-9)
    assert bench_module.settling_time(SETTLING, 0.175) == pytest.approx(9.22e-9)
    # halfway along the load, halfway along the time
    assert bench_module.settling_time(SETTLING, (0.0005 + 0.175) / 2) == pytest.approx((0.41 + 9.22) / 2 * 1e-9)


@pytest.mark.parametrize("rise, fall", [((0.41e-9, 9.22e-9), (0.40e-9, 2.95e-9)),
                                        ((0.40e-9, 2.95e-9), (0.41e-9, 9.22e-9))],
                         ids=["rise slower", "fall slower"])
def test_settling_takes_the_slower_edge_at_each_load(rise, fall):
    values = {(0, "rise"): rise[0], (1, "rise"): rise[1], (0, "fall"): fall[0], (1, "fall"): fall[1]}
    record = bench_module.settling_ends(values, (0.0005, 0.175))
    assert record["slower_ns"] == pytest.approx([0.41, 9.22])
    assert record["rise_ns"] == pytest.approx([value * 1e9 for value in rise])


@pytest.mark.parametrize("value", [None, 0.0, -1e-12], ids=["never settled", "zero", "negative"])
def test_settling_that_was_not_read_is_an_error(value):
    from eftune.sim.parse import SimulationError

    values = {(0, "rise"): 0.41e-9, (1, "rise"): value, (0, "fall"): 0.40e-9, (1, "fall"): 2.95e-9}
    with pytest.raises(SimulationError, match="rise into 175 fF did not come within 0.5 %"):
        bench_module.settling_ends(values, (0.0005, 0.175))


class SettlingBench(StandInBench):
    def __init__(self, values, settling):
        super().__init__(values)
        self.settling = settling

    settle = bench_module.Bench.settle


def test_the_wait_is_the_rule_or_the_cells_own_settling_whichever_is_longer():
    bench = SettlingBench({}, SETTLING)
    corner = corners.corner(TT)
    # light loads keep the rule's wait, the largest load waits for the cell's own settling
    assert bench.settle(0.005) == bench_module.settle(0.005, corner)
    assert bench.settle(0.175) == pytest.approx(9.22e-9)
    assert bench.settle(0.175) > bench_module.settle(0.175, corner)


@pytest.mark.parametrize("level, rises, fine", [
    (0.018, True, True), (0.0181, True, False), (1.7821, False, True), (1.7819, False, False),
    (-0.018, True, True), (1.8179, False, True), (1.8, True, False), (0.0, False, False)],
    ids=["rise from 1 %", "rise past 1 %", "fall from 1 %", "fall past 1 %", "rise under the rail",
         "fall over the rail", "rise from the wrong rail", "fall from the wrong rail"])
def test_a_measured_edge_starts_within_one_percent_of_its_rail(level, rises, fine):
    from eftune.sim.parse import SimulationError

    bench = StandInBench({})
    if fine:
        bench_module.Bench.settled(bench, {"d_start": level}, "d", rises, "here")
    else:
        with pytest.raises(SimulationError, match="here: the output read .* not within 1 %"):
            bench_module.Bench.settled(bench, {"d_start": level}, "d", rises, "here")


def test_a_measured_edge_whose_start_was_not_read_is_an_error():
    from eftune.sim.parse import SimulationError

    with pytest.raises(SimulationError, match="read no value"):
        bench_module.Bench.settled(StandInBench({}), {}, "d", True, "here")


def test_an_unsettled_reference_stops_a_probe():
    from eftune.sim.parse import SimulationError

    slots = slots_module.Slots(StandInBench({"ref_rise": 3e-10, "ref_rise_start": 0.1}), 0.005)
    slots.reference("rise", 2e-9, 0.01e-9, True)
    with pytest.raises(SimulationError, match="ref_rise: the output read 0.1 V"):
        slots.results()


def test_set_recovery_starts_from_a_preset_held_since_the_operating_point():
    levels = slots_module.held_levels(library.CELLS["DFFSRX1"], "SET_B")
    assert levels == {"RESET_B": 1, "SET_B": 0, "CLK": 0, "D": 0}
    assert slots_module.FROM_HOLD == {("recovery_rising", "SET_B")}
    slots = slots_module.Slots(SetResetBench({"rise_d": 3.2e-10, "rise_v": 0.1, "rise_q": 0.5,
                                              "ref_rise": 2e-10, "ref_fall": 3e-10}), 0.005, levels)
    times = 0.01e-9, 0.01e-9, {"rise": 2e-10, "fall": 3e-10}, 4e-10, 1e-9
    slots_module._recovery(slots, {"rise": 1e-11}, times, pin="SET_B", from_hold=True)
    waves = slots.run.waves
    # SET_B is low from time 0 until its release, which comes before any reference's CLK edge
    assert waves["SET_B"].points[0] == (0.0, 0) and waves["RESET_B"].points == [(0.0, 1)]
    release = waves["SET_B"].points[-1][0]
    clock_rises = [start for (start, low), (_, high) in zip(waves["CLK"].points, waves["CLK"].points[1:])
                   if low < high]
    # the release slot, the CLK pulse that loads Q low, then the two references
    assert len(clock_rises) == 4 and clock_rises[0] < release < clock_rises[1]
    assert slots.results()["rise"][0] is True
