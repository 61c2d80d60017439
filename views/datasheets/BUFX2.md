# BUFX2

BUFX2 is a buffer (X = A). An input inverter drives an output inverter whose nfet is twice as wide as that of INVX1.

The figures below come from the Liberty file of each corner, written by `eftune views --corners tt_025C_1v80,ss_100C_1v60`.

| Corner | Process | VDD (V) | Temperature (C) | Liberty file |
|---|---|---|---|---|
| tt_025C_1v80 | tt | 1.80 | 25 | `views/lib/eftune__tt_025C_1v80.lib` |
| ss_100C_1v60 | ss | 1.60 | 100 | `views/lib/eftune__ss_100C_1v60.lib` |

## Function

| A | X |
|---|---|
| 0 | 0 |
| 1 | 1 |

## Pins

Input capacitance is given as rise / fall.

| Pin | Direction | Capacitance at tt_025C_1v80 (fF) | Capacitance at ss_100C_1v60 (fF) |
|---|---|---|---|
| A | input | 1.91 / 1.91 | 1.87 / 1.87 |
| VGND | ground |  |  |
| VNB | p-well |  |  |
| VPB | n-well |  |  |
| VPWR | power |  |  |
| X | output |  |  |

## Size

The cell is 2.30 um wide and 4.08 um high (one row), with an area of 9.3840 um2.

## Timing and power

| Figure | Table entry | tt_025C_1v80 | ss_100C_1v60 |
|---|---|---|---|
| Delay A to X, X rising (ns) | A transition 0.06 ns, load 5 fF | 0.1090 | 0.1612 |
| Delay A to X, X falling (ns) | A transition 0.06 ns, load 5 fF | 0.1275 | 0.1833 |
| Transition of X rising (ns) | A transition 0.06 ns, load 5 fF | 0.0546 | 0.0766 |
| Transition of X falling (ns) | A transition 0.06 ns, load 5 fF | 0.0317 | 0.0470 |
