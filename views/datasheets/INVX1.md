# INVX1

INVX1 is an inverter (Y = !A) with one nfet and one pfet.

The figures below come from the Liberty file of each corner, written by `eftune views --corners tt_025C_1v80,ss_100C_1v60`.

| Corner | Process | VDD (V) | Temperature (C) | Liberty file |
|---|---|---|---|---|
| tt_025C_1v80 | tt | 1.80 | 25 | `views/lib/eftune__tt_025C_1v80.lib` |
| ss_100C_1v60 | ss | 1.60 | 100 | `views/lib/eftune__ss_100C_1v60.lib` |

## Function

| A | Y |
|---|---|
| 0 | 1 |
| 1 | 0 |

## Pins

Input capacitance is given as rise / fall.

| Pin | Direction | Capacitance at tt_025C_1v80 (fF) | Capacitance at ss_100C_1v60 (fF) |
|---|---|---|---|
| A | input | 2.21 / 2.21 | 2.16 / 2.16 |
| VGND | ground |  |  |
| VNB | p-well |  |  |
| VPB | n-well |  |  |
| VPWR | power |  |  |
| Y | output |  |  |

## Size

The cell is 1.38 um wide and 4.08 um high (one row), with an area of 5.6304 um2.

## Timing and power

| Figure | Table entry | tt_025C_1v80 | ss_100C_1v60 |
|---|---|---|---|
| Delay A to Y, Y rising (ns) | A transition 0.06 ns, load 5 fF | 0.0895 | 0.1178 |
| Delay A to Y, Y falling (ns) | A transition 0.06 ns, load 5 fF | 0.0534 | 0.0740 |
| Transition of Y rising (ns) | A transition 0.06 ns, load 5 fF | 0.0788 | 0.1102 |
| Transition of Y falling (ns) | A transition 0.06 ns, load 5 fF | 0.0377 | 0.0551 |
