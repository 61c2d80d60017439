from eftune.cells.devices import CUT, GATE, HALF_CUT, contact_column, gate_contact
from eftune.cells.frame import body_labels, new_cell, rails, wells
from eftune.geometry.rules import rule

PORTS_INV = ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
PORTS_BUF = ["A", "VGND", "VNB", "VPB", "VPWR", "X"]

# Source contact, gate and drain contact sit at fixed offsets from the gate centre
TO_CONTACT = GATE // 2 + rule("licon.11") + HALF_CUT
DIFF_END = TO_CONTACT + HALF_CUT + rule("licon.5a")
# The drain strap passes the gate's li1 pad at li.3
STRAP = HALF_CUT + rule("li.3")


def chain(template, name, sites, ports, stages, widths):
    """Inverter stages in a row, each driving the next; the first gate is the input pin."""
    cell = new_cell(template, name, sites, ports)
    wells(cell, template)
    rails(cell, template)
    body_labels(cell, template)

    n_bottom = template.nm("devices", "nfet_bottom")
    p_top = template.nm("devices", "pfet_top")
    pin_y = template.track_y(template["pins"]["row"])
    endcap = rule("poly.8")
    spacing = rule("difftap.3")

    gate = template.li1_x(1)
    previous_strap = None
    for index, (n_key, p_key) in enumerate(stages):
        wn, wp = widths[n_key], widths[p_key]
        source, drain = gate - TO_CONTACT, gate + TO_CONTACT

        # diffusion and gate
        cell.add("diff", gate - DIFF_END, n_bottom, gate + DIFF_END, n_bottom + wn)
        cell.add("diff", gate - DIFF_END, p_top - wp, gate + DIFF_END, p_top)
        cell.add("poly", gate - GATE // 2, n_bottom - endcap, gate + GATE // 2, p_top + endcap)
        pad = gate_contact(cell, gate, pin_y)

        # sources to the rails
        low, _ = contact_column(cell, source, n_bottom, n_bottom + wn)
        cell.add("li1", source - HALF_CUT, 0, source + HALF_CUT, low)
        _, high = contact_column(cell, source, p_top - wp, p_top)
        cell.add("li1", source - HALF_CUT, high, source + HALF_CUT, cell.height)

        # drains joined by a strap that clears the gate pad
        n_low, _ = contact_column(cell, drain, n_bottom, n_bottom + wn)
        _, p_high = contact_column(cell, drain, p_top - wp, p_top)
        strap_left = gate + STRAP
        strap_right = strap_left + CUT

        if index == 0:
            cell.label("A", "li1", *pad, direction="input")
        else:
            cell.add("li1", previous_strap, pin_y - HALF_CUT, pad[2], pin_y + HALF_CUT)

        last = index == len(stages) - 1
        if last:
            track = 0
            while template.li1_x(track) - HALF_CUT < strap_left:
                track += 1
            out_x = template.li1_x(track)
            strap_right = max(strap_right, out_x + HALF_CUT)
            cell.label(ports[-1], "li1", out_x - HALF_CUT, pin_y - HALF_CUT, out_x + HALF_CUT,
                       pin_y + HALF_CUT, direction="output")
        cell.add("li1", strap_left, n_low, strap_right, p_high)
        previous_strap = strap_left

        gate = gate + DIFF_END * 2 + spacing

    right = max(r.x1 for r in cell.rects if r.layer in ("diff", "li1") and r.x0 > 0)
    needed = right + rule("difftap.3") // 2
    if needed > cell.width:
        raise ValueError(f"{name} needs {needed} nm but has {cell.width} nm")
    return cell


def invx1(template, widths):
    return chain(template, "INVX1", 3, PORTS_INV, [("MN", "MP")], widths)


def bufx2(template, widths):
    return chain(template, "BUFX2", 5, PORTS_BUF, [("MN1", "MP1"), ("MN2", "MP2")], widths)
