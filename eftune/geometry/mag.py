import klayout.db as kdb

# Magic keeps 5 nm units under "magscale 1 2"
UNIT_NM = 5

# Magic regrows these from diffusion and the cell box on GDS output, so they go in as
# mask hints and never as paint.
HINTS = {"nsdm": "NSDM", "psdm": "PSDM", "hvtp": "HVTP", "areaid.sc": "STDCELL"}

# Magic derives these from the contacts and the FIXED_BBOX
DERIVED = {"npc", "prBoundary"}

# Paint sections in the order Magic itself writes them
ORDER = ["nwell", "pwell", "scnmos", "scpmoshvt", "ndiff", "pdiff", "psubdiff", "nsubdiff",
         "ndiffc", "pdiffc", "psubdiffcont", "nsubdiffcont", "poly", "polycont", "locali",
         "viali", "metal1"]

LABEL_TYPE = {"nwell": "nwell", "pwell": "pwell", "li1": "locali", "met1": "metal1"}


def _region(cell, layer):
    region = kdb.Region()
    for r in cell.on(layer):
        region.insert(kdb.Box(r.x0, r.y0, r.x1, r.y1))
    return region.merged()


def magic_paint(cell):
    """Splits the cell's kit-layer rectangles into Magic's sky130 paint types."""
    diff = _region(cell, "diff")
    tap = _region(cell, "tap")
    poly = _region(cell, "poly")
    licon = _region(cell, "licon1")
    li1 = _region(cell, "li1")
    mcon = _region(cell, "mcon")
    nsdm = _region(cell, "nsdm")
    psdm = _region(cell, "psdm")
    hvtp = _region(cell, "hvtp")

    ndiff_all = diff & nsdm
    pdiff_all = diff & psdm
    ptap = tap & psdm
    ntap = tap & nsdm
    stray = (diff - ndiff_all - pdiff_all) + (tap - ptap - ntap)
    if not stray.is_empty():
        raise ValueError(f"{cell.name}: diffusion outside both implants at {stray.bbox()}")
    if not (poly & pdiff_all - hvtp).is_empty():
        raise ValueError(f"{cell.name}: a pfet outside hvtp")

    paint = {
        "nwell": _region(cell, "nwell"),
        "pwell": _region(cell, "pwell"),
        "scnmos": poly & ndiff_all,
        "scpmoshvt": poly & pdiff_all,
        "ndiff": ndiff_all - poly - licon,
        "pdiff": pdiff_all - poly - licon,
        "psubdiff": ptap - licon,
        "nsubdiff": ntap - licon,
        "ndiffc": licon & ndiff_all,
        "pdiffc": licon & pdiff_all,
        "psubdiffcont": licon & ptap,
        "nsubdiffcont": licon & ntap,
        "poly": poly - diff - licon,
        "polycont": licon & poly - diff,
        "locali": li1 - licon - mcon,
        "viali": mcon,
        "metal1": _region(cell, "met1") - mcon,
    }
    loose = licon - diff - tap - poly
    if not loose.is_empty():
        raise ValueError(f"{cell.name}: licon on neither diffusion nor poly at {loose.bbox()}")
    return paint


def _boxes(region):
    boxes = []
    for polygon in region.merged().each():
        for piece in polygon.decompose_trapezoids(kdb.Polygon.TD_htrapezoids):
            box = piece.bbox()
            if kdb.Polygon(box).area() != piece.area():
                raise ValueError(f"non-rectangular piece {piece}")
            boxes.append(box)
    return sorted(boxes, key=lambda b: (b.bottom, b.left))


def _units(value):
    if value % UNIT_NM:
        raise ValueError(f"{value} nm is off Magic's {UNIT_NM} nm grid")
    return value // UNIT_NM


def _box_text(box):
    return " ".join(str(_units(v)) for v in (box.left, box.bottom, box.right, box.top))


def mag_text(cell):
    cell.check_ports()
    paint = magic_paint(cell)
    lines = ["magic", "tech sky130A", "magscale 1 2", "timestamp 0"]

    for kind in ORDER:
        boxes = _boxes(paint[kind])
        if boxes:
            lines.append(f"<< {kind} >>")
            lines += [f"rect {_box_text(b)}" for b in boxes]

    lines.append("<< labels >>")
    for label in sorted(cell.labels, key=lambda l: l.index):
        box = kdb.Box(label.x0, label.y0, label.x1, label.y1)
        lines.append(f"flabel {LABEL_TYPE[label.layer]} s {_box_text(box)} 0 FreeSans 200 0 0 0 {label.text}")
        lines.append(f"port {label.index} nsew {label.use} {label.direction}")

    lines.append("<< properties >>")
    lines.append(f"string FIXED_BBOX 0 0 {_units(cell.width)} {_units(cell.height)}")
    lines.append(f"string LEFclass {cell.lef_class}")
    lines.append(f"string LEFsite {cell.site}")
    lines.append("string LEFsymmetry X Y")
    for layer, hint in HINTS.items():
        boxes = _boxes(_region(cell, layer))
        if boxes:
            lines.append(f"string MASKHINTS_{hint} " + " ".join(_box_text(b) for b in boxes))
    lines.append("<< end >>")
    return "\n".join(lines) + "\n"


def write_mag(cell, path):
    with open(path, "w") as handle:
        handle.write(mag_text(cell))
