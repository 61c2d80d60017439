"""Delay, transition and energy tables: the gates' arc, and the flip-flops' clock and asynchronous
arcs with their side states."""

from eftune import registry
from eftune.characterise.bench import ASYNCHRONOUS, NS, Sequence, empty_table, settle
from eftune.characterise.static import capacitance_gate, leakage_gate
from eftune.stimulus import FULL_RAMP, Wave

# gates

def characterise_gate(bench, output, inverting):
    corner = bench.corner
    transitions = registry.TRANSITIONS_NS
    loads = registry.LOADS_PF
    tables = {name: empty_table(len(transitions), len(loads))
              for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition",
                           "rise_pj", "fall_pj")}
    leakage = leakage_gate(bench)
    for i, transition_ns in enumerate(transitions):
        transition = transition_ns * NS
        for j, load_pf in enumerate(loads):
            wait = bench.settle(load_pf) + transition * FULL_RAMP
            a = Wave("A", 0)
            first = 0.2 * NS + transition * FULL_RAMP
            second = first + wait
            a.edge(first, 1, transition)
            a.edge(second, 0, transition)
            stop = second + wait
            bench.run([a], load_pf, stop + 0.1 * NS, bench.table_step)
            start_one = first - transition * FULL_RAMP
            start_two = second - transition * FULL_RAMP
            specs = {
                "d1": bench.delay("A", True, output, not inverting, start_one),
                "d2": bench.delay("A", False, output, inverting, start_two),
                "t1": bench.transition(output, not inverting, start_one),
                "t2": bench.transition(output, inverting, start_two),
            }
            bench.start_level(specs, "d1", start_one)
            bench.start_level(specs, "d2", start_two)
            bench.window(specs, "e1", start_one, start_two)
            bench.window(specs, "e2", start_two, stop)
            values = bench.measure(specs)
            bench.pipe.clear()
            where = f"{bench.cell.name} {corner.name} A at {transition_ns} ns into {load_pf * 1000:g} fF"
            bench.settled(values, "d1", not inverting, where)
            bench.settled(values, "d2", inverting, where)
            # the A rise makes the output fall on an inverter and rise on a buffer
            rise, fall = ("d2", "d1") if inverting else ("d1", "d2")
            rise_t, fall_t = ("t2", "t1") if inverting else ("t1", "t2")
            rise_e, fall_e = ("e2", "e1") if inverting else ("e1", "e2")
            leak_w = sum(state["nw"] for state in leakage) / len(leakage) * 1e-9
            tables["cell_rise"][i][j] = values[rise] / NS
            tables["cell_fall"][i][j] = values[fall] / NS
            tables["rise_transition"][i][j] = values[rise_t] / NS
            tables["fall_transition"][i][j] = values[fall_t] / NS
            tables["rise_pj"][i][j] = bench.window_energy(values, rise_e, load_pf, leak_w)
            tables["fall_pj"][i][j] = bench.window_energy(values, fall_e, load_pf, leak_w)

    capacitance = capacitance_gate(bench)
    arc = {"pin": output, "related_pin": "A", "timing_type": "combinational",
           "timing_sense": "negative_unate" if inverting else "positive_unate", "when": None,
           "tables": {name: tables[name] for name in ("cell_rise", "cell_fall",
                                                       "rise_transition", "fall_transition")},
           "power": {"rise_pj": tables["rise_pj"], "fall_pj": tables["fall_pj"]}}
    return {"pins": {"A": capacitance}, "arcs": [arc], "leakage": leakage}


def clock_point(bench, transition, load_pf, leak_w):
    """CLK to Q both ways, and the energy of CLK and D edges that move no output."""
    corner = bench.corner
    wait = bench.settle(load_pf) + transition * FULL_RAMP
    quiet = settle(registry.LOADS_PF[0], corner) + transition * FULL_RAMP
    run = Sequence(bench)
    run.edge("D", 1, wait=quiet)
    windows = {}

    def clock_edge(level, name, hold):
        start = run.time
        run.edge("CLK", level, transition, wait=hold)
        windows[name] = (start, run.time)
        return start

    def data_edge(level, name):
        start = run.time
        run.edge("D", level, transition, wait=quiet)
        windows[name] = (start, run.time)

    rise_start = clock_edge(1, "q_rise", wait)
    clock_edge(0, "clk_fall", quiet)
    data_edge(0, "d_fall")
    fall_start = clock_edge(1, "q_fall", wait)
    clock_edge(0, "clk_fall_2", quiet)
    clock_edge(1, "clk_rise", quiet)
    clock_edge(0, "clk_fall_3", quiet)
    data_edge(1, "d_rise")
    run.run(load_pf)

    specs = {
        "d_rise": bench.delay("CLK", True, "Q", True, rise_start),
        "t_rise": bench.transition("Q", True, rise_start),
        "d_fall": bench.delay("CLK", True, "Q", False, fall_start),
        "t_fall": bench.transition("Q", False, fall_start),
    }
    bench.start_level(specs, "d_rise", rise_start)
    bench.start_level(specs, "d_fall", fall_start)
    for name, (start, end) in windows.items():
        bench.window(specs, name, start, end)
    values = bench.measure(specs)
    bench.pipe.clear()
    where = f"{bench.cell.name} {corner.name} CLK at {transition / NS:g} ns into {load_pf * 1000:g} fF"
    bench.settled(values, "d_rise", True, where)
    bench.settled(values, "d_fall", False, where)

    def energy(name):
        return bench.window_energy(values, name, load_pf, leak_w)

    return {"cell_rise": values["d_rise"] / NS, "cell_fall": values["d_fall"] / NS,
            "rise_transition": values["t_rise"] / NS, "fall_transition": values["t_fall"] / NS,
            "rise_pj": energy("q_rise"), "fall_pj": energy("q_fall"),
            "CLK_rise_pj": energy("clk_rise"),
            "CLK_fall_pj": (energy("clk_fall") + energy("clk_fall_2")) / 2,
            "D_rise_pj": energy("d_rise"), "D_fall_pj": energy("d_fall")}


# side states of the clear and preset arcs, CLK and D, in a fixed order
CLEAR_STATES = ((0, 0), (0, 1), (1, 0), (1, 1))


def side_states(cell, kind):
    """Every side state in which the arc moves Q: CLK and D, and SET_B low as well for the clear of a
    cell with a preset, because the clear wins over it."""
    if kind == "clear" and "SET_B" in cell.inputs:
        return tuple((clock, data, preset) for preset in (1, 0) for clock, data in CLEAR_STATES)
    return CLEAR_STATES


def slowest_of(delays):
    """The index of the largest delay, and the first of equal ones."""
    return max(range(len(delays)), key=lambda k: (delays[k], -k))


# an asynchronous arc is written once for each clock state, under its when
CLOCK_STATES = ((1, "CLK"), (0, "!CLK"))


def state_name(state):
    names = ["CLK" if state[0] else "!CLK", "D" if state[1] else "!D"]
    if len(state) > 2:
        names.append("SET_B" if state[2] else "!SET_B")
    return "&".join(names)


def asynchronous_point(bench, kind, transition, load_pf, leak_w, states):
    """RESET_B (clear) or SET_B (preset) falling to Q in the given side states, and the slowest state of
    each clock level among them. A side state is CLK, D and, for the clear of a cell with a preset, SET_B."""
    pin, held, _ = ASYNCHRONOUS[kind]
    edge = "fall" if held == 0 else "rise"
    corner = bench.corner
    quiet = settle(registry.LOADS_PF[0], corner)
    # the pin stays low for longer than after a CLK edge, because DFFSRX1's preset into a light load
    # took 1.2 ns at ss against 1.35 ns of settling
    wait = bench.settle(load_pf) + transition * FULL_RAMP + quiet
    run = Sequence(bench)
    starts = []
    for state in states:
        clock_level, data_level, *preset = state
        run.load(1 - held, wait)
        if preset and not preset[0]:
            run.edge("SET_B", 0)
        run.edge("CLK", clock_level)
        run.edge("D", data_level, wait=quiet)
        start = run.time
        run.edge(pin, 0, transition, wait=wait)
        starts.append((start, run.time))
        if preset and not preset[0]:
            # SET_B goes first, so that Q stays clear
            run.edge("SET_B", 1)
        run.edge(pin, 1, wait=quiet)
        run.edge("CLK", 0)

    # edges of the pin with Q already at its value
    run.edge("D", held)
    pin_windows = {}
    start = run.time
    run.edge(pin, 0, transition, wait=quiet)
    pin_windows["fall"] = (start, run.time)
    start = run.time
    run.edge(pin, 1, transition, wait=quiet)
    pin_windows["rise"] = (start, run.time)
    run.run(load_pf)

    specs = {}
    for k, (start, end) in enumerate(starts):
        specs[f"d{k}"] = bench.delay(pin, False, "Q", bool(held), start)
        specs[f"t{k}"] = bench.transition("Q", bool(held), start)
        bench.start_level(specs, f"d{k}", start)
        bench.window(specs, f"e{k}", start, end)
    for name, (start, end) in pin_windows.items():
        bench.window(specs, f"p_{name}", start, end)
    values = bench.measure(specs)
    bench.pipe.clear()
    for k, state in enumerate(states):
        bench.settled(values, f"d{k}", bool(held), f"{bench.cell.name} {corner.name} {pin} at "
                      f"{transition / NS:g} ns into {load_pf * 1000:g} fF, {state_name(state)}")

    result = {"state_delays_ns": {state_name(state): values[f"d{k}"] / NS for k, state in enumerate(states)},
              "slowest": {}}
    for level, when in CLOCK_STATES:
        chosen = [k for k, state in enumerate(states) if state[0] == level]
        if not chosen:
            continue
        k = chosen[slowest_of([values[f"d{k}"] for k in chosen])]
        result["slowest"][when] = {f"cell_{edge}": values[f"d{k}"] / NS,
                                   f"{edge}_transition": values[f"t{k}"] / NS,
                                   f"{edge}_pj": bench.window_energy(values, f"e{k}", load_pf, leak_w),
                                   "state": states[k]}
    for name in pin_windows:
        result[f"{pin}_{name}_pj"] = bench.window_energy(values, f"p_{name}", load_pf, leak_w)
    return result
