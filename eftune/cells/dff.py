from eftune.cells.columns import Contact, Gate, Plan, build

PORTS_DFFR = ["CLK", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"]

# met1 rows, nm: N and P over the diffusion, R1 to R5 in the gap between them, 0.37 um apart
# so that mcon landings on neighbouring rows keep m1.2
ROWS = {"N": 510, "R1": 1190, "R2": 1560, "R3": 1930, "R4": 2300, "R5": 2670, "P": 3570}

# The flip-flops keep their devices short of the full bands so that a gate pad fits on
# every row from R1 to R5. The output stage has no pad above R2, so its pfets may be wider.
BAND = {"nfet": 520, "pfet": 720, "MP_S": 840, "MP_Q": 840}


def gate(n_key, p_key, net, p_net=None):
    return Gate((n_key, net), (p_key, p_net or net))


DFFR_ISLANDS = [
    # clock pair
    [Contact("clkn", "clkn"), gate("MN_CLKN", "MP_CLKN", "CLK"), Contact("VGND", "VPWR", narrow=True),
     gate("MN_CLKP", "MP_CLKP", "clkn"), Contact("clkp", "clkp")],
    # master: TG1, TG2, the feedback inverter and the NAND with RESET_B
    [Contact("D", "D"), gate("MN_TG1", "MP_TG1", "clkn", "clkp"), Contact("m", "m"),
     gate("MN_TG2", "MP_TG2", "clkp", "clkn"), Contact("mf", "mf"), gate("MN_MF", "MP_MF", "mb"),
     Contact("VGND", "VPWR"), gate("MN_M1B", "MP_M1B", "RESET_B"), Contact(None, "mb"),
     gate("MN_M1A", "MP_M1A", "m"), Contact("mb", "VPWR")],
    # slave: TG3, TG4 and the feedback NAND with RESET_B
    [Contact("mb", "mb"), gate("MN_TG3", "MP_TG3", "clkp", "clkn"), Contact("s", "s"),
     gate("MN_TG4", "MP_TG4", "clkn", "clkp"), Contact("sf", "sf"), gate("MN_SFA", "MP_SFA", "sb"),
     Contact(None, "VPWR", narrow=True), gate("MN_SFB", "MP_SFB", "RESET_B"), Contact("VGND", "sf")],
    # slave inverter and output
    [Contact("sb", "sb"), gate("MN_S", "MP_S", "s"), Contact("VGND", "VPWR"), gate("MN_Q", "MP_Q", "s"),
     Contact("Q", "Q")],
]

# clkp reaches TG2's pad on R1 as well as on R5, and mb crosses to the slave on N as well as
# on R4, so that no li1 from a pad or riser fills the gap beside a strap that steps around pads.
DFFR_PLAN = Plan(
    rows=ROWS,
    pads={
        (1, "both"): ("R1", False), (3, "both"): ("R3", True),
        (6, "n"): ("R3", True), (6, "p"): ("R5", True), (8, "n"): ("R1", True),
        (10, "both"): ("R4", True), (12, "both"): ("R1", True), (14, "both"): ("R3", False),
        (17, "n"): ("R1", False), (19, "n"): ("R3", True), (19, "p"): ("R5", True),
        (21, "both"): ("R4", True), (23, "both"): ("R1", True), (26, "both"): ("R2", True),
    },
    jogs=[(6, 8, "R3"), (19, 17, "R3")],
    bars=[(26, 28, "R2")],
    drops={(14, "both"): "R2", (17, "n"): "R5"},
    risers={(13, "p"): "R4", (15, "n"): "N", (24, "p"): "P"},
    taps={0: ["R3"], 4: ["R1", "R5"], 7: ["R2"], 16: ["N", "R4"], 18: ["R2"], 20: ["P"], 25: ["R4"]},
    pins={"CLK": (1, 3), "D": (5, 2), "RESET_B": (12, 3), "Q": (29, 5)},
)


def dffrx1(template, widths):
    return build(template, "DFFRX1", PORTS_DFFR, DFFR_ISLANDS, DFFR_PLAN, widths)
