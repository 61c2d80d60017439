import math
import re
from pathlib import Path

from eftune import library
from eftune.errors import InputError, ToolError
from eftune.sim import corners

MAX_TRANSITION_NS = 1.5
FANOUT_LOAD = "1.0"
# max_capacitance is rounded down to this step (pF), so that the written load stays within the limit
CAPACITANCE_STEP_PF = 1e-4
DELAY_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
ENERGIES = ("rise_pj", "fall_pj")
SENSES = ("positive_unate", "negative_unate", "non_unate")
CONDITION = re.compile(r"[\w!&|^() ]+")

# table kinds by their template's variables, and the figures' axis of each variable
DELAY = ("input_net_transition", "total_output_net_capacitance")
OUTPUT_POWER = ("input_transition_time", "total_output_net_capacitance")
INPUT_POWER = ("input_transition_time",)
CONSTRAINT = ("related_pin_transition", "constrained_pin_transition")
PULSE = ("related_pin_transition",)
AXES = {"input_net_transition": "transition_ns", "input_transition_time": "transition_ns",
        "total_output_net_capacitance": "load_pf", "related_pin_transition": "constraint_ns",
        "constrained_pin_transition": "constraint_ns"}
INDEX = {"transition_ns": list(library.TRANSITIONS_NS), "load_pf": list(library.LOADS_PF),
         "constraint_ns": list(library.CONSTRAINT_TRANSITIONS_NS)}
TEMPLATES = (("lu_table_template", "delay", DELAY), ("power_lut_template", "power_outputs", OUTPUT_POWER),
             ("power_lut_template", "power_inputs", INPUT_POWER),
             ("lu_table_template", "constraint", CONSTRAINT), ("lu_table_template", "pulse_width", PULSE))

# lists of the figures: key fields, label, where the tables sit (None: in the item itself)
FAMILIES = {
    "arcs": (("pin", "related_pin", "timing_type"), "arc {0} from {1} ({2})",
             (("tables", DELAY_TABLES, DELAY), ("power", ENERGIES, OUTPUT_POWER))),
    "constraints": (("pin", "related_pin", "timing_type"), "{2} of {0} to {1}",
                    ((None, ("rise_ns", "fall_ns"), CONSTRAINT),)),
    "pulse_widths": (("pin",), "pulse width of {0}", ((None, ("high_ns", "low_ns"), PULSE),)),
}
ARC_TYPES = ("combinational", "rising_edge", "falling_edge", "clear", "preset")
CHECK_TYPES = ("setup_rising", "hold_rising", "recovery_rising", "removal_rising", "non_seq_setup_rising",
               "non_seq_hold_rising")


def _template(variables):
    prefix = next(prefix for _, prefix, kind in TEMPLATES if kind == variables)
    return prefix + "_" + "x".join(str(len(INDEX[AXES[variable]])) for variable in variables)


def _shape(variables):
    return tuple(len(INDEX[AXES[variable]]) for variable in variables)


# figures

def _key(mapping, key, where):
    if not isinstance(mapping, dict) or key not in mapping:
        raise ToolError(f"{where} has no {key}")
    return mapping[key]


def _values(value, shape, where):
    if not shape:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ToolError(f"{where} is {value!r}, not a number")
        return float(value)
    if not isinstance(value, (list, tuple)):
        raise ToolError(f"{where} is {value!r}, not a list of {shape[0]}")
    if len(value) != shape[0]:
        raise ToolError(f"{where} holds {len(value)} entries, not {shape[0]}")
    return [_values(item, shape[1:], f"{where}[{k}]") for k, item in enumerate(value)]


def _condition(value, where, required=False):
    if value is not None or required:
        if not isinstance(value, str) or not CONDITION.fullmatch(value):
            raise ToolError(f"{where}: when {value!r} is not a Liberty condition")
    return value


def _needs(cell):
    """The items and tables that the figures of a logic cell must hold, by family and key."""
    needs = {family: {} for family in FAMILIES}
    if cell.ff is None:
        for output in cell.outputs:
            for pin in cell.inputs:
                needs["arcs"][output, pin, "combinational"] = DELAY_TABLES + ENERGIES
        return needs
    clock = cell.clock
    for output in cell.outputs:
        needs["arcs"][output, clock, "rising_edge"] = DELAY_TABLES + ENERGIES
    for pin in (pin for pin in re.findall(r"\w+", cell.ff["next_state"]) if pin in cell.inputs):
        needs["constraints"][pin, clock, "setup_rising"] = needs["constraints"][pin, clock, "hold_rising"] = \
            ("rise_ns", "fall_ns")
    needs["pulse_widths"][clock,] = ("high_ns", "low_ns")

    # an active-low clear is released on its rise and asserted low
    for kind, edge in (("clear", "fall"), ("preset", "rise")):
        if kind in cell.ff:
            pin, low = cell.ff[kind].lstrip("!"), cell.ff[kind].startswith("!")
            for output in cell.outputs:
                needs["arcs"][output, pin, kind] = (f"cell_{edge}", f"{edge}_transition", f"{edge}_pj")
            for check in ("recovery_rising", "removal_rising"):
                needs["constraints"][pin, clock, check] = ("rise_ns" if low else "fall_ns",)
            needs["pulse_widths"][pin,] = ("low_ns" if low else "high_ns",)

    # the release of the clear against the release of the preset
    if cell.clear_pin and cell.preset_pin:
        for check in ("non_seq_setup_rising", "non_seq_hold_rising"):
            needs["constraints"][cell.clear_pin, cell.preset_pin, check] = ("rise_ns",)
    return needs


def clock_states(cell):
    """The when of each clock state, under which a clear or preset arc is given once each."""
    return (cell.clock, f"!{cell.clock}")


def _clock_states(cell, arcs, where):
    if not cell.ff:
        return
    for arc in arcs:
        if arc["timing_type"] in ("clear", "preset"):
            whens = sorted(str(other.get("when")) for other in arcs
                           if (other["pin"], other["related_pin"], other["timing_type"])
                           == (arc["pin"], arc["related_pin"], arc["timing_type"]))
            if whens != sorted(clock_states(cell)):
                raise ToolError(f"{where}: the {arc['timing_type']} arc of {arc['pin']} from {arc['related_pin']} "
                                f"is given for when {', '.join(whens)}, not once for each of "
                                f"{', '.join(clock_states(cell))}")


def max_capacitance(figures, pin, where=None, limit_ns=MAX_TRANSITION_NS):
    """The largest load (pF) at which every rise and fall transition of the output stays within the limit,
    at every input transition of every arc, by linear interpolation along the load axis and never past the
    last load. An output with no arc gets None."""
    where = where or f"{figures.get('cell')} at {(figures.get('corner') or {}).get('name')}"
    loads = INDEX["load_pf"]
    least = None
    for arc in figures.get("arcs") or ():
        if arc.get("pin") != pin:
            continue
        label = f"{where}: arc {pin} from {arc.get('related_pin')} ({arc.get('timing_type')})"
        tables = arc.get("tables") if isinstance(arc.get("tables"), dict) else {}
        found = [name for name in ("rise_transition", "fall_transition") if name in tables]
        if not found:
            raise ToolError(f"{label} has no transition table")
        for name in found:
            for row in _values(tables[name], _shape(DELAY), f"{label}: {name}"):
                if row[0] > limit_ns:
                    raise ToolError(f"{label}: {name} is {row[0]:g} ns at the lightest load, past the "
                                    f"{limit_ns:g} ns limit")
                load = loads[-1]
                for j in range(1, len(loads)):
                    if row[j] > limit_ns:
                        load = loads[j - 1] + (limit_ns - row[j - 1]) / (row[j] - row[j - 1]) * (loads[j] - loads[j - 1])
                        break
                least = load if least is None else min(least, load)
    if least is None:
        return None
    return round(math.floor(least / CAPACITANCE_STEP_PF + 1e-6) * CAPACITANCE_STEP_PF, 9)


def _family(figures, family, cell, needs, where):
    fields, label, sections = FAMILIES[family]
    allowed = {"arcs": (cell.outputs, cell.inputs, ARC_TYPES),
               "constraints": (cell.inputs, cell.inputs, CHECK_TYPES), "pulse_widths": (cell.inputs,)}[family]
    items = _key(figures, family, where) if needs else figures.get(family, [])
    if not isinstance(items, list):
        raise ToolError(f"{where}: {family} is not a list")
    seen = set()
    for item in items:
        key = tuple(_key(item, field, f"{where}: one of {family}") for field in fields)
        name = f"{where}: {label.format(*key)}"
        if not all(value in choices for value, choices in zip(key, allowed)):
            raise ToolError(f"{name} is not one of {cell.name}")
        if family == "arcs":
            if _key(item, "timing_sense", name) not in SENSES:
                raise ToolError(f"{name}: timing_sense {item['timing_sense']!r} is not one of {', '.join(SENSES)}")
            key += (_condition(item.get("when"), name),)
        if key in seen:
            raise ToolError(f"{name} is given twice")
        seen.add(key)

        found = 0
        for section, names, variables in sections:
            tables = item if section is None else item.get(section, {})
            if section and (not isinstance(tables, dict) or set(tables) - set(names)):
                raise ToolError(f"{name}: {section} holds other than {', '.join(names)}")
            for table in needs.get(key[:len(fields)], ()):
                if table in names and table not in tables:
                    raise ToolError(f"{name} has no {table}")
            for table in names:
                if table in tables:
                    _values(tables[table], _shape(variables), f"{name}: {table}")
                    found += 1
        if not found:
            raise ToolError(f"{name} holds no table")
    for key in needs:
        if key not in {item[:len(fields)] for item in seen}:
            raise ToolError(f"{where}: no {label.format(*key)}")


def _check(name, figures, corner):
    where = f"{name} at {corner.name}"
    if name not in library.CELLS:
        raise ToolError(f"figures of {name}, which is not a cell of the library")
    cell = library.CELLS[name]
    theirs = _key(figures, "corner", where)
    own = {"name": corner.name, "process": corner.process, "vdd": corner.vdd, "temp": corner.temp}
    if [_key(theirs, key, f"{where}: corner") for key in own] != list(own.values()):
        raise ToolError(f"{where}: the figures are of corner {theirs['name']} "
                        f"({theirs['process']}, {theirs['vdd']} V, {theirs['temp']} C)")
    if _values(_key(figures, "area_um2", where), (), f"{where}: area_um2") <= 0:
        raise ToolError(f"{where}: area_um2 is not positive")
    if not cell.has_logic:
        return

    index = _key(figures, "index", where)
    for key, axis in INDEX.items():
        given = _values(_key(index, key, f"{where}: index"), (len(axis),), f"{where}: index {key}")
        if not all(math.isclose(a, b, rel_tol=1e-9) for a, b in zip(given, axis)):
            raise ToolError(f"{where}: index {key} is {given}, not the library's {axis}")

    # input pins
    pins = _key(figures, "pins", where)
    if not isinstance(pins, dict):
        raise ToolError(f"{where}: pins is {pins!r}, not a table of pins")
    for pin in sorted(set(pins) - set(cell.inputs)):
        raise ToolError(f"{where}: pin {pin} is not an input of {name}")
    for pin in cell.inputs:
        entry, label = _key(pins, pin, f"{where}: pins"), f"{where}: pin {pin}"
        for key in ("rise_capacitance_pf", "fall_capacitance_pf"):
            if _values(_key(entry, key, label), (), f"{label}: {key}") <= 0:
                raise ToolError(f"{label}: {key} is not positive")
        if "power" in entry:
            _condition(_key(entry["power"], "when", f"{label} power"), f"{label} power")
            for key in ENERGIES:
                _values(_key(entry["power"], key, f"{label} power"), _shape(INPUT_POWER), f"{label}: {key}")

    needs = _needs(cell)
    for family in FAMILIES:
        _family(figures, family, cell, needs[family], where)
    _clock_states(cell, figures["arcs"], where)
    for output in cell.outputs:
        max_capacitance(figures, output, where)

    # leakage: every state of a small cell, at least three of a larger one
    states = _key(figures, "leakage", where)
    least = min(3, 2 ** len(cell.inputs))
    if not isinstance(states, list) or len(states) < least:
        raise ToolError(f"{where}: leakage holds {len(states) if isinstance(states, list) else 'no'} states, "
                        f"fewer than {least}")
    for k, state in enumerate(states):
        _condition(_key(state, "when", f"{where}: leakage state {k}"), f"{where}: leakage state {k}", True)
        _values(_key(state, "nw", f"{where}: leakage state {k}"), (), f"{where}: leakage {state['when']}")
    if len({state["when"] for state in states}) < len(states):
        raise ToolError(f"{where}: a leakage state is given twice")


# writer

def _number(value):
    return format(float(value), ".10g")


def _group(head, body):
    return [f"{head} {{"] + ["    " + line for line in body] + ["}"]


def _index(variables):
    return [f'index_{k} ("{", ".join(map(_number, INDEX[AXES[variable]]))}");'
            for k, variable in enumerate(variables, 1)]


def _tables(pairs, variables):
    """Groups of (Liberty name, values) pairs over one template."""
    lines = []
    for name, values in pairs:
        rows = ['"' + ", ".join(map(_number, row)) + '"' for row in (values if len(variables) == 2 else [values])]
        rows = [("values (" if k == 0 else "    ") + row + (");" if k == len(rows) - 1 else ", \\")
                for k, row in enumerate(rows)]
        lines += _group(f'{name} ("{_template(variables)}")', _index(variables) + rows)
    return lines


def _when(value, sdf=False):
    """The condition, and on a timing group the same condition for SDF, as the Verilog model's path
    condition reads it."""
    if not value:
        return []
    return [f'when : "{value}";'] + ([f'sdf_cond : "{value}";'] if sdf else [])


def _header(corner):
    vdd, temp = _number(corner.vdd), _number(corner.temp)
    lines = ['technology ("cmos");', 'delay_model : "table_lookup";', 'time_unit : "1ns";',
             'voltage_unit : "1V";', 'current_unit : "1mA";', 'leakage_power_unit : "1nW";',
             'capacitive_load_unit (1, "pf");', 'pulling_resistance_unit : "1kohm";',
             "nom_process : 1;", f"nom_temperature : {temp};", f"nom_voltage : {vdd};"]
    lines += _group(f'operating_conditions ("{corner.name}")',
                    ["process : 1;", f"temperature : {temp};", f"voltage : {vdd};"])
    lines.append(f'default_operating_conditions : "{corner.name}";')
    for edge in ("rise", "fall"):
        lines += [f"input_threshold_pct_{edge} : 50;", f"output_threshold_pct_{edge} : 50;",
                  f"slew_lower_threshold_pct_{edge} : 20;", f"slew_upper_threshold_pct_{edge} : 80;"]
    lines += ["slew_derate_from_library : 1;", f"default_max_transition : {_number(MAX_TRANSITION_NS)};",
              f"default_fanout_load : {FANOUT_LOAD};"]
    for pin, kind in library.PG_TYPES.items():
        lines.append(f'voltage_map ("{pin}", {vdd if kind in ("primary_power", "nwell") else 0});')
    for group, _, variables in TEMPLATES:
        variable_lines = [f'variable_{k} : "{variable}";' for k, variable in enumerate(variables, 1)]
        lines += _group(f'{group} ("{_template(variables)}")', variable_lines + _index(variables))
    return lines


def _timing(head, pairs, variables):
    return _group("timing ()", head + _tables(pairs, variables))


def _input(cell, pin, figures):
    entry = figures["pins"][pin]
    rise, fall = entry["rise_capacitance_pf"], entry["fall_capacitance_pf"]
    body = ['direction : "input";', f'clock : "{"true" if pin == cell.clock else "false"}";',
            f"capacitance : {_number((rise + fall) / 2)};", f"rise_capacitance : {_number(rise)};",
            f"fall_capacitance : {_number(fall)};", f"max_transition : {_number(MAX_TRANSITION_NS)};",
            'related_power_pin : "VPWR";', 'related_ground_pin : "VGND";']
    if "power" in entry:
        power = entry["power"]
        pairs = [(f"{edge}_power", power[f"{edge}_pj"]) for edge in ("rise", "fall")]
        body += _group("internal_power ()", _when(power["when"]) + _tables(pairs, INPUT_POWER))
    for check in figures.get("constraints", []):
        if check["pin"] == pin:
            head = [f'related_pin : "{check["related_pin"]}";', f'timing_type : "{check["timing_type"]}";']
            pairs = [(f"{edge}_constraint", check[f"{edge}_ns"])
                     for edge in ("rise", "fall") if f"{edge}_ns" in check]
            body += _timing(head, pairs, CONSTRAINT)

    # min_pulse_width: high is the rise constraint, low the fall constraint
    for pulse in figures.get("pulse_widths", []):
        if pulse["pin"] == pin:
            head = [f'related_pin : "{pin}";', f'related_output_pin : "{next(iter(cell.outputs))}";',
                    'timing_type : "min_pulse_width";']
            pairs = [(f"{edge}_constraint", pulse[f"{level}_ns"])
                     for edge, level in (("rise", "high"), ("fall", "low")) if f"{level}_ns" in pulse]
            body += _timing(head, pairs, PULSE)
    return _group(f'pin ("{pin}")', body)


def _output(cell, pin, figures):
    body = ['direction : "output";', f'function : "{cell.outputs[pin]}";']
    limit = max_capacitance(figures, pin)
    if limit is not None:
        body.append(f"max_capacitance : {_number(limit)};")
    body += ['related_power_pin : "VPWR";', 'related_ground_pin : "VGND";']
    arcs = [arc for arc in figures["arcs"] if arc["pin"] == pin]
    for arc in arcs:
        if "power" in arc:
            head = [f'related_pin : "{arc["related_pin"]}";'] + _when(arc.get("when"))
            pairs = [(f"{edge}_power", arc["power"][f"{edge}_pj"]) for edge in ("rise", "fall")
                     if f"{edge}_pj" in arc["power"]]
            body += _group("internal_power ()", head + _tables(pairs, OUTPUT_POWER))
    for arc in arcs:
        head = [f'related_pin : "{arc["related_pin"]}";', f'timing_type : "{arc["timing_type"]}";',
                f'timing_sense : "{arc["timing_sense"]}";'] + _when(arc.get("when"), sdf=True)
        pairs = [(name, arc["tables"][name]) for name in DELAY_TABLES if name in arc["tables"]]
        body += _timing(head, pairs, DELAY)
    return _group(f'pin ("{pin}")', body)


def _cell(figures):
    cell = library.CELLS[figures["cell"]]
    body = [f"area : {_number(figures['area_um2'])};", f'cell_footprint : "{cell.footprint}";']
    if cell.has_logic:
        states = figures["leakage"]
        body.append(f"cell_leakage_power : {_number(sum(state['nw'] for state in states) / len(states))};")
        for state in states:
            body += _group("leakage_power ()", [f"value : {_number(state['nw'])};", f'when : "{state["when"]}";'])
    if cell.ff:
        body += _group('ff ("IQ","IQ_N")', [f'{key} : "{cell.ff[key]}";' for key in sorted(cell.ff)])

    # a bias pin is named only where the cell has it (TAP has no VPB, VNB)
    for pin in cell.pg_pins:
        if pin in library.BIAS:
            extra = [f'related_bias_pin : "{library.BIAS[pin]}";'] if library.BIAS[pin] in cell.pg_pins else []
        else:
            extra = ['physical_connection : "device_layer";']
        body += _group(f'pg_pin ("{pin}")', [f'pg_type : "{library.PG_TYPES[pin]}";'] + extra
                       + [f'voltage_name : "{pin}";'])
    for pin in cell.inputs:
        body += _input(cell, pin, figures)
    for pin in cell.outputs:
        body += _output(cell, pin, figures)
    return _group(f'cell ("{cell.name}")', body)


def text(corner_name, cells, command):
    """The Liberty text of one corner from the figures of each cell, in the order given."""
    corner = corners.corner(corner_name)
    if not command or "\n" in command or "*/" in command:
        raise InputError(f"the command {command!r} cannot stand in a Liberty comment")
    if not cells:
        raise InputError(f"no cell figures for the Liberty of {corner_name}")
    names = []
    for figures in cells:
        name = _key(figures, "cell", "a cell's figures")
        if name in names:
            raise ToolError(f"figures of {name} at {corner_name} are given twice")
        _check(name, figures, corner)
        names.append(name)

    lines = [f"/* Written by {command} from the ngspice figures of each cell; do not edit */"]
    lines += _group(f'library ("{library.NAME}__{corner.name}")', _header(corner) + sum(map(_cell, cells), []))
    return "\n".join(lines) + "\n"


# reader

TOKEN = re.compile(r'(\s+|/\*.*?\*/|\\\r?\n)|("[^"\n]*"|[{}();:,]|[\w.+\-!&|^]+)', re.S)
MARKS = set("{}();:,")


class _Group:
    def __init__(self, name, args, line):
        self.name, self.args, self.line = name, args, line
        self.simple, self.complex, self.groups = {}, {}, []

    def all(self, name):
        return [group for group in self.groups if group.name == name]

    def one(self, name, path):
        found = self.all(name)
        if len(found) > 1:
            raise ToolError(f"{path}:{found[1].line}: a second {name} in {self.name}")
        return found[0] if found else None

    def word(self, name, path, default=...):
        if name not in self.simple and default is ...:
            raise ToolError(f"{path}:{self.line}: {self.name} ({', '.join(self.args)}) has no {name}")
        return self.simple[name][0] if name in self.simple else default

    def number(self, name, path):
        return _numbers([self.word(name, path)], self.simple[name][1], path)[0]


def _numbers(args, line, path):
    try:
        values = [float(part) for arg in args for part in arg.split(",")]
    except ValueError:
        values = [math.nan]
    if not all(map(math.isfinite, values)):
        raise ToolError(f"{path}:{line}: {', '.join(args)[:60]!r} is not a list of numbers")
    return values


def _parse(source, path):
    tokens, line, position = [], 1, 0
    while position < len(source):
        match = TOKEN.match(source, position)
        if not match:
            raise ToolError(f"{path}:{line}: cannot read {source[position:position + 20]!r}")
        if match.group(2):
            tokens.append((match.group(2), line))
        line += match.group().count("\n")
        position = match.end()
    stream, last = iter(tokens), tokens[-1][1] if tokens else 1

    def take(group):
        token = next(stream, None)
        if token is None:
            raise ToolError(f"{path}:{last}: the file ends inside {group.name} ({', '.join(group.args)})")
        return token

    def body(group):
        while True:
            token = next(stream, None) if group is root else take(group)
            if token is None or token[0] == "}" and group is not root:
                return
            if token[0] == "}":
                raise ToolError(f"{path}:{token[1]}: a }} that closes no group")
            name, at = token
            mark = take(group)[0]
            if name in MARKS or name.startswith('"') or mark not in (":", "("):
                raise ToolError(f"{path}:{at}: cannot read {name} {mark} in {group.name}")
            if mark == ":":
                (value, _), end = take(group), take(group)[0]
                if value in MARKS or end != ";" or name in group.simple:
                    raise ToolError(f"{path}:{at}: {name} : {value} {end} is not an attribute, or a second one")
                group.simple[name] = (value.strip('"'), at)
                continue
            args = []
            while (token := take(group)[0]) != ")":
                if token in MARKS - {","}:
                    raise ToolError(f"{path}:{at}: cannot read the arguments of {name}")
                if token != ",":
                    args.append(token.strip('"'))
            end = take(group)[0]
            if end == "{":
                group.groups.append(_Group(name, args, at))
                body(group.groups[-1])
            elif end == ";":
                group.complex.setdefault(name, []).append((args, at))
            else:
                raise ToolError(f"{path}:{at}: {name} is followed by {end}")

    root = _Group("the file", [], 1)
    body(root)
    if root.simple or root.complex or [group.name for group in root.groups] != ["library"]:
        raise ToolError(f"{path}: the file holds other than one library group")
    return root.groups[0]


def _axes(top, path):
    """Template variables by name, and the one axis of each figures' index key."""
    templates, index = {}, {}
    for group in top.all("lu_table_template") + top.all("power_lut_template"):
        variables = tuple(group.word(f"variable_{k}", path) for k in (1, 2, 3) if f"variable_{k}" in group.simple)
        for k, variable in enumerate(variables, 1):
            if variable not in AXES or f"index_{k}" not in group.complex:
                raise ToolError(f"{path}:{group.line}: template {group.args} has no index_{k} "
                                f"or an unknown variable {variable}")
            axis = _numbers(*group.complex[f"index_{k}"][0], path)
            if index.setdefault(AXES[variable], axis) != axis:
                raise ToolError(f"{path}:{group.line}: the {variable} axis of template {group.args} "
                                f"differs from another template's")
        templates[group.args[0] if group.args else ""] = variables
    if set(index) != set(INDEX):
        raise ToolError(f"{path}: the templates give no {', '.join(sorted(set(INDEX) - set(index)))} axis")
    return templates, index


def _read_table(group, variables, templates, index, path):
    if templates.get(group.args[0] if group.args else None) != variables:
        raise ToolError(f"{path}:{group.line}: {group.name} uses template {group.args}, "
                        f"which is not one over {', '.join(variables)}")
    for k, variable in enumerate(variables, 1):
        for args, at in group.complex.get(f"index_{k}", []):
            if _numbers(args, at, path) != index[AXES[variable]]:
                raise ToolError(f"{path}:{at}: index_{k} of {group.name} differs from its template's")
    if "values" not in group.complex:
        raise ToolError(f"{path}:{group.line}: {group.name} has no values")
    args, at = group.complex["values"][0]
    rows = [_numbers([arg], at, path) for arg in args]
    shape = [len(index[AXES[variable]]) for variable in variables]
    if len(variables) == 1:
        rows = rows[0] if len(rows) == 1 else []
    if len(rows) != shape[0] or len(variables) == 2 and any(len(row) != shape[1] for row in rows):
        raise ToolError(f"{path}:{at}: the values of {group.name} are not a {' by '.join(map(str, shape))} table")
    return rows


def _ff(group, path):
    ff = group.one("ff", path)
    return {key: value for key, (value, _) in ff.simple.items()} if ff else None


def _read_cell(group, corner, templates, index, path, earlier=False):
    name = group.args[0] if group.args else ""
    if name not in library.CELLS:
        raise ToolError(f"{path}:{group.line}: cell {name!r} is not a cell of the library")
    written = _ff(group, path)
    if written != library.CELLS[name].ff:
        raise ToolError(f"{path}:{group.line}: the ff group of {name} is {written}, "
                        f"not the library's {library.CELLS[name].ff}")
    footprint = group.word("cell_footprint", path, None if earlier else ...)
    if not earlier and footprint != library.CELLS[name].footprint:
        raise ToolError(f"{path}:{group.line}: the cell_footprint of {name} is {footprint}, "
                        f"not the library's {library.CELLS[name].footprint}")
    figures = {"cell": name, "corner": dict(corner), "area_um2": group.number("area", path)}
    if not library.CELLS[name].has_logic:
        return figures

    def tables(parent, pairs, variables):
        found = {key: parent.one(table, path) for table, key in pairs}
        return {key: _read_table(table, variables, templates, index, path)
                for key, table in found.items() if table}

    energies = (("rise_power", "rise_pj"), ("fall_power", "fall_pj"))
    pins, arcs, constraints, pulses, limits = {}, [], [], [], {}
    for pin in group.all("pin"):
        pin_name, direction = pin.args[0] if pin.args else "", pin.word("direction", path)
        if direction == "input":
            pins[pin_name] = {"rise_capacitance_pf": pin.number("rise_capacitance", path),
                              "fall_capacitance_pf": pin.number("fall_capacitance", path)}
            if power := pin.one("internal_power", path):
                pins[pin_name]["power"] = {"when": power.word("when", path, None),
                                           **tables(power, energies, INPUT_POWER)}
            for timing in pin.all("timing"):
                kind = timing.word("timing_type", path)
                if kind == "min_pulse_width":
                    pulses.append({"pin": pin_name, **tables(
                        timing, (("rise_constraint", "high_ns"), ("fall_constraint", "low_ns")), PULSE)})
                else:
                    constraints.append({"pin": pin_name, "related_pin": timing.word("related_pin", path),
                                        "timing_type": kind, **tables(
                        timing, (("rise_constraint", "rise_ns"), ("fall_constraint", "fall_ns")), CONSTRAINT)})
        elif direction == "output":
            limits[pin_name] = (pin.number("max_capacitance", path) if "max_capacitance" in pin.simple else None,
                                pin.line)
            powers = {(power.word("related_pin", path), power.word("when", path, None)): power
                      for power in pin.all("internal_power")}
            for timing in pin.all("timing"):
                related, when = timing.word("related_pin", path), timing.word("when", path, None)
                if timing.word("sdf_cond", path, None) != when:
                    raise ToolError(f"{path}:{timing.line}: the sdf_cond of the arc of {pin_name} from {related} "
                                    f"differs from its when {when}")
                arcs.append({"pin": pin_name, "related_pin": related,
                             "timing_type": timing.word("timing_type", path),
                             "timing_sense": timing.word("timing_sense", path), "when": when,
                             "tables": tables(timing, [(table, table) for table in DELAY_TABLES], DELAY)})
                if (related, when) in powers:
                    arcs[-1]["power"] = tables(powers.pop((related, when)), energies, OUTPUT_POWER)
            for power in powers.values():
                raise ToolError(f"{path}:{power.line}: internal_power of {pin_name} has no timing group")
        else:
            raise ToolError(f"{path}:{pin.line}: pin {pin_name} has direction {direction}")
    leakage = [{"when": state.word("when", path), "nw": state.number("value", path)}
               for state in group.all("leakage_power")]
    figures.update(index={key: list(axis) for key, axis in index.items()}, pins=pins, arcs=arcs,
                   constraints=constraints, pulse_widths=pulses, leakage=leakage)

    # the written limit must be the one that the transition tables give
    for pin_name, (written, line) in limits.items() if not earlier else ():
        wanted = max_capacitance(figures, pin_name, f"{path}:{line}: {name}")
        if (written is None) != (wanted is None) or written is not None and abs(written - wanted) > 1e-9:
            raise ToolError(f"{path}:{line}: max_capacitance of {name} {pin_name} is {written}, but its "
                            f"transition tables give {wanted}")
    return figures


def read(path, earlier=False):
    """Library name, corner, the figures of each cell and each cell's ff group (None for a gate) from a
    Liberty file that text() wrote. Earlier reads one that an earlier revision wrote, for its tables:
    the cell_footprint and the checks of what today's writer adds are not asked for."""
    path = Path(path)
    try:
        source = path.read_text()
    except FileNotFoundError:
        raise InputError(f"{path}: no such Liberty file") from None
    except UnicodeDecodeError:
        raise ToolError(f"{path}: not a text file") from None
    top = _parse(source, path)
    name = top.args[0] if top.args else ""

    # the corner's process is the first field of its name, as Liberty has no place for it
    conditions = top.all("operating_conditions")
    if len(conditions) != 1 or not conditions[0].args:
        raise ToolError(f"{path}:{top.line}: {name} holds {len(conditions)} operating_conditions groups, not one")
    corner_name = conditions[0].args[0]
    if name != f"{library.NAME}__{corner_name}" or top.word("default_operating_conditions", path) != corner_name:
        raise ToolError(f"{path}:{top.line}: library {name} does not match its operating_conditions {corner_name}")
    corner = corners.Corner(corner_name, corner_name.split("_")[0], conditions[0].number("voltage", path),
                            conditions[0].number("temperature", path))

    templates, index = _axes(top, path)
    cells, ffs = {}, {}
    for group in top.all("cell"):
        figures = _read_cell(group, vars(corner), templates, index, path, earlier)
        if figures["cell"] in cells:
            raise ToolError(f"{path}:{group.line}: cell {figures['cell']} is given twice")
        try:
            if not earlier:
                _check(figures["cell"], figures, corner)
        except ToolError as error:
            raise ToolError(f"{path}:{group.line}: {error}") from None
        cells[figures["cell"]] = figures
        ffs[figures["cell"]] = _ff(group, path)
    return {"library": name, "corner": vars(corner), "cells": cells, "ff": ffs}
