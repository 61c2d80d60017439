"""The library's name and view settings; the cells and the table axes live in eftune.registry."""

from eftune.registry import (BIAS, CELLS, CONSTRAINT_TRANSITIONS_NS, LOADS_PF, PG_TYPES, TRANSITIONS_NS,
                             LibraryCell, cell)

NAME = "eftune"

# the table entry that the Verilog specify blocks take (index into each axis)
VERILOG_DELAY_ENTRY = (1, 1)
VERILOG_CONSTRAINT_ENTRY = (0, 0)

__all__ = ["BIAS", "CELLS", "CONSTRAINT_TRANSITIONS_NS", "LOADS_PF", "NAME", "PG_TYPES", "TRANSITIONS_NS",
           "VERILOG_CONSTRAINT_ENTRY", "VERILOG_DELAY_ENTRY", "LibraryCell", "cell"]
