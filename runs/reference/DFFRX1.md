# DFFRX1: fixed points against a reference at a 1 ps step

Written by `eftune reference DFFRX1 --report --today 2319949` from the JSON files under build/reference/DFFRX1/. The reference runs every table and search at a 1 ps largest step and halves each search to 0.1 ps. Before is the Liberty committed at 2319949; after is views/lib in this tree; the other columns are the named runs of `eftune reference --name NAME`. A point keeps its accuracy when after is no further from the reference than before, or within 0.5 ps and 0.1 % of it, whichever is looser.

## tt_025C_1v80

| point (ps) | reference | before | after | steps_2_5 | steps_5_10 | steps_5_10_trtol1 | steps_5_20 | steps_5_5 | after kept |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---|
| CLK cell_rise, 0.01 ns and 0.5 fF | 295.65 | 295.62 | 295.55 | 295.62 | 295.55 | 295.55 | 295.55 | 295.55 | yes |
| CLK cell_fall, 0.01 ns and 0.5 fF | 268.45 | 268.43 | 268.33 | 268.43 | 268.33 | 268.33 | 268.33 | 268.33 | yes |
| CLK rise_transition, 0.01 ns and 0.5 fF | 40.51 | 40.53 | 40.68 | 40.53 | 40.68 | 40.68 | 40.68 | 40.68 | yes |
| CLK fall_transition, 0.01 ns and 0.5 fF | 48.71 | 48.72 | 48.78 | 48.72 | 48.78 | 48.78 | 48.78 | 48.78 | yes |
| CLK cell_rise, 0.01 ns and 175 fF | 1848.59 | 1848.56 | 1848.47 | 1848.56 | 1848.47 | 1848.47 | 1848.47 | 1848.47 | yes |
| CLK cell_fall, 0.01 ns and 175 fF | 1224.03 | 1212.53 | 1223.91 | 1224.01 | 1223.91 | 1223.91 | 1223.91 | 1223.91 | yes |
| CLK rise_transition, 0.01 ns and 175 fF | 2191.60 | 2191.59 | 2191.59 | 2191.59 | 2191.59 | 2191.59 | 2191.59 | 2191.59 | yes |
| CLK fall_transition, 0.01 ns and 175 fF | 1116.99 | 1117.42 | 1116.99 | 1116.99 | 1116.99 | 1116.99 | 1116.99 | 1116.99 | yes |
| CLK cell_rise, 1.5 ns and 0.5 fF | 479.46 | 479.47 | 479.50 | 479.47 | 479.50 | 479.50 | 479.50 | 479.50 | yes |
| CLK cell_fall, 1.5 ns and 0.5 fF | 447.82 | 447.82 | 447.85 | 447.82 | 447.85 | 447.85 | 447.85 | 447.85 | yes |
| CLK rise_transition, 1.5 ns and 0.5 fF | 40.54 | 40.56 | 40.83 | 40.56 | 40.83 | 40.83 | 40.83 | 40.83 | yes |
| CLK fall_transition, 1.5 ns and 0.5 fF | 48.64 | 48.64 | 48.72 | 48.64 | 48.72 | 48.72 | 48.72 | 48.72 | yes |
| CLK cell_rise, 1.5 ns and 175 fF | 2032.48 | 2032.49 | 2032.52 | 2032.49 | 2032.52 | 2032.52 | 2032.52 | 2032.52 | yes |
| CLK cell_fall, 1.5 ns and 175 fF | 1403.53 | 1403.55 | 1403.55 | 1403.55 | 1403.55 | 1403.55 | 1403.55 | 1403.55 | yes |
| CLK rise_transition, 1.5 ns and 175 fF | 2191.59 | 2191.59 | 2191.59 | 2191.59 | 2191.59 | 2191.59 | 2191.59 | 2191.59 | yes |
| CLK fall_transition, 1.5 ns and 175 fF | 1116.98 | 1116.97 | 1116.98 | 1116.97 | 1116.98 | 1116.98 | 1116.98 | 1116.98 | yes |
| setup D rise, CLK 0.01 ns, D 0.01 ns | 11.36 | 11.43 | 11.48 | 11.48 | 11.51 | 11.51 | 11.45 | 11.48 | yes |
| setup D rise, CLK 0.01 ns, D 1.5 ns | 370.34 | 370.51 | 370.55 | 370.70 | 370.92 | 370.92 | 370.84 | 370.70 | yes |
| setup D rise, CLK 1.5 ns, D 0.01 ns | -135.44 | -135.64 | -135.61 | -135.51 | -135.88 | -135.88 | -135.67 | -135.50 | yes |
| setup D rise, CLK 1.5 ns, D 1.5 ns | 289.94 | 289.94 | 290.08 | 290.07 | 290.03 | 290.03 | 290.03 | 290.08 | yes |
| setup D fall, CLK 0.01 ns, D 0.01 ns | 115.69 | 115.33 | 115.58 | 115.84 | 115.30 | 115.58 | 116.35 | 115.58 | yes |
| setup D fall, CLK 0.01 ns, D 1.5 ns | 735.88 | 735.55 | 736.21 | 736.19 | 736.42 | 736.40 | 737.17 | 736.19 | yes |
| setup D fall, CLK 1.5 ns, D 0.01 ns | 11.35 | 11.13 | 11.17 | 11.13 | 10.38 | 10.44 | 10.36 | 11.13 | yes |
| setup D fall, CLK 1.5 ns, D 1.5 ns | 549.42 | 549.32 | 549.55 | 549.52 | 549.46 | 549.46 | 549.73 | 549.53 | yes |
| hold D rise, CLK 0.01 ns, D 0.01 ns | 51.55 | 51.56 | 51.62 | 51.62 | 51.85 | 52.08 | 51.55 | 51.62 | yes |
| hold D rise, CLK 0.01 ns, D 1.5 ns | 402.65 | 401.37 | 403.13 | 403.13 | 404.77 | 404.55 | 405.23 | 403.13 | yes |
| hold D rise, CLK 1.5 ns, D 0.01 ns | 205.30 | 205.66 | 205.82 | 205.80 | 206.31 | 206.31 | 205.56 | 205.80 | no |
| hold D rise, CLK 1.5 ns, D 1.5 ns | 103.26 | 103.32 | 103.41 | 103.50 | 103.12 | 103.12 | 102.73 | 103.41 | yes |
| hold D fall, CLK 0.01 ns, D 0.01 ns | -5.53 | -5.66 | -5.64 | -5.64 | -5.33 | -5.33 | -5.07 | -5.64 | yes |
| hold D fall, CLK 0.01 ns, D 1.5 ns | -234.40 | -235.16 | -234.93 | -234.82 | -235.95 | -235.96 | -237.54 | -234.82 | yes |
| hold D fall, CLK 1.5 ns, D 0.01 ns | 14.50 | 14.75 | 14.72 | 14.69 | 15.37 | 15.21 | 15.64 | 14.70 | yes |
| hold D fall, CLK 1.5 ns, D 1.5 ns | -369.41 | -369.34 | -369.19 | -369.20 | -369.31 | -369.30 | -369.70 | -369.19 | yes |
| recovery RESET_B rise, CLK 0.01 ns, RESET_B 0.01 ns | -42.41 | -42.48 | -42.31 | -42.31 | -42.49 | -42.49 | -42.98 | -42.31 | yes |
| recovery RESET_B rise, CLK 0.01 ns, RESET_B 1.5 ns | 193.60 | 193.55 | 193.93 | 193.95 | 194.06 | 194.04 | 193.37 | 193.95 | yes |
| recovery RESET_B rise, CLK 1.5 ns, RESET_B 0.01 ns | -234.61 | -234.86 | -234.70 | -234.70 | -235.07 | -235.06 | -235.65 | -234.70 | yes |
| recovery RESET_B rise, CLK 1.5 ns, RESET_B 1.5 ns | -25.31 | -25.29 | -25.33 | -25.39 | -25.52 | -25.51 | -25.95 | -25.39 | yes |
| removal RESET_B rise, CLK 0.01 ns, RESET_B 0.01 ns | 75.77 | 75.88 | 75.97 | 75.97 | 75.98 | 75.98 | 76.56 | 75.97 | yes |
| removal RESET_B rise, CLK 0.01 ns, RESET_B 1.5 ns | -77.96 | -78.03 | -78.02 | -77.87 | -77.87 | -77.87 | -77.75 | -77.87 | yes |
| removal RESET_B rise, CLK 1.5 ns, RESET_B 0.01 ns | 260.82 | 261.13 | 261.43 | 261.10 | 261.72 | 261.72 | 261.91 | 261.10 | no |
| removal RESET_B rise, CLK 1.5 ns, RESET_B 1.5 ns | 88.68 | 88.77 | 88.86 | 89.02 | 88.89 | 88.89 | 89.07 | 89.02 | yes |
| min_pulse_width CLK high, 0.01 ns | 193.07 | 193.26 | 193.36 | 193.36 | 194.14 | 194.14 | 193.36 | 193.36 | yes |
| min_pulse_width CLK high, 1.5 ns | 2500.00 | 292.09 | 2500.00 | 2500.00 | 2500.00 | 2500.00 | 2500.00 | 2500.00 | yes, raised to a full ramp |
| min_pulse_width CLK low, 0.01 ns | 224.61 | 224.51 | 224.61 | 224.61 | 224.22 | 224.22 | 225.39 | 224.61 | yes |
| min_pulse_width CLK low, 1.5 ns | 2500.00 | 1034.38 | 2500.00 | 2500.00 | 2500.00 | 2500.00 | 2500.00 | 2500.00 | yes, raised to a full ramp |
| min_pulse_width RESET_B low, 0.01 ns | 254.39 | 254.10 | 254.30 | 254.30 | 253.52 | 253.52 | 254.30 | 254.30 | yes |
| min_pulse_width RESET_B low, 1.5 ns | 2500.00 | 1236.91 | 2500.00 | 2500.00 | 2500.00 | 2500.00 | 2500.00 | 2500.00 | yes, raised to a full ramp |

| run | transients | CPU (s) |
|---|---:|---:|
| reference | 244 | 1330.6 |
| steps_2_5 | 222 | 336.2 |
| steps_5_10 | 223 | 166.2 |
| steps_5_10_trtol1 | 224 | 172.3 |
| steps_5_20 | 224 | 106.8 |
| steps_5_5 | 222 | 302.1 |

## ss_100C_1v60

| point (ps) | reference | before | after | steps_2_5 | steps_5_10 | steps_5_10_trtol1 | steps_5_20 | steps_5_5 | after kept |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---|
| CLK cell_rise, 0.01 ns and 0.5 fF | 541.42 | 541.39 | 541.11 | 541.39 | 541.11 | 541.11 | 541.11 | 541.11 | yes |
| CLK cell_fall, 0.01 ns and 0.5 fF | 516.70 | 516.65 | 516.37 | 516.65 | 516.37 | 516.37 | 516.37 | 516.37 | yes |
| CLK rise_transition, 0.01 ns and 0.5 fF | 66.84 | 66.85 | 67.00 | 66.85 | 67.00 | 67.00 | 67.00 | 67.00 | yes |
| CLK fall_transition, 0.01 ns and 0.5 fF | 86.54 | 86.54 | 86.58 | 86.54 | 86.58 | 86.58 | 86.58 | 86.58 | yes |
| CLK cell_rise, 0.01 ns and 175 fF | 2736.31 | 2736.28 | 2736.00 | 2736.28 | 2736.00 | 2736.00 | 2736.00 | 2736.00 | yes |
| CLK cell_fall, 0.01 ns and 175 fF | 2305.18 | 2300.57 | 2304.87 | 2305.14 | 2304.87 | 2304.87 | 2304.87 | 2304.87 | yes |
| CLK rise_transition, 0.01 ns and 175 fF | 3030.70 | 3030.70 | 3030.70 | 3030.70 | 3030.70 | 3030.70 | 3030.70 | 3030.70 | yes |
| CLK fall_transition, 0.01 ns and 175 fF | 2159.51 | 2159.60 | 2159.51 | 2159.51 | 2159.51 | 2159.51 | 2159.51 | 2159.51 | yes |
| CLK cell_rise, 1.5 ns and 0.5 fF | 1067.37 | 1067.41 | 1067.42 | 1067.41 | 1067.42 | 1067.42 | 1067.42 | 1067.42 | yes |
| CLK cell_fall, 1.5 ns and 0.5 fF | 1037.14 | 1037.10 | 1037.09 | 1037.10 | 1037.09 | 1037.09 | 1037.09 | 1037.09 | yes |
| CLK rise_transition, 1.5 ns and 0.5 fF | 66.87 | 66.89 | 67.02 | 66.89 | 67.02 | 67.02 | 67.02 | 67.02 | yes |
| CLK fall_transition, 1.5 ns and 0.5 fF | 86.43 | 86.42 | 86.49 | 86.42 | 86.49 | 86.49 | 86.49 | 86.49 | yes |
| CLK cell_rise, 1.5 ns and 175 fF | 3262.32 | 3262.37 | 3262.37 | 3262.37 | 3262.37 | 3262.37 | 3262.37 | 3262.37 | yes |
| CLK cell_fall, 1.5 ns and 175 fF | 2826.41 | 2826.39 | 2826.35 | 2826.39 | 2826.35 | 2826.35 | 2826.35 | 2826.35 | yes |
| CLK rise_transition, 1.5 ns and 175 fF | 3030.70 | 3030.70 | 3030.71 | 3030.70 | 3030.70 | 3030.70 | 3030.70 | 3030.70 | yes |
| CLK fall_transition, 1.5 ns and 175 fF | 2159.49 | 2159.49 | 2159.49 | 2159.49 | 2159.49 | 2159.49 | 2159.49 | 2159.49 | yes |
| setup D rise, CLK 0.01 ns, D 0.01 ns | 25.05 | 25.29 | 25.49 | 25.47 | 25.86 | 25.86 | 25.53 | 25.49 | yes |
| setup D rise, CLK 0.01 ns, D 1.5 ns | 687.77 | 687.89 | 688.20 | 688.21 | 688.81 | 688.82 | 688.37 | 688.20 | yes |
| setup D rise, CLK 1.5 ns, D 0.01 ns | -454.08 | -454.20 | -454.03 | -454.03 | -454.39 | -454.36 | -454.38 | -454.03 | yes |
| setup D rise, CLK 1.5 ns, D 1.5 ns | 163.57 | 163.57 | 163.76 | 163.76 | 163.75 | 163.75 | 163.77 | 163.76 | yes |
| setup D fall, CLK 0.01 ns, D 0.01 ns | 161.35 | 160.94 | 161.60 | 161.59 | 161.97 | 161.71 | 161.17 | 161.60 | yes |
| setup D fall, CLK 0.01 ns, D 1.5 ns | 908.13 | 907.71 | 908.63 | 908.66 | 909.29 | 909.28 | 908.52 | 908.64 | yes |
| setup D fall, CLK 1.5 ns, D 0.01 ns | -250.83 | -251.07 | -251.01 | -250.86 | -251.56 | -251.55 | -251.58 | -250.88 | yes |
| setup D fall, CLK 1.5 ns, D 1.5 ns | 415.21 | 415.14 | 415.42 | 415.46 | 415.47 | 415.47 | 415.49 | 415.46 | yes |
| hold D rise, CLK 0.01 ns, D 0.01 ns | 116.71 | 116.60 | 116.99 | 116.99 | 117.02 | 117.36 | 116.50 | 116.99 | yes |
| hold D rise, CLK 0.01 ns, D 1.5 ns | 543.77 | 541.21 | 543.66 | 543.64 | 544.20 | 544.20 | 544.17 | 543.64 | yes |
| hold D rise, CLK 1.5 ns, D 0.01 ns | 596.90 | 597.17 | 597.39 | 597.39 | 597.94 | 597.94 | 597.36 | 597.39 | yes |
| hold D rise, CLK 1.5 ns, D 1.5 ns | 467.28 | 466.60 | 467.06 | 467.26 | 467.78 | 467.78 | 467.70 | 467.33 | yes |
| hold D fall, CLK 0.01 ns, D 0.01 ns | -6.91 | -6.93 | -6.88 | -6.88 | -6.54 | -6.54 | -6.02 | -6.88 | yes |
| hold D fall, CLK 0.01 ns, D 1.5 ns | -369.67 | -370.70 | -370.28 | -370.30 | -371.50 | -371.50 | -370.40 | -370.19 | yes |
| hold D fall, CLK 1.5 ns, D 0.01 ns | 302.06 | 302.34 | 302.51 | 302.43 | 303.10 | 303.09 | 303.30 | 302.43 | yes |
| hold D fall, CLK 1.5 ns, D 1.5 ns | -249.56 | -249.51 | -249.34 | -249.33 | -249.38 | -249.38 | -249.83 | -249.33 | yes |
| recovery RESET_B rise, CLK 0.01 ns, RESET_B 0.01 ns | -80.27 | -80.37 | -79.98 | -79.98 | -79.87 | -79.87 | -80.41 | -79.98 | yes |
| recovery RESET_B rise, CLK 0.01 ns, RESET_B 1.5 ns | 303.80 | 303.71 | 304.32 | 304.32 | 304.92 | 304.73 | 304.32 | 304.31 | no |
| recovery RESET_B rise, CLK 1.5 ns, RESET_B 0.01 ns | -622.01 | -622.27 | -622.10 | -622.09 | -622.65 | -622.65 | -622.75 | -622.10 | yes |
| recovery RESET_B rise, CLK 1.5 ns, RESET_B 1.5 ns | -263.57 | -263.67 | -263.46 | -263.57 | -263.60 | -263.60 | -263.76 | -263.58 | yes |
| removal RESET_B rise, CLK 0.01 ns, RESET_B 0.01 ns | 152.27 | 152.25 | 152.52 | 152.52 | 152.21 | 152.21 | 152.67 | 152.52 | yes |
| removal RESET_B rise, CLK 0.01 ns, RESET_B 1.5 ns | -168.72 | -168.95 | -168.91 | -168.62 | -169.50 | -169.50 | -168.81 | -168.62 | yes |
| removal RESET_B rise, CLK 1.5 ns, RESET_B 0.01 ns | 678.74 | 679.00 | 679.20 | 679.06 | 679.57 | 679.57 | 679.65 | 679.06 | yes |
| removal RESET_B rise, CLK 1.5 ns, RESET_B 1.5 ns | 344.84 | 344.92 | 345.14 | 344.97 | 344.95 | 344.95 | 345.02 | 344.97 | yes |
| min_pulse_width CLK high, 0.01 ns | 388.77 | 388.77 | 389.06 | 389.06 | 389.06 | 389.06 | 389.06 | 389.06 | yes |
| min_pulse_width CLK high, 1.5 ns | 2500.00 | 1003.91 | 2500.00 | 2500.00 | 2500.00 | 2500.00 | 2500.00 | 2500.00 | yes, raised to a full ramp |
| min_pulse_width CLK low, 0.01 ns | 379.10 | 379.10 | 379.30 | 379.30 | 378.91 | 379.30 | 378.91 | 379.30 | yes |
| min_pulse_width CLK low, 1.5 ns | 2500.00 | 1333.89 | 2500.00 | 2500.00 | 2500.00 | 2500.00 | 2500.00 | 2500.00 | yes, raised to a full ramp |
| min_pulse_width RESET_B low, 0.01 ns | 443.55 | 443.07 | 443.36 | 443.36 | 442.58 | 442.19 | 443.36 | 443.36 | yes |
| min_pulse_width RESET_B low, 1.5 ns | 2500.00 | 1687.60 | 2500.00 | 2500.00 | 2500.00 | 2500.00 | 2500.00 | 2500.00 | yes, raised to a full ramp |

| run | transients | CPU (s) |
|---|---:|---:|
| reference | 245 | 1654.6 |
| steps_2_5 | 226 | 419.3 |
| steps_5_10 | 223 | 206.8 |
| steps_5_10_trtol1 | 224 | 211.4 |
| steps_5_20 | 224 | 131.0 |
| steps_5_5 | 226 | 375.6 |

