from eftune.cells.dff import BAND as FLIPFLOP_BAND
from eftune.cells.dff import dffrx1
from eftune.cells.dffsr import dffsrx1
from eftune.cells.inverter import bufx2, invx1
from eftune.cells.tap import fill1, tap

DFFRX1_KEYS = ["MN_CLKN", "MP_CLKN", "MN_CLKP", "MP_CLKP", "MN_TG1", "MP_TG1", "MN_M1A", "MN_M1B",
               "MP_M1A", "MP_M1B", "MN_MF", "MP_MF", "MN_TG2", "MP_TG2", "MN_TG3", "MP_TG3", "MN_S",
               "MP_S", "MN_SFA", "MN_SFB", "MP_SFA", "MP_SFB", "MN_TG4", "MP_TG4", "MN_Q", "MP_Q"]
DFFSRX1_KEYS = ["MN_CLKN", "MP_CLKN", "MN_CLKP", "MP_CLKP", "MN_RST", "MP_RST", "MP_D", "MP_TG1",
                "MN_TG1", "MN_D", "MN_M1A", "MN_M1B", "MN_M1C", "MP_M1A", "MP_M1B", "MP_M1C", "MN_MF",
                "MP_MF", "MN_TG2", "MP_TG2", "MN_TG3", "MP_TG3", "MN_S", "MP_S", "MN_SFA", "MN_SFB",
                "MN_SFC", "MP_SFA", "MP_SFB", "MP_SFC", "MN_TG4", "MP_TG4", "MN_Q", "MP_Q"]

# cell name: generator, the device keys of its width vector, and the widest devices it can draw
GENERATORS = {
    "INVX1": (invx1, ["MN", "MP"], None),
    "BUFX2": (bufx2, ["MN1", "MP1", "MN2", "MP2"], None),
    "TAP": (tap, [], None),
    "FILL1": (fill1, [], None),
    "DFFRX1": (dffrx1, DFFRX1_KEYS, FLIPFLOP_BAND),
    "DFFSRX1": (dffsrx1, DFFSRX1_KEYS, FLIPFLOP_BAND),
}
