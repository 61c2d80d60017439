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
| CLK | input | 1.96 / 1.96 | 1.89 / 1.89 |
| D | input | 5.15 / 5.15 | 5.20 / 5.20 |
| RESET_B | input | 3.72 / 3.72 | 3.62 / 3.62 |
| VGND | ground |  |  |
| VNB | p-well |  |  |
| VPB | n-well |  |  |
| VPWR | power |  |  |
| Q | output |  |  |

The capacitance of the inputs other than CLK depends on the state of CLK. The table below gives the mean of rise and fall with CLK held low and held high. It comes from the characterisation run that wrote the Liberty files, which hold the value with CLK low.

| Pin | tt_025C_1v80, CLK low (fF) | tt_025C_1v80, CLK high (fF) | ss_100C_1v60, CLK low (fF) | ss_100C_1v60, CLK high (fF) |
|---|---|---|---|---|
| D | 5.15 | 1.16 | 5.20 | 1.22 |
| RESET_B | 3.72 | 3.72 | 3.62 | 3.62 |

## Size

The cell is 8.74 um wide and 4.08 um high (one row), with an area of 35.6592 um2.

## Timing and power

| Figure | Table entry | tt_025C_1v80 | ss_100C_1v60 |
|---|---|---|---|
| Clock to Q, Q rising (ns) | CLK transition 0.06 ns, load 5 fF | 0.3705 | 0.6548 |
| Clock to Q, Q falling (ns) | CLK transition 0.06 ns, load 5 fF | 0.3479 | 0.6534 |
| Clear, RESET_B falling to Q falling (ns) | RESET_B transition 0.06 ns, load 5 fF | 0.4118 | 0.7619 |
| Setup, D rising (ns) | CLK transition 0.01 ns, D transition 0.01 ns | 0.0114 | 0.0253 |
| Setup, D falling (ns) | CLK transition 0.01 ns, D transition 0.01 ns | 0.1153 | 0.1609 |
| Hold, D rising (ns) | CLK transition 0.01 ns, D transition 0.01 ns | 0.0516 | 0.1166 |
| Hold, D falling (ns) | CLK transition 0.01 ns, D transition 0.01 ns | -0.0057 | -0.0069 |
| Recovery, RESET_B rising (ns) | CLK transition 0.01 ns, RESET_B transition 0.01 ns | -0.0425 | -0.0804 |
| Removal, RESET_B rising (ns) | CLK transition 0.01 ns, RESET_B transition 0.01 ns | 0.0759 | 0.1522 |
| Minimum pulse width, CLK high (ns) | CLK transition 0.01 ns | 0.1933 | 0.3888 |
| Minimum pulse width, CLK low (ns) | CLK transition 0.01 ns | 0.2245 | 0.3791 |
| Minimum pulse width, RESET_B low (ns) | RESET_B transition 0.01 ns | 0.2541 | 0.4431 |
| Leakage (nW) | least to greatest over the states of the Liberty file | 0.067 to 0.087 | 0.064 to 0.074 |
| Internal energy, CLK to Q rising (fJ) | CLK transition 0.06 ns, load 5 fF | 39.69 | 31.65 |
| Internal energy, CLK to Q falling (fJ) | CLK transition 0.06 ns, load 5 fF | 36.79 | 29.36 |
| Internal energy, CLK rising with Q steady (fJ) | CLK transition 0.06 ns | 17.26 | 13.83 |
| Internal energy, CLK falling with Q steady (fJ) | CLK transition 0.06 ns | 24.60 | 19.42 |

A positive setup or recovery means that D or RESET_B must settle before the rising edge of CLK. A positive hold or removal means that it must stay until after the edge, and a negative one that it may change before the edge.

Internal energy is the energy drawn from the supplies on one edge, less leakage and less the C VDD^2 that charges the load.
