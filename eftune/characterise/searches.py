"""Constraint tables and minimum pulse widths, each table point one search."""

from eftune import registry
from eftune.characterise.bench import (ASYNCHRONOUS, CONSTRAINT_LOAD_PF, FIRST_GUESS, NS, SEARCH_STEP,
                                       asynchronous_kinds, empty_table)
from eftune.characterise.slots import (CLOCK_PULSES, CONSTRAINTS, asynchronous_pulse_probe, clock_pulse_probe,
                                       constraint_kinds, constraint_probe, release_reference)
from eftune.characterise.tables import clock_point
from eftune.search import search
from eftune.stimulus import FULL_RAMP


def _search(bench, probe, start, limit, point):
    method = bench.method
    found, calls = search(probe, start, SEARCH_STEP, limit, method.resolution, point,
                          method.stop_absolute, method.stop_relative)
    bench.progress.searched()
    return found, calls


def ramp_floor(transition):
    """The narrowest pulse whose edges reach the rails: one full ramp of its transition."""
    return transition * FULL_RAMP


def pulse_search(bench, probe, start, limit, floor, point):
    """The least pulse of each edge, never under the floor: one run at the floor, and a search only
    if an edge fails there."""
    at_floor = probe({edge: floor for edge in start})
    if all(passed for passed, _ in at_floor.values()):
        bench.progress.searched()
        return {edge: floor for edge in start}, 1
    found, calls = _search(bench, probe, {edge: max(value, floor) for edge, value in start.items()}, limit, point)
    return {edge: max(value, floor) for edge, value in found.items()}, calls + 1


def wanted(only, key):
    return only is None or key in only


def pulse_kinds(cell):
    """The pulses of a flip-flop: the pin, its probe and the edges of one probe run."""
    pulses = [("CLK", clock_pulse_probe, tuple(edge for edge, _, _ in CLOCK_PULSES))]
    pulses += [(ASYNCHRONOUS[kind][0], asynchronous_pulse_probe, ("clk_low", "clk_high"))
               for kind in asynchronous_kinds(cell)]
    return pulses


def search_points(cell):
    """Every table point of a flip-flop that takes a search, in the order of the searches."""
    size = len(registry.CONSTRAINT_TRANSITIONS_NS)
    points = [(kind, pin, i, j) for kind, pin in constraint_kinds(cell) for i in range(size) for j in range(size)]
    points += [("min_pulse_width", pin, i, None) for i in range(size) for pin, _, _ in pulse_kinds(cell)]
    return points


def constraints_flop(bench, delays=None, only=None):
    """Constraint tables and pulse widths; delays gives the slowest delay of each asynchronous pin to Q.
    With only, a set of (kind, pin, i, j) and (min_pulse_width, pin, i, None), just those points are
    searched and the rest of each table stays None."""
    axis = registry.CONSTRAINT_TRANSITIONS_NS
    load_pf = CONSTRAINT_LOAD_PF
    kinds = constraint_kinds(bench.cell)
    pulses = pulse_kinds(bench.cell)

    # clock-to-Q at each CLK transition bounds the searches and places their slots; the push-out
    # of each pass is measured in its own transient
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
    for kind, pin in kinds:
        related, edges, _ = CONSTRAINTS[kind, pin]
        tables = {edge: empty_table(len(axis), len(axis)) for edge in edges}
        row_start = {edge: FIRST_GUESS[kind] for edge in edges}
        for i, related_ns in enumerate(axis):
            start = dict(row_start)
            for j, pin_ns in enumerate(axis):
                if not wanted(only, (kind, pin, i, j)):
                    continue
                reference = release[pin_ns] if related != "CLK" else references[related_ns]
                limit = max(related_ns, pin_ns) * NS * FULL_RAMP + max(reference.values())
                point = (f"{bench.cell.name} {bench.corner.name} {kind} {pin}: {related} {related_ns} ns, "
                         f"{pin} {pin_ns} ns")
                probe = constraint_probe(kind, bench, related_ns * NS, pin_ns * NS, load_pf,
                                         reference, limit, pin)
                found, calls = _search(bench, probe, start, limit, point)
                searches.append({"kind": kind, "pin": pin, "point": [related_ns, pin_ns], "calls": calls})
                for edge in edges:
                    tables[edge][i][j] = found[edge] / NS
                start = found
                if j == 0:
                    row_start = found
        if kind == "setup_rising":
            setups = {related_ns: max(tables[edge][i][0] or 0.0 for edge in edges) * NS
                      for i, related_ns in enumerate(axis)}
        entry = {"pin": pin, "related_pin": related, "timing_type": kind}
        if related == "CLK":
            entry.update({f"{edge}_ns": tables[edge] for edge in edges})
        else:
            # one RESET_B rise, whose constraint is the larger of the two clock phases
            entry["rise_ns"] = [[max(tables[edge][i][j] for edge in edges) if tables[edges[0]][i][j] is not None
                                 else None for j in range(len(axis))] for i in range(len(axis))]
            entry["phases_ns"] = tables
        constraints.append(entry)

    starts = {pin: {edge: FIRST_GUESS["pulse"] for edge in edges} for pin, _, edges in pulses}
    widths = {pin: {} for pin, _, _ in pulses}
    # A pulse search stops past the input ramp plus the slowest of clock-to-Q and the pin's own delay
    # to Q, and for CLK plus the setup of D as well, because a low CLK pulse must let the master take D.
    # No entry is narrower than one full ramp, so one run at that floor comes first and a search
    # follows only where it fails.
    for i, transition_ns in enumerate(axis):
        reference = references[transition_ns]
        for pin, make, edges in pulses:
            if not wanted(only, ("min_pulse_width", pin, i, None)):
                continue
            limit = transition_ns * NS * FULL_RAMP + max(*reference.values(), (delays or {}).get(pin, 0.0))
            if pin == "CLK":
                limit += max(setups.get(transition_ns, 0.0), 0.0)
            point = f"{bench.cell.name} {bench.corner.name} min_pulse_width {pin}: {transition_ns} ns"
            probe = make(bench, transition_ns * NS, load_pf, limit, pin)
            found, calls = pulse_search(bench, probe, starts[pin], limit, ramp_floor(transition_ns * NS), point)
            searches.append({"kind": f"min_pulse_width {pin}", "point": [transition_ns], "calls": calls})
            starts[pin] = found
            levels = ({"high_ns": ("high_rise", "high_fall"), "low_ns": ("low_rise", "low_fall")} if pin == "CLK"
                      else {"low_ns": edges})
            for level, level_edges in levels.items():
                widths[pin].setdefault(level, [None] * len(axis))[i] = widest(found, level_edges) / NS
    pulse_widths = [{"pin": pin, **widths[pin]} for pin, _, _ in pulses]
    return constraints, pulse_widths, searches


def widest(found, edges):
    """The pulse that every run stores with: the widest of the runs' least widths."""
    return max(found[edge] for edge in edges)
