from eftune.geometry import Cell
from eftune.geometry.rules import rule


def new_cell(template, name, sites, ports, lef_class="CORE"):
    return Cell(name, sites * template.site_width, template.row_height, ports, lef_class,
                template["site"]["name"])


def rails(cell, template):
    """met1 rails with an li1 strap and mcons on every site, centred on the row edges."""
    half = template.nm("rails", "width") // 2
    li_half = template.nm("rails", "li1_width") // 2
    cut = rule("ct.1")
    first = template.nm("rails", "mcon_first")
    pitch = template.nm("rails", "mcon_pitch")
    for y in (0, cell.height):
        cell.add("met1", 0, y - half, cell.width, y + half)
        cell.add("li1", 0, y - li_half, cell.width, y + li_half)
        x = first
        while x + cut // 2 <= cell.width:
            cell.add("mcon", x - cut // 2, y - cut // 2, x + cut // 2, y + cut // 2)
            x += pitch

    ground, power = (0, cell.height)
    if "VGND" in cell.ports:
        cell.label("VGND", "met1", 0, ground - half, cell.width, ground + half, use="ground")
    if "VPWR" in cell.ports:
        cell.label("VPWR", "met1", 0, power - half, cell.width, power + half, use="power")


def wells(cell, template, implants="logic"):
    """nwell, implants, hvtp and the standard-cell marker, the same in every cell of a kind."""
    overhang = template.nm("wells", "nwell_overhang")
    nwell_bottom = template.nm("wells", "nwell_bottom")
    split = template.nm("wells", "implant_split")
    margin = template.nm("wells", "implant_edge_margin")
    top = cell.height
    cell.add("nwell", -overhang, nwell_bottom, cell.width + overhang, top + overhang)

    if implants == "logic":
        cell.add("nsdm", 0, margin, cell.width, split)
        cell.add("psdm", 0, split, cell.width, top - margin)
        cell.add("hvtp", 0, template.nm("wells", "hvtp_bottom"), cell.width, top - margin)
    elif implants == "tap":
        cell.add("psdm", 0, margin, cell.width, template.nm("wells", "tap_psdm_top"))
        cell.add("nsdm", 0, template.nm("wells", "tap_nsdm_bottom"), cell.width, top - margin)
    else:
        raise ValueError(f"unknown implant plan {implants!r}")

    cell.add("areaid.sc", 0, 0, cell.width, top)
    cell.add("prBoundary", 0, 0, cell.width, top)


def body_labels(cell, template):
    """VPB on the nwell and VNB on the substrate, where the cell has those ports."""
    x = template.li1_x(0)
    half = rule("ct.1") // 2
    if "VPB" in cell.ports:
        cell.label("VPB", "nwell", x - half, cell.height - half, x + half, cell.height + half,
                   use="power")
    if "VNB" in cell.ports:
        li_half = template.nm("rails", "li1_width") // 2
        cell.add("pwell", 0, -li_half, cell.width, template.nm("wells", "nwell_bottom"))
        cell.label("VNB", "pwell", x - half, -half, x + half, half, use="ground")
