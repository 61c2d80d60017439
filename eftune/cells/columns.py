"""Rows of shared-diffusion columns, routed on li1 and met1 by a plan written per cell.

A cell is a list of islands of diffusion. Each island alternates contact columns and gate
columns; nfets sit on the template's nfet band and pfets on the pfet band, so every gate
column can carry one nfet and one pfet. Nets are joined by vertical li1 (straps and risers
on contact columns, pads on gate columns) and horizontal met1 rows at fixed heights.
"""

from dataclasses import dataclass, field

from eftune.cells.devices import CUT, GATE, HALF_CUT, contact_stack, gate_contact
from eftune.cells.frame import body_labels, new_cell, rails, wells
from eftune.geometry.rules import rule

RAILS = ("VGND", "VPWR")

# Contact column to gate centre: 'wide' keeps li1 on the column clear of a gate pad at any
# height, 'narrow' is the least that licon.11 allows and suits rail contacts only.
WIDE = CUT + rule("li.3")
NARROW = GATE // 2 + rule("licon.11") + HALF_CUT
DIFF_PAST_CUT = HALF_CUT + rule("licon.5a")
ISLAND_GAP = 2 * DIFF_PAST_CUT + rule("difftap.3")
# contact to the narrower of two gates of different W
STEP = GATE // 2 + rule("poly.4") + DIFF_PAST_CUT
# gate to gate across a contact when their pads' npc would otherwise stand closer than npc.2
PAD_PAIR = 2 * (HALF_CUT + rule("npc.enclosure")) + rule("npc.2")

# Magic grows met1 past an mcon by m1.4 across the wire and m1.5 along it
MET1_HALF = HALF_CUT + rule("m1.4")
MET1_END = HALF_CUT + rule("m1.5")


@dataclass
class Contact:
    n: str = None
    p: str = None
    narrow: bool = False


@dataclass
class Gate:
    n: tuple = None  # (width key, gate net)
    p: tuple = None


@dataclass
class Plan:
    """Where each net meets met1: rows by name, and the pieces that reach them."""

    rows: dict
    pads: dict = field(default_factory=dict)  # (gate, side or 'both'): (row, met1 or not)
    jogs: list = field(default_factory=list)  # (gate, gate, row): poly from one n-part to the other p-part
    bars: list = field(default_factory=list)  # (gate, gate, row): poly joining two gates at a pad
    risers: dict = field(default_factory=dict)  # (contact, side): row
    taps: dict = field(default_factory=dict)  # contact: [rows] where a strap meets met1
    drops: dict = field(default_factory=dict)  # (gate, side or 'both'): row that li1 from the pad reaches
    pins: dict = field(default_factory=dict)  # port: (column, y track index)


def _contact_li1(template, island, position, index, plan, widths):
    """Vertical spans of li1 on a contact column: its stacks, rails, risers and strap."""
    column = island[position]
    rows = plan.rows
    spans = {}
    for side in ("n", "p"):
        net = getattr(column, side)
        if net is None:
            continue
        height = max(widths[getattr(island[p], side)[0]] for p in (position - 1, position + 1)
                     if 0 <= p < len(island) and isinstance(island[p], Gate))
        if side == "n":
            y0 = template.nm("devices", "nfet_bottom")
            y1 = y0 + height
        else:
            y1 = template.nm("devices", "pfet_top")
            y0 = y1 - height
        bottoms = contact_stack(y0, y1)
        low, high = bottoms[0] - HALF_CUT, bottoms[-1] + CUT + HALF_CUT
        if net == "VGND":
            low = 0
        if net == "VPWR":
            high = template.row_height
        riser = plan.risers.get((index, side))
        if riser:
            low, high = min(low, rows[riser] - HALF_CUT), max(high, rows[riser] + HALF_CUT)
        spans[side] = (net, low, high)
    if "n" in spans and "p" in spans and spans["n"][0] == spans["p"][0]:
        return [(spans["n"][1], spans["p"][2])]
    return [(low, high) for _, low, high in spans.values()]


def _pad_rows(index, plan):
    """Rows of a gate column's poly pads, by side ('n', 'p' or 'both')."""
    return {side: plan.pads[(index, side)][0] for side in ("both", "n", "p")
            if (index, side) in plan.pads}


def _gate_li1(index, plan):
    """Vertical spans of li1 on a gate column: its pads and the li1 that drops from them."""
    rows = plan.rows
    spans = []
    for side, row in _pad_rows(index, plan).items():
        y = rows[row]
        low, high = y - CUT, y + CUT
        drop = plan.drops.get((index, side))
        if drop:
            low, high = min(low, rows[drop] - HALF_CUT), max(high, rows[drop] + HALF_CUT)
        spans.append((low, high))
    return spans


def _apart(first, second, gap):
    return all(b_low - a_high >= gap or a_low - b_high >= gap
               for a_low, a_high in first for b_low, b_high in second)


def _pitch(template, island, contact, gate, indices, plan, widths):
    """Contact to gate centres: the least that licon.11 allows where their li1 keeps li.3
    apart, else room for li1 on both at any height."""
    contact_li1 = _contact_li1(template, island, contact, indices[contact], plan, widths)
    if not _apart(contact_li1, _gate_li1(indices[gate], plan), rule("li.3")):
        return WIDE
    # a contact's diffusion takes its wider gate's W, and the narrower gate's poly end
    # must then keep poly.4 from that step
    for side in ("n", "p"):
        if getattr(island[contact], side) is None:
            continue
        wider = max(widths[getattr(island[p], side)[0]] for p in (contact - 1, contact + 1)
                    if 0 <= p < len(island) and isinstance(island[p], Gate))
        if widths[getattr(island[gate], side)[0]] < wider:
            return STEP
    return NARROW


def _pads_clash(first, second, plan):
    """Pads of two gates across one contact on rows closer than two apart."""
    order = list(plan.rows)
    for row_a in _pad_rows(first, plan).values():
        for row_b in _pad_rows(second, plan).values():
            if abs(order.index(row_a) - order.index(row_b)) < 2:
                return True
    return False


def place(template, islands, widths, plan):
    """x of every column; returns [(index, column, x)] per island and the cell width in sites."""
    margin = template.nm("devices", "side_margin") + DIFF_PAST_CUT
    placed = []
    x = margin
    index = 0
    for island_number, island in enumerate(islands):
        row = []
        indices = list(range(index, index + len(island)))
        for position, column in enumerate(island):
            if position:
                if isinstance(column, Contact):
                    step = _pitch(template, island, position, position - 1, indices, plan, widths)
                else:
                    step = _pitch(template, island, position - 1, position, indices, plan, widths)
                    # pads of the gate two columns back on a neighbouring row need poly.2
                    # and npc spacing, which a narrow pair of pitches does not give
                    if position >= 2 and _pads_clash(index - 2, index, plan):
                        step = max(step, PAD_PAIR - (x - row[-2][2]))
                x += step
            elif island_number:
                x += ISLAND_GAP
            row.append((index, column, x))
            index += 1
        placed.append(row)
    right = x + margin
    site = template.site_width
    return placed, -(-right // site)


def build(template, name, ports, islands, plan, widths, lef_class="CORE"):
    placed, sites = place(template, islands, widths, plan)
    cell = new_cell(template, name, sites, ports, lef_class)
    wells(cell, template)
    rails(cell, template)
    body_labels(cell, template)

    n_bottom = template.nm("devices", "nfet_bottom")
    p_top = template.nm("devices", "pfet_top")
    endcap = rule("poly.8")
    rows = plan.rows
    columns = {index: (column, x) for island in placed for index, column, x in island}
    mcons = []  # (net, row name, x)

    def width(gate, side):
        device = getattr(gate, side)
        return widths[device[0]] if device else 0

    def band(side, height):
        return (n_bottom, n_bottom + height) if side == "n" else (p_top - height, p_top)

    for island in placed:
        # diffusion: gate channels and links at the gate's W, contact regions at the larger W
        for side in ("n", "p"):
            for position, (index, column, x) in enumerate(island):
                if isinstance(column, Gate):
                    w = width(column, side)
                    if not w:
                        raise ValueError(f"{name}: gate column {index} has no {side} device")
                    left = island[position - 1][2] - DIFF_PAST_CUT
                    right = island[position + 1][2] + DIFF_PAST_CUT
                    cell.add("diff", left, *band(side, w)[:1], right, band(side, w)[1])
                else:
                    neighbours = [width(island[p][1], side) for p in (position - 1, position + 1)
                                  if 0 <= p < len(island)]
                    h = max(neighbours)
                    y0, y1 = band(side, h)
                    cell.add("diff", x - DIFF_PAST_CUT, y0, x + DIFF_PAST_CUT, y1)

        for position, (index, column, x) in enumerate(island):
            if isinstance(column, Contact):
                _contact(cell, template, island, position, plan, rows, mcons, width, band)
            else:
                _gate(cell, index, column, x, plan, rows, mcons, n_bottom, p_top, endcap)

    # poly jogs and bars
    for first, second, row in plan.jogs:
        (_, xa), (_, xb) = columns[first], columns[second]
        y = rows[row]
        cell.add("poly", min(xa, xb) - GATE // 2, y - GATE // 2, max(xa, xb) + GATE // 2, y + GATE // 2)
    for first, second, row in plan.bars:
        (_, xa), (_, xb) = columns[first], columns[second]
        y = rows[row]
        across = HALF_CUT + rule("licon.8")
        along = HALF_CUT + rule("licon.8a")
        cell.add("poly", min(xa, xb) - across, y - along, max(xa, xb) + across, y + along)

    # met1 rows
    segments = {}
    for net, row, x in mcons:
        y = rows[row]
        cell.add("mcon", x - HALF_CUT, y - HALF_CUT, x + HALF_CUT, y + HALF_CUT)
        low, high = segments.get((net, row), (x, x))
        segments[(net, row)] = (min(low, x), max(high, x))
    for (net, row), (low, high) in segments.items():
        y = rows[row]
        cell.add("met1", low - MET1_END, y - MET1_HALF, high + MET1_END, y + MET1_HALF)
    _check_rows(name, segments)

    # pins: an li1 stub from the column to a neighbouring li1 track, labelled at the crossing
    li1 = _li1_columns(template, islands, placed, plan, widths)
    for port, (index, track) in plan.pins.items():
        column, x = columns[index]
        y = template.track_y(track)
        crossing = _pin_crossing(template, name, port, index, y, li1)
        if crossing != x:
            cell.add("li1", min(x, crossing) - HALF_CUT, y - HALF_CUT,
                     max(x, crossing) + HALF_CUT, y + HALF_CUT)
        direction = "output" if port == ports[-1] else "input"
        cell.label(port, "li1", crossing - HALF_CUT, y - HALF_CUT, crossing + HALF_CUT,
                   y + HALF_CUT, direction=direction)
    return cell


def _li1_columns(template, islands, placed, plan, widths):
    """x and vertical li1 spans of every column, by column index."""
    found = {}
    for island, row in zip(islands, placed):
        for position, (index, column, x) in enumerate(row):
            if isinstance(column, Contact):
                spans = _contact_li1(template, island, position, index, plan, widths)
            else:
                spans = _gate_li1(index, plan)
            found[index] = (x, spans)
    return found


def _pin_crossing(template, name, port, index, y, li1):
    """The nearer of the two li1 tracks beside the column (the lower at equal distance) whose
    stub keeps li.3 from the li1 of every other column."""
    x, spans = li1[index]
    label = [(y - HALF_CUT, y + HALF_CUT)]
    if not any(low <= y - HALF_CUT and y + HALF_CUT <= high for low, high in spans):
        raise ValueError(f"{name}: pin {port} is on column {index}, which has no li1 at y = {y} nm")
    first = template.li1_x(0)
    pitch = template.nm("vertical_tracks", "li1_pitch")
    below = first + max(0, (x - first) // pitch) * pitch
    space = rule("li.3")
    for crossing in sorted((below, below + pitch), key=lambda track: (abs(track - x), track)):
        left, right = min(x, crossing) - HALF_CUT, max(x, crossing) + HALF_CUT
        if all(other == index or other_x - HALF_CUT - right >= space
               or left - other_x - HALF_CUT >= space or _apart(label, other_spans, space)
               for other, (other_x, other_spans) in li1.items()):
            return crossing
    raise ValueError(f"{name}: pin {port} on column {index} has no li1 track that its stub reaches "
                     f"clear of its neighbours")


def _check_rows(name, segments):
    by_row = {}
    for (net, row), span in segments.items():
        by_row.setdefault(row, []).append((span, net))
    for row, spans in by_row.items():
        spans.sort()
        for ((_, high), net), ((low, _), other) in zip(spans, spans[1:]):
            if low - high < 2 * MET1_END + rule("m1.2"):
                raise ValueError(f"{name}: met1 row {row} has {net} and {other} too close")


def _contact(cell, template, island, position, plan, rows, mcons, width, band):
    index, column, x = island[position]
    spans = {}
    for side in ("n", "p"):
        net = getattr(column, side)
        if net is None:
            continue
        neighbours = [width(island[p][1], side) for p in (position - 1, position + 1)
                      if 0 <= p < len(island)]
        y0, y1 = band(side, max(neighbours))
        bottoms = contact_stack(y0, y1)
        for b in bottoms:
            cell.add("licon1", x - HALF_CUT, b, x + HALF_CUT, b + CUT)
        low, high = bottoms[0] - HALF_CUT, bottoms[-1] + CUT + HALF_CUT

        # rails, risers and met1 at the diffusion rows
        if net == "VGND":
            low = 0
        if net == "VPWR":
            high = cell.height
        riser = plan.risers.get((index, side))
        if riser:
            y = rows[riser]
            low, high = min(low, y - HALF_CUT), max(high, y + HALF_CUT)
            mcons.append((net, riser, x))
        spans[side] = (net, low, high)

    if "n" in spans and "p" in spans and spans["n"][0] == spans["p"][0]:
        net = spans["n"][0]
        spans = {"strap": (net, spans["n"][1], spans["p"][2])}
        for row in plan.taps.get(index, []):
            mcons.append((net, row, x))
    elif plan.taps.get(index):
        raise ValueError(f"contact column {index} is no strap, so it cannot meet met1 there")
    for net, low, high in spans.values():
        cell.add("li1", x - HALF_CUT, low, x + HALF_CUT, high)


def _gate(cell, index, column, x, plan, rows, mcons, n_bottom, p_top, endcap):
    half = GATE // 2
    along = HALF_CUT + rule("licon.8a")

    # one poly line for an nfet and pfet that share their gate net
    if column.n[1] == column.p[1]:
        cell.add("poly", x - half, n_bottom - endcap, x + half, p_top + endcap)
        pad = plan.pads.get((index, "both"))
        if pad:
            gate_contact(cell, x, rows[pad[0]])
            if pad[1]:
                mcons.append((column.n[1], pad[0], x))
            _drop(cell, x, rows[pad[0]], plan.drops.get((index, "both")), column.n[1], rows, mcons)
        elif not any(index in (a, b) for a, b, _ in plan.bars):
            raise ValueError(f"gate column {index} meets nothing")
        return

    # split gate: each part ends at its pad or at a jog to the neighbouring gate
    for side in ("n", "p"):
        net = getattr(column, side)[1]
        pad = plan.pads.get((index, side))
        jog = next((r for a, b, r in plan.jogs if (a, b)[side == "p"] == index), None)
        if pad is None and jog is None:
            raise ValueError(f"gate column {index} {side} part meets nothing")
        y = rows[pad[0] if pad else jog]
        reach = along if pad else half
        if side == "n":
            cell.add("poly", x - half, n_bottom - endcap, x + half, y + reach)
        else:
            cell.add("poly", x - half, y - reach, x + half, p_top + endcap)
        if not pad:
            continue
        gate_contact(cell, x, y)
        if pad[1]:
            mcons.append((net, pad[0], x))
        _drop(cell, x, y, plan.drops.get((index, side)), net, rows, mcons)


def _drop(cell, x, y, drop, net, rows, mcons):
    """li1 from a pad at y up or down to the met1 row `drop`, if any."""
    if not drop:
        return
    y2 = rows[drop]
    cell.add("li1", x - HALF_CUT, min(y, y2) - HALF_CUT, x + HALF_CUT, max(y, y2) + HALF_CUT)
    mcons.append((net, drop, x))
