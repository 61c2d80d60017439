"""Input capacitance and leakage: charge over a swing, and an operating point per state."""

import re

from eftune import extract, registry
from eftune.characterise.bench import (ASYNCHRONOUS, FAST, LEAKAGE_STATES_A_DECK, LEAKAGE_STEP, NS, Sequence,
                                       asynchronous_kinds, settle)
from eftune.sim.parse import SimulationError
from eftune.stimulus import FULL_RAMP, Wave


def capacitance_gate(bench):
    transition = registry.TRANSITIONS_NS[1] * NS
    wait = settle(registry.LOADS_PF[1], bench.corner) + transition * FULL_RAMP
    a = Wave("A", 0)
    first = 0.2 * NS + transition * FULL_RAMP
    a.edge(first, 1, transition)
    a.edge(first + wait, 0, transition)
    stop = first + 2 * wait
    bench.run([a], registry.LOADS_PF[1], stop, bench.table_step)
    values = bench.measure({"qr": bench.charge("va", 0.1 * NS, first + wait / 2),
                            "qf": bench.charge("va", first + wait / 2, stop)})
    bench.pipe.clear()
    return {"rise_capacitance_pf": -values["qr"] / bench.vdd * 1e12,
            "fall_capacitance_pf": values["qf"] / bench.vdd * 1e12}


def leakage_gate(bench):
    a = Wave("A", 0)
    a.edge(1 * NS, 1, FAST)
    return leakage(bench, [a], {"!A": 0.9 * NS, "A": 2 * NS}, {"!A": {"A": 0}, "A": {"A": 1}})


def leakage(bench, waves, times, levels):
    """Power from every source in nW at each state, by an operating point.

    A transient sets each state, and the nodes of the cell at that moment seed one operating
    point per state. A latch has two stable solutions, so the seed picks the stored one, and a
    current read off a transient would still hold the charging currents of its slow nodes."""
    netlist = extract.read_netlist(bench.pipe.folder / bench.netlist_name)
    ports = set(netlist.ports)
    inner = sorted({node for element in netlist.elements for node in element.nodes
                    if node not in ports and node != "0"})
    stop = max(times.values()) + 0.1 * NS
    bench.run(waves, registry.LOADS_PF[0], stop, LEAKAGE_STEP)
    specs = {f"n{k}_{m}": f"FIND v(x1.{node}) AT={time:.6e}"
             for k, time in enumerate(times.values()) for m, node in enumerate(inner)}
    seeds = bench.measure(specs)
    bench.pipe.clear()

    # a few states a deck, each state an instance with its own supply; twelve DFFRX1 in one
    # operating point took the session to 190 MB
    states = list(times)
    result = []
    for first in range(0, len(states), LEAKAGE_STATES_A_DECK):
        group = states[first:first + LEAKAGE_STATES_A_DECK]
        lines = [f"{bench.cell.name} leakage at {bench.corner.name}", *bench.head]
        for k, state in enumerate(group):
            lines.append(f"VPWR{k} vpwr{k} 0 {{vdd}}")
            for pin in bench.cell.inputs:
                lines.append(f"V{pin.lower()}{k} {pin.lower()}{k} 0 "
                             f"{levels[state][pin] * bench.vdd:g}")
            nodes = [f"vpwr{k}" if port in ("VPWR", "VPB")
                     else "0" if port in ("VGND", "VNB") else f"{port.lower()}{k}"
                     for port in bench.cell.ports]
            lines.append(f"X{k} {' '.join(nodes)} {bench.cell.name}")
            index = states.index(state)
            lines += [f".nodeset v(x{k}.{node})={seeds[f'n{index}_{m}']:.6g}"
                      for m, node in enumerate(inner)]
        lines.append(".end")
        (bench.pipe.folder / "leakage.sp").write_text("\n".join(lines) + "\n")

        names = [f"i(vpwr{k})" for k in range(len(group))]
        names += [f"i(v{pin.lower()}{k})" for k in range(len(group)) for pin in bench.cell.inputs]
        bench.pipe.source("leakage.sp")
        try:
            printed = {}
            for line in bench.pipe.send("op", "print " + " ".join(names)):
                match = re.match(r"^\s*(i\(\w+\))\s*=\s*(\S+)", line)
                if match:
                    printed[match.group(1).lower()] = float(match.group(2))
            missing = [name for name in names if name not in printed]
            if missing:
                raise SimulationError(f"the operating point printed no {missing[0]}")
            bench.pipe.clear()
        finally:
            bench.pipe.send("remcirc", "setcirc 1")

        for k, state in enumerate(group):
            power = -bench.vdd * printed[f"i(vpwr{k})"]
            for pin in bench.cell.inputs:
                power -= levels[state][pin] * bench.vdd * printed[f"i(v{pin.lower()}{k})"]
            result.append({"when": state, "nw": power * 1e9})
    return result


def capacitance_flop(bench):
    """Charge over swing into each input, with no output moving."""
    transition = registry.TRANSITIONS_NS[1] * NS
    quiet = settle(registry.LOADS_PF[1], bench.corner) + transition * FULL_RAMP
    run = Sequence(bench)
    windows = {}
    order = ((1, "rise"), (0, "fall"))

    def swing(pin, name):
        for level, edge in (order if run.waves[pin].level == 0 else order[::-1]):
            start = run.time
            run.edge(pin, level, transition, wait=quiet)
            windows[f"{name}_{edge}"] = (pin, start, run.time)

    # D = Q = 0 and RESET_B high: CLK moves nothing; D moves with CLK low and then high
    for pin, before in (("CLK", ()), ("D", ()), ("D", (("CLK", 1),)), ("RESET_B", ())):
        for setting_pin, level in before:
            run.edge(setting_pin, level, wait=quiet)
        swing(pin, pin if not before else f"{pin}_clk_high")
        for setting_pin, level in before:
            run.edge(setting_pin, 1 - level, wait=quiet)
    if "SET_B" in run.waves:
        # SET_B with D = Q = 1
        run.load(1, quiet)
        swing("SET_B", "SET_B")
    run.run(registry.LOADS_PF[1])
    farads = swing_capacitance(bench, windows)
    pins = {}
    for pin in bench.cell.inputs:
        pins[pin] = {"rise_capacitance_pf": farads[f"{pin}_rise"],
                     "fall_capacitance_pf": farads[f"{pin}_fall"]}
    pins["D"]["clk_high_pf"] = (farads["D_clk_high_rise"] + farads["D_clk_high_fall"]) / 2

    # the asynchronous pins with CLK high, in a transient of their own
    run = Sequence(bench)
    windows.clear()
    run.edge("CLK", 1, wait=quiet)
    for kind in asynchronous_kinds(bench.cell):
        pin, held, _ = ASYNCHRONOUS[kind]
        if held:
            run.edge("CLK", 0)
            run.edge("D", 1)
            run.edge("CLK", 1, wait=quiet)
        swing(pin, pin)
    run.run(registry.LOADS_PF[1])
    high = swing_capacitance(bench, windows)
    for pin in bench.cell.inputs:
        if pin != "CLK":
            pins[pin]["clk_low_pf"] = (pins[pin]["rise_capacitance_pf"] + pins[pin]["fall_capacitance_pf"]) / 2
        if pin in ("RESET_B", "SET_B"):
            pins[pin]["clk_high_pf"] = (high[f"{pin}_rise"] + high[f"{pin}_fall"]) / 2
    return pins


def swing_capacitance(bench, windows):
    """The charge that each window's pin drew over its swing, divided by VDD, in pF."""
    specs = {name: bench.charge(f"v{pin.lower()}", start, end) for name, (pin, start, end) in windows.items()}
    values = bench.measure(specs)
    bench.pipe.clear()
    return {name: abs(value) / bench.vdd * 1e12 for name, value in values.items()}


def leakage_states(cell):
    """Every state of the flip-flop by its inputs and Q, with Q forced where a pin is low."""
    asynchronous = [pin for pin in ("RESET_B", "SET_B") if pin in cell.inputs]
    levels = ((1, 1), (0, 1), (1, 0), (0, 0)) if len(asynchronous) == 2 else ((1,), (0,))
    states = []
    for level in levels:
        pins = dict(zip(asynchronous, level))
        if all(level):
            values = (1, 0)
        else:
            values = (0,) if not pins["RESET_B"] else (1,)
        for q in values:
            for clock, data in ((1, 1), (1, 0), (0, 1), (0, 0)):
                states.append({**pins, "CLK": clock, "D": data, "Q": q})
    return states


def leakage_flop(bench):
    run = Sequence(bench)
    asynchronous = [pin for pin in ("RESET_B", "SET_B") if pin in run.waves]
    times = {}
    levels = {}
    for state in leakage_states(bench.cell):
        for pin in reversed(asynchronous):
            run.edge(pin, 1)
        if all(state[pin] for pin in asynchronous):
            run.load(state["Q"], 0.5 * NS)
        for pin in asynchronous:
            run.edge(pin, state[pin])
        run.edge("CLK", state["CLK"])
        run.edge("D", state["D"], wait=1 * NS)
        when = "&".join(name if level else f"!{name}" for name, level in state.items())
        times[when] = run.time
        levels[when] = {pin: state[pin] for pin in bench.cell.inputs}
        run.time += 0.2 * NS
        run.edge("CLK", 0)
    return leakage(bench, list(run.waves.values()), times, levels)


