from eftune.cells.columns import Contact, Plan, build
from eftune.cells.dff import ROWS, gate

PORTS_DFFSR = ["CLK", "D", "RESET_B", "SET_B", "VGND", "VNB", "VPB", "VPWR", "Q"]

DFFSR_ISLANDS = [
    # slave inverter and output
    [Contact("sb", "sb"), gate("MN_S", "MP_S", "s"), Contact("VGND", "VPWR"), gate("MN_Q", "MP_Q", "sb"),
     Contact("Q", "Q")],
    # slave AOI, TG4, TG3 and master AOI
    [Contact("sf", "y2"), gate("MN_SFA", "MP_SFA", "sb"), Contact(None, "VPWR"),
     gate("MN_SFB", "MP_SFB", "SET_B"), Contact("VGND", "y2"), gate("MN_SFC", "MP_SFC", "rst"),
     Contact("sf", "sf"), gate("MN_TG4", "MP_TG4", "clkn", "clkp"), Contact("s", "s"),
     gate("MN_TG3", "MP_TG3", "clkp", "clkn"), Contact("mb", "mb"), gate("MN_M1C", "MP_M1C", "rst"),
     Contact("VGND", "y1"), gate("MN_M1B", "MP_M1B", "SET_B"), Contact(None, "VPWR"),
     gate("MN_M1A", "MP_M1A", "m"), Contact("mb", "y1")],
    # master feedback, TG2, the clocked input inverter and the clkp inverter
    [Contact("VGND", "VPWR"), gate("MN_MF", "MP_MF", "mb"), Contact("mf", "mf"),
     gate("MN_TG2", "MP_TG2", "clkp", "clkn"), Contact("m", "m"), gate("MN_TG1", "MP_TG1", "clkn", "clkp"),
     Contact(None, None), gate("MN_D", "MP_D", "D"), Contact("VGND", "VPWR"),
     gate("MN_CLKP", "MP_CLKP", "clkn"), Contact("clkp", "clkp")],
    # rst and clkn inverters
    [Contact("rst", "rst"), gate("MN_RST", "MP_RST", "RESET_B"), Contact("VGND", "VPWR"),
     gate("MN_CLKN", "MP_CLKN", "CLK"), Contact("clkn", "clkn")],
]

DFFSR_PLAN = Plan(
    rows=ROWS,
    pads={
        (1, "both"): ("R1", True), (6, "both"): ("R3", True), (8, "both"): ("R5", False),
        (10, "both"): ("R1", False), (12, "n"): ("R3", True), (12, "p"): ("R5", True),
        (14, "n"): ("R1", False), (16, "both"): ("R4", True), (18, "both"): ("R2", True),
        (20, "both"): ("R4", False), (23, "both"): ("R3", False), (25, "n"): ("R1", False),
        (27, "n"): ("R3", True), (27, "p"): ("R5", True), (29, "both"): ("R1", False),
        (31, "both"): ("R3", True), (34, "both"): ("R3", False), (36, "both"): ("R1", False),
    },
    jogs=[(12, 14, "R3"), (27, 25, "R3")],
    # Q's gate has no pad of its own. The bar crosses the island gap to SFA's pad, so the
    # Q column keeps the narrow pitch, and at R3 it clears MP_Q even at 0.84 um.
    bars=[(3, 6, "R3")],
    drops={(8, "both"): "R2", (10, "both"): "R4", (14, "n"): "R5", (20, "both"): "R2",
           (23, "both"): "R1", (25, "n"): "R5", (34, "both"): "R5"},
    risers={(5, "n"): "N", (5, "p"): "P", (9, "p"): "P", (17, "p"): "P", (21, "n"): "R1",
            (21, "p"): "P"},
    taps={0: ["R3"], 11: ["N"], 13: ["R1"], 15: ["R1"], 26: ["R2"], 32: ["R5"], 33: ["R4"],
          37: ["R3"]},
    pins={"Q": (4, 7), "D": (29, 3), "CLK": (36, 3), "RESET_B": (34, 7), "SET_B": (18, 4)},
)


def dffsrx1(template, widths):
    return build(template, "DFFSRX1", PORTS_DFFSR, DFFSR_ISLANDS, DFFSR_PLAN, widths)
