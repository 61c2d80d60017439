# DFFSRX1: fixed points against a reference at a 1 ps step

Written by `eftune reference DFFSRX1 --report --today 2319949` from the JSON files under build/reference/DFFSRX1/. The reference runs every table and search at a 1 ps largest step and halves each search to 0.1 ps. Before is the Liberty committed at 2319949; after is views/lib in this tree; the other columns are the named runs of `eftune reference --name NAME`. A point keeps its accuracy when after is no further from the reference than before, or within 0.5 ps and 0.1 % of it, whichever is looser.

## tt_025C_1v80

| point (ps) | reference | before | after | after kept |
|---|---:|---:|---:|---|
| CLK cell_rise, 0.01 ns and 0.5 fF | 332.56 | 332.55 | 332.50 | yes |
| CLK cell_fall, 0.01 ns and 0.5 fF | 362.50 | 362.48 | 362.38 | yes |
| CLK rise_transition, 0.01 ns and 0.5 fF | 37.28 | 37.32 | 37.54 | yes |
| CLK fall_transition, 0.01 ns and 0.5 fF | 22.92 | 22.96 | 23.31 | yes |
| CLK cell_rise, 0.01 ns and 175 fF | 2484.42 | 2484.41 | 2484.33 | yes |
| CLK cell_fall, 0.01 ns and 175 fF | 1110.69 | 1047.10 | 1110.60 | yes |
| CLK rise_transition, 0.01 ns and 175 fF | 3088.56 | 3088.56 | 3088.55 | yes |
| CLK fall_transition, 0.01 ns and 175 fF | 976.99 | 977.02 | 977.00 | yes |
| CLK cell_rise, 1.5 ns and 0.5 fF | 523.94 | 523.94 | 524.01 | yes |
| CLK cell_fall, 1.5 ns and 0.5 fF | 559.15 | 559.20 | 559.17 | yes |
| CLK rise_transition, 1.5 ns and 0.5 fF | 37.13 | 37.16 | 37.38 | yes |
| CLK fall_transition, 1.5 ns and 0.5 fF | 22.90 | 22.95 | 23.28 | yes |
| CLK cell_rise, 1.5 ns and 175 fF | 2675.75 | 2675.74 | 2675.78 | yes |
| CLK cell_fall, 1.5 ns and 175 fF | 1308.75 | 1308.79 | 1308.80 | yes |
| CLK rise_transition, 1.5 ns and 175 fF | 3088.56 | 3088.56 | 3088.56 | yes |
| CLK fall_transition, 1.5 ns and 175 fF | 976.99 | 976.99 | 977.00 | yes |
| setup D rise, CLK 0.01 ns, D 0.01 ns | 267.26 | 267.58 | 267.34 | yes |
| setup D rise, CLK 0.01 ns, D 1.5 ns | 436.60 | 438.77 | 436.89 | yes |
| setup D rise, CLK 1.5 ns, D 0.01 ns | 78.77 | 79.39 | 78.51 | yes |
| setup D rise, CLK 1.5 ns, D 1.5 ns | 231.97 | 233.59 | 232.10 | yes |
| setup D fall, CLK 0.01 ns, D 0.01 ns | 279.78 | 279.39 | 279.66 | yes |
| setup D fall, CLK 0.01 ns, D 1.5 ns | 772.34 | 772.27 | 772.51 | yes |
| setup D fall, CLK 1.5 ns, D 0.01 ns | 60.20 | 59.77 | 59.82 | yes |
| setup D fall, CLK 1.5 ns, D 1.5 ns | 562.50 | 562.50 | 562.69 | yes |
| hold D rise, CLK 0.01 ns, D 0.01 ns | -38.63 | -38.57 | -38.43 | yes |
| hold D rise, CLK 0.01 ns, D 1.5 ns | -185.32 | -185.55 | -185.38 | yes |
| hold D rise, CLK 1.5 ns, D 0.01 ns | -9.69 | -9.47 | -9.48 | yes |
| hold D rise, CLK 1.5 ns, D 1.5 ns | -134.52 | -134.47 | -134.32 | yes |
| hold D fall, CLK 0.01 ns, D 0.01 ns | -95.15 | -95.12 | -94.81 | yes |
| hold D fall, CLK 0.01 ns, D 1.5 ns | -553.97 | -554.30 | -554.06 | yes |
| hold D fall, CLK 1.5 ns, D 0.01 ns | 84.15 | 84.67 | 84.86 | no |
| hold D fall, CLK 1.5 ns, D 1.5 ns | -380.56 | -380.57 | -380.44 | yes |
| recovery RESET_B rise, CLK 0.01 ns, RESET_B 0.01 ns | 211.64 | 212.50 | 211.55 | yes |
| recovery RESET_B rise, CLK 0.01 ns, RESET_B 1.5 ns | 408.67 | 409.18 | 408.96 | yes |
| recovery RESET_B rise, CLK 1.5 ns, RESET_B 0.01 ns | -10.69 | -6.84 | -10.89 | yes |
| recovery RESET_B rise, CLK 1.5 ns, RESET_B 1.5 ns | 174.40 | 176.27 | 174.33 | yes |
| removal RESET_B rise, CLK 0.01 ns, RESET_B 0.01 ns | 1.53 | 1.56 | 1.57 | yes |
| removal RESET_B rise, CLK 0.01 ns, RESET_B 1.5 ns | -175.14 | -175.20 | -174.95 | yes |
| removal RESET_B rise, CLK 1.5 ns, RESET_B 0.01 ns | 176.24 | 176.46 | 176.82 | no |
| removal RESET_B rise, CLK 1.5 ns, RESET_B 1.5 ns | -1.75 | -1.76 | -1.76 | yes |
| recovery SET_B rise, CLK 0.01 ns, SET_B 0.01 ns | -17.60 | -18.95 | -17.74 | yes |
| recovery SET_B rise, CLK 0.01 ns, SET_B 1.5 ns | 208.60 | 207.81 | 208.92 | yes |
| recovery SET_B rise, CLK 1.5 ns, SET_B 0.01 ns | -229.01 | -229.98 | -229.09 | yes |
| recovery SET_B rise, CLK 1.5 ns, SET_B 1.5 ns | -5.44 | -6.25 | -5.54 | yes |
| removal SET_B rise, CLK 0.01 ns, SET_B 0.01 ns | 57.32 | 57.42 | 57.46 | yes |
| removal SET_B rise, CLK 0.01 ns, SET_B 1.5 ns | -127.08 | -127.25 | -126.90 | yes |
| removal SET_B rise, CLK 1.5 ns, SET_B 0.01 ns | 261.51 | 261.72 | 261.71 | yes |
| removal SET_B rise, CLK 1.5 ns, SET_B 1.5 ns | 63.14 | 63.28 | 63.29 | yes |
| min_pulse_width CLK high, 0.01 ns | 177.25 | 177.44 | 177.73 | yes |
| min_pulse_width CLK high, 1.5 ns | 2500.00 | 290.04 | 2500.00 | yes, raised to a full ramp |
| min_pulse_width CLK low, 0.01 ns | 448.05 | 447.95 | 448.05 | yes |
| min_pulse_width CLK low, 1.5 ns | 2500.00 | 1085.64 | 2500.00 | yes, raised to a full ramp |
| min_pulse_width RESET_B low, 0.01 ns | 290.14 | 289.94 | 290.23 | yes |
| min_pulse_width RESET_B low, 1.5 ns | 2500.00 | 1146.88 | 2500.00 | yes, raised to a full ramp |
| min_pulse_width SET_B low, 0.01 ns | 413.87 | 413.48 | 413.67 | yes |
| min_pulse_width SET_B low, 1.5 ns | 2500.00 | 1223.63 | 2500.00 | yes, raised to a full ramp |

| run | transients | CPU (s) |
|---|---:|---:|
| reference | 361 | 2677.0 |

## ss_100C_1v60

| point (ps) | reference | before | after | after kept |
|---|---:|---:|---:|---|
| CLK cell_rise, 0.01 ns and 0.5 fF | 574.57 | 574.55 | 574.30 | yes |
| CLK cell_fall, 0.01 ns and 0.5 fF | 653.36 | 653.33 | 653.05 | yes |
| CLK rise_transition, 0.01 ns and 0.5 fF | 57.37 | 57.40 | 57.54 | yes |
| CLK fall_transition, 0.01 ns and 0.5 fF | 34.47 | 34.49 | 34.74 | yes |
| CLK cell_rise, 0.01 ns and 175 fF | 3737.01 | 3736.99 | 3736.73 | yes |
| CLK cell_fall, 0.01 ns and 175 fF | 1818.51 | 1774.65 | 1818.23 | yes |
| CLK rise_transition, 0.01 ns and 175 fF | 4478.69 | 4478.69 | 4478.68 | yes |
| CLK fall_transition, 0.01 ns and 175 fF | 1536.37 | 1536.38 | 1536.36 | yes |
| CLK cell_rise, 1.5 ns and 0.5 fF | 1106.07 | 1106.02 | 1106.03 | yes |
| CLK cell_fall, 1.5 ns and 0.5 fF | 1194.12 | 1194.14 | 1194.14 | yes |
| CLK rise_transition, 1.5 ns and 0.5 fF | 57.25 | 57.28 | 57.42 | yes |
| CLK fall_transition, 1.5 ns and 0.5 fF | 34.44 | 34.48 | 34.75 | yes |
| CLK cell_rise, 1.5 ns and 175 fF | 4268.47 | 4268.42 | 4268.41 | yes |
| CLK cell_fall, 1.5 ns and 175 fF | 2360.84 | 2360.86 | 2360.88 | yes |
| CLK rise_transition, 1.5 ns and 175 fF | 4478.69 | 4478.69 | 4478.68 | yes |
| CLK fall_transition, 1.5 ns and 175 fF | 1536.37 | 1536.37 | 1536.37 | yes |
| setup D rise, CLK 0.01 ns, D 0.01 ns | 393.68 | 394.82 | 393.73 | yes |
| setup D rise, CLK 0.01 ns, D 1.5 ns | 764.83 | 768.75 | 765.13 | yes |
| setup D rise, CLK 1.5 ns, D 0.01 ns | -158.81 | -156.93 | -158.79 | yes |
| setup D rise, CLK 1.5 ns, D 1.5 ns | 199.18 | 203.03 | 199.40 | yes |
| setup D fall, CLK 0.01 ns, D 0.01 ns | 493.10 | 492.54 | 492.84 | yes |
| setup D fall, CLK 0.01 ns, D 1.5 ns | 1094.19 | 1093.91 | 1094.68 | yes |
| setup D fall, CLK 1.5 ns, D 0.01 ns | -82.94 | -83.63 | -83.55 | yes |
| setup D fall, CLK 1.5 ns, D 1.5 ns | 519.03 | 519.01 | 519.21 | yes |
| hold D rise, CLK 0.01 ns, D 0.01 ns | -62.62 | -62.79 | -62.51 | yes |
| hold D rise, CLK 0.01 ns, D 1.5 ns | -404.03 | -404.39 | -404.15 | yes |
| hold D rise, CLK 1.5 ns, D 0.01 ns | 260.93 | 261.23 | 261.28 | yes |
| hold D rise, CLK 1.5 ns, D 1.5 ns | -59.09 | -58.98 | -58.88 | yes |
| hold D fall, CLK 0.01 ns, D 0.01 ns | -106.29 | -106.05 | -105.58 | no |
| hold D fall, CLK 0.01 ns, D 1.5 ns | -676.14 | -676.76 | -676.19 | yes |
| hold D fall, CLK 1.5 ns, D 0.01 ns | 374.72 | 375.59 | 375.77 | no |
| hold D fall, CLK 1.5 ns, D 1.5 ns | -212.51 | -212.50 | -212.36 | yes |
| recovery RESET_B rise, CLK 0.01 ns, RESET_B 0.01 ns | 290.99 | 295.21 | 291.08 | yes |
| recovery RESET_B rise, CLK 0.01 ns, RESET_B 1.5 ns | 698.22 | 701.95 | 698.52 | yes |
| recovery RESET_B rise, CLK 1.5 ns, RESET_B 0.01 ns | -305.43 | -299.90 | -305.43 | yes |
| recovery RESET_B rise, CLK 1.5 ns, RESET_B 1.5 ns | 85.78 | 89.36 | 86.00 | yes |
| removal RESET_B rise, CLK 0.01 ns, RESET_B 0.01 ns | 42.65 | 42.58 | 42.84 | yes |
| removal RESET_B rise, CLK 0.01 ns, RESET_B 1.5 ns | -341.22 | -341.50 | -341.29 | yes |
| removal RESET_B rise, CLK 1.5 ns, RESET_B 0.01 ns | 552.77 | 553.03 | 553.22 | yes |
| removal RESET_B rise, CLK 1.5 ns, RESET_B 1.5 ns | 168.44 | 168.46 | 168.50 | yes |
| recovery SET_B rise, CLK 0.01 ns, SET_B 0.01 ns | -32.32 | -34.86 | -32.09 | yes |
| recovery SET_B rise, CLK 0.01 ns, SET_B 1.5 ns | 370.77 | 368.65 | 371.30 | yes |
| recovery SET_B rise, CLK 1.5 ns, SET_B 0.01 ns | -602.10 | -603.91 | -602.20 | yes |
| recovery SET_B rise, CLK 1.5 ns, SET_B 1.5 ns | -207.14 | -209.47 | -207.05 | yes |
| removal SET_B rise, CLK 0.01 ns, SET_B 0.01 ns | 125.88 | 125.78 | 125.93 | yes |
| removal SET_B rise, CLK 0.01 ns, SET_B 1.5 ns | -226.85 | -227.05 | -227.04 | yes |
| removal SET_B rise, CLK 1.5 ns, SET_B 0.01 ns | 675.03 | 675.39 | 675.33 | yes |
| removal SET_B rise, CLK 1.5 ns, SET_B 1.5 ns | 312.06 | 312.21 | 312.15 | yes |
| min_pulse_width CLK high, 0.01 ns | 320.31 | 320.21 | 320.31 | yes |
| min_pulse_width CLK high, 1.5 ns | 2500.00 | 981.25 | 2500.00 | yes, raised to a full ramp |
| min_pulse_width CLK low, 0.01 ns | 783.98 | 783.89 | 783.98 | yes |
| min_pulse_width CLK low, 1.5 ns | 2500.00 | 1437.40 | 2500.00 | yes, raised to a full ramp |
| min_pulse_width RESET_B low, 0.01 ns | 509.08 | 508.89 | 508.98 | yes |
| min_pulse_width RESET_B low, 1.5 ns | 2500.00 | 1572.27 | 2500.00 | yes, raised to a full ramp |
| min_pulse_width SET_B low, 0.01 ns | 742.48 | 742.19 | 742.19 | yes |
| min_pulse_width SET_B low, 1.5 ns | 2500.00 | 1710.94 | 2500.00 | yes, raised to a full ramp |

| run | transients | CPU (s) |
|---|---:|---:|
| reference | 401 | 3779.7 |

