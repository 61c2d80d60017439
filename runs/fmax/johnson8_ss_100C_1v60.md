# johnson8 f_max

johnson8 is the test block, an 8-bit Johnson counter on our cells. The routed johnson8 is extracted flat with parasitic capacitance by `flow/extract_block.tcl` and simulated in ngspice at ss_100C_1v60. Each flip-flop-to-flip-flop path is timed from the launching flip-flop's own CLK pin to the capturing flip-flop's D pin, for a rising and a falling D. The setup time is read from `views/lib/eftune__ss_100C_1v60.lib` at the measured D and CLK slews, and OpenSTA's answer comes from the same routed block (final.v with final.spef) at the same corner. The testbench holds RESET_B low for 1 ns and then runs 20 clock cycles of 3 ns with 100 ps ramps at CLK and the SDC's set_load on every output.

```
HOW FAST CAN YOU CLOCK IT
    launch CLK -> capture D        1018.36 ps    (ngspice, extracted block, ss_100C_1v60)
    clock skew, capture - launch      0.00 ps    (same run)
    D setup at the flop              81.30 ps    (views/lib/eftune__ss_100C_1v60.lib)
    shortest legal period          1099.65 ps
    f_max                           909.38 MHz
    OpenSTA                         941.73 MHz   (final.v and final.spef, same corner)
    worst path: _7_ -> _0_, D fall
```

The shortest legal period is +3.6 % from OpenSTA's 1061.88 ps, and a difference of more than 10 % is a miss.

Both figures count the setup paths only. OpenSTA's clock pulse-width check needs a period of 1194.18 ps at 50 % duty, longer than either, so at ss_100C_1v60 the clock's pulse width sets the block's shortest period.

| launch | capture | D edge | launch CLK -> D (ps) | skew (ps) | D slew (ps) | CLK slew (ps) | setup (ps) | shortest period (ps) |
|---|---|---|---|---|---|---|---|---|
| _7_ | _0_ | fall | 1018.36 | 0.00 | 91.38 | 314.57 | 81.30 | 1099.65 |
| _7_ | _0_ | rise | 1093.70 | 0.00 | 115.51 | 314.24 | -4.66 | 1089.04 |
| _1_ | _2_ | fall | 926.34 | 0.00 | 239.71 | 314.44 | 152.86 | 1079.20 |
| _5_ | _6_ | fall | 912.91 | 0.00 | 224.89 | 314.03 | 145.88 | 1058.79 |
| _3_ | _4_ | fall | 908.40 | 0.00 | 226.34 | 314.22 | 146.50 | 1054.90 |
| _6_ | _7_ | fall | 909.63 | 0.00 | 219.77 | 313.95 | 143.44 | 1053.08 |
| _2_ | _3_ | fall | 899.70 | 0.00 | 223.42 | 314.29 | 145.07 | 1044.77 |
| _0_ | _1_ | fall | 892.82 | 0.00 | 213.59 | 314.53 | 140.24 | 1033.06 |
| _4_ | _5_ | fall | 890.25 | 0.00 | 216.16 | 314.18 | 141.61 | 1031.87 |
| _1_ | _2_ | rise | 881.51 | 0.00 | 302.85 | 314.36 | 78.38 | 959.89 |
| _3_ | _4_ | rise | 865.09 | 0.00 | 269.82 | 314.59 | 63.64 | 928.73 |
| _5_ | _6_ | rise | 857.61 | 0.00 | 279.49 | 314.78 | 67.85 | 925.46 |
| _6_ | _7_ | rise | 862.45 | 0.00 | 264.82 | 314.86 | 61.31 | 923.76 |
| _2_ | _3_ | rise | 853.61 | 0.00 | 272.42 | 314.51 | 64.82 | 918.43 |
| _4_ | _5_ | rise | 847.67 | 0.00 | 256.90 | 314.62 | 57.89 | 905.56 |
| _0_ | _1_ | rise | 843.67 | 0.00 | 249.68 | 314.28 | 54.83 | 898.50 |

Each row is the worst of that edge over the run's clock cycles. Slews are taken between the Liberty's own slew points. The extraction has no resistance, so every CLK pin of the clock net is one node and the skew is zero by construction.

Run: `eftune fmax johnson8 --corner ss_100C_1v60` at commit 14be87d on 8 cores (nproc), 41.4 s in all: extraction 0.9 s, ngspice 39.6 s (20 cycles of 3 ns at a 5 ps step), OpenSTA 0.1 s.
