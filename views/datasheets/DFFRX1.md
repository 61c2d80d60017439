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
| CLK | input | 1.96 / 1.95 | 1.89 / 1.89 |
| D | input | 5.15 / 5.14 | 5.20 / 5.20 |
| RESET_B | input | 3.71 / 3.71 | 3.62 / 3.62 |
| VGND | ground |  |  |
| VNB | p-well |  |  |
| VPB | n-well |  |  |
| VPWR | power |  |  |
| Q | output |  |  |

The capacitance of the inputs other than CLK depends on the state of CLK. The table below gives the mean of rise and fall with CLK held low and held high. It comes from the characterisation run that wrote the Liberty files, which hold the value with CLK low.

| Pin | tt_025C_1v80, CLK low (fF) | tt_025C_1v80, CLK high (fF) | ss_100C_1v60, CLK low (fF) | ss_100C_1v60, CLK high (fF) |
|---|---|---|---|---|
| D | 5.14 | 1.16 | 5.20 | 1.22 |
| RESET_B | 3.71 | 3.72 | 3.62 | 3.62 |

## Size

The cell is 8.74 um wide and 4.08 um high (one row), with an area of 35.6592 um2.

## Timing and power

| Figure | Table entry | tt_025C_1v80 | ss_100C_1v60 |
|---|---|---|---|
| Clock to Q, Q rising (ns) | CLK transition 0.06 ns, load 5 fF | 0.3706 | 0.6547 |
| Clock to Q, Q falling (ns) | CLK transition 0.06 ns, load 5 fF | 0.3478 | 0.6533 |
| Clear, RESET_B falling to Q falling (ns) | RESET_B transition 0.06 ns, load 5 fF | 0.4118 | 0.7618 |
| Setup, D rising (ns) | CLK transition 0.01 ns, D transition 0.01 ns | 0.0115 | 0.0255 |
| Setup, D falling (ns) | CLK transition 0.01 ns, D transition 0.01 ns | 0.1156 | 0.1616 |
| Hold, D rising (ns) | CLK transition 0.01 ns, D transition 0.01 ns | 0.0516 | 0.1170 |
| Hold, D falling (ns) | CLK transition 0.01 ns, D transition 0.01 ns | -0.0056 | -0.0069 |
| Recovery, RESET_B rising (ns) | CLK transition 0.01 ns, RESET_B transition 0.01 ns | -0.0423 | -0.0800 |
| Removal, RESET_B rising (ns) | CLK transition 0.01 ns, RESET_B transition 0.01 ns | 0.0760 | 0.1525 |
| Minimum pulse width, CLK high (ns) | CLK transition 0.01 ns | 0.1934 | 0.3891 |
| Minimum pulse width, CLK low (ns) | CLK transition 0.01 ns | 0.2246 | 0.3793 |
| Minimum pulse width, RESET_B low (ns) | RESET_B transition 0.01 ns | 0.2543 | 0.4434 |
| Leakage (nW) | least to greatest over the states of the Liberty file | 0.067 to 0.087 | 0.064 to 0.074 |
| Internal energy, CLK to Q rising (fJ) | CLK transition 0.06 ns, load 5 fF | 39.69 | 31.65 |
| Internal energy, CLK to Q falling (fJ) | CLK transition 0.06 ns, load 5 fF | 36.79 | 29.36 |
| Internal energy, CLK rising with Q steady (fJ) | CLK transition 0.06 ns | 17.26 | 13.83 |
| Internal energy, CLK falling with Q steady (fJ) | CLK transition 0.06 ns | 24.60 | 19.42 |

A positive setup or recovery means that D or RESET_B must settle before the rising edge of CLK. A positive hold or removal means that it must stay until after the edge, and a negative one that it may change before the edge.

No minimum pulse width in the Liberty files is narrower than one full rail-to-rail ramp of its transition (the 20 to 80 % time divided by 0.6), because a narrower pulse with those edges never reaches the rails.

Internal energy is the energy drawn from the supplies on one edge, less leakage and less the C VDD^2 that charges the load.
