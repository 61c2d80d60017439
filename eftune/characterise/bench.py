"""The cell in one ngspice session, the waves of its inputs, and the constants every stage shares."""

from dataclasses import dataclass

from eftune import registry
from eftune.sim import deck as deck_module
from eftune.sim.parse import SimulationError
from eftune.stimulus import FULL_RAMP, Wave

NS = 1e-9
PS = 1e-12
FF = 1e-15

# edges that set a state rather than being measured
FAST = 0.01 * NS

# the load of every constraint and pulse-width run
CONSTRAINT_LOAD_PF = registry.LOADS_PF[1]

# what "passes" means: Q right and clock-to-Q no more than 10 % over its value at a long
# separation; Q right means within 10 % of its rail at the end of the slot
PUSH_OUT = 1.10
RAIL_SHARE = 0.10

# every measured delay and transition starts from an output within 1 % of its rail, else the run is an
# error; the wait after an edge that moves the output aims at 0.5 %, read off the cell's own output
SETTLED_SHARE = 0.01
SETTLING_AIM = 0.005
# the settling runs wait this many times the rule's settling at the largest load for the output to
# come within the aim, and fail if it does not
SETTLING_RUN = 8

# the first bracket of every search, and where the first table point starts
SEARCH_STEP = 50 * PS
FIRST_GUESS = {"setup_rising": 50 * PS, "hold_rising": 0.0, "recovery_rising": 50 * PS,
               "removal_rising": 0.0, "non_seq_setup_rising": 100 * PS, "non_seq_hold_rising": 50 * PS,
               "pulse": 150 * PS}

# the simulator's largest step, chosen against the 1 ps reference of runs/reference/DFFRX1.md: 5 ps
# for the tables and the searches, whose push-out reference is read at the same step (at 10 ps, 9 of
# 46 points at tt and 13 at ss lost the accuracy of the Liberty before); leakage runs hold still
TABLE_STEP = 5 * PS
SEARCH_MAX_STEP = 5 * PS
LEAKAGE_STEP = 10 * PS
LEAKAGE_STATES_A_DECK = 4

# a search stops when its bracket is narrower than the lesser of 0.5 ps and 1 % of the answer,
# and never goes under 0.1 ps
STOP_ABSOLUTE = 0.5 * PS
STOP_RELATIVE = 0.01
RESOLUTION = 0.1 * PS


@dataclass(frozen=True)
class Method:
    """The largest steps of the tables and the searches, and the searches' stop; no absolute
    stop means the searches halve down to the resolution."""
    table_step: float = TABLE_STEP
    search_step: float = SEARCH_MAX_STEP
    stop_absolute: float = STOP_ABSOLUTE
    stop_relative: float = STOP_RELATIVE
    resolution: float = RESOLUTION
    options: str = ""


METHOD = Method()
# the accuracy that every method is held to
REFERENCE = Method(table_step=1 * PS, search_step=1 * PS, stop_absolute=None, stop_relative=None)


def settle(load_pf, corner):
    """The rule's time for an output to settle after its input's 50 % point, in s: the least wait."""
    slow = 1.8 / corner.vdd * (1.5 if corner.process == "ss" else 1.0)
    return (0.8 * NS + load_pf * 1e-12 * 20e3) * slow


def settling_time(settling, load_pf):
    """The time after the input's 50 % point for the output to come within the aim of its rail at a
    load, in s: linear between the lightest and the heaviest load of the settling runs, whose slower
    edge gives each end."""
    (light, heavy), (first, last) = settling["loads_pf"], settling["slower_ns"]
    return (first + (last - first) * (load_pf - light) / (heavy - light)) * NS


def settling_ends(values, loads_pf):
    """The settling record from the settling runs' measures {(load index, edge): time in s}; a missing
    or non-positive time is an error."""
    slower = []
    record = {"aim": SETTLING_AIM, "loads_pf": list(loads_pf), "rise_ns": [], "fall_ns": []}
    for k, load_pf in enumerate(loads_pf):
        for edge in ("rise", "fall"):
            value = values.get((k, edge))
            if value is None or not value > 0:
                raise SimulationError(f"the output's {edge} into {load_pf * 1000:g} fF did not come within "
                                      f"{SETTLING_AIM * 100:g} % of its rail in its settling run")
            record[f"{edge}_ns"].append(value / NS)
        slower.append(max(record["rise_ns"][k], record["fall_ns"][k]))
    record["slower_ns"] = slower
    return record


class Progress:
    """A line every so many transients of a session, with the searches still to run."""

    def __init__(self, label, pipe, every=50):
        self.label = label
        self.pipe = pipe
        self.every = every
        self.left = 0
        self.shown = 0

    def plan(self, searches):
        self.left = searches

    def searched(self):
        self.left -= 1

    def tick(self):
        if self.pipe.transients >= self.shown + self.every:
            self.shown = self.pipe.transients - self.pipe.transients % self.every
            print(f"{self.label}: {self.pipe.transients} transients done, {self.left} searches left", flush=True)


class Bench:
    """The cell in one ngspice session: a deck whose sources are altered run by run."""

    def __init__(self, pipe, cell, corner, netlist_name, method=METHOD):
        self.pipe = pipe
        self.method = method
        self.table_step = method.table_step
        self.search_step = method.search_step
        self.netlist_name = netlist_name
        self.cell = registry.CELLS[cell]
        self.corner = corner
        self.vdd = corner.vdd
        self.windows = {}
        self.settling = None
        self.progress = Progress(f"{cell} at {corner.name}", pipe)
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
        lines += [f"X1 {ports} {cell}", f".options noinit {method.options}".rstrip(), ".end"]
        (pipe.folder / "cell.sp").write_text("\n".join(lines) + "\n")
        pipe.source("cell.sp")

    def run(self, waves, load_pf, stop, step):
        changes = {f"v{wave.name.lower()}[pwl]": wave.pwl(self.vdd) for wave in waves}
        for pin in self.cell.outputs:
            changes[f"c{pin.lower()}[capacitance]"] = load_pf * 1e-12
        self.pipe.alter(changes)
        self.pipe.tran(step, stop, step)
        self.progress.tick()

    def measure(self, specs, may_fail=False):
        values = self.pipe.measure(specs, may_fail)
        return values

    # settling

    def settle(self, load_pf):
        """The wait after an edge that moves the output into load_pf: the rule's settling, or longer
        where the cell's own output takes longer to come within the aim of its rail. The settling
        runs come first, once a session."""
        if self.settling is None:
            self.settling = self.settling_runs()
        return max(settle(load_pf, self.corner), settling_time(self.settling, load_pf))

    def settling_runs(self):
        """The output's rise and its fall into the lightest and the heaviest load, each followed for
        SETTLING_RUN times the rule's settling: the time from the input's 50 % point until the output
        is within the aim of its rail."""
        loads = (registry.LOADS_PF[0], registry.LOADS_PF[-1])
        wait = SETTLING_RUN * settle(loads[-1], self.corner)
        output, = self.cell.outputs
        values = {}
        for k, load_pf in enumerate(loads):
            if self.cell.ff:
                quiet = settle(registry.LOADS_PF[0], self.corner)
                run = Sequence(self)
                run.edge("D", 1, wait=quiet)
                edges = {"rise": ("CLK", True, run.edge("CLK", 1, wait=wait))}
                run.edge("CLK", 0)
                run.edge("D", 0, wait=quiet)
                edges["fall"] = ("CLK", True, run.edge("CLK", 1, wait=wait))
                run.run(load_pf)
            else:
                inverting = self.cell.outputs[output].startswith("(!")
                a = Wave("A", 0)
                first = 0.2 * NS
                a.edge(first, 1, FAST)
                a.edge(first + wait, 0, FAST)
                edges = {("fall" if inverting else "rise"): ("A", True, first),
                         ("rise" if inverting else "fall"): ("A", False, first + wait)}
                self.run([a], load_pf, first + 2 * wait, self.table_step)
            specs = {}
            for edge, (trigger, trigger_rises, middle) in edges.items():
                level = (1 - SETTLING_AIM if edge == "rise" else SETTLING_AIM) * self.vdd
                after = middle - FAST * FULL_RAMP
                specs[edge] = (f"TRIG v({trigger.lower()}) VAL={self.vdd / 2:.6g} "
                               f"{'RISE' if trigger_rises else 'FALL'}=1 TD={after:.6e} "
                               f"TARG v({output.lower()}) VAL={level:.6g} "
                               f"{'RISE' if edge == 'rise' else 'FALL'}=1 TD={after:.6e}")
            found = self.measure(specs, may_fail=True)
            self.pipe.clear()
            values.update({(k, edge): value for edge, value in found.items()})
        return settling_ends(values, loads)

    def start_level(self, specs, name, after):
        """A measure of the output where a measured edge starts, for settled()."""
        output, = self.cell.outputs
        specs[f"{name}_start"] = self.at(output, after)

    def settled(self, values, name, rises, where):
        """The output was within SETTLED_SHARE of the rail it leaves when the measured edge started;
        else the run is an error, not a figure."""
        level = values.get(f"{name}_start")
        rail = 0.0 if rises else self.vdd
        if level is None or not abs(level - rail) <= SETTLED_SHARE * self.vdd:
            shown = "no value" if level is None else f"{level:.4g} V"
            raise SimulationError(f"{where}: the output read {shown} where the measured edge starts, not "
                                  f"within {SETTLED_SHARE * 100:g} % of {rail:g} V")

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


def empty_table(rows, columns):
    return [[None] * columns for _ in range(rows)]


# flip-flops

class Sequence:
    """Waves of every input of a flip-flop, with a time cursor that moves event by event."""

    def __init__(self, bench, reset_first=True, levels=None):
        """With levels, each input starts at its level (0 where not given) and the transient starts
        from the operating point of that state; without them, Q starts cleared."""
        self.bench = bench
        self.waves = {pin: Wave(pin, (levels or {}).get(pin, 0)) for pin in bench.cell.inputs}
        self.time = 0.2 * NS
        if reset_first and levels is None:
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
        self.edge("D", value, wait=settle(registry.LOADS_PF[0], self.bench.corner))
        self.edge("CLK", 1, wait=wait)
        self.edge("CLK", 0)

    def run(self, load_pf, step=None):
        # a little past the cursor, so that a measure at the cursor lies inside the run
        self.bench.run(list(self.waves.values()), load_pf, self.time + 0.1 * NS, step or self.bench.table_step)


# the arcs of the asynchronous pins: the pin, Q while it is low, and the sense of the arc
ASYNCHRONOUS = {"clear": ("RESET_B", 0, "positive_unate"), "preset": ("SET_B", 1, "negative_unate")}


def asynchronous_kinds(cell):
    return [kind for kind, (pin, _, _) in ASYNCHRONOUS.items() if pin in cell.inputs]

