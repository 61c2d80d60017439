# DFFSRX1

DFFSRX1 is a D flip-flop that takes D into Q on the rising edge of CLK, with an asynchronous clear (RESET_B) and an asynchronous preset (SET_B), both active low. While RESET_B is low, Q is 0, and while SET_B alone is low, Q is 1, whatever CLK and D do. When both are low, the clear wins and Q is 0. After the pins rise, Q holds its value until the next rising edge of CLK.

The figures below come from the Liberty file of each corner, written by `eftune views --corners tt_025C_1v80,ss_100C_1v60`.

| Corner | Process | VDD (V) | Temperature (C) | Liberty file |
|---|---|---|---|---|
| tt_025C_1v80 | tt | 1.80 | 25 | `views/lib/eftune__tt_025C_1v80.lib` |
| ss_100C_1v60 | ss | 1.60 | 100 | `views/lib/eftune__ss_100C_1v60.lib` |

## Function

| CLK | D | RESET_B | SET_B | Q |
|---|---|---|---|---|
| rising | 0 | 1 | 1 | 0 |
| rising | 1 | 1 | 1 | 1 |
| not rising | any | 1 | 1 | Q held |
| any | any | 0 | 1 | 0 |
| any | any | 1 | 0 | 1 |
| any | any | 0 | 0 | 0 |

After both pins have been low, Q ends at 1 if RESET_B rises first and at 0 if SET_B rises first. RESET_B must rise at least the non-sequential setup before SET_B or at least the non-sequential hold after it. Between the two, Q can end at either value, depending on the phase of CLK.

## Pins

Input capacitance is given as rise / fall.

| Pin | Direction | Capacitance at tt_025C_1v80 (fF) | Capacitance at ss_100C_1v60 (fF) |
|---|---|---|---|
| CLK | input | 1.73 / 1.73 | 1.66 / 1.66 |
| D | input | 1.68 / 1.66 | 1.63 / 1.61 |
| RESET_B | input | 1.96 / 1.96 | 1.91 / 1.91 |
| SET_B | input | 4.20 / 4.22 | 4.08 / 4.12 |
| VGND | ground |  |  |
| VNB | p-well |  |  |
| VPB | n-well |  |  |
| VPWR | power |  |  |
| Q | output |  |  |

The capacitance of the inputs other than CLK depends on the state of CLK. The table below gives the mean of rise and fall with CLK held low and held high. It comes from the characterisation run that wrote the Liberty files, which hold the value with CLK low.

| Pin | tt_025C_1v80, CLK low (fF) | tt_025C_1v80, CLK high (fF) | ss_100C_1v60, CLK low (fF) | ss_100C_1v60, CLK high (fF) |
|---|---|---|---|---|
| D | 1.67 | 1.56 | 1.62 | 1.52 |
| RESET_B | 1.96 | 1.96 | 1.91 | 1.92 |
| SET_B | 4.21 | 4.19 | 4.10 | 4.10 |

## Output limits

The max capacitance of an output is the largest load at which each of its rise and fall transitions stays within the library's max transition at every input transition of the tables. It is interpolated linearly between the loads of the tables, never taken past the last load (175 fF), and rounded down to 0.1 fF. The Liberty files give it as the pin's max_capacitance and the max transition as default_max_transition.

| Limit | tt_025C_1v80 | ss_100C_1v60 |
|---|---|---|
| Max capacitance of Q (fF) | 84.3 | 57.6 |
| Max transition of Q (ns) | 1.5 | 1.5 |

## Size

The cell is 11.50 um wide and 4.08 um high (one row), with an area of 46.9200 um2.

## Timing and power

The tables of the Liberty files run over these axes.

| Axis | First | Last | Entries |
|---|---|---|---|
| Input transition (ns) | 0.01 | 1.5 | 5 |
| Output load (fF) | 0.5 | 175 | 5 |
| Constraint transition (ns) | 0.01 | 1.5 | 3 |

Clock to Q and the transition of Q are given at the balance point, a 0.06 ns CLK transition into 5 fF. That is the library's delay entry (the second input transition and the second load above), which the Verilog models also take. The clear and preset delays are read at the same entry, on the transition of their own pin.

| Figure | Table entry | tt_025C_1v80 | ss_100C_1v60 |
|---|---|---|---|
| Clock to Q, Q rising (ns) | CLK transition 0.06 ns, load 5 fF | 0.4095 | 0.6865 |
| Clock to Q, Q falling (ns) | CLK transition 0.06 ns, load 5 fF | 0.4105 | 0.7220 |
| Transition of Q rising (ns) | CLK transition 0.06 ns, load 5 fF | 0.1116 | 0.1648 |
| Transition of Q falling (ns) | CLK transition 0.06 ns, load 5 fF | 0.0477 | 0.0725 |
| Clear, RESET_B falling to Q falling, CLK high (ns) | RESET_B transition 0.06 ns, load 5 fF | 0.4482 | 0.7491 |
| Clear, RESET_B falling to Q falling, CLK low (ns) | RESET_B transition 0.06 ns, load 5 fF | 0.4121 | 0.7388 |
| Preset, SET_B falling to Q rising, CLK high (ns) | SET_B transition 0.06 ns, load 5 fF | 0.5954 | 0.9578 |
| Preset, SET_B falling to Q rising, CLK low (ns) | SET_B transition 0.06 ns, load 5 fF | 0.6421 | 1.1397 |
| Setup, D rising (ns) | CLK transition 0.01 ns, D transition 0.01 ns | 0.2673 | 0.3937 |
| Setup, D falling (ns) | CLK transition 0.01 ns, D transition 0.01 ns | 0.2797 | 0.4928 |
| Hold, D rising (ns) | CLK transition 0.01 ns, D transition 0.01 ns | -0.0384 | -0.0625 |
| Hold, D falling (ns) | CLK transition 0.01 ns, D transition 0.01 ns | -0.0948 | -0.1056 |
| Recovery, RESET_B rising (ns) | CLK transition 0.01 ns, RESET_B transition 0.01 ns | 0.2116 | 0.2911 |
| Removal, RESET_B rising (ns) | CLK transition 0.01 ns, RESET_B transition 0.01 ns | 0.0016 | 0.0428 |
| Recovery, SET_B rising (ns) | CLK transition 0.01 ns, SET_B transition 0.01 ns | -0.0177 | -0.0321 |
| Removal, SET_B rising (ns) | CLK transition 0.01 ns, SET_B transition 0.01 ns | 0.0575 | 0.1259 |
| Non-sequential setup, RESET_B rising before SET_B rising (ns) | SET_B transition 0.01 ns, RESET_B transition 0.01 ns | 0.4454 | 0.8196 |
| Non-sequential hold, RESET_B rising after SET_B rising (ns) | SET_B transition 0.01 ns, RESET_B transition 0.01 ns | -0.3490 | -0.5994 |
| Minimum pulse width, CLK high (ns) | CLK transition 0.01 ns | 0.1777 | 0.3203 |
| Minimum pulse width, CLK low (ns) | CLK transition 0.01 ns | 0.4480 | 0.7840 |
| Minimum pulse width, RESET_B low (ns) | RESET_B transition 0.01 ns | 0.2902 | 0.5090 |
| Minimum pulse width, SET_B low (ns) | SET_B transition 0.01 ns | 0.4137 | 0.7422 |
| Leakage (nW) | least to greatest over the states of the Liberty file | 0.069 to 0.089 | 0.067 to 0.088 |
| Internal energy, CLK to Q rising (fJ) | CLK transition 0.06 ns, load 5 fF | 42.17 | 33.86 |
| Internal energy, CLK to Q falling (fJ) | CLK transition 0.06 ns, load 5 fF | 43.29 | 34.48 |
| Internal energy, CLK rising with Q steady (fJ) | CLK transition 0.06 ns | 17.78 | 14.24 |
| Internal energy, CLK falling with Q steady (fJ) | CLK transition 0.06 ns | 26.38 | 20.72 |

The clear and preset delays are given with CLK high and with CLK low, each from its own arc in the Liberty files (when CLK and when !CLK). Each arc holds the slowest state of the other pins that its clock state allows.

A positive setup or recovery means that D, RESET_B or SET_B must settle before the rising edge of CLK. A positive hold or removal means that it must stay until after the edge, and a negative one that it may change before the edge.

No minimum pulse width in the Liberty files is narrower than one full rail-to-rail ramp of its transition (the 20 to 80 % time divided by 0.6), because a narrower pulse with those edges never reaches the rails.

Internal energy is the energy drawn from the supplies on one edge, less leakage and less the C VDD^2 that charges the load.

`eftune views` also plots clock to Q against load at each corner, at the balance point's input transition, into `DFFSRX1.svg` beside the datasheet that it writes. `make views-update` copies the datasheet and not the plot.
