import json
import os
import re
import shutil
from dataclasses import dataclass
from pathlib import Path

from eftune import extract
from eftune import library
from eftune.errors import InputError, ToolError
from eftune.measure import check_fresh, sha256, shown
from eftune.search import search
from eftune.sim import deck as deck_module
from eftune.sim.parse import SimulationError
from eftune.sim.pipe import Pipe
from eftune.stimulus import FULL_RAMP, Wave
from eftune.template import ROOT

OUT = ROOT / "build" / "views" / "char"
EXTRACTED = ROOT / "build" / "extracted"

NS = 1e-9
PS = 1e-12
FF = 1e-15

# edges that set a state rather than being measured
FAST = 0.01 * NS

# the load of every constraint and pulse-width run
CONSTRAINT_LOAD_PF = library.LOADS_PF[1]

# what "passes" means: Q right and clock-to-Q no more than 10 % over its value at a long
# separation; Q right means within 10 % of its rail at the end of the slot
PUSH_OUT = 1.10
RAIL_SHARE = 0.10

# the first bracket of every search, and where the first table point starts
SEARCH_STEP = 50 * PS
FIRST_GUESS = {"setup_rising": 50 * PS, "hold_rising": 0.0, "recovery_rising": 50 * PS,
               "removal_rising": 0.0, "non_seq_setup_rising": 100 * PS, "non_seq_hold_rising": 50 * PS,
               "pulse": 150 * PS}

# the simulator's largest step: tables at 2 ps, where 5 ps moved a 45 ps transition by 0.6 %
# against 1 ps; pass or fail runs of the searches at 5 ps; leakage runs hold still
TABLE_STEP = 2 * PS
SEARCH_MAX_STEP = 5 * PS
LEAKAGE_STEP = 10 * PS
LEAKAGE_STATES_A_DECK = 4


def settle(load_pf, corner):
    """Time for an output to settle after its input's 50 % point, in s."""
    slow = 1.8 / corner.vdd * (1.5 if corner.process == "ss" else 1.0)
    return (0.8 * NS + load_pf * 1e-12 * 20e3) * slow


@dataclass
class Job:
    cell: str
    corner: object
    folder: Path

    @property
    def json_path(self):
        return self.folder.parent / f"{self.corner.name}.json"

    @property
    def weight(self):
        # flip-flops take far more runs than gates, a preset adds about 60 %, and ss runs are the slowest
        cell = library.CELLS[self.cell]
        base = (40 + 25 * bool(cell.preset_pin)) if cell.ff else (1 if cell.has_logic else 0)
        return base * (1.5 if self.corner.process == "ss" else 1.0)


class Bench:
    """The cell in one ngspice session: a deck whose sources are altered run by run."""

    def __init__(self, pipe, cell, corner, netlist_name):
        self.pipe = pipe
        self.netlist_name = netlist_name
        self.cell = library.CELLS[cell]
        self.corner = corner
        self.vdd = corner.vdd
        self.windows = {}
        nodes = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "vgnd", "VNB": "vgnd"}
        self.head = [f"* models for {corner.name}", *deck_module.model_lines(corner),
                     f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}",
                     f".include {netlist_name}"]
        lines = [f"{cell} characterisation at {corner.name}", *self.head,
                 "VPWR vpwr 0 {vdd}", "VGND vgnd 0 0"]
        for pin in self.cell.inputs:
            lines.append(f"V{pin.lower()} {pin.lower()} 0 PWL(0 0 1n 0)")
        for pin in self.cell.outputs:
            lines.append(f"C{pin.lower()} {pin.lower()} 0 1f")
        ports = " ".join(nodes.get(port, port.lower()) for port in self.cell.ports)
        lines += [f"X1 {ports} {cell}", ".options noinit", ".end"]
        (pipe.folder / "cell.sp").write_text("\n".join(lines) + "\n")
        pipe.source("cell.sp")

    def run(self, waves, load_pf, stop, step):
        changes = {f"v{wave.name.lower()}[pwl]": wave.pwl(self.vdd) for wave in waves}
        for pin in self.cell.outputs:
            changes[f"c{pin.lower()}[capacitance]"] = load_pf * 1e-12
        self.pipe.alter(changes)
        self.pipe.tran(step, stop, step)

    def measure(self, specs, may_fail=False):
        values = self.pipe.measure(specs, may_fail)
        return values

    # measure texts
    def delay(self, trigger, trigger_rises, target, target_rises, after):
        return (f"TRIG v({trigger.lower()}) VAL={self.vdd / 2:.6g} "
                f"{'RISE' if trigger_rises else 'FALL'}=1 TD={after:.6e} "
                f"TARG v({target.lower()}) VAL={self.vdd / 2:.6g} "
                f"{'RISE' if target_rises else 'FALL'}=1 TD={after:.6e}")

    def transition(self, pin, rises, after):
        low, high = 0.2 * self.vdd, 0.8 * self.vdd
        first, second = (low, high) if rises else (high, low)
        word = "RISE" if rises else "FALL"
        return (f"TRIG v({pin.lower()}) VAL={first:.6g} {word}=1 TD={after:.6e} "
                f"TARG v({pin.lower()}) VAL={second:.6g} {word}=1 TD={after:.6e}")

    @staticmethod
    def charge(source, start, end):
        return f"INTEG i({source}) FROM={start:.6e} TO={end:.6e}"

    @staticmethod
    def at(pin, time):
        return f"FIND v({pin.lower()}) AT={time:.6e}"

    @staticmethod
    def highest(pin, start, end):
        return f"MAX v({pin.lower()}) FROM={start:.6e} TO={end:.6e}"

    @staticmethod
    def lowest(pin, start, end):
        return f"MIN v({pin.lower()}) FROM={start:.6e} TO={end:.6e}"

    def energy_pj(self, supply_charge):
        """Energy drawn from VPWR for a charge into its source, in pJ."""
        return -supply_charge * self.vdd * 1e12

    def window(self, specs, name, start, end):
        """The measures of one energy window: VPWR's charge, the output at its start and the
        output's highest point in it."""
        output, = self.cell.outputs
        specs[f"{name}_charge"] = self.charge("vpwr", start, end)
        specs[f"{name}_from"] = self.at(output, start)
        specs[f"{name}_top"] = self.highest(output, start, end)
        self.windows[name] = end - start

    def window_energy(self, values, name, load_pf, leak_w):
        """Energy from VPWR over a window in pJ, less leakage and less what charged the load.

        The load's charge is taken from the output's own rise in the window, up to its highest
        point, because a heavy load is still charging when its window ends and goes on
        charging at the start of the next one. What the output rises past VDD is coupled in
        from the input's edge, not drawn from VPWR."""
        swing = max(0.0, min(values[f"{name}_top"], self.vdd) - values[f"{name}_from"])
        return (self.energy_pj(values[f"{name}_charge"])
                - load_pf * 1e-12 * self.vdd * swing * 1e12 - leak_w * self.windows[name] * 1e12)


def _table(rows, columns):
    return [[None] * columns for _ in range(rows)]


# gates

def characterise_gate(bench, output, inverting):
    corner = bench.corner
    transitions = library.TRANSITIONS_NS
    loads = library.LOADS_PF
    tables = {name: _table(len(transitions), len(loads))
              for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition",
                           "rise_pj", "fall_pj")}
    leakage = leakage_gate(bench)
    for i, transition_ns in enumerate(transitions):
        transition = transition_ns * NS
        for j, load_pf in enumerate(loads):
            wait = settle(load_pf, corner) + transition * FULL_RAMP
            a = Wave("A", 0)
            first = 0.2 * NS + transition * FULL_RAMP
            second = first + wait
            a.edge(first, 1, transition)
            a.edge(second, 0, transition)
            stop = second + wait
            bench.run([a], load_pf, stop + 0.1 * NS, TABLE_STEP)
            start_one = first - transition * FULL_RAMP
            start_two = second - transition * FULL_RAMP
            specs = {
                "d1": bench.delay("A", True, output, not inverting, start_one),
                "d2": bench.delay("A", False, output, inverting, start_two),
                "t1": bench.transition(output, not inverting, start_one),
                "t2": bench.transition(output, inverting, start_two),
            }
            bench.window(specs, "e1", start_one, start_two)
            bench.window(specs, "e2", start_two, stop)
            values = bench.measure(specs)
            bench.pipe.clear()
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


def capacitance_gate(bench):
    transition = library.TRANSITIONS_NS[1] * NS
    wait = settle(library.LOADS_PF[1], bench.corner) + transition * FULL_RAMP
    a = Wave("A", 0)
    first = 0.2 * NS + transition * FULL_RAMP
    a.edge(first, 1, transition)
    a.edge(first + wait, 0, transition)
    stop = first + 2 * wait
    bench.run([a], library.LOADS_PF[1], stop, TABLE_STEP)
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
    bench.run(waves, library.LOADS_PF[0], stop, LEAKAGE_STEP)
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


# flip-flops

class Sequence:
    """Waves of every input of a flip-flop, with a time cursor that moves event by event."""

    def __init__(self, bench, reset_first=True):
        self.bench = bench
        self.waves = {pin: Wave(pin, 0) for pin in bench.cell.inputs}
        self.time = 0.2 * NS
        if reset_first:
            # Q starts cleared; SET_B is released first, so that the preset never acts alone
            for pin in ("SET_B", "RESET_B"):
                if pin in self.waves:
                    self.waves[pin].edge(self.time, 1, FAST)
                    self.time += 0.3 * NS

    def edge(self, pin, level, transition=FAST, wait=0.3 * NS):
        """An edge whose ramp starts at the cursor; returns the time of its 50 % point."""
        middle = self.time + transition * FULL_RAMP / 2
        self.waves[pin].edge(middle, level, transition)
        self.time = middle + transition * FULL_RAMP / 2 + wait
        return middle

    def load(self, value, wait):
        """Q takes value through a full clock pulse with D settled."""
        # D settles for longer than any setup time; 0.3 ns was short of DFFSRX1's setup at ss
        self.edge("D", value, wait=settle(library.LOADS_PF[0], self.bench.corner))
        self.edge("CLK", 1, wait=wait)
        self.edge("CLK", 0)

    def run(self, load_pf, step=TABLE_STEP):
        # a little past the cursor, so that a measure at the cursor lies inside the run
        self.bench.run(list(self.waves.values()), load_pf, self.time + 0.1 * NS, step)


# the arcs of the asynchronous pins: the pin, Q while it is low, and the sense of the arc
ASYNCHRONOUS = {"clear": ("RESET_B", 0, "positive_unate"), "preset": ("SET_B", 1, "negative_unate")}


def asynchronous_kinds(cell):
    return [kind for kind, (pin, _, _) in ASYNCHRONOUS.items() if pin in cell.inputs]


def characterise_flop(bench):
    leakage_states = leakage_flop(bench)
    leak_w = sum(state["nw"] for state in leakage_states) / len(leakage_states) * 1e-9

    transitions = library.TRANSITIONS_NS
    loads = library.LOADS_PF
    names = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_pj", "fall_pj")
    clock = {name: _table(len(transitions), len(loads)) for name in names}
    kinds = asynchronous_kinds(bench.cell)
    arc_tables = {}
    for kind in kinds:
        edge = "fall" if ASYNCHRONOUS[kind][1] == 0 else "rise"
        arc_tables[kind] = {name: _table(len(transitions), len(loads))
                            for name in (f"cell_{edge}", f"{edge}_transition", f"{edge}_pj", "states")}
    pin_energy = {pin: {"rise_pj": [None] * len(transitions), "fall_pj": [None] * len(transitions)}
                  for pin in bench.cell.inputs}

    for i, transition_ns in enumerate(transitions):
        slowest = {}
        for j, load_pf in enumerate(loads):
            values = clock_point(bench, transition_ns * NS, load_pf, leak_w)
            for name in names:
                clock[name][i][j] = values[name]
            if j == 1:
                for pin in ("CLK", "D"):
                    pin_energy[pin]["rise_pj"][i] = values[f"{pin}_rise_pj"]
                    pin_energy[pin]["fall_pj"][i] = values[f"{pin}_fall_pj"]

            # every side state at the lightest load, then the slowest of them along the row
            for kind in kinds:
                pin = ASYNCHRONOUS[kind][0]
                states = side_states(bench.cell, kind) if j == 0 else (slowest[kind],)
                values = asynchronous_point(bench, kind, transition_ns * NS, load_pf, leak_w, states)
                slowest[kind] = values["state"]
                for name, table in arc_tables[kind].items():
                    table[i][j] = _state_name(slowest[kind]) if name == "states" else values[name]
                if j == 1:
                    pin_energy[pin]["rise_pj"][i] = values[f"{pin}_rise_pj"]
                    pin_energy[pin]["fall_pj"][i] = values[f"{pin}_fall_pj"]

    pins = capacitance_flop(bench)
    for pin, energy in pin_energy.items():
        pins[pin]["power"] = {"when": None, **energy}

    arcs = [{"pin": "Q", "related_pin": "CLK", "timing_type": "rising_edge",
             "timing_sense": "non_unate", "when": None,
             "tables": {name: clock[name] for name in names[:4]},
             "power": {"rise_pj": clock["rise_pj"], "fall_pj": clock["fall_pj"]}}]
    for kind in kinds:
        pin, _, sense = ASYNCHRONOUS[kind]
        tables = arc_tables[kind]
        arcs.append({"pin": "Q", "related_pin": pin, "timing_type": kind, "timing_sense": sense, "when": None,
                     "tables": {name: table for name, table in tables.items()
                                if name.startswith("cell_") or name.endswith("_transition")},
                     "power": {name: table for name, table in tables.items() if name.endswith("_pj")},
                     "side_states": tables["states"]})
    # the slowest delay of each asynchronous arc at the constraint load bounds that pin's pulse search
    column = library.LOADS_PF.index(CONSTRAINT_LOAD_PF)
    delays = {ASYNCHRONOUS[kind][0]: max(row[column] for name, table in arc_tables[kind].items()
                                         if name.startswith("cell_") for row in table) * NS for kind in kinds}
    constraints, pulse_widths, searches = constraints_flop(bench, delays)
    return {"pins": pins, "arcs": arcs, "constraints": constraints,
            "pulse_widths": pulse_widths, "leakage": leakage_states, "searches": searches}


def clock_point(bench, transition, load_pf, leak_w):
    """CLK to Q both ways, and the energy of CLK and D edges that move no output."""
    corner = bench.corner
    wait = settle(load_pf, corner) + transition * FULL_RAMP
    quiet = settle(library.LOADS_PF[0], corner) + transition * FULL_RAMP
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
    for name, (start, end) in windows.items():
        bench.window(specs, name, start, end)
    values = bench.measure(specs)
    bench.pipe.clear()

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


def widest(found, edges):
    """The pulse that every run stores with: the widest of the runs' least widths."""
    return max(found[edge] for edge in edges)


def _state_name(state):
    names = ["CLK" if state[0] else "!CLK", "D" if state[1] else "!D"]
    if len(state) > 2:
        names.append("SET_B" if state[2] else "!SET_B")
    return "&".join(names)


def asynchronous_point(bench, kind, transition, load_pf, leak_w, states):
    """RESET_B (clear) or SET_B (preset) falling to Q in the given side states; the slowest state is
    kept. A side state is CLK, D and, for the clear of a cell with a preset, SET_B."""
    pin, held, _ = ASYNCHRONOUS[kind]
    edge = "fall" if held == 0 else "rise"
    corner = bench.corner
    quiet = settle(library.LOADS_PF[0], corner)
    # the pin stays low for longer than after a CLK edge, because DFFSRX1's preset into a light load
    # took 1.2 ns at ss against 1.35 ns of settling
    wait = settle(load_pf, corner) + transition * FULL_RAMP + quiet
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
        bench.window(specs, f"e{k}", start, end)
    for name, (start, end) in pin_windows.items():
        bench.window(specs, f"p_{name}", start, end)
    values = bench.measure(specs)
    bench.pipe.clear()

    slowest = slowest_of([values[f"d{k}"] for k in range(len(starts))])
    result = {f"cell_{edge}": values[f"d{slowest}"] / NS,
              f"{edge}_transition": values[f"t{slowest}"] / NS,
              f"{edge}_pj": bench.window_energy(values, f"e{slowest}", load_pf, leak_w),
              "state": states[slowest],
              "state_delays_ns": {_state_name(state): values[f"d{k}"] / NS
                                  for k, state in enumerate(states)}}
    for name in pin_windows:
        result[f"{pin}_{name}_pj"] = bench.window_energy(values, f"p_{name}", load_pf, leak_w)
    return result


def capacitance_flop(bench):
    """Charge over swing into each input, with no output moving."""
    transition = library.TRANSITIONS_NS[1] * NS
    quiet = settle(library.LOADS_PF[1], bench.corner) + transition * FULL_RAMP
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
    run.run(library.LOADS_PF[1])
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
    run.run(library.LOADS_PF[1])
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


# constraints

def constraints_flop(bench, delays=None):
    """Constraint tables and pulse widths; delays gives the slowest delay of each asynchronous pin to Q."""
    axis = library.CONSTRAINT_TRANSITIONS_NS
    load_pf = CONSTRAINT_LOAD_PF
    references = {}
    for transition_ns in axis:
        values = clock_point(bench, transition_ns * NS, load_pf, 0.0)
        references[transition_ns] = {"rise": values["cell_rise"] * NS,
                                     "fall": values["cell_fall"] * NS}
    release = {}
    if "SET_B" in bench.cell.inputs:
        release = {transition_ns: release_reference(bench, transition_ns * NS, load_pf) for transition_ns in axis}

    constraints = []
    searches = []
    setups = {}
    for kind, pin in constraint_kinds(bench.cell):
        related, edges, _ = CONSTRAINTS[kind, pin]
        tables = {edge: _table(len(axis), len(axis)) for edge in edges}
        row_start = {edge: FIRST_GUESS[kind] for edge in edges}
        for i, related_ns in enumerate(axis):
            start = dict(row_start)
            for j, pin_ns in enumerate(axis):
                reference = release[pin_ns] if related != "CLK" else references[related_ns]
                limit = max(related_ns, pin_ns) * NS * FULL_RAMP + max(reference.values())
                point = (f"{bench.cell.name} {bench.corner.name} {kind} {pin}: {related} {related_ns} ns, "
                         f"{pin} {pin_ns} ns")
                probe = constraint_probe(kind, bench, related_ns * NS, pin_ns * NS, load_pf,
                                         reference, limit, pin)
                found, calls = search(probe, start, SEARCH_STEP, limit, point=point)
                searches.append({"kind": kind, "pin": pin, "point": [related_ns, pin_ns], "calls": calls})
                for edge in edges:
                    tables[edge][i][j] = found[edge] / NS
                start = found
                if j == 0:
                    row_start = found
        if kind == "setup_rising":
            setups = {related_ns: max(tables[edge][i][0] for edge in edges) * NS for i, related_ns in enumerate(axis)}
        entry = {"pin": pin, "related_pin": related, "timing_type": kind}
        if related == "CLK":
            entry.update({f"{edge}_ns": tables[edge] for edge in edges})
        else:
            # one RESET_B rise, whose constraint is the larger of the two clock phases
            entry["rise_ns"] = [[max(tables[edge][i][j] for edge in edges) for j in range(len(axis))]
                                for i in range(len(axis))]
            entry["phases_ns"] = tables
        constraints.append(entry)

    pulses = [("CLK", clock_pulse_probe, tuple(edge for edge, _, _ in CLOCK_PULSES))]
    pulses += [(ASYNCHRONOUS[kind][0], asynchronous_pulse_probe, ("clk_low", "clk_high"))
               for kind in asynchronous_kinds(bench.cell)]
    starts = {pin: {edge: FIRST_GUESS["pulse"] for edge in edges} for pin, _, edges in pulses}
    widths = {pin: {} for pin, _, _ in pulses}
    # A pulse search stops past the input ramp plus the slowest of clock-to-Q and the pin's own delay
    # to Q, and for CLK plus the setup of D as well, because a low CLK pulse must let the master take D.
    for transition_ns in axis:
        reference = references[transition_ns]
        for pin, make, edges in pulses:
            limit = transition_ns * NS * FULL_RAMP + max(*reference.values(), (delays or {}).get(pin, 0.0))
            if pin == "CLK":
                limit += max(setups.get(transition_ns, 0.0), 0.0)
            point = f"{bench.cell.name} {bench.corner.name} min_pulse_width {pin}: {transition_ns} ns"
            probe = make(bench, transition_ns * NS, load_pf, limit, pin)
            found, calls = search(probe, starts[pin], SEARCH_STEP, limit, point=point)
            searches.append({"kind": f"min_pulse_width {pin}", "point": [transition_ns], "calls": calls})
            starts[pin] = found
            if pin == "CLK":
                widths[pin].setdefault("high_ns", []).append(widest(found, ("high_rise", "high_fall")) / NS)
                widths[pin].setdefault("low_ns", []).append(widest(found, ("low_rise", "low_fall")) / NS)
            else:
                widths[pin].setdefault("low_ns", []).append(widest(found, edges) / NS)
    pulse_widths = [{"pin": pin, **widths[pin]} for pin, _, _ in pulses]
    return constraints, pulse_widths, searches


def release_reference(bench, reset_t, load_pf):
    """RESET_B rising to Q rising while SET_B stays low, with CLK low and with CLK high."""
    wait = settle(load_pf, bench.corner) + reset_t * FULL_RAMP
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
    run.run(load_pf, SEARCH_MAX_STEP)
    values = bench.measure({edge: bench.delay("RESET_B", True, "Q", True, start)
                            for edge, start in starts.items()})
    bench.pipe.clear()
    return values


class Slots:
    """A probe's transient: slots placed at absolute times, each checked on its own."""

    def __init__(self, bench, load_pf):
        self.bench = bench
        self.run = Sequence(bench)
        self.load_pf = load_pf
        self.checks = {}
        self.specs = {}

    def place(self, pin, middle, level, transition):
        wave = self.run.waves[pin]
        wave.edge(middle, level, transition)
        self.run.time = max(self.run.time, wave.end)

    def pulse(self, pin, middle, width, transition):
        wave = self.run.waves[pin]
        wave.pulse(middle, width, transition)
        self.run.time = max(self.run.time, wave.end)

    def expect_delay(self, edge, clock_middle, clock_transition, rises, most, trigger="CLK"):
        """Q moves to its new value no later than most after the trigger's rising edge (CLK unless
        named)."""
        after = clock_middle - clock_transition * FULL_RAMP / 2
        self.specs[f"{edge}_d"] = self.bench.delay(trigger, True, "Q", rises, after)
        self.checks.setdefault(edge, []).append(lambda v, e=edge: v[f"{e}_d"] is not None
                                                and v[f"{e}_d"] <= most)

    def expect_level(self, edge, time, high):
        vdd = self.bench.vdd
        self.specs[f"{edge}_v"] = self.bench.at("Q", time)
        if high:
            self.checks.setdefault(edge, []).append(
                lambda v, e=edge: v[f"{e}_v"] >= (1 - RAIL_SHARE) * vdd)
        else:
            self.checks.setdefault(edge, []).append(
                lambda v, e=edge: v[f"{e}_v"] <= RAIL_SHARE * vdd)

    def expect_low_throughout(self, edge, start, end):
        self.specs[f"{edge}_m"] = self.bench.highest("Q", start, end)
        self.checks.setdefault(edge, []).append(
            lambda v, e=edge: v[f"{e}_m"] < self.bench.vdd / 2)

    def expect_high_throughout(self, edge, start, end):
        self.specs[f"{edge}_m"] = self.bench.lowest("Q", start, end)
        self.checks.setdefault(edge, []).append(
            lambda v, e=edge: v[f"{e}_m"] > self.bench.vdd / 2)

    def results(self):
        self.run.run(self.load_pf, SEARCH_MAX_STEP)
        values = self.bench.measure(self.specs, may_fail=True)
        self.bench.pipe.clear()
        for name, value in values.items():
            # a failed delay only means that Q never moved; a level must always be read
            if value is None and not name.endswith("_d"):
                raise SimulationError(f"measure {name} printed no value")
        return {edge: all(check(values) for check in checks)
                for edge, checks in self.checks.items()}


def _gap(slots, limit, transition):
    """The next slot's CLK edge, far enough from everything placed so far."""
    return slots.run.time + limit + transition * FULL_RAMP + 0.3 * NS


# Each probe is one transient of slots. A slot loads Q with the other value, then one CLK
# edge must store the new one while the constrained pin moves at the offset.

def _capture(slots, edge, captured, offset, times, hold):
    """D moves to captured offset before the CLK edge (setup), or settles at captured and
    moves away offset after it (hold)."""
    clock_t, data_t, reference, limit, wait = times
    slots.run.load(1 - captured, wait)
    if hold:
        slots.run.edge("D", captured)
    edge_time = _gap(slots, limit, max(clock_t, data_t))
    slots.place("CLK", edge_time, 1, clock_t)
    if hold:
        slots.place("D", edge_time + offset, 1 - captured, data_t)
    else:
        slots.place("D", edge_time - offset, captured, data_t)
    direction = "rise" if captured else "fall"
    slots.expect_delay(edge, edge_time, clock_t, bool(captured),
                       PUSH_OUT * reference[direction])
    end = edge_time + limit + wait
    slots.expect_level(edge, end, bool(captured))
    slots.place("CLK", end + 0.1 * NS, 0, FAST)
    slots.run.time += 0.3 * NS


def _release(slots, offset, times, removal, pin="RESET_B"):
    """RESET_B (SET_B) rises offset before the CLK edge (recovery), when Q must take D = 1 (0), or
    offset after it (removal), when Q must stay clear (set)."""
    clock_t, pin_t, reference, limit, wait = times
    held = ASYNCHRONOUS["preset" if pin == "SET_B" else "clear"][1]
    slots.run.edge("D", 1 - held)
    # Q settles before the window opens; SET_B moves it, and DFFSRX1's preset takes 1.2 ns at ss
    slots.run.edge(pin, 0, wait=wait)
    edge_time = _gap(slots, limit, max(clock_t, pin_t))
    slots.place("CLK", edge_time, 1, clock_t)
    slots.place(pin, edge_time + (offset if removal else -offset), 1, pin_t)
    end = edge_time + limit + wait
    if removal and held:
        slots.expect_high_throughout("rise", edge_time - limit, end)
    elif removal:
        slots.expect_low_throughout("rise", edge_time - limit, end)
    else:
        slots.expect_delay("rise", edge_time, clock_t, not held,
                           PUSH_OUT * reference["fall" if held else "rise"])
    slots.expect_level("rise", end, bool(held) if removal else not held)
    slots.run.time = end + 0.1 * NS


def _setup(slots, offsets, times):
    _capture(slots, "rise", 1, offsets["rise"], times, hold=False)
    _capture(slots, "fall", 0, offsets["fall"], times, hold=False)


def _hold(slots, offsets, times):
    # hold of D rising: Q takes 0 and D rises after the edge
    _capture(slots, "rise", 0, offsets["rise"], times, hold=True)
    _capture(slots, "fall", 1, offsets["fall"], times, hold=True)


def _recovery(slots, offsets, times, pin="RESET_B"):
    _release(slots, offsets["rise"], times, removal=False, pin=pin)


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
        end = max(edge_time, reset_time) + limit + wait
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
    wait = settle(load_pf, bench.corner) + max(clock_t, data_t) * FULL_RAMP
    times = clock_t, data_t, reference, limit, wait
    _, _, place = CONSTRAINTS[kind, pin]

    def probe(offsets):
        slots = Slots(bench, load_pf)
        if place in (_recovery, _removal):
            place(slots, offsets, times, pin)
        else:
            place(slots, offsets, times)
        return slots.results()

    return probe


# the four CLK pulse runs: which pulse, and the value that D brings into Q
CLOCK_PULSES = (("high_rise", 1, 1), ("high_fall", 1, 0), ("low_rise", 0, 1), ("low_fall", 0, 0))


def clock_pulse_probe(bench, clock_t, load_pf, limit, pin="CLK"):
    wait = settle(load_pf, bench.corner) + clock_t * FULL_RAMP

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
            edge_time = _gap(slots, limit, clock_t)
            slots.pulse("CLK", edge_time, offsets[edge], clock_t)
            end = edge_time + limit + wait
            slots.expect_level(edge, end, bool(data))
            slots.run.time = end + 0.1 * NS
            slots.run.edge("CLK", 0)
        return slots.results()

    return probe


def asynchronous_pulse_probe(bench, pin_t, load_pf, limit, pin="RESET_B"):
    """A low pulse of RESET_B (SET_B) must clear (set) Q, with CLK low and with CLK high."""
    held = ASYNCHRONOUS["preset" if pin == "SET_B" else "clear"][1]
    wait = settle(load_pf, bench.corner) + pin_t * FULL_RAMP

    def probe(offsets):
        slots = Slots(bench, load_pf)
        for edge, clock_level in (("clk_low", 0), ("clk_high", 1)):
            slots.run.load(1 - held, wait)
            slots.run.edge("CLK", clock_level)
            edge_time = _gap(slots, limit, pin_t)
            slots.pulse(pin, edge_time, offsets[edge], pin_t)
            end = edge_time + limit + wait
            slots.expect_level(edge, end, bool(held))
            slots.run.time = end + 0.1 * NS
            slots.run.edge("CLK", 0)
        return slots.results()

    return probe


# sessions

def plan(cell_name, corner_name, out=None):
    from eftune.sim import corners as corners_module

    library.cell(cell_name)
    corner = corners_module.corner(corner_name)
    if library.CELLS[cell_name].has_logic:
        netlist = EXTRACTED / f"{cell_name}.spice"
        if not netlist.is_file():
            raise InputError(f"{shown(netlist)} does not exist; run eftune extract")
        check_fresh(cell_name, netlist)
        deck_module.model_lines(corner)
    folder = Path(out or OUT) / cell_name / corner.name
    return Job(cell_name, corner, folder)


def run(job, group=None):
    """One ngspice session for one cell at one corner; writes CORNER.json beside the run."""
    from eftune import build as build_module

    cell = library.CELLS[job.cell]
    job.json_path.unlink(missing_ok=True)
    shutil.rmtree(job.folder, ignore_errors=True)
    job.folder.mkdir(parents=True)
    drawn = build_module.draw(job.cell)
    result = {"cell": job.cell,
              "corner": {"name": job.corner.name, "process": job.corner.process,
                         "vdd": job.corner.vdd, "temp": job.corner.temp},
              "area_um2": round(drawn.width * drawn.height / 1e6, 6)}

    if cell.has_logic:
        source = EXTRACTED / f"{job.cell}.spice"
        netlist = job.folder / source.name
        shutil.copyfile(source, netlist)
        summary = extract.guard(netlist, list(cell.ports))
        if summary.name != job.cell:
            raise SimulationError(f"{shown(source)}: .subckt {summary.name}, expected {job.cell}")
        result.update({"netlist": shown(source), "netlist_sha256": sha256(netlist),
                       "index": {"transition_ns": list(library.TRANSITIONS_NS),
                                 "load_pf": list(library.LOADS_PF),
                                 "constraint_ns": list(library.CONSTRAINT_TRANSITIONS_NS)}})
        pipe = Pipe(job.folder, group)
        try:
            bench = Bench(pipe, job.cell, job.corner, netlist.name)
            if cell.ff:
                result.update(characterise_flop(bench))
            else:
                (output, function), = cell.outputs.items()
                result.update(characterise_gate(bench, output, function.startswith("(!")))
            pipe.close()
        except BaseException:
            pipe.kill()
            raise
        result["session"] = {"transients": pipe.transients, "repeated": pipe.retries,
                             "wall_s": round(pipe.wall_s, 3),
                             "cpu_s": round(pipe.cpu_s, 3), "peak_mb": pipe.peak_mb,
                             "run": shown(job.folder)}
    else:
        result["session"] = {"transients": 0, "repeated": 0, "wall_s": 0.0, "cpu_s": 0.0,
                             "peak_mb": 0.0, "run": None}

    partial = job.json_path.with_suffix(".json.partial")
    partial.write_text(json.dumps(result, indent=1) + "\n")
    os.replace(partial, job.json_path)
    return result
