# johnson8 f_max

johnson8 is the test block, an 8-bit Johnson counter on our cells. The routed johnson8 is extracted flat with parasitic capacitance by `flow/extract_block.tcl` and simulated in ngspice at tt_025C_1v80. Each flip-flop-to-flip-flop path is timed from the launching flip-flop's own CLK pin to the capturing flip-flop's D pin, for a rising and a falling D. The setup time is read from `views/lib/eftune__tt_025C_1v80.lib` at the measured D and CLK slews, and OpenSTA's answer comes from the same routed block (final.v with final.spef) at the same corner. The testbench holds RESET_B low for 1 ns and then runs 20 clock cycles of 3 ns with 100 ps ramps at CLK and the SDC's set_load on every output.

```
HOW FAST CAN YOU CLOCK IT
    launch CLK -> capture D         595.29 ps    (ngspice, extracted block, tt_025C_1v80)
    clock skew, capture - launch      0.00 ps    (same run)
    D setup at the flop             238.66 ps    (views/lib/eftune__tt_025C_1v80.lib)
    shortest legal period           833.94 ps
    f_max                          1199.12 MHz
    OpenSTA                        1264.55 MHz   (final.v and final.spef, same corner)
    worst path: _6_ -> first_stage, D fall
```

The shortest legal period is +5.5 % from OpenSTA's 790.79 ps, and a difference of more than 10 % is a miss.

Both figures count the setup paths only. OpenSTA's clock pulse-width check needs a period of 842.46 ps at 50 % duty, longer than either, so at tt_025C_1v80 the clock's pulse width sets the block's shortest period.

| launch | capture | D edge | launch CLK -> D (ps) | skew (ps) | D slew (ps) | CLK slew (ps) | setup (ps) | shortest period (ps) |
|---|---|---|---|---|---|---|---|---|
| _6_ | first_stage | fall | 595.29 | 0.00 | 62.78 | 234.19 | 238.66 | 833.94 |
| _6_ | first_stage | rise | 590.25 | 0.00 | 82.22 | 233.55 | 216.82 | 807.07 |
| first_stage | _0_ | rise | 584.26 | 0.00 | 240.69 | 233.63 | 54.24 | 638.50 |
| first_stage | _0_ | fall | 538.71 | 0.00 | 86.44 | 234.07 | 96.80 | 635.51 |
| _2_ | _3_ | fall | 492.45 | 0.00 | 144.60 | 233.99 | 123.67 | 616.12 |
| _0_ | _1_ | fall | 489.84 | 0.00 | 145.58 | 233.92 | 124.14 | 613.98 |
| _3_ | _4_ | fall | 489.18 | 0.00 | 142.26 | 233.73 | 122.65 | 611.83 |
| _4_ | _5_ | fall | 477.31 | 0.00 | 136.81 | 233.72 | 120.14 | 597.45 |
| _5_ | _6_ | fall | 474.03 | 0.00 | 131.92 | 233.53 | 117.93 | 591.96 |
| _1_ | _2_ | fall | 461.61 | 0.00 | 122.78 | 233.99 | 113.60 | 575.21 |
| _2_ | _3_ | rise | 525.28 | 0.00 | 197.40 | 233.74 | 37.88 | 563.15 |
| _0_ | _1_ | rise | 521.41 | 0.00 | 197.49 | 233.80 | 37.90 | 559.31 |
| _3_ | _4_ | rise | 516.90 | 0.00 | 190.46 | 233.96 | 35.21 | 552.11 |
| _5_ | _6_ | rise | 505.62 | 0.00 | 175.05 | 234.17 | 29.35 | 534.97 |
| _4_ | _5_ | rise | 503.13 | 0.00 | 179.83 | 234.03 | 31.19 | 534.31 |
| _1_ | _2_ | rise | 493.34 | 0.00 | 153.39 | 233.69 | 21.28 | 514.62 |

Each row is the worst of that edge over the run's clock cycles. Slews are taken between the Liberty's own slew points. The extraction has no resistance, so every CLK pin of the clock net is one node and the skew is zero by construction.

Run: `eftune fmax johnson8 --corner tt_025C_1v80` at commit 220fdba on 8 cores (nproc), 72.9 s in all: extraction 1.3 s, ngspice 70.4 s (20 cycles of 3 ns at a 5 ps step), OpenSTA 0.1 s.
