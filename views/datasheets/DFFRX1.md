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
| CLK | input | 2.10 / 2.10 | 2.06 / 2.06 |
| D | input | 5.53 / 5.53 | 5.60 / 5.60 |
| RESET_B | input | 3.69 / 3.69 | 3.59 / 3.59 |
| VGND | ground |  |  |
| VNB | p-well |  |  |
| VPB | n-well |  |  |
| VPWR | power |  |  |
| Q | output |  |  |

## Size

The cell is 11.50 um wide and 4.08 um high (one row), with an area of 46.9200 um2.

## Timing and power

| Figure | Table entry | tt_025C_1v80 | ss_100C_1v60 |
|---|---|---|---|
| Clock to Q, Q rising (ns) | CLK transition 0.06 ns, load 5 fF | 0.3740 | 0.6103 |
| Clock to Q, Q falling (ns) | CLK transition 0.06 ns, load 5 fF | 0.3871 | 0.6580 |
| Clear, RESET_B falling to Q falling (ns) | RESET_B transition 0.06 ns, load 5 fF | 0.4446 | 0.7583 |
| Setup, D rising (ns) | CLK transition 0.01 ns, D transition 0.01 ns | 0.0139 | 0.0680 |
| Setup, D falling (ns) | CLK transition 0.01 ns, D transition 0.01 ns | 0.0958 | 0.1688 |
| Hold, D rising (ns) | CLK transition 0.01 ns, D transition 0.01 ns | 0.0477 | 0.0926 |
| Hold, D falling (ns) | CLK transition 0.01 ns, D transition 0.01 ns | -0.0069 | -0.0127 |
| Recovery, RESET_B rising (ns) | CLK transition 0.01 ns, RESET_B transition 0.01 ns | -0.0443 | -0.0510 |
| Removal, RESET_B rising (ns) | CLK transition 0.01 ns, RESET_B transition 0.01 ns | 0.0813 | 0.1459 |
| Minimum pulse width, CLK high (ns) | CLK transition 0.01 ns | 0.2314 | 0.4769 |
| Minimum pulse width, CLK low (ns) | CLK transition 0.01 ns | 0.2131 | 0.3382 |
| Minimum pulse width, RESET_B low (ns) | RESET_B transition 0.01 ns | 0.2646 | 0.4733 |
| Leakage (nW) | least to greatest over the states of the Liberty file | 0.066 to 0.086 | 0.069 to 0.081 |
| Internal energy, CLK to Q rising (fJ) | CLK transition 0.06 ns, load 5 fF | 40.50 | 35.05 |
| Internal energy, CLK to Q falling (fJ) | CLK transition 0.06 ns, load 5 fF | 40.01 | 32.07 |
| Internal energy, CLK rising with Q steady (fJ) | CLK transition 0.06 ns | 19.33 | 15.49 |
| Internal energy, CLK falling with Q steady (fJ) | CLK transition 0.06 ns | 26.72 | 21.26 |

A positive setup or recovery means that D or RESET_B must settle before the rising edge of CLK. A positive hold or removal means that it must stay until after the edge, and a negative one that it may change before the edge.

Internal energy is the energy drawn from the supplies on one edge, less leakage and less the C VDD^2 that charges the load.
