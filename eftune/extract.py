import math
import re
import subprocess
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

from eftune import template as template_module
from eftune.errors import InputError, ToolError
from eftune.netlist import NFET, NFET_NARROW, PFET, Device, micrometres, spice_number

ROOT = template_module.ROOT
CONFIG = "signoff/eftune.toml"
EXTRACTED = ROOT / "build" / "extracted"


# Magic's substrate, also as a flattened subcell's (x1/VSUBS, x1_VSUBS)
SUBSTRATE = re.compile(r"(?:.*[/_.])?vsubs", re.I)

SUPPLIES = ("VGND", "VNB", "VPB", "VPWR")
UNMATCHED = re.compile(r"FAIL\s+(\S+): the layout does not match the schematic")


@dataclass
class Summary:
    path: Path
    name: str
    ports: list
    devices: list
    capacitors: int
    capacitance: dict


@dataclass
class Element:
    name: str
    nodes: list
    model: str
    params: dict
    value: float
    line: int


@dataclass
class Netlist:
    path: Path
    name: str
    ports: list
    subckt_line: int
    elements: list


def extract_all(jobs, config=CONFIG):
    """Extracts every cell of the configuration into build/extracted; returns {cell: netlist}."""
    cells = configured_cells(ROOT / config)
    started = time.time()
    _run_signoff([config, "-j", str(_jobs(jobs))], "signoff extract", "cells")
    return _written({cell: EXTRACTED / f"{cell}.spice" for cell in cells}, started)


def extract_cells(cells, out, to, jobs=1, config=CONFIG, variables=None):
    """Extracts some cells into `to`, with logs in `out`; returns {cell: netlist}.

    signoff empties `out` before it starts, so it must be a folder of this run alone.
    """
    if not cells:
        raise InputError("signoff extract needs at least one cell here")
    out, to = Path(out).resolve(), Path(to).resolve()
    arguments = [config, *cells, "--out", str(out), "--to", str(to), "-j", str(_jobs(jobs))]
    for name, value in (variables or {}).items():
        arguments += ["-D", f"{name}={value}"]

    started = time.time()
    schematics = (variables or {}).get("schematic_dir", "cells")
    _run_signoff(arguments, f"signoff extract (logs in {out})", schematics)
    return _written({cell: to / f"{cell}.spice" for cell in cells}, started)


def configured_cells(path):
    """The cells of a signoff configuration and of the files it includes, in order."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise InputError(f"{path}: no such configuration") from None
    except tomllib.TOMLDecodeError as error:
        raise InputError(f"{path}: {error}") from None

    cells = list(data.get("library", {}).get("cells", []))
    cells += [entry["name"] for entry in data.get("cell", []) if "name" in entry]
    included = data.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        cells += configured_cells(ROOT / name)
    return list(dict.fromkeys(cells))


def _jobs(jobs):
    if not isinstance(jobs, int) or isinstance(jobs, bool) or jobs < 1:
        raise InputError(f"jobs = {jobs!r}, signoff extract needs a whole number of at least 1")
    return jobs


def _run_signoff(arguments, what, schematics):
    command = ["signoff", "extract", *arguments]
    try:
        result = subprocess.run(command, cwd=ROOT, stdout=subprocess.PIPE,
                                stderr=subprocess.STDOUT, text=True)
    except FileNotFoundError:
        raise InputError("signoff is not on PATH") from None

    lines = [line.strip() for line in result.stdout.splitlines() if line.strip()]
    last = lines[-1] if lines else "no output"
    # exit 2 (configuration, busy log folder) stops the run and is never a failed candidate
    if result.returncode == 2:
        raise InputError(last)
    if result.returncode != 0:
        # a layout drawn from another --widths file lands here, so name the schematic it met
        unmatched = [match.group(1) for match in map(UNMATCHED.match, lines) if match]
        if unmatched:
            names = ", ".join(f"{schematics}/{cell}.cdl" for cell in unmatched)
            last += (f" (LVS against {names}; a cell drawn from other widths than its "
                     "schematic's does not extract)")
        raise ToolError(f"{what} exited {result.returncode}: {last}")


def _written(netlists, started):
    # A netlist older than the call is stale, so it counts as missing. The second of slack
    # covers file systems with coarse times.
    for cell, path in netlists.items():
        if not path.is_file() or path.stat().st_mtime < started - 1:
            raise ToolError(f"signoff extract exited 0 but wrote no {path}")
    return netlists


def guard(path, ports, has_devices=True, template=None, port_order=True, inner_by_position=False):
    """Refuses a netlist that we must not simulate; returns a Summary of the one it accepts.

    `ports` is the schematic's port list in order. A cell drawn with no device (TAP, FILL1)
    is guarded with has_devices=False: it may then have no capacitor, and any device is refused.
    A flat block, whose ports come in Magic's order and whose inner nets carry no label, is
    guarded with port_order=False and inner_by_position=True. A node named by position is
    then let through on a device's drain, gate or source and on a capacitor, never on a port
    or a device body.
    """
    netlist = read_netlist(path)
    path = netlist.path
    template = template or template_module.load()
    allowed = allowed_widths(template)
    length_nm = template.nm("devices", "length")
    header = f"{path}:{netlist.subckt_line}"

    # invented nodes
    for node in netlist.ports:
        _check_node(node, header)
    for element in netlist.elements:
        where = f"{path}:{element.line}"
        for number, node in enumerate(element.nodes):
            is_body = element.name[0].lower() in "mx" and number == 3
            _check_node(node, where, inner_by_position and not is_body)

    # ports, in any case as ngspice reads them
    written = [port.lower() for port in netlist.ports]
    wanted = [port.lower() for port in ports]
    missing = [port for port in ports if port.lower() not in written]
    extra = [port for port in netlist.ports if port.lower() not in wanted]
    if missing:
        raise ToolError(f"{header}: .subckt {netlist.name} lacks the schematic's "
                         f"{' '.join(missing)}")
    if extra:
        raise ToolError(f"{header}: .subckt {netlist.name} has {' '.join(extra)}, "
                         "which the schematic's ports do not")
    if port_order and written != wanted:
        raise ToolError(f"{header}: .subckt {netlist.name} has its ports in the order "
                         f"{' '.join(netlist.ports)}, the schematic's order is {' '.join(ports)}")

    # devices
    devices = []
    for element in netlist.elements:
        kind = element.name[0].lower()
        if kind in "cr":
            continue
        where = f"{path}:{element.line}"
        if kind not in "mx":
            raise ToolError(f"{where}: {element.name} is not a MOS device, and only the "
                             "template's devices, capacitors and resistors may appear")
        if not has_devices:
            raise ToolError(f"{where}: {element.name} is a device, and the cell has none")
        devices.append(_device(element, allowed, length_nm, where))

    # capacitors
    capacitors = [element for element in netlist.elements if element.name[0].lower() == "c"]
    if has_devices and not devices:
        raise ToolError(f"{header}: .subckt {netlist.name} has no device, and the cell has some")
    if has_devices and not capacitors:
        raise ToolError(f"{header}: .subckt {netlist.name} has no capacitor, "
                         "so it was extracted without parasitics")

    return Summary(path, netlist.name, netlist.ports, devices, len(capacitors),
                   _capacitance(netlist))


def heaviest_nets(capacitance, count=3):
    """The signal nets with the most capacitance, heaviest first, as (net, farads)."""
    signals = [(net, farads) for net, farads in capacitance.items() if net not in SUPPLIES]
    return sorted(signals, key=lambda item: (-item[1], item[0]))[:count]


def node_capacitance(path):
    """Farads on each node, summed over every capacitor that touches it."""
    return _capacitance(read_netlist(path))


def _capacitance(netlist):
    totals = {}
    for element in netlist.elements:
        if element.name[0].lower() != "c":
            continue
        for node in dict.fromkeys(element.nodes):
            totals[node] = totals.get(node, 0.0) + element.value
    return totals


def allowed_widths(template):
    """Each model's least width and the first width past its range, in nm."""
    narrow_below = template.nm("devices", "nfet_narrow_below")
    return {
        NFET: (narrow_below, math.inf),
        NFET_NARROW: (template.nm("devices", "nfet_min_width"), narrow_below),
        PFET: (template.nm("devices", "pfet_min_width"), math.inf),
    }


def _check_node(node, where, by_position=False):
    if SUBSTRATE.fullmatch(node):
        raise ToolError(f"{where}: node {node} is Magic's substrate, not a body port")
    # any node with a '#' is one that Magic named by position (a_123_45#, w_n38_420#)
    if "#" in node and not by_position:
        raise ToolError(f"{where}: node {node} is named by its position, not by the schematic")


def _device(element, allowed, length_nm, where):
    model = element.model.lower()
    if model not in allowed:
        raise ToolError(f"{where}: {element.name} is a {element.model}, which the template "
                         f"does not allow (only {', '.join(allowed)})")
    width_nm = _micrometres(element.params["w"], where) * 1000
    length = _micrometres(element.params["l"], where) * 1000
    lowest, past = allowed[model]
    if not lowest - 1e-3 <= width_nm < past - 1e-3:
        limit = f"{lowest / 1000} um and up" if past == math.inf \
            else f"{lowest / 1000} um up to {past / 1000} um"
        raise ToolError(f"{where}: {element.name} is a {model} at w={width_nm / 1000:g} um, "
                         f"and that model takes {limit}")
    if abs(length - length_nm) > 1e-3:
        raise ToolError(f"{where}: {element.name} has l={length / 1000:g} um, "
                         f"the template allows only {length_nm / 1000} um")
    drain, gate, source, body = element.nodes
    return Device(element.name, drain, gate, source, body, model, round(width_nm, 3),
                  round(length, 3), element.line)


def _micrometres(text, where):
    try:
        return micrometres(text)
    except ValueError:
        raise ToolError(f"{where}: cannot read the size {text!r} in um") from None


def _value(text, where):
    try:
        return spice_number(text)
    except ValueError:
        raise ToolError(f"{where}: cannot read the value {text!r}") from None


def statements(path):
    """The statements of a SPICE file as (first line number, words), comments taken out."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise ToolError(f"{path}: no such netlist") from None
    except UnicodeDecodeError:
        raise ToolError(f"{path}: not a text file") from None

    pending = None
    for number, raw in enumerate(text.splitlines(), 1):
        line = re.sub(r"(^|\s)\$.*", "", raw).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if pending is None:
                raise ToolError(f"{path}:{number}: a continuation line with nothing to continue")
            pending[1].extend(line[1:].split())
            continue
        if pending:
            yield pending
        pending = (number, line.split())
    if pending:
        yield pending


def read_netlist(path):
    """Reads the one flat subcircuit of an extracted netlist."""
    path = Path(path)
    netlist = None
    ended = False
    last = 1

    for number, words in statements(path):
        last = number
        where = f"{path}:{number}"
        head = words[0].lower()
        if head == ".subckt":
            if netlist:
                raise ToolError(f"{where}: a second .subckt, and the netlist must be flat")
            if len(words) < 2 or "=" in " ".join(words):
                raise ToolError(f"{where}: cannot read the .subckt line")
            netlist = Netlist(path, words[1], words[2:], number, [])
        elif head == ".ends":
            if not netlist or ended:
                raise ToolError(f"{where}: .ends without its .subckt")
            ended = True
        elif head == ".end" and ended:
            continue
        elif head.startswith("."):
            raise ToolError(f"{where}: cannot read {' '.join(words)!r}")
        elif not netlist or ended:
            raise ToolError(f"{where}: {words[0]} lies outside the .subckt")
        else:
            netlist.elements.append(_element(words, number, where))

    if not netlist:
        raise ToolError(f"{path}:{last}: no .subckt")
    if not ended:
        raise ToolError(f"{path}:{netlist.subckt_line}: .subckt {netlist.name} has no .ends")
    return netlist


def _element(words, number, where):
    name = words[0]
    kind = name[0].lower()

    # capacitors and resistors
    if kind in "cr":
        if len(words) != 4:
            raise ToolError(f"{where}: {name} needs two nodes and a value")
        return Element(name, words[1:3], "", {}, _value(words[3], where), number)

    # devices
    positional = []
    params = {}
    for word in words[1:]:
        key, sep, value = word.partition("=")
        if sep and key and value:
            params[key.lower()] = value
        elif sep or params:
            raise ToolError(f"{where}: cannot read {word!r}")
        else:
            positional.append(word)
    if kind in "mx" and (len(positional) != 5 or "w" not in params or "l" not in params):
        raise ToolError(f"{where}: {name} needs four nodes, a model, w and l")
    return Element(name, positional[:-1], positional[-1] if positional else "", params, 0.0,
                   number)
