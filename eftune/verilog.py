import math
import re
from collections import namedtuple

from eftune import liberty, library
from eftune.errors import InputError

# one Liberty table entry behind a value of a specify block
Source = namedtuple("Source", "pin related_pin timing_type table entry when value")

DELAY = library.VERILOG_DELAY_ENTRY
CONSTRAINT = library.VERILOG_CONSTRAINT_ENTRY
WIDTH = CONSTRAINT[:1]

AXES = {"transition_ns": library.TRANSITIONS_NS, "load_pf": library.LOADS_PF,
        "constraint_ns": library.CONSTRAINT_TRANSITIONS_NS}
SUPPLY_NETS = {"primary_power": "supply1", "nwell": "supply1", "primary_ground": "supply0", "pwell": "supply0"}
POLARITY = {"positive_unate": "+", "negative_unate": "-", "non_unate": ""}
CONSTRAINT_KEYS = {"rise_constraint": "rise_ns", "fall_constraint": "fall_ns"}
WIDTH_KEYS = {"rise_constraint": "high_ns", "fall_constraint": "low_ns"}
POWER_KEYS = {"rise_power": "rise_pj", "fall_power": "fall_pj"}


def where(cell_name, figures):
    corner = figures.get("corner") if isinstance(figures, dict) else None
    name = corner.get("name") if isinstance(corner, dict) else None
    return f"{cell_name} at {name}" if name else cell_name


def entry_of(values, entry, label):
    """One entry of a table of the figures; a missing or non-numeric entry is refused, never read as 0."""
    if values is None:
        raise InputError(f"{label} is missing")
    value = values
    for position in entry:
        if not isinstance(value, (list, tuple)) or not 0 <= position < len(value):
            raise InputError(f"{label} has no entry {list(entry)}")
        value = value[position]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise InputError(f"{label} {list(entry)} is {value!r}, not a number")
    return float(value)


def check(cell_name, figures):
    """Figures of the named cell, taken on the library's own axes."""
    if not isinstance(figures, dict):
        raise InputError(f"{cell_name}: figures are {type(figures).__name__}, not a mapping")
    if figures.get("cell") != cell_name:
        raise InputError(f"{where(cell_name, figures)}: the figures are of {figures.get('cell')!r}")
    index = figures.get("index") if isinstance(figures.get("index"), dict) else {}
    for key, axis in AXES.items():
        values = index.get(key)
        if (not isinstance(values, list) or len(values) != len(axis)
                or not all(isinstance(value, (int, float)) and math.isclose(value, step, rel_tol=1e-9)
                           for value, step in zip(values, axis))):
            raise InputError(f"{where(cell_name, figures)}: index {key} is {values}, "
                             f"the library's axis is {list(axis)}")


def find(cell_name, figures, group, **match):
    items = [item for item in figures.get(group) or ()
             if isinstance(item, dict) and all(item.get(key) == value for key, value in match.items())]
    if len(items) != 1:
        wanted = ", ".join(f"{key} {value}" if value is not None else f"no {key}" for key, value in match.items())
        raise InputError(f"{where(cell_name, figures)}: the figures hold {len(items)} {group} "
                         f"with {wanted}, not one")
    return items[0]


def liberty_value(cell_name, figures, pin, related_pin, timing_type, table, entry, when=None):
    """The figure behind one entry of a Liberty table (pin, its timing group, the table). An arc is the one
    whose when is the given one, so an arc with no when is taken only when none is given."""
    label = f"{where(cell_name, figures)}: {table} of {pin} ({timing_type} on {related_pin}" + \
        (f" when {when})" if when else ")")
    if timing_type == "min_pulse_width":
        values = find(cell_name, figures, "pulse_widths", pin=pin).get(WIDTH_KEYS[table])
    elif table in CONSTRAINT_KEYS:
        item = find(cell_name, figures, "constraints", pin=pin, related_pin=related_pin, timing_type=timing_type)
        values = item.get(CONSTRAINT_KEYS[table])
    else:
        item = find(cell_name, figures, "arcs", pin=pin, related_pin=related_pin, timing_type=timing_type,
                    when=when)
        group = item.get("power") if table in POWER_KEYS else item.get("tables")
        values = group.get(POWER_KEYS.get(table, table)) if isinstance(group, dict) else None
    return entry_of(values, entry, label)


def flip_flop(cell):
    """Output, state, clock, data, clear and preset pins of a rising-edge flip-flop with an active-low
    clear and, where it has one, an active-low preset (else None)."""
    clock, data, clear = cell.ff["clocked_on"], cell.ff["next_state"], cell.ff.get("clear") or ""
    preset = cell.ff.get("preset")
    if not (re.fullmatch(r"\w+", clock) and re.fullmatch(r"!\w+", clear)
            and (preset is None or re.fullmatch(r"!\w+", preset))):
        raise InputError(f"{cell.name}: the model writer knows rising-edge flip-flops with an active-low clear "
                         "and, if any, an active-low preset only")
    # the model's both-low branch is written for a clear that wins
    if preset and (cell.ff.get("clear_preset_var1"), cell.ff.get("clear_preset_var2")) != ("L", "H"):
        raise InputError(f"{cell.name}: the model writer knows a clear that wins over the preset only "
                         "(clear_preset_var1 L, clear_preset_var2 H)")
    output, state = next(iter(cell.outputs.items()))
    return output, state, clock, data, clear[1:], preset[1:] if preset else None


def delayed(pin):
    return f"{pin}_delayed"


def check_conditions(cell):
    """Condition wires of the timing checks with their expressions, by the asynchronous pin whose checks
    they guard (None for the checks of D and the clock). A check is on only while its violation could change
    the state, so a clock pulse or D moving during a clear, or a clear released while the preset holds,
    never makes X."""
    _, _, _, _, clear, preset = flip_flop(cell)
    if preset is None:
        return {None: ("cond_clock", f"{delayed(clear)} === 1'b1")}
    return {None: ("cond_clock", f"{delayed(clear)} === 1'b1 && {delayed(preset)} === 1'b1"),
            clear: (f"cond_{clear.lower()}", f"{delayed(preset)} === 1'b1"),
            preset: (f"cond_{preset.lower()}", f"{delayed(clear)} === 1'b1")}


def clock_states(cell_name, figures, cell, output, pin, timing_type):
    """The whens of the arcs of the output from an asynchronous pin, one for each clock state, as the
    Liberty writer gives them; an arc under any other when, or a clock state with no arc, is refused."""
    states = liberty.clock_states(cell)
    whens = [item.get("when") for item in figures.get("arcs") or ()
             if isinstance(item, dict) and (item.get("pin"), item.get("related_pin"), item.get("timing_type"))
             == (output, pin, timing_type)]
    for when in whens:
        if when not in states:
            raise InputError(f"{where(cell_name, figures)}: a {timing_type} arc of {output} from {pin} has when "
                             f"{when!r}, and the model knows {' and '.join(states)} only")
    for state in states:
        if state not in whens:
            raise InputError(f"{where(cell_name, figures)}: the figures hold no {timing_type} arc of {output} "
                             f"from {pin} for when {state}")
    return states


def statements(cell_name, figures):
    """Specify statements, each a template with one {} per value and the Liberty tables behind them."""
    cell = library.cell(cell_name)
    found = []
    if cell.ff is None:
        for output in cell.outputs:
            for pin in cell.inputs:
                arc = find(cell_name, figures, "arcs", pin=output, related_pin=pin, timing_type="combinational")
                if arc.get("timing_sense") not in POLARITY:
                    raise InputError(f"{where(cell_name, figures)}: arc {output} from {pin} has timing_sense "
                                     f"{arc.get('timing_sense')!r}")
                found.append((f"({pin} {POLARITY[arc['timing_sense']]}=> {output}) = ({{}}, {{}});",
                              [(output, pin, "combinational", "cell_rise", DELAY, None),
                               (output, pin, "combinational", "cell_fall", DELAY, None)]))
        return found

    output, _, clock, data, clear, preset = flip_flop(cell)
    asynchronous = [clear] + [preset] * bool(preset)
    conditions = check_conditions(cell)

    def event(edge, pin, checked=None):
        wire = conditions.get(checked, (None,))[0]
        return f"{edge} {pin}" + (f" &&& {wire}" if wire else "")

    found.append((f"(posedge {clock} => ({output} +: {data})) = ({{}}, {{}});",
                  [(output, clock, "rising_edge", "cell_rise", DELAY, None),
                   (output, clock, "rising_edge", "cell_fall", DELAY, None)]))

    # clear and preset, one delay for each clock state under the condition of its Liberty arc
    paths = [(clear, "clear", "+", "cell_fall", f"one value, as in the kit's models: {output} only falls here")]
    if preset:
        paths.append((preset, "preset", "-", "cell_rise", f"{output} only rises here"))
    for pin, timing_type, polarity, table, note in paths:
        for number, state in enumerate(clock_states(cell_name, figures, cell, output, pin, timing_type)):
            found.append((f"if ({verilog_expression(cell_name, state)}) (negedge {pin} => ({output} {polarity}: "
                          f"{pin})) = ({{}});" + f"  // {note}" * (number == 0),
                          [(output, pin, timing_type, table, DELAY, state)]))

    for data_edge, table in (("posedge", "rise_constraint"), ("negedge", "fall_constraint")):
        found.append((f"$setuphold({event('posedge', clock)}, {event(data_edge, data)}, {{}}, {{}}, notifier, , , "
                      f"{delayed(clock)}, {delayed(data)});",
                      [(data, clock, "setup_rising", table, CONSTRAINT, None),
                       (data, clock, "hold_rising", table, CONSTRAINT, None)]))
    for pin in asynchronous:
        found.append((f"$recrem({event('posedge', pin, pin)}, {event('posedge', clock, pin)}, {{}}, {{}}, "
                      f"notifier, , , {delayed(pin)}, {delayed(clock)});",
                      [(pin, clock, "recovery_rising", "rise_constraint", CONSTRAINT, None),
                       (pin, clock, "removal_rising", "rise_constraint", CONSTRAINT, None)]))
    if preset:
        found.append((f"$setuphold(posedge {preset}, posedge {clear}, {{}}, {{}}, notifier, , , "
                      f"{delayed(preset)}, {delayed(clear)});",
                      [(clear, preset, "non_seq_setup_rising", "rise_constraint", CONSTRAINT, None),
                       (clear, preset, "non_seq_hold_rising", "rise_constraint", CONSTRAINT, None)]))
    widths = [("posedge", clock, None, "rise_constraint"), ("negedge", clock, None, "fall_constraint")]
    widths += [("negedge", pin, pin, "fall_constraint") for pin in asynchronous]
    for width_edge, pin, checked, table in widths:
        found.append((f"$width({event(width_edge, pin, checked)}, {{}}, 0, notifier);",
                      [(pin, pin, "min_pulse_width", table, WIDTH, None)]))
    return found


def delay_sources(cell_name, figures):
    """Every specify statement of the cell's model with the Liberty table entries of its values."""
    if not library.cell(cell_name).has_logic:
        return []
    check(cell_name, figures)
    written = []
    for template, keys in statements(cell_name, figures):
        sources = [Source(*key, liberty_value(cell_name, figures, *key)) for key in keys]
        for source in sources:
            # A negative path delay is refused because a simulator cannot schedule an output before its cause.
            if source.table.startswith("cell_") and source.value < 0:
                raise InputError(f"{where(cell_name, figures)}: {source.table} of {source.pin} from "
                                 f"{source.related_pin} {list(source.entry)} is {source.value} ns, "
                                 "negative, and cannot go into a specify path")
        written.append((template, sources))
    return written


def verilog_expression(cell_name, function):
    if not re.fullmatch(r"[A-Za-z0-9_!&|^() ]+", function):
        raise InputError(f"{cell_name}: function {function!r} holds operators the model writer does not know")
    return function


def ports(cell):
    lines, inside = [], False
    for number, port in enumerate(cell.ports):
        supply = port in library.PG_TYPES
        if supply != inside:
            lines.append("`ifdef USE_POWER_PINS" if supply else "`endif")
            inside = supply
        lines.append(f"    {port}{',' if number < len(cell.ports) - 1 else ''}")
    if inside:
        lines.append("`endif")
    return lines


def declarations(cell):
    lines = [f"    {'input' if port in cell.inputs else 'output'} {port};"
             for port in cell.ports if port not in library.PG_TYPES]
    lines.append("`ifdef USE_POWER_PINS")
    lines += [f"    input {port};" for port in cell.pg_pins]
    lines.append("`else")
    lines += [f"    {SUPPLY_NETS[library.PG_TYPES[port]]} {port};" for port in cell.pg_pins]
    lines.append("`endif")
    return lines


def logic(cell):
    if cell.ff is None:
        return [f"    assign {output} = {verilog_expression(cell.name, function)};"
                for output, function in cell.outputs.items()]
    output, state, clock, data, clear, preset = flip_flop(cell)
    conditions = check_conditions(cell)
    lines = [f"    reg {state};", "    reg notifier;"]
    lines += [f"    wire {delayed(pin)};" for pin in cell.inputs]
    lines += [f"    wire {wire};" for wire, _ in conditions.values()]

    # A simulator that runs the timing checks drives the delayed nets, and Icarus Verilog 13, which runs
    # none, makes them copies of their pins. Verilator 5.046 ignores $recrem and leaves its delayed nets
    # undriven, and a second driver leaves them at X in Icarus. So with FUNCTIONAL defined the model drives
    # them itself and has no specify block, as the kit's FUNCTIONAL models have none.
    lines += ["", "    // Timing checks drive the delayed nets. With FUNCTIONAL defined there are none, and the",
              "    // nets follow their pins here.", "`ifdef FUNCTIONAL"]
    lines += [f"    assign {delayed(pin)} = {pin};" for pin in cell.inputs]
    lines.append("`endif")
    lines += [f"    assign {wire} = {expression};" for wire, expression in conditions.values()]

    pins = f"{clear} and {preset}" if preset else None
    clock, data, clear = delayed(clock), delayed(data), delayed(clear)
    # A pin set in a variable's declaration takes its first value with no event, so the level rule of
    # the asynchronous pins also runs once at time 0, after the #0 that lets every pin take that value.
    at_start = ["", "    // a pin held from time 0 makes no event, so its level is also read once at time 0",
                "    initial #0"]
    if preset is None:
        lines += [
            "",
            f"    always @(posedge {clock} or negedge {clear})",
            f"        if ({clear} === 1'b0)",
            f"            {state} <= 1'b0;",
            f"        else if ({clear} === 1'b1)",
            f"            {state} <= {data};",
            "        else",
            f"            {state} <= 1'bx;",
            *at_start,
            f"        if ({clear} === 1'b0)",
            f"            {state} <= 1'b0;",
        ]
    else:
        preset = delayed(preset)
        rule = [
            f"        if ({clear} === 1'b0)",
            f"            {state} <= 1'b0;",
            f"        else if ({clear} === 1'b1 && {preset} === 1'b0)",
            f"            {state} <= 1'b1;",
            f"        else if ({clear} !== 1'b1 || {preset} !== 1'b1)",
            f"            {state} <= 1'bx;",
        ]
        lines += [
            "",
            f"    // {pins} act by level, because an edge-triggered block sees no event when",
            "    // one of two low pins is released. With both low the clear wins and the state is 0.",
            f"    always @({clear} or {preset})",
            *rule,
            *at_start,
            *rule,
            "",
            f"    always @(posedge {clock})",
            f"        if ({clear} === 1'b1 && {preset} === 1'b1)",
            f"            {state} <= {data};",
            f"        else if ({clear} !== 1'b0 && {preset} !== 1'b0)",
            f"            {state} <= 1'bx;",
        ]

    return lines + [
        "",
        "    // a failed timing check",
        "    always @(notifier)",
        f"        {state} <= 1'bx;",
        "",
        f"    buf ({output}, {state});",
    ]


def quantity(value, unit):
    return f"{value * 1000:g} fF" if unit == "pf" else f"{value:g} ns"


def text(cell_name, figures, liberty_name, command):
    """views/verilog/CELL.v: the cell's model with the specify values of one Liberty file."""
    cell = library.cell(cell_name)
    written = delay_sources(cell_name, figures)
    if cell.has_logic:
        head = f"// Written by {command}; specify values from {liberty_name}"
    else:
        head = f"// Written by {command}; {cell_name} holds no logic and no specify block"

    lines = [head, "`timescale 1ns/1ps", "", "`celldefine", f"module {cell_name} ("]
    lines += ports(cell)
    lines.append(");")
    lines += declarations(cell)
    if cell.has_logic:
        lines += [""] + logic(cell)

        # specify values
        delay = (f"input transition {quantity(library.TRANSITIONS_NS[DELAY[0]], 'ns')}, "
                 f"load {quantity(library.LOADS_PF[DELAY[1]], 'pf')}")
        lines += ["", "`ifndef FUNCTIONAL", "    specify", f"        // delays at {delay}"]
        checks = False
        for template, sources in written:
            if template.startswith("$") and not checks:
                transition = quantity(library.CONSTRAINT_TRANSITIONS_NS[CONSTRAINT[0]], "ns")
                constrained = quantity(library.CONSTRAINT_TRANSITIONS_NS[CONSTRAINT[1]], "ns")
                lines += ["", f"        // checks at clock transition {transition}, "
                              f"constrained pin transition {constrained}"]
                checks = True
            lines.append("        " + template.format(*(f"{source.value:.4f}" for source in sources)))
        lines += ["    endspecify", "`endif"]
    lines += ["endmodule", "`endcelldefine", ""]
    return "\n".join(lines)
