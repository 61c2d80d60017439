from eftune.cells.devices import HALF_CUT
from eftune.cells.frame import body_labels, new_cell, rails, wells
from eftune.geometry.rules import rule

PORTS_TAP = ["VGND", "VPWR"]
PORTS_FILL = ["VGND", "VNB", "VPB", "VPWR"]

# Tap diffusion height, enough for one licon with licon.7 at both ends
TAP_HEIGHT = 2 * HALF_CUT + 2 * rule("licon.7") + 70


def tap(template, widths=None):
    """Ties the nwell to VPWR and the substrate to VGND, two sites wide."""
    cell = new_cell(template, "TAP", 2, PORTS_TAP, "CORE WELLTAP")
    wells(cell, template, implants="tap")
    rails(cell, template)

    margin = template.nm("wells", "implant_edge_margin") + rule("nsd.5a")
    side = template.nm("devices", "side_margin")
    x = cell.width // 2

    # p+ tap to VGND
    bottom = margin
    cell.add("tap", side, bottom, cell.width - side, bottom + TAP_HEIGHT)
    centre = bottom + TAP_HEIGHT // 2
    cell.add("licon1", x - HALF_CUT, centre - HALF_CUT, x + HALF_CUT, centre + HALF_CUT)
    cell.add("li1", x - HALF_CUT, 0, x + HALF_CUT, centre + 2 * HALF_CUT)

    # n+ tap to VPWR
    top = cell.height - margin
    cell.add("tap", side, top - TAP_HEIGHT, cell.width - side, top)
    centre = top - TAP_HEIGHT // 2
    cell.add("licon1", x - HALF_CUT, centre - HALF_CUT, x + HALF_CUT, centre + HALF_CUT)
    cell.add("li1", x - HALF_CUT, centre - 2 * HALF_CUT, x + HALF_CUT, cell.height)
    return cell


def fill1(template, widths=None):
    """One site of rails, wells and implants."""
    cell = new_cell(template, "FILL1", 1, PORTS_FILL, "CORE SPACER")
    wells(cell, template)
    rails(cell, template)
    body_labels(cell, template)
    return cell
