"""The probes of the constraint and pulse-width searches: each probe is one transient of slots."""

from eftune import registry
from eftune.characterise.bench import ASYNCHRONOUS, FAST, NS, PUSH_OUT, RAIL_SHARE, Sequence, settle
from eftune.sim.parse import SimulationError
from eftune.stimulus import FULL_RAMP


def release_reference(bench, reset_t, load_pf):
    """RESET_B rising to Q rising while SET_B stays low, with CLK low and with CLK high."""
    wait = bench.settle(load_pf) + reset_t * FULL_RAMP
    run = Sequence(bench)
    starts = {}
    for edge, clock_level in (("clk_low", 0), ("clk_high", 1)):
        run.edge("RESET_B", 0)
        run.edge("SET_B", 0)
        run.edge("CLK", clock_level, wait=wait)
        starts[edge] = run.time
        run.edge("RESET_B", 1, reset_t, wait=wait)
        run.edge("SET_B", 1)
        run.edge("CLK", 0)
    run.run(load_pf, bench.search_step)
    specs = {edge: bench.delay("RESET_B", True, "Q", True, start) for edge, start in starts.items()}
    for edge, start in starts.items():
        bench.start_level(specs, edge, start)
    values = bench.measure(specs)
    bench.pipe.clear()
    for edge in starts:
        bench.settled(values, edge, True, f"{bench.cell.name} {bench.corner.name} RESET_B release, {edge}")
    return {edge: values[edge] for edge in starts}


class Slots:
    """A probe's transient: slots placed at absolute times, each checked on its own.

    Each check gives passed and a margin in volts, positive on the passing side: Q's distance
    from half VDD at the latest passing time, or from half VDD at its extreme in a window. A level
    at the end of a slot is right or wrong and gives no margin. An edge passes when all its checks
    pass; its margin is that of its delay check if it has one, else the least of the others."""

    def __init__(self, bench, load_pf, levels=None):
        self.bench = bench
        self.run = Sequence(bench, levels=levels)
        self.load_pf = load_pf
        self.checks = {}
        self.specs = {}
        self.late = {}
        self.steering = {}
        # (name, rises) of each measured edge, whose start must find Q settled at its rail
        self.starts = []

    def place(self, pin, middle, level, transition):
        wave = self.run.waves[pin]
        wave.edge(middle, level, transition)
        self.run.time = max(self.run.time, wave.end)

    def pulse(self, pin, middle, width, transition):
        wave = self.run.waves[pin]
        wave.pulse(middle, width, transition)
        self.run.time = max(self.run.time, wave.end)

    def reference(self, name, clock_middle, clock_transition, rises):
        """Clock-to-Q of an edge with D settled long before, read in this transient."""
        after = clock_middle - clock_transition * FULL_RAMP / 2
        self.specs[f"ref_{name}"] = self.bench.delay("CLK", True, "Q", rises, after)
        self.bench.start_level(self.specs, f"ref_{name}", after)
        self.starts.append((f"ref_{name}", rises))

    def expect_delay(self, edge, clock_middle, clock_transition, rises, most, trigger="CLK"):
        """Q moves to its new value no later than most after the trigger's rising edge (CLK unless
        named); most is a time, or the name of a reference of this transient pushed out by 10 %."""
        vdd = self.bench.vdd
        after = clock_middle - clock_transition * FULL_RAMP / 2

        def latest(values):
            return PUSH_OUT * values[f"ref_{most}"] if isinstance(most, str) else most

        self.specs[f"{edge}_d"] = self.bench.delay(trigger, True, "Q", rises, after)
        self.bench.start_level(self.specs, f"{edge}_d", after)
        self.starts.append((f"{edge}_d", rises))
        self.steering[edge] = len(self.checks.get(edge, ()))
        self.late[f"{edge}_q"] = lambda values: self.bench.at("Q", clock_middle + latest(values))
        self.checks.setdefault(edge, []).append(
            lambda v: (v[f"{edge}_d"] is not None and v[f"{edge}_d"] <= latest(v),
                       (v[f"{edge}_q"] - vdd / 2) * (1 if rises else -1)))

    def expect_level(self, edge, time, high):
        vdd = self.bench.vdd
        self.specs[f"{edge}_v"] = self.bench.at("Q", time)
        if high:
            self.checks.setdefault(edge, []).append(lambda v: (v[f"{edge}_v"] >= (1 - RAIL_SHARE) * vdd, None))
        else:
            self.checks.setdefault(edge, []).append(lambda v: (v[f"{edge}_v"] <= RAIL_SHARE * vdd, None))

    def expect_low_throughout(self, edge, start, end):
        half = self.bench.vdd / 2
        self.specs[f"{edge}_m"] = self.bench.highest("Q", start, end)
        self.checks.setdefault(edge, []).append(lambda v: (v[f"{edge}_m"] < half, half - v[f"{edge}_m"]))

    def expect_high_throughout(self, edge, start, end):
        half = self.bench.vdd / 2
        self.specs[f"{edge}_m"] = self.bench.lowest("Q", start, end)
        self.checks.setdefault(edge, []).append(lambda v: (v[f"{edge}_m"] > half, v[f"{edge}_m"] - half))

    def results(self):
        """{edge: (passed, margin)} of one transient."""
        self.run.run(self.load_pf, self.bench.search_step)
        try:
            values = self.bench.measure(self.specs, may_fail=True)
            for name, value in values.items():
                # a failed delay only means that Q never moved; a level or a reference must be read
                if value is None and not name.endswith("_d"):
                    raise SimulationError(f"measure {name} printed no value")
            if self.late:
                values.update(self.bench.measure({name: spec(values) for name, spec in self.late.items()}))
        finally:
            self.bench.pipe.clear()
        for name, rises in self.starts:
            self.bench.settled(values, name, rises, f"{self.bench.cell.name} {self.bench.corner.name} {name}")
        # near its threshold an edge with a delay check fails by its delay first
        results = {}
        for edge, checks in self.checks.items():
            answers = [check(values) for check in checks]
            steering = self.steering.get(edge)
            margins = [margin for _, margin in answers if margin is not None]
            margin = answers[steering][1] if steering is not None else min(margins, default=None)
            results[edge] = (all(passed for passed, _ in answers), None if margin is None else float(margin))
        return results


def _gap(slots, limit, transition):
    """The next slot's CLK edge, far enough from everything placed so far."""
    return slots.run.time + limit + transition * FULL_RAMP + 0.3 * NS


def _end(edge_time, transition, latest, wait):
    """Where a capture slot reads Q: the latest passing delay after CLK's ramp ends, then the load's
    settling. D cannot reach Q once CLK is high, and the end never moves with the offset, so the
    slots after it do not move either."""
    return edge_time + transition * FULL_RAMP / 2 + latest + wait


def _end_of_release(edge_time, limit, wait, transition):
    """Where a release or pulse slot reads Q: past the search's limit, the load's settling and the
    slower ramp, whatever the offset."""
    return edge_time + limit + wait + transition * FULL_RAMP


def _references(slots, times, values):
    """CLK edges with D settled long before, each moving Q to the next value (Q starts cleared):
    the push-out references of this transient, far from the moving edge."""
    clock_t, _, reference, _, wait = times
    for value in values:
        # D is a fast edge here, and a settling time before CLK's ramp is several times its setup
        slots.run.edge("D", value, wait=settle(registry.LOADS_PF[0], slots.bench.corner))
        middle = slots.run.edge("CLK", 1, clock_t, wait=PUSH_OUT * max(reference.values()) + wait)
        slots.reference("rise" if value else "fall", middle, clock_t, bool(value))
        slots.run.edge("CLK", 0)


# Each probe is one transient of slots. A slot loads Q with the other value, then one CLK
# edge must store the new one while the constrained pin moves at the offset.

def _capture(slots, edge, captured, offset, times, hold, loaded=False):
    """D moves to captured offset before the CLK edge (setup), or settles at captured and
    moves away offset after it (hold). Loaded means Q already holds the other value."""
    clock_t, data_t, reference, limit, wait = times
    if not loaded:
        slots.run.load(1 - captured, wait)
    if hold:
        slots.run.edge("D", captured)
    edge_time = _gap(slots, limit, max(clock_t, data_t))
    slots.place("CLK", edge_time, 1, clock_t)
    data_middle = edge_time + offset if hold else edge_time - offset
    slots.place("D", data_middle, 1 - captured if hold else captured, data_t)
    direction = "rise" if captured else "fall"
    slots.expect_delay(edge, edge_time, clock_t, bool(captured), direction)
    end = _end(edge_time, clock_t, PUSH_OUT * max(reference.values()), wait)
    slots.expect_level(edge, end, bool(captured))
    slots.place("CLK", end + 0.1 * NS, 0, FAST)
    # the next slot waits for the latest end of D's ramp that any offset inside the limit gives
    slots.run.time = max(slots.run.time, edge_time + limit + data_t * FULL_RAMP / 2) + 0.3 * NS


def _release(slots, offset, times, removal, pin="RESET_B"):
    """RESET_B (SET_B) rises offset before the CLK edge (recovery), when Q must take D = 1 (0), or
    offset after it (removal), when Q must stay clear (set)."""
    clock_t, pin_t, reference, limit, wait = times
    held = ASYNCHRONOUS["preset" if pin == "SET_B" else "clear"][1]
    slots.run.edge("D", 1 - held)
    # Q settles before the window opens; SET_B moves it, and DFFSRX1's preset takes 1.2 ns at ss
    slots.run.edge(pin, 0, wait=wait + max(clock_t, pin_t) * FULL_RAMP)
    edge_time = _gap(slots, limit, max(clock_t, pin_t))
    slots.place("CLK", edge_time, 1, clock_t)
    pin_middle = edge_time + (offset if removal else -offset)
    slots.place(pin, pin_middle, 1, pin_t)
    end = _end_of_release(edge_time, limit, wait, max(clock_t, pin_t))
    if removal and held:
        slots.expect_high_throughout("rise", edge_time - limit, end)
    elif removal:
        slots.expect_low_throughout("rise", edge_time - limit, end)
    else:
        slots.expect_delay("rise", edge_time, clock_t, not held, "fall" if held else "rise")
    slots.expect_level("rise", end, bool(held) if removal else not held)
    slots.run.time = end + 0.1 * NS


def _setup(slots, offsets, times):
    _references(slots, times, (1, 0))
    _capture(slots, "rise", 1, offsets["rise"], times, hold=False, loaded=True)
    _capture(slots, "fall", 0, offsets["fall"], times, hold=False)


def _hold(slots, offsets, times):
    # hold of D falling first: Q takes 1 while D falls after the edge
    _references(slots, times, (1, 0))
    _capture(slots, "fall", 1, offsets["fall"], times, hold=True, loaded=True)
    _capture(slots, "rise", 0, offsets["rise"], times, hold=True)


def _recovery(slots, offsets, times, pin="RESET_B", from_hold=False):
    """From a hold, the slot comes first, from the operating point of held_levels, and the references
    follow it; else the references come first."""
    held = ASYNCHRONOUS["preset" if pin == "SET_B" else "clear"][1]
    values = (1, 0) if held else (1,)
    if from_hold:
        _release(slots, offsets["rise"], times, removal=False, pin=pin)
        slots.run.edge("CLK", 0)
        # whatever the release left in Q, a CLK pulse loads the value before the first reference's
        slots.run.load(1 - values[0], times[4])
        _references(slots, times, values)
        return
    _references(slots, times, values)
    _release(slots, offsets["rise"], times, removal=False, pin=pin)


# The recovery of SET_B starts from the state of a long preset: DFFSRX1's master holds a stacked node that
# charges slowly while SET_B is low and must discharge before the master takes D, so a preset held for
# nanoseconds passes releases that one held for many cycles fails.
FROM_HOLD = {("recovery_rising", "SET_B")}


def held_levels(cell, pin):
    """The inputs from time 0 of a slot released from a long hold: the pin low, the other asynchronous
    pin high, CLK low and D at the value that Q must take."""
    held = ASYNCHRONOUS["preset" if pin == "SET_B" else "clear"][1]
    levels = {name: 1 for name in ("RESET_B", "SET_B") if name in cell.inputs}
    levels.update({pin: 0, "CLK": 0, "D": 1 - held})
    return levels


def _removal(slots, offsets, times, pin="RESET_B"):
    _release(slots, offsets["rise"], times, removal=True, pin=pin)


def _both_released(slots, offsets, times, hold):
    """From both pins low, SET_B rises at the slot's edge and RESET_B offset before it (setup), when
    Q must end set, or offset after it (hold), when Q must stay clear. One slot with CLK low and
    one with CLK high, because the outcome of a close release depends on the clock phase."""
    preset_t, reset_t, reference, limit, wait = times
    for edge, clock_level in (("clk_low", 0), ("clk_high", 1)):
        slots.run.edge("RESET_B", 0)
        slots.run.edge("SET_B", 0)
        slots.run.edge("CLK", clock_level)
        edge_time = _gap(slots, limit, max(preset_t, reset_t))
        reset_time = edge_time + offsets[edge] if hold else edge_time - offsets[edge]
        slots.place("SET_B", edge_time, 1, preset_t)
        slots.place("RESET_B", reset_time, 1, reset_t)
        end = max(edge_time, reset_time) + limit + wait + max(preset_t, reset_t) * FULL_RAMP
        if hold:
            slots.expect_low_throughout(edge, edge_time - limit, end)
        else:
            slots.expect_delay(edge, reset_time, reset_t, True, PUSH_OUT * reference[edge], trigger="RESET_B")
        slots.expect_level(edge, end, not hold)
        slots.run.time = end + 0.1 * NS


def _non_seq_setup(slots, offsets, times):
    _both_released(slots, offsets, times, hold=False)


def _non_seq_hold(slots, offsets, times):
    _both_released(slots, offsets, times, hold=True)


# each constraint by its kind and pin: the related pin, the edges and the slots of one probe run
CONSTRAINTS = {("setup_rising", "D"): ("CLK", ("rise", "fall"), _setup),
               ("hold_rising", "D"): ("CLK", ("rise", "fall"), _hold),
               ("recovery_rising", "RESET_B"): ("CLK", ("rise",), _recovery),
               ("removal_rising", "RESET_B"): ("CLK", ("rise",), _removal),
               ("recovery_rising", "SET_B"): ("CLK", ("rise",), _recovery),
               ("removal_rising", "SET_B"): ("CLK", ("rise",), _removal),
               ("non_seq_setup_rising", "RESET_B"): ("SET_B", ("clk_low", "clk_high"), _non_seq_setup),
               ("non_seq_hold_rising", "RESET_B"): ("SET_B", ("clk_low", "clk_high"), _non_seq_hold)}


def constraint_kinds(cell):
    """The constraints of a flip-flop in the order of their searches."""
    return [(kind, pin) for kind, pin in CONSTRAINTS
            if pin in cell.inputs and CONSTRAINTS[kind, pin][0] in cell.inputs]


def constraint_probe(kind, bench, clock_t, data_t, load_pf, reference, limit, pin="D"):
    """The probe of one table point: offsets in, passed or failed for each edge out. clock_t is the
    related pin's transition and data_t the constrained pin's."""
    times = clock_t, data_t, reference, limit, bench.settle(load_pf)
    _, _, place = CONSTRAINTS[kind, pin]
    from_hold = (kind, pin) in FROM_HOLD

    def probe(offsets):
        slots = Slots(bench, load_pf, held_levels(bench.cell, pin) if from_hold else None)
        if from_hold:
            place(slots, offsets, times, pin, from_hold=True)
        elif place in (_recovery, _removal):
            place(slots, offsets, times, pin)
        else:
            place(slots, offsets, times)
        return slots.results()

    return probe


def _pulse_slot(slots, edge, pin, width, transition, limit, wait, high):
    """One pulse of the pin after the quiet time, then Q read at the slot's end and CLK low again."""
    edge_time = _gap(slots, limit, transition)
    slots.pulse(pin, edge_time, width, transition)
    end = _end_of_release(edge_time, limit, wait, transition)
    slots.expect_level(edge, end, high)
    slots.run.time = end + 0.1 * NS
    slots.run.edge("CLK", 0)


# the four CLK pulse runs: which pulse, and the value that D brings into Q
CLOCK_PULSES = (("high_rise", 1, 1), ("high_fall", 1, 0), ("low_rise", 0, 1), ("low_fall", 0, 0))


def clock_pulse_probe(bench, clock_t, load_pf, limit, pin="CLK"):
    wait = bench.settle(load_pf)

    def probe(offsets):
        slots = Slots(bench, load_pf)
        for edge, high, data in CLOCK_PULSES:
            # Q holds the other value, D settles, then one pulse must store D
            slots.run.load(1 - data, wait)
            if high:
                slots.run.edge("D", data)
            else:
                slots.run.edge("CLK", 1, wait=wait)
                slots.run.edge("D", data)
            _pulse_slot(slots, edge, "CLK", offsets[edge], clock_t, limit, wait, bool(data))
        return slots.results()

    return probe


def asynchronous_pulse_probe(bench, pin_t, load_pf, limit, pin="RESET_B"):
    """A low pulse of RESET_B (SET_B) must clear (set) Q, with CLK low and with CLK high."""
    held = ASYNCHRONOUS["preset" if pin == "SET_B" else "clear"][1]
    wait = bench.settle(load_pf)

    def probe(offsets):
        slots = Slots(bench, load_pf)
        for edge, clock_level in (("clk_low", 0), ("clk_high", 1)):
            slots.run.load(1 - held, wait)
            slots.run.edge("CLK", clock_level)
            _pulse_slot(slots, edge, pin, offsets[edge], pin_t, limit, wait, bool(held))
        return slots.results()

    return probe


