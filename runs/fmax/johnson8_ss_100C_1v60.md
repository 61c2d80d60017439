# johnson8 f_max

johnson8 is the test block, an 8-bit Johnson counter on our cells. The routed johnson8 is extracted flat with parasitic capacitance by `flow/extract_block.tcl` and simulated in ngspice at ss_100C_1v60. Each flip-flop-to-flip-flop path is timed from the launching flip-flop's own CLK pin to the capturing flip-flop's D pin, for a rising and a falling D. The setup time is read from `views/lib/eftune__ss_100C_1v60.lib` at the measured D and CLK slews, and OpenSTA's answer comes from the same routed block (final.v with final.spef) at the same corner. The testbench holds RESET_B low for 1 ns and then runs 20 clock cycles of 3 ns with 100 ps ramps at CLK and the SDC's set_load on every output.

```
HOW FAST CAN YOU CLOCK IT
    launch CLK -> capture D         970.40 ps    (ngspice, extracted block, ss_100C_1v60)
    clock skew, capture - launch      0.00 ps    (same run)
    D setup at the flop             420.60 ps    (views/lib/eftune__ss_100C_1v60.lib)
    shortest legal period          1390.99 ps
    f_max                           718.91 MHz
    OpenSTA                         764.92 MHz   (final.v and final.spef, same corner)
    worst path: _6_ -> first_stage, D fall
```

The shortest legal period is +6.4 % from OpenSTA's 1307.32 ps, and a difference of more than 10 % is a miss.

Both figures count the setup paths only. OpenSTA's clock pulse-width check needs a period of 1325.80 ps at 50 % duty, longer than OpenSTA's setup paths and shorter than the ngspice sum, so at ss_100C_1v60 the pulse width sets OpenSTA's shortest period and the ngspice sum is longer still.

| launch | capture | D edge | launch CLK -> D (ps) | skew (ps) | D slew (ps) | CLK slew (ps) | setup (ps) | shortest period (ps) |
|---|---|---|---|---|---|---|---|---|
| _6_ | first_stage | fall | 970.40 | 0.00 | 75.90 | 309.24 | 420.60 | 1390.99 |
| _6_ | first_stage | rise | 1025.08 | 0.00 | 94.61 | 308.21 | 277.94 | 1303.02 |
| first_stage | _0_ | rise | 1040.96 | 0.00 | 253.52 | 308.63 | 58.30 | 1099.26 |
| _0_ | _1_ | fall | 893.73 | 0.00 | 231.67 | 308.71 | 135.18 | 1028.90 |
| _2_ | _3_ | fall | 893.64 | 0.00 | 228.52 | 308.63 | 133.67 | 1027.31 |
| _3_ | _4_ | fall | 884.18 | 0.00 | 228.27 | 308.47 | 133.61 | 1017.79 |
| _4_ | _5_ | fall | 873.10 | 0.00 | 222.67 | 308.38 | 130.92 | 1004.02 |
| first_stage | _0_ | fall | 908.77 | 0.00 | 139.81 | 308.84 | 90.42 | 999.19 |
| _5_ | _6_ | fall | 870.40 | 0.00 | 214.09 | 308.25 | 126.80 | 997.19 |
| _1_ | _2_ | fall | 850.36 | 0.00 | 202.12 | 308.66 | 120.82 | 971.18 |
| _2_ | _3_ | rise | 874.47 | 0.00 | 286.60 | 308.84 | 73.03 | 947.50 |
| _0_ | _1_ | rise | 871.23 | 0.00 | 288.92 | 308.76 | 74.10 | 945.33 |
| _3_ | _4_ | rise | 859.03 | 0.00 | 280.13 | 309.00 | 70.07 | 929.10 |
| _5_ | _6_ | rise | 851.08 | 0.00 | 258.84 | 309.23 | 60.45 | 911.52 |
| _4_ | _5_ | rise | 844.93 | 0.00 | 269.09 | 309.09 | 65.09 | 910.02 |
| _1_ | _2_ | rise | 832.33 | 0.00 | 232.92 | 308.81 | 49.00 | 881.33 |

Each row is the worst of that edge over the run's clock cycles. Slews are taken between the Liberty's own slew points. The extraction has no resistance, so every CLK pin of the clock net is one node and the skew is zero by construction.

Run: `eftune fmax johnson8 --corner ss_100C_1v60` at commit e288b69 on 8 cores (nproc), 61.4 s in all: extraction 1.1 s, ngspice 59.7 s (20 cycles of 3 ns at a 5 ps step), OpenSTA 0.1 s.
