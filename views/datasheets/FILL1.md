# FILL1

FILL1 is one site wide and carries the rails and wells across a gap in a row. It holds no transistors.

The figures below come from the Liberty file of each corner, written by `eftune views --corners tt_025C_1v80,ss_100C_1v60`.

| Corner | Process | VDD (V) | Temperature (C) | Liberty file |
|---|---|---|---|---|
| tt_025C_1v80 | tt | 1.80 | 25 | `views/lib/eftune__tt_025C_1v80.lib` |
| ss_100C_1v60 | ss | 1.60 | 100 | `views/lib/eftune__ss_100C_1v60.lib` |

## Pins

| Pin | Direction |
|---|---|
| VGND | ground |
| VNB | p-well |
| VPB | n-well |
| VPWR | power |

## Size

The cell is 0.46 um wide and 4.08 um high (one row), with an area of 1.8768 um2.
