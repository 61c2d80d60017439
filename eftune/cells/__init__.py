from eftune.cells.inverter import bufx2, invx1
from eftune.cells.tap import fill1, tap

# cell name: generator and the device keys of its width vector
GENERATORS = {
    "INVX1": (invx1, ["MN", "MP"]),
    "BUFX2": (bufx2, ["MN1", "MP1", "MN2", "MP2"]),
    "TAP": (tap, []),
    "FILL1": (fill1, []),
}
