import math
import os
import re
import shutil
import subprocess
import time
from dataclasses import dataclass
from pathlib import Path

from eftune import block as block_module
from eftune import extract as extract_module
from eftune import liberty, pdk, sta
from eftune.errors import ToolError
from eftune.sim import corners
from eftune.sim import deck as deck_module
from eftune.sim.parse import first_trouble
from eftune.template import ROOT

SCRIPT = "flow/extract_block.tcl"
# flip-flops with CLK, D and Q that the paths run between
FLOPS = ("DFFRX1", "DFFSRX1")
TIMED_PINS = ("CLK", "D")
# cells that a path may pass between two flip-flops, as (input, output)
STAGES = {"INVX1": ("A", "Y"), "BUFX2": ("A", "X")}
CLOCK_PORT = "CLK"
RESET_PORT = "RESET_B"
# asynchronous inputs that the bench holds inactive after the reset
HELD_HIGH = ("SET_B",)
SUPPLIES = {"VPWR": "{vdd}", "VGND": "0"}
MISS_PCT = 10.0
TT = "tt_025C_1v80"
EDGES = ("rise", "fall")

# stimulus
# The ring passes 16 states, so the 20 rising edges after reset launch a rise and a fall on
# every D, and each of those has a later edge to be captured on.
PERIOD_NS = 3.0
FIRST_EDGE_NS = 3.0
CYCLES = 20
RAMP_PS = 100
RESET_RELEASE_NS = 1.0
# against a 1 ps step on this block at tt, a 5 ps step moved no crossing by more than 0.1 ps
STEP_PS = 5

# the one set_load of the SDC, which loads the block's outputs
SDC_LOAD = re.compile(r"^\s*set_load\s+(\S+)\s+\S.*$", re.MULTILINE)
THRESHOLDS = tuple(f"{kind}_{edge}" for kind in ("input_threshold_pct", "slew_lower_threshold_pct",
                                                 "slew_upper_threshold_pct") for edge in EDGES)
ATTRIBUTE = r"^\s*{}\s*:\s*(\S+?)\s*;"


@dataclass(frozen=True)
class Instance:
    name: str
    cell: str
    pins: dict


@dataclass(frozen=True)
class Design:
    name: str
    ports: list
    directions: dict
    instances: dict


@dataclass(frozen=True)
class Wave:
    times: list
    values: list


@dataclass(frozen=True)
class Timing:
    """One D edge of one flip-flop-to-flip-flop path, all times in ps."""
    launch: str
    capture: str
    edge: str
    launch_to_d_ps: float
    skew_ps: float
    setup_ps: float
    d_slew_ps: float
    clock_slew_ps: float

    @property
    def period_ps(self):
        return self.launch_to_d_ps + self.setup_ps - self.skew_ps

    @property
    def name(self):
        return f"{self.launch} -> {self.capture}, D {self.edge}"


@dataclass(frozen=True)
class Result:
    design: str
    corner: str
    timings: list
    worst: Timing
    sta_period_ps: float
    sta_fmax_mhz: float
    seconds: dict
    sta_pulse_period_ps: float = None

    @property
    def fmax_mhz(self):
        return 1e6 / self.worst.period_ps

    @property
    def difference_pct(self):
        return 100.0 * (self.worst.period_ps - self.sta_period_ps) / self.sta_period_ps

    @property
    def miss(self):
        if abs(self.difference_pct) <= MISS_PCT:
            return None
        return (f"miss: ngspice gives {self.worst.period_ps:.1f} ps ({self.fmax_mhz:.1f} MHz) and "
                f"OpenSTA {self.sta_period_ps:.1f} ps ({self.sta_fmax_mhz:.1f} MHz), "
                f"{self.difference_pct:+.1f} % apart, more than {MISS_PCT:g} %")


# routed netlist

def _statements(text):
    """Statements of a structural Verilog file, comments removed, with their first line."""
    text = re.sub(r"/\*.*?\*/", lambda match: "\n" * match.group().count("\n"), text, flags=re.S)
    text = re.sub(r"//[^\n]*", "", text)
    line = 1
    for part in re.split(r"(;|\bendmodule\b)", text):
        stripped = part.strip()
        if stripped and stripped != ";":
            yield line + part[:len(part) - len(part.lstrip())].count("\n"), " ".join(stripped.split())
        line += part.count("\n")


def _bits(name, width):
    if not width:
        return [name]
    high, low = (int(value) for value in width)
    step = -1 if high >= low else 1
    return [f"{name}[{bit}]" for bit in range(high, low + step, step)]


def read_verilog(path, top):
    """Ports, their directions and the instances of module `top` in a routed netlist."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise ToolError(f"{path}: no such netlist; the block is built by eftune block {top}") from None
    header, declared, directions, instances = None, {}, {}, {}
    for line, statement in _statements(text):
        where = f"{path}:{line}"
        module = re.fullmatch(r"module\s+(\S+)\s*\((.*)\)", statement)
        declaration = re.fullmatch(r"(input|output|inout|wire)\s+(?:\[(\d+):(\d+)\]\s*)?(.+)", statement)
        instance = re.fullmatch(r"(\w+)\s+(\S+)\s*\((.*)\)", statement)
        if module:
            if header is not None or module.group(1) != top:
                raise ToolError(f"{where}: module {module.group(1)}, and the file must hold "
                                f"module {top} alone")
            header = [name.strip() for name in module.group(2).split(",") if name.strip()]
        elif header is None:
            raise ToolError(f"{where}: {statement[:40]!r} before the module line")
        elif statement == "endmodule":
            break
        elif declaration:
            kind, width = declaration.group(1), declaration.group(2, 3)
            for name in (name.strip() for name in declaration.group(4).split(",")):
                if kind != "wire":
                    declared[name] = _bits(name, width if width[0] else None)
                    directions.update(dict.fromkeys(declared[name], kind))
        elif instance:
            cell, name, body = instance.groups()
            pins = dict(re.findall(r"\.(\w+)\s*\(\s*([^()\s]*)\s*\)", body))
            if re.sub(r"\.\w+\s*\(\s*[^()\s]*\s*\)|[\s,]", "", body):
                raise ToolError(f"{where}: cannot read the connections of {name}")
            if name in instances:
                raise ToolError(f"{where}: instance {name} is given twice")
            instances[name] = Instance(name, cell, pins)
        else:
            raise ToolError(f"{where}: cannot read {statement[:60]!r}")
    if header is None:
        raise ToolError(f"{path}: no module {top}")
    undeclared = [name for name in header if name not in declared]
    if undeclared:
        raise ToolError(f"{path}: port {', '.join(undeclared)} of {top} has no direction")
    ports = [bit for name in header for bit in declared[name]]
    return Design(top, ports, directions, instances)


def _driver(design, net):
    for instance in design.instances.values():
        if instance.cell in FLOPS and instance.pins.get("Q") == net:
            return instance
        if instance.cell in STAGES and instance.pins.get(STAGES[instance.cell][1]) == net:
            return instance
    return None


def flop_paths(design):
    """(launch, capture, cells between) of every flip-flop, its D traced back to a flip-flop."""
    paths = []
    for capture in (item for item in design.instances.values() if item.cell in FLOPS):
        net, between = capture.pins.get("D"), []
        # a stage per instance at most, so a loop of stages cannot run forever
        for _ in range(len(design.instances) + 1):
            driver = _driver(design, net) if net else None
            if driver is None:
                raise ToolError(f"D of {capture.name} traces back to net {net}, which no "
                                f"flip-flop, {' or '.join(STAGES)} drives")
            if driver.cell in FLOPS:
                paths.append((driver.name, capture.name, tuple(reversed(between))))
                break
            between.append(driver.name)
            net = driver.pins.get(STAGES[driver.cell][0])
        else:
            raise ToolError(f"D of {capture.name} lies on a loop of {', '.join(between)}")
    if not paths:
        raise ToolError(f"{design.name} has no {' or '.join(FLOPS)}")
    return paths


def read_components(path):
    """Each placed instance of a DEF as (cell, x, y, orientation), in um."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise ToolError(f"{path}: no such DEF") from None
    units = re.search(r"^\s*UNITS\s+DISTANCE\s+MICRONS\s+(\d+)\s*;", text, re.MULTILINE)
    section = re.search(r"^COMPONENTS\s+\d+\s*;(.*?)^END COMPONENTS", text, re.MULTILINE | re.S)
    if not units or not section:
        raise ToolError(f"{path}: no UNITS DISTANCE MICRONS or no COMPONENTS section")
    per_um = int(units.group(1))
    components = {}
    for statement in section.group(1).split(";"):
        if not statement.strip():
            continue
        match = re.match(r"\s*-\s+(\S+)\s+(\S+).*?\+\s+(?:PLACED|FIXED)\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)"
                         r"\s+(\w+)", statement, re.S)
        if not match:
            raise ToolError(f"{path}: cannot read the component {' '.join(statement.split())[:60]!r}")
        name, cell, x, y, orientation = match.groups()
        components[name] = (cell, int(x) / per_um, int(y) / per_um, orientation)
    return components


def read_pins(path):
    """The pin labels that flow/extract_block.tcl placed: {label: (cell, pin, x, y)}."""
    try:
        lines = Path(path).read_text().splitlines()
    except FileNotFoundError:
        raise ToolError(f"{path}: no pin list; flow/extract_block.tcl did not finish") from None
    pins = {}
    for number, line in enumerate(lines, 1):
        words = line.split()
        try:
            label, _, cell, pin, _, x, y = words
            place = (cell, pin, float(x), float(y))
        except ValueError:
            raise ToolError(f"{path}:{number}: cannot read {line.strip()!r}") from None
        if label in pins:
            raise ToolError(f"{path}:{number}: label {label} is given twice")
        pins[label] = place
    if not pins:
        raise ToolError(f"{path}: no pin label")
    return pins


def read_aliases(path):
    """Magic's other names of each node, as {name: the netlist's name}."""
    try:
        lines = Path(path).read_text().splitlines()
    except FileNotFoundError:
        raise ToolError(f"{path}: no node aliases; flow/extract_block.tcl did not finish") from None
    aliases = {}
    for number, line in enumerate(lines, 1):
        words = line.split()
        if len(words) != 3 or words[0] != "=":
            raise ToolError(f"{path}:{number}: cannot read {line.strip()!r}")
        aliases[words[2]] = words[1]
    return aliases


def _node(name, aliases, nodes):
    seen = set()
    while name not in nodes and name in aliases and name not in seen:
        seen.add(name)
        name = aliases[name]
    return nodes.get(name)


def pin_nodes(design, pins, components, sizes, aliases, nodes):
    """The netlist node of each timed flip-flop pin, {(instance, pin): node}.

    Each label is given to the instance whose placed outline holds it. The nodes must then
    join the pins exactly as the routed netlist's nets do, and a port's net must be its port."""
    nodes = {node.lower(): node for node in nodes}
    aliases = {name.lower(): other.lower() for name, other in aliases.items()}
    found = {}
    for label, (cell, pin, x, y) in pins.items():
        if cell not in sizes:
            raise ToolError(f"pin label {label} is on a {cell}, whose size is unknown")
        width, height = sizes[cell]
        owners = []
        for name, (placed, left, bottom, orientation) in components.items():
            across, up = (height, width) if orientation in ("E", "W", "FE", "FW") else (width, height)
            if placed == cell and left < x < left + across and bottom < y < bottom + up:
                owners.append(name)
        if len(owners) != 1:
            raise ToolError(f"pin label {label} at ({x}, {y}) um lies in {len(owners)} placed "
                            f"{cell} outlines, not one")
        node = _node(label.lower(), aliases, nodes)
        if node is None:
            raise ToolError(f"pin label {label} ({owners[0]}/{pin}) names no node of the netlist")
        found[owners[0], pin] = node

    by_net = {}
    for instance in (item for item in design.instances.values() if item.cell in FLOPS):
        for pin in TIMED_PINS:
            if (instance.name, pin) not in found:
                raise ToolError(f"the extraction labelled no {instance.name}/{pin}")
            net, node = instance.pins.get(pin), found[instance.name, pin]
            if net in design.directions and node.lower() != net.lower():
                raise ToolError(f"{instance.name}/{pin} is on port {net}, but its node is {node}")
            by_net.setdefault(net, set()).add(node)
    for net, joined in by_net.items():
        if len(joined) != 1:
            raise ToolError(f"net {net} falls apart into nodes {', '.join(sorted(joined))}")
    shared = [node for node in set.union(*by_net.values())
              if sum(node in joined for joined in by_net.values()) > 1]
    if shared:
        raise ToolError(f"node {shared[0]} joins nets that the routed netlist keeps apart")
    return found


# extraction

def extract(design, folder):
    """flow/extract_block.tcl on the block's GDS; gives the netlist, pin list and aliases."""
    gds = folder / "final.gds"
    if not gds.is_file():
        raise ToolError(f"{gds}: no such layout; the block is built by eftune block {design}")
    magic = shutil.which("magic")
    if magic is None:
        raise ToolError("magic is not on PATH")
    out = folder / "extract"
    outputs = [out / f"{design}.spice", out / "pins.txt", out / f"{design}.al"]
    for path in outputs:
        path.unlink(missing_ok=True)
    out.mkdir(parents=True, exist_ok=True)

    pins = " ".join(f"{flop}/{pin}" for flop in FLOPS for pin in TIMED_PINS)
    env = dict(os.environ, EFTUNE_GDS=str(gds), EFTUNE_TOP=design, EFTUNE_OUT=str(out),
               EFTUNE_PINS=pins)
    command = [magic, "-dnull", "-noconsole", "-rcfile", str(pdk.magicrc()), str(ROOT / SCRIPT)]
    log = out / "magic.log"
    with open(log, "w") as handle:
        result = subprocess.run(command, cwd=ROOT, env=env, stdin=subprocess.DEVNULL,
                                stdout=handle, stderr=subprocess.STDOUT)
    lines = log.read_text(errors="replace").splitlines()
    refused = [line for line in lines if line.startswith("extract_block: no ")]
    if result.returncode != 0 or refused:
        raise ToolError(f"magic on {SCRIPT} exited {result.returncode}: "
                        f"{(refused or lines or ['no output'])[-1].strip()} (log {log})")
    missing = [str(path) for path in outputs if not path.is_file()]
    if missing:
        raise ToolError(f"magic on {SCRIPT} wrote no {', '.join(missing)} (log {log})")
    return outputs


# Liberty

def read_thresholds(path):
    """The trip points of the Liberty's header, in % of the supply."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise ToolError(f"{path}: no such Liberty file") from None
    header = text.split("cell (", 1)[0]
    values = {}
    for name in THRESHOLDS + ("slew_derate_from_library",):
        found = re.findall(ATTRIBUTE.format(name), header, re.MULTILINE)
        if len(found) != 1:
            raise ToolError(f"{path}: the header gives {name} {len(found)} times, not once")
        try:
            values[name] = float(found[0])
        except ValueError:
            raise ToolError(f"{path}: {name} is {found[0]!r}, not a number") from None
    for edge in EDGES:
        lower, upper = (values[f"slew_{end}_threshold_pct_{edge}"] for end in ("lower", "upper"))
        if not 0 < lower < upper < 100:
            raise ToolError(f"{path}: the {edge} slew thresholds are not two points inside "
                            "0 to 100 %")
    if values["slew_derate_from_library"] <= 0:
        raise ToolError(f"{path}: slew_derate_from_library is not positive")
    return values


def setup_tables(path, flop="DFFRX1"):
    """A flip-flop's setup of D to CLK: {edge: (clock slew axis, D slew axis, values)} in ns."""
    cell = liberty.read(path)["cells"].get(flop)
    if cell is None:
        raise ToolError(f"{path}: no cell {flop}")
    axis = cell["index"]["constraint_ns"]
    for item in cell["constraints"]:
        if (item["pin"], item["related_pin"], item["timing_type"]) == ("D", "CLK", "setup_rising"):
            return {"rise": (axis, axis, item["rise_ns"]), "fall": (axis, axis, item["fall_ns"])}
    raise ToolError(f"{path}: {flop} has no setup_rising of D to CLK")


def _segment(axis, value):
    # beyond either end the outer segment carries on, as in OpenSTA
    for k in range(len(axis) - 2):
        if value < axis[k + 1]:
            return k
    return len(axis) - 2


def interpolate(index_1, index_2, values, x, y):
    """Bilinear interpolation of a Liberty table at (x on index_1, y on index_2)."""
    i, j = _segment(index_1, x), _segment(index_2, y)
    u = (x - index_1[i]) / (index_1[i + 1] - index_1[i])
    v = (y - index_2[j]) / (index_2[j + 1] - index_2[j])
    return ((1 - u) * (1 - v) * values[i][j] + u * (1 - v) * values[i + 1][j]
            + (1 - u) * v * values[i][j + 1] + u * v * values[i + 1][j + 1])


def setup_ps(tables, edge, clock_slew_ps, d_slew_ps, derate=1.0):
    """Setup time of D for a D edge, from slews measured between the Liberty's slew points."""
    index_1, index_2, values = tables[edge]
    clock_ns, d_ns = clock_slew_ps / 1000 / derate, d_slew_ps / 1000 / derate
    return 1000 * interpolate(index_1, index_2, values, clock_ns, d_ns)


# simulation

def _spice_net(port):
    return re.sub(r"\W", "_", port).lower()


def output_load_pf(sdc):
    try:
        found = SDC_LOAD.findall(Path(sdc).read_text())
    except FileNotFoundError:
        raise ToolError(f"{sdc}: no such constraints file") from None
    if len(found) != 1:
        raise ToolError(f"{sdc}: {len(found)} set_load lines, not one")
    try:
        return float(found[0])
    except ValueError:
        raise ToolError(f"{sdc}: set_load {found[0]!r} is not a number") from None


def stop_ns():
    return FIRST_EDGE_NS + CYCLES * PERIOD_NS


def deck_text(design, corner, netlist_path, subckt_ports, subckt_name, vectors, load_pf):
    """The testbench: supplies, reset, clock and the SDC's load on every output."""
    nets = {port: _spice_net(port) for port in subckt_ports}
    if len(set(nets.values())) != len(nets):
        raise ToolError(f"ports of {subckt_name} fold into one SPICE net name")
    for port in (CLOCK_PORT, RESET_PORT):
        if port not in nets:
            raise ToolError(f"{subckt_name} has no port {port} to drive")
    lines = [f"{design.name} clocked for f_max at {corner.name}", f"* models for {corner.name}",
             *deck_module.model_lines(corner), f".temp {corner.temp:g}",
             f".param vdd={corner.vdd:g}", f".include {netlist_path}", "", "* supplies and loads"]
    for port in subckt_ports:
        direction = design.directions.get(port)
        if port in SUPPLIES:
            lines.append(f"V{nets[port]} {nets[port]} 0 {SUPPLIES[port]}")
        elif direction == "output":
            lines.append(f"C{nets[port]} {nets[port]} 0 {load_pf * 1000:g}f")
        elif port in HELD_HIGH:
            lines.append(f"V{nets[port]} {nets[port]} 0 {{vdd}}")
        elif port not in (CLOCK_PORT, RESET_PORT):
            raise ToolError(f"port {port} of {design.name} has no stimulus here")

    ramp_ns = RAMP_PS / 1000
    high_ns = PERIOD_NS / 2 - ramp_ns
    lines += ["", "* RESET_B held low, then released well before the first clock edge",
              f"VRESET {nets[RESET_PORT]} 0 PWL(0 0 {RESET_RELEASE_NS:g}n 0 "
              f"{RESET_RELEASE_NS + ramp_ns:g}n {{vdd}})",
              f"VCLK {nets[CLOCK_PORT]} 0 PULSE(0 {{vdd}} {FIRST_EDGE_NS:g}n {ramp_ns:g}n "
              f"{ramp_ns:g}n {high_ns:g}n {PERIOD_NS:g}n)",
              "", f"Xblock {' '.join(nets[port] for port in subckt_ports)} {subckt_name}",
              f".save {' '.join(vectors)}", f".tran {STEP_PS}p {stop_ns():g}n 0 {STEP_PS}p",
              "", ".control",
              # KLU ran this block about 1.5 times as fast as the default solver, same crossings
              "option klu", "run", "set wr_singlescale", "set wr_vecnames",
              f"wrdata waves.txt {' '.join(vectors)}", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def vector(node, subckt_ports):
    """The ngspice vector of a netlist node: the testbench net of a port, else the inner node."""
    ports = {port.lower(): port for port in subckt_ports}
    if node.lower() in ports:
        return f"v({_spice_net(ports[node.lower()])})"
    return f"v(xblock.{node.lower()})"


def simulate(folder, text):
    """One ngspice run of the deck in folder; returns the path of its wrdata file."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise ToolError("ngspice is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    waves = folder / "waves.txt"
    waves.unlink(missing_ok=True)
    (folder / ".spiceinit").write_text("\n".join(deck_module.SPICEINIT) + "\n")
    (folder / "deck.sp").write_text(text)
    log = folder / "ngspice.log"
    # HOME is the run folder, so ngspice reads this run's .spiceinit and no other
    env = dict(os.environ, HOME=str(folder.resolve()))
    with open(log, "w") as handle:
        result = subprocess.run([ngspice, "-b", "deck.sp"], cwd=folder, env=env,
                                stdin=subprocess.DEVNULL, stdout=handle, stderr=subprocess.STDOUT)
    lines = log.read_text(errors="replace").splitlines()
    trouble = first_trouble(lines)
    if trouble:
        raise ToolError(f"ngspice in {folder}: {trouble}")
    if result.returncode != 0:
        raise ToolError(f"ngspice in {folder} exited {result.returncode}: "
                        f"{(lines or ['no output'])[-1].strip()}")
    return waves


def read_waves(path, vectors, stop_s):
    """{vector: Wave} from a wrdata file with one time column and a header of vector names."""
    try:
        lines = Path(path).read_text().splitlines()
    except FileNotFoundError:
        raise ToolError(f"{path}: no waveforms; ngspice wrote no wrdata file") from None
    header = [word.lower() for word in lines[0].split()] if lines else []
    if header != ["time"] + [name.lower() for name in vectors]:
        raise ToolError(f"{path}:1: the header names {' '.join(header) or 'nothing'}, not time "
                        f"and {' '.join(vectors)}")
    columns = [[] for _ in header]
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        try:
            values = [float(word) for word in words]
        except ValueError:
            values = []
        if len(values) != len(header) or not all(map(math.isfinite, values)):
            raise ToolError(f"{path}:{number}: cannot read {line.strip()[:60]!r}")
        if columns[0] and values[0] < columns[0][-1]:
            raise ToolError(f"{path}:{number}: time runs backwards")
        for column, value in zip(columns, values):
            column.append(value)
    if len(columns[0]) < 2 or columns[0][-1] < stop_s * (1 - 1e-9):
        last = columns[0][-1] if columns[0] else 0.0
        raise ToolError(f"{path}: the waveforms end at {last * 1e9:g} ns, before the stop time "
                        f"of {stop_s * 1e9:g} ns")
    return {name: Wave(columns[0], column) for name, column in zip(vectors, columns[1:])}


# measurement

def crossings(wave, level, edge):
    """Times at which the wave crosses level, rising or falling, by linear interpolation."""
    found = []
    times, values = wave.times, wave.values
    for k in range(len(values) - 1):
        before, after = values[k] - level, values[k + 1] - level
        if (edge == "rise" and before < 0 <= after) or (edge == "fall" and before > 0 >= after):
            found.append(times[k] + (times[k + 1] - times[k]) * before / (before - after))
    return found


def slew(wave, at, edge, vdd, thresholds):
    """Time from the lower to the upper slew point (rise) or upper to lower (fall) around `at`."""
    lower = vdd * thresholds[f"slew_lower_threshold_pct_{edge}"] / 100
    upper = vdd * thresholds[f"slew_upper_threshold_pct_{edge}"] / 100
    first, last = (lower, upper) if edge == "rise" else (upper, lower)
    starts = [t for t in crossings(wave, first, edge) if t <= at]
    ends = [t for t in crossings(wave, last, edge) if t >= at]
    if not starts or not ends:
        return None
    return ends[0] - starts[-1]


def time_path(launch, capture, waves, vdd, thresholds, tables):
    """Every timed D edge of one path, in ps. `waves` holds the launch CLK, capture CLK and D.

    A D edge is timed from the last rising edge at the launch CLK pin before it, and the skew
    is the same clock edge's arrival at the capture pin less its arrival at the launch pin.
    A D edge after the last clock edge has no capture edge and is not timed."""
    launch_clock, capture_clock, data = waves
    clock_level = vdd * thresholds["input_threshold_pct_rise"] / 100
    launches = crossings(launch_clock, clock_level, "rise")
    captures = crossings(capture_clock, clock_level, "rise")
    if not launches or len(launches) != len(captures):
        raise ToolError(f"{launch} -> {capture}: {len(launches)} clock edges at the launch pin "
                        f"and {len(captures)} at the capture pin")

    timings = []
    for edge in EDGES:
        level = vdd * thresholds[f"input_threshold_pct_{edge}"] / 100
        for at in crossings(data, level, edge):
            index = sum(1 for t in launches if t < at) - 1
            if index < 0 or index + 1 >= len(captures):
                continue
            d_slew = slew(data, at, edge, vdd, thresholds)
            clock_slew = slew(capture_clock, captures[index + 1], "rise", vdd, thresholds)
            if d_slew is None or clock_slew is None:
                raise ToolError(f"{launch} -> {capture}: the D {edge} at {at * 1e9:.3f} ns or "
                                "its capture edge does not pass both slew points")
            timings.append(Timing(
                launch, capture, edge, (at - launches[index]) * 1e12,
                (captures[index] - launches[index]) * 1e12,
                setup_ps(tables, edge, clock_slew * 1e12, d_slew * 1e12,
                         thresholds["slew_derate_from_library"]),
                d_slew * 1e12, clock_slew * 1e12))
    for edge in EDGES:
        if not any(timing.edge == edge for timing in timings):
            raise ToolError(f"{launch} -> {capture}: D of {capture} never {edge}s after a "
                            "launching clock edge")
    return timings


def worst(timings):
    """The timing with the longest shortest period, the first of equals."""
    if not timings:
        raise ToolError("no timed path")
    return max(timings, key=lambda timing: timing.period_ps)


def worst_by_edge(timings):
    """The worst occurrence of each path and D edge, in the order first seen."""
    kept = {}
    for timing in timings:
        key = (timing.launch, timing.capture, timing.edge)
        if key not in kept or timing.period_ps > kept[key].period_ps:
            kept[key] = timing
    return list(kept.values())


# OpenSTA

def sta_answer(corner_name):
    answer = sta.run(corner_name)
    period, fmax = getattr(answer, "min_period_ps", None), getattr(answer, "fmax_mhz", None)
    numbers = all(isinstance(value, (int, float)) and math.isfinite(value) and value > 0
                  for value in (period, fmax))
    if not numbers or abs(1e6 / period - fmax) > 1e-3 * fmax + 0.01:
        raise ToolError(f"OpenSTA at {corner_name} gives a shortest period of {period!r} ps and "
                        f"f_max {fmax!r} MHz, which do not make one answer")
    return period, fmax, getattr(answer, "pulse_period_ps", None)


# report

def _git():
    def git(*args):
        try:
            result = subprocess.run(["git", *args], cwd=ROOT, stdout=subprocess.PIPE,
                                    stderr=subprocess.STDOUT, text=True)
        except FileNotFoundError:
            raise ToolError("git is not on PATH, so the run cannot be named") from None
        if result.returncode != 0:
            raise ToolError(f"git {' '.join(args)} exited {result.returncode}: "
                            f"{result.stdout.strip()[:80]}")
        return result.stdout.strip()

    commit = git("rev-parse", "--short", "HEAD")
    # the reports that this command writes are its output, not a change to what ran
    changed = git("status", "--porcelain", "--", ".", ":!runs/fmax")
    return commit + (" plus uncommitted changes" if changed else "")


def _shown(path):
    path = Path(path)
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def block_text(result, lib_path):
    worst_timing = result.worst
    rows = [
        ("launch CLK -> capture D", worst_timing.launch_to_d_ps, "ps",
         f"(ngspice, extracted block, {result.corner})"),
        ("clock skew, capture - launch", worst_timing.skew_ps, "ps", "(same run)"),
        ("D setup at the flop", worst_timing.setup_ps, "ps", f"({_shown(lib_path)})"),
        ("shortest legal period", worst_timing.period_ps, "ps", ""),
        ("f_max", result.fmax_mhz, "MHz", ""),
        ("OpenSTA", result.sta_fmax_mhz, "MHz", "(final.v and final.spef, same corner)"),
    ]
    lines = ["HOW FAST CAN YOU CLOCK IT"]
    lines += [f"    {label:<29} {value:8.2f} {unit:<5} {note}".rstrip()
              for label, value, unit, note in rows]
    lines.append(f"    worst path: {worst_timing.name}")
    return "\n".join(lines)


def markdown(result, lib_path, command_line, commit, cores):
    seconds = result.seconds
    timings = sorted(result.timings, key=lambda timing: -timing.period_ps)
    lines = [f"# {result.design} f_max", "",
             f"{result.design} is the test block, an 8-bit Johnson counter on our cells. "
             f"The routed {result.design} is extracted flat with parasitic capacitance by "
             f"`{SCRIPT}` and simulated in ngspice at {result.corner}. Each flip-flop-to-flip-flop "
             "path is timed from the launching flip-flop's own CLK pin to the capturing "
             "flip-flop's D pin, for a rising and a falling D. The setup time is read from "
             f"`{_shown(lib_path)}` at the measured D and CLK slews, and OpenSTA's answer comes from "
             "the same routed block (final.v with final.spef) at the same corner. The testbench "
             f"holds RESET_B low for {RESET_RELEASE_NS:g} ns and then runs {CYCLES} clock cycles of "
             f"{PERIOD_NS:g} ns with {RAMP_PS} ps ramps at CLK and the SDC's set_load on every "
             "output.", "",
             "```", block_text(result, lib_path), "```", "",
             f"The shortest legal period is {result.difference_pct:+.1f} % from OpenSTA's "
             f"{result.sta_period_ps:.2f} ps, and a difference of more than {MISS_PCT:g} % "
             "is a miss.", ""]
    if result.miss:
        lines += [result.miss, ""]
    pulse = result.sta_pulse_period_ps
    if pulse is not None and pulse > max(result.sta_period_ps, result.worst.period_ps):
        lines += [f"Both figures count the setup paths only. OpenSTA's clock pulse-width check "
                  f"needs a period of {pulse:.2f} ps at 50 % duty, longer than either, so at "
                  f"{result.corner} the clock's pulse width sets the block's shortest period.", ""]
    elif pulse is not None and pulse > result.sta_period_ps:
        lines += [f"Both figures count the setup paths only. OpenSTA's clock pulse-width check "
                  f"needs a period of {pulse:.2f} ps at 50 % duty, longer than OpenSTA's setup paths "
                  f"and shorter than the ngspice sum, so at {result.corner} the pulse width sets "
                  "OpenSTA's shortest period and the ngspice sum is longer still.", ""]
    lines += ["| launch | capture | D edge | launch CLK -> D (ps) | skew (ps) | D slew (ps) | "
              "CLK slew (ps) | setup (ps) | shortest period (ps) |",
              "|---|---|---|---|---|---|---|---|---|"]
    for timing in timings:
        lines.append(f"| {timing.launch} | {timing.capture} | {timing.edge} | "
                     f"{timing.launch_to_d_ps:.2f} | {timing.skew_ps:.2f} | {timing.d_slew_ps:.2f} | "
                     f"{timing.clock_slew_ps:.2f} | {timing.setup_ps:.2f} | {timing.period_ps:.2f} |")
    lines += ["", "Each row is the worst of that edge over the run's clock cycles. Slews are taken "
              "between the Liberty's own slew points. The extraction has no resistance, so every "
              "CLK pin of the clock net is one node and the skew is zero by construction.", "",
              f"Run: `{command_line}` at commit {commit} on {cores} cores (nproc), "
              f"{seconds['total']:.1f} s in all: extraction {seconds['extract']:.1f} s, "
              f"ngspice {seconds['ngspice']:.1f} s ({CYCLES} cycles of {PERIOD_NS:g} ns at a "
              f"{STEP_PS} ps step), OpenSTA {seconds['sta']:.1f} s.", ""]
    return "\n".join(lines)


# command

def check_coupling(netlist):
    """Refuses a block netlist in which no capacitor joins two signal nodes."""
    grounds = {name.lower() for name in SUPPLIES} | {"0", "gnd"}
    for element in netlist.elements:
        if element.name[0].lower() == "c" and element.value > 0 \
                and not any(node.lower() in grounds for node in element.nodes):
            return
    raise ToolError(f"{netlist.path}: no capacitor joins two signal nodes, so the block was "
                    "extracted without coupling capacitance")


def liberty_path(corner_name):
    return ROOT / "views" / "lib" / f"eftune__{corner_name}.lib"


def measure(design_name, corner):
    """Extraction, guard and one ngspice run; gives every timed edge and the seconds taken."""
    folder = block_module.folder(design_name)
    lib_path = liberty_path(corner.name)
    thresholds = read_thresholds(lib_path)
    design = read_verilog(folder / "final.v", design_name)
    used = sorted({item.cell for item in design.instances.values() if item.cell in FLOPS})
    tables = {flop: setup_tables(lib_path, flop) for flop in used}
    paths = flop_paths(design)
    seconds = {}

    started = time.monotonic()
    netlist_path, pins_path, aliases_path = extract(design_name, folder)
    extract_module.guard(netlist_path, design.ports, port_order=False, inner_by_position=True)
    seconds["extract"] = time.monotonic() - started

    netlist = extract_module.read_netlist(netlist_path)
    capacitance = extract_module.node_capacitance(netlist_path)
    names = set(netlist.ports) | {node for element in netlist.elements for node in element.nodes}
    sizes = block_module.macro_sizes([ROOT / "views" / "lef" / f"{flop}.lef" for flop in used])
    nodes = pin_nodes(design, read_pins(pins_path), read_components(folder / "final.def"),
                      sizes, read_aliases(aliases_path), names)
    # Magic's default threshold keeps a few large capacitors, which pass the guard, so every
    # timed node must carry a capacitor of its own
    bare = sorted({node for node in nodes.values() if not capacitance.get(node)})
    if bare:
        raise ToolError(f"{netlist_path}: node {', '.join(bare)} of a timed pin has no capacitor")

    check_coupling(netlist)

    wanted = list(dict.fromkeys(vector(node, netlist.ports) for node in nodes.values()))
    text = deck_text(design, corner, netlist_path, netlist.ports, netlist.name, wanted,
                     output_load_pf(ROOT / "flow" / f"{design_name}.sdc"))
    started = time.monotonic()
    waves = read_waves(simulate(folder / "fmax" / corner.name, text), wanted, stop_ns() * 1e-9)
    seconds["ngspice"] = time.monotonic() - started

    timings = []
    for launch, capture, _ in paths:
        path_waves = tuple(waves[vector(nodes[name, pin], netlist.ports)]
                           for name, pin in ((launch, "CLK"), (capture, "CLK"), (capture, "D")))
        timings += time_path(launch, capture, path_waves, corner.vdd, thresholds,
                             tables[design.instances[capture].cell])
    return worst_by_edge(timings), seconds


def run(design="johnson8", corner_name=TT, write=True):
    """eftune fmax: the clock-period sum beside OpenSTA's answer; returns the Result."""
    block_module.check_design(design)
    corner = corners.corner(corner_name)
    started = time.monotonic()
    timings, seconds = measure(design, corner)
    sta_started = time.monotonic()
    sta_period, sta_fmax, sta_pulse_period = sta_answer(corner_name)
    seconds["sta"] = time.monotonic() - sta_started
    seconds["total"] = time.monotonic() - started
    result = Result(design, corner_name, timings, worst(timings), sta_period, sta_fmax, seconds,
                    sta_pulse_period)

    lib_path = liberty_path(corner_name)
    command_line = f"eftune fmax {design} --corner {corner_name}"
    commit, cores = _git(), len(os.sched_getaffinity(0))
    print(block_text(result, lib_path))
    if result.miss:
        print(result.miss)
    print(f"{command_line}: commit {commit}, {cores} cores, {seconds['total']:.1f} s")
    if write:
        # tt is the corner that the README and the plan name; another corner gets its own file
        name = design if corner_name == TT else f"{design}_{corner_name}"
        report = ROOT / "runs" / "fmax" / f"{name}.md"
        report.parent.mkdir(parents=True, exist_ok=True)
        report.write_text(markdown(result, lib_path, command_line, commit, cores))
        print(f"wrote {_shown(report)}")
    return result


def command(args):
    run(args.design, args.corner)
    return 0
