from eftune.geometry.rules import rule

CUT = rule("licon.1")
HALF_CUT = CUT // 2
GATE = rule("poly.1a")


def floor_grid(value, grid=5):
    return value - value % grid


def contact_stack(y0, y1):
    """Licon bottoms for a column of contacts in the diffusion span y0..y1."""
    end = rule("licon.5c")
    pitch = CUT + rule("licon.2")
    count = max(1, (y1 - y0 - 2 * end + rule("licon.2")) // pitch)
    stack = count * CUT + (count - 1) * rule("licon.2")
    first = y0 + floor_grid((y1 - y0 - stack) // 2)
    return [first + k * pitch for k in range(count)]


def contact_column(cell, x, y0, y1):
    """Licons over diffusion y0..y1 centred on x, with their li1; returns the li1 span."""
    bottoms = contact_stack(y0, y1)
    for b in bottoms:
        cell.add("licon1", x - HALF_CUT, b, x + HALF_CUT, b + CUT)
    # li1 runs past the end cuts by more than li.5 so the shortest column meets li.6
    over = HALF_CUT
    low, high = bottoms[0] - over, bottoms[-1] + CUT + over
    cell.add("li1", x - HALF_CUT, low, x + HALF_CUT, high)
    return low, high


def gate_contact(cell, x, y):
    """Poly pad, licon, npc and li1 pad for a gate at x, centred on y."""
    across = HALF_CUT + rule("licon.8")
    along = HALF_CUT + rule("licon.8a")
    cell.add("poly", x - across, y - along, x + across, y + along)
    cell.add("licon1", x - HALF_CUT, y - HALF_CUT, x + HALF_CUT, y + HALF_CUT)
    grow = HALF_CUT + rule("npc.enclosure")
    cell.add("npc", x - grow, y - grow, x + grow, y + grow)
    cell.add("li1", x - HALF_CUT, y - CUT, x + HALF_CUT, y + CUT)
    return (x - HALF_CUT, y - CUT, x + HALF_CUT, y + CUT)
