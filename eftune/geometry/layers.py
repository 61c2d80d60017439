# sky130 layer names, GDS layer and datatype

DRAWING = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon1": (66, 44),
    "npc": (95, 20),
    "li1": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "hvtp": (78, 44),
    "areaid.sc": (81, 4),
    "prBoundary": (235, 4),
}

# Label text and pin purposes, as Magic's GDS output writes them. The substrate has no
# drawn layer of its own here, so a label on it goes to the pwell text and pin layers.
LABEL = {
    "nwell": ((64, 5), (64, 16)),
    "pwell": ((64, 59), (122, 16)),
    "li1": ((67, 5), (67, 16)),
    "met1": ((68, 5), (68, 16)),
}


def gds_layer(name):
    try:
        return DRAWING[name]
    except KeyError:
        raise ValueError(f"unknown layer {name!r}") from None
