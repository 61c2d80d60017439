# DFFRX1

DFFRX1 is a D flip-flop that takes D into Q on the rising edge of CLK. Its clear is asynchronous and active low. While RESET_B is low, Q is 0 whatever CLK and D do, and after RESET_B rises, Q stays 0 until the next rising edge of CLK.

The figures below come from the Liberty file of each corner, written by `eftune views --corners tt_025C_1v80,ss_100C_1v60`.

| Corner | Process | VDD (V) | Temperature (C) | Liberty file |
|---|---|---|---|---|
| tt_025C_1v80 | tt | 1.80 | 25 | `views/lib/eftune__tt_025C_1v80.lib` |
| ss_100C_1v60 | ss | 1.60 | 100 | `views/lib/eftune__ss_100C_1v60.lib` |

## Function

| CLK | D | RESET_B | Q |
|---|---|---|---|
| rising | 0 | 1 | 0 |
| rising | 1 | 1 | 1 |
| not rising | any | 1 | Q held |
| any | any | 0 | 0 |

## Pins

Input capacitance is given as rise / fall.

| Pin | Direction | Capacitance at tt_025C_1v80 (fF) | Capacitance at ss_100C_1v60 (fF) |
|---|---|---|---|
| CLK | input | 2.13 / 2.12 | 2.08 / 2.08 |
| D | input | 5.48 / 5.48 | 5.55 / 5.55 |
| RESET_B | input | 3.71 / 3.71 | 3.61 / 3.61 |
| VGND | ground |  |  |
| VNB | p-well |  |  |
| VPB | n-well |  |  |
| VPWR | power |  |  |
| Q | output |  |  |

## Size

The cell is 10.12 um wide and 4.08 um high (one row), with an area of 41.2896 um2.

## Timing and power

| Figure | Table entry | tt_025C_1v80 | ss_100C_1v60 |
|---|---|---|---|
| Clock to Q, Q rising (ns) | CLK transition 0.06 ns, load 5 fF | 0.3683 | 0.6006 |
| Clock to Q, Q falling (ns) | CLK transition 0.06 ns, load 5 fF | 0.3808 | 0.6471 |
| Clear, RESET_B falling to Q falling (ns) | RESET_B transition 0.06 ns, load 5 fF | 0.4387 | 0.7475 |
| Setup, D rising (ns) | CLK transition 0.01 ns, D transition 0.01 ns | 0.0136 | 0.0671 |
| Setup, D falling (ns) | CLK transition 0.01 ns, D transition 0.01 ns | 0.0921 | 0.1628 |
| Hold, D rising (ns) | CLK transition 0.01 ns, D transition 0.01 ns | 0.0461 | 0.0893 |
| Hold, D falling (ns) | CLK transition 0.01 ns, D transition 0.01 ns | -0.0065 | -0.0119 |
| Recovery, RESET_B rising (ns) | CLK transition 0.01 ns, RESET_B transition 0.01 ns | -0.0418 | -0.0471 |
| Removal, RESET_B rising (ns) | CLK transition 0.01 ns, RESET_B transition 0.01 ns | 0.0777 | 0.1389 |
| Minimum pulse width, CLK high (ns) | CLK transition 0.01 ns | 0.2285 | 0.4721 |
| Minimum pulse width, CLK low (ns) | CLK transition 0.01 ns | 0.2082 | 0.3302 |
| Minimum pulse width, RESET_B low (ns) | RESET_B transition 0.01 ns | 0.2612 | 0.4661 |
| Leakage (nW) | least to greatest over the states of the Liberty file | 0.066 to 0.086 | 0.068 to 0.079 |
| Internal energy, CLK to Q rising (fJ) | CLK transition 0.06 ns, load 5 fF | 39.69 | 34.15 |
| Internal energy, CLK to Q falling (fJ) | CLK transition 0.06 ns, load 5 fF | 39.06 | 31.26 |
| Internal energy, CLK rising with Q steady (fJ) | CLK transition 0.06 ns | 18.84 | 15.09 |
| Internal energy, CLK falling with Q steady (fJ) | CLK transition 0.06 ns | 26.18 | 20.82 |

A positive setup or recovery means that D or RESET_B must settle before the rising edge of CLK. A positive hold or removal means that it must stay until after the edge, and a negative one that it may change before the edge.

Internal energy is the energy drawn from the supplies on one edge, less leakage and less the C VDD^2 that charges the load.
