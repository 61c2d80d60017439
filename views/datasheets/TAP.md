# TAP

TAP ties the n-well to VPWR and the substrate to VGND. The logic cells are tapless, so a TAP must be placed in every row. It holds no transistors.

The figures below come from the Liberty file of each corner, written by `eftune views --corners tt_025C_1v80,ss_100C_1v60`.

| Corner | Process | VDD (V) | Temperature (C) | Liberty file |
|---|---|---|---|---|
| tt_025C_1v80 | tt | 1.80 | 25 | `views/lib/eftune__tt_025C_1v80.lib` |
| ss_100C_1v60 | ss | 1.60 | 100 | `views/lib/eftune__ss_100C_1v60.lib` |

## Pins

| Pin | Direction |
|---|---|
| VGND | ground |
| VPWR | power |

## Size

The cell is 0.92 um wide and 4.08 um high (one row), with an area of 3.7536 um2.
