import re
from bisect import bisect_right
from dataclasses import dataclass
from pathlib import Path

from eftune import pdk
from eftune.errors import InputError, ToolError

LIBRARY = "sky130_fd_sc_hd"


def liberty_path(corner):
    return pdk.kit_root() / "libs.ref" / LIBRARY / "lib" / f"{LIBRARY}__{corner}.lib"


@dataclass
class Table:
    transitions: list  # ns
    loads: list  # pF
    values: list  # ns, by transition then load

    def at(self, transition, load):
        """Bilinear interpolation inside the table; a point outside it is refused."""
        return _between(self.transitions, transition,
                        [_between(self.loads, load, row) for row in self.values])


def _between(axis, x, values):
    if not axis[0] <= x <= axis[-1]:
        raise ToolError(f"{x} lies outside the table's range {axis[0]} to {axis[-1]}")
    k = min(bisect_right(axis, x), len(axis) - 1)
    x0, x1 = axis[k - 1], axis[k]
    return values[k - 1] + (x - x0) / (x1 - x0) * (values[k] - values[k - 1])


def _numbers(text, where):
    try:
        return [float(v) for v in text.replace('"', " ").replace("\\", " ").replace(",", " ").split()]
    except ValueError:
        raise ToolError(f"{where}: cannot read the numbers {text[:60]!r}") from None


def _group(text, start, where):
    """The text of the { } group that opens at or after `start`."""
    opening = text.find("{", start)
    if opening < 0:
        raise ToolError(f"{where}: no group opens")
    depth = 0
    for position in range(opening, len(text)):
        if text[position] == "{":
            depth += 1
        elif text[position] == "}":
            depth -= 1
            if not depth:
                return text[opening + 1:position]
    raise ToolError(f"{where}: a group never closes")


def _table(block, name, where):
    match = re.search(rf"\b{name}\s*\(\s*\"?[\w]+\"?\s*\)\s*{{", block)
    if not match:
        raise ToolError(f"{where}: no {name} table")
    body = _group(block, match.start(), where)
    parts = {}
    for key in ("index_1", "index_2", "values"):
        found = re.search(rf"\b{key}\s*\((.*?)\)\s*;", body, re.S)
        if not found:
            raise ToolError(f"{where}: {name} has no {key}")
        parts[key] = _numbers(found.group(1), where)
    transitions, loads, flat = parts["index_1"], parts["index_2"], parts["values"]
    if len(flat) != len(transitions) * len(loads):
        raise ToolError(f"{where}: {name} has {len(flat)} values for a "
                        f"{len(transitions)} by {len(loads)} table")
    values = [flat[k * len(loads):(k + 1) * len(loads)] for k in range(len(transitions))]
    return Table(transitions, loads, values)


@dataclass
class KitFlop:
    cell: str
    area_um2: float
    clock_pf: float
    clock_to_q_rise: Table
    clock_to_q_fall: Table
    clear_to_q_fall: Table = None
    preset_to_q_rise: Table = None


def _cell(cell, path):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise InputError(f"{path}: no such Liberty file") from None
    name = f"{LIBRARY}__{cell}"
    match = re.search(rf"\bcell\s*\(\s*\"{name}\"\s*\)", text)
    if not match:
        raise ToolError(f"{path}: no cell {name}")
    where = f"{path}: {name}"
    return _group(text, match.start(), where), where


def read_checks(cell, path, pins=("D", "RESET_B")):
    """{(pin, timing_type, "rise" or "fall"): Table} of each pin's checks against CLK (setup and hold
    of D, recovery and removal of RESET_B and SET_B), indexed by CLK transition, then the constrained
    pin's, and {pin: capacitance in pF}."""
    body, where = _cell(cell, path)
    checks = {}
    capacitance = {}
    for pin in pins:
        kinds = ("setup_rising", "hold_rising") if pin == "D" else ("recovery_rising", "removal_rising")
        found = re.search(rf"\bpin\s*\(\s*\"{pin}\"\s*\)", body)
        if not found:
            raise ToolError(f"{where}: no pin {pin}")
        pin_body = _group(body, found.start(), where)
        value = re.search(r"^\s*capacitance\s*:\s*([0-9.eE+-]+)\s*;", pin_body, re.M)
        if not value:
            raise ToolError(f"{where}: pin {pin} has no capacitance")
        capacitance[pin] = float(value.group(1))
        for kind in kinds:
            group = None
            for timing in re.finditer(r"\btiming\s*\(\s*\)", pin_body):
                text = _group(pin_body, timing.start(), where)
                if (re.search(r'related_pin\s*:\s*"CLK"', text)
                        and re.search(rf'timing_type\s*:\s*"{kind}"', text)):
                    group = text
            if group is None:
                raise ToolError(f"{where}: pin {pin} has no {kind} group")
            for edge in ("rise", "fall"):
                if re.search(rf"\b{edge}_constraint\s*\(", group):
                    checks[(pin, kind, edge)] = _table(group, f"{edge}_constraint",
                                                       f"{where} {pin} {kind}")
    return checks, capacitance


def read_flop(cell, path):
    """Area, CLK capacitance, the CLK-to-Q tables of one kit flip-flop, and its clear and
    preset arcs where it has them."""
    body, where = _cell(cell, path)

    area = re.search(r"\barea\s*:\s*([0-9.eE+-]+)\s*;", body)
    clock = re.search(r"\bpin\s*\(\s*\"CLK\"\s*\)", body)
    output = re.search(r"\bpin\s*\(\s*\"Q\"\s*\)", body)
    if not (area and clock and output):
        raise ToolError(f"{where}: area, pin CLK or pin Q is missing")
    clock_body = _group(body, clock.start(), where)
    capacitance = re.search(r"^\s*capacitance\s*:\s*([0-9.eE+-]+)\s*;", clock_body, re.M)
    if not capacitance:
        raise ToolError(f"{where}: pin CLK has no capacitance")

    # the rising_edge arc of Q, and its clear arc where it has one
    output_body = _group(body, output.start(), where)
    arc = clear = preset = None
    for timing in re.finditer(r"\btiming\s*\(\s*\)", output_body):
        group = _group(output_body, timing.start(), where)
        if re.search(r"related_pin\s*:\s*\"CLK\"", group) and "rising_edge" in group:
            arc = group
        if re.search(r"related_pin\s*:\s*\"RESET_B\"", group) and re.search(r"timing_type\s*:\s*\"clear\"", group):
            clear = group
        if re.search(r"related_pin\s*:\s*\"SET_B\"", group) and re.search(r"timing_type\s*:\s*\"preset\"", group):
            preset = group
    if arc is None:
        raise ToolError(f"{where}: Q has no rising_edge arc from CLK")
    return KitFlop(cell, float(area.group(1)), float(capacitance.group(1)),
                   _table(arc, "cell_rise", where), _table(arc, "cell_fall", where),
                   _table(clear, "cell_fall", where) if clear else None,
                   _table(preset, "cell_rise", where) if preset else None)
