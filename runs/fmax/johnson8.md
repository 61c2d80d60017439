# johnson8 f_max

johnson8 is the test block, an 8-bit Johnson counter on our cells. The routed johnson8 is extracted flat with parasitic capacitance by `flow/extract_block.tcl` and simulated in ngspice at tt_025C_1v80. Each flip-flop-to-flip-flop path is timed from the launching flip-flop's own CLK pin to the capturing flip-flop's D pin, for a rising and a falling D. The setup time is read from `views/lib/eftune__tt_025C_1v80.lib` at the measured D and CLK slews, and OpenSTA's answer comes from the same routed block (final.v with final.spef) at the same corner. The testbench holds RESET_B low for 1 ns and then runs 20 clock cycles of 3 ns with 100 ps ramps at CLK and the SDC's set_load on every output.

```
HOW FAST CAN YOU CLOCK IT
    launch CLK -> capture D         582.15 ps    (ngspice, extracted block, tt_025C_1v80)
    clock skew, capture - launch      0.00 ps    (same run)
    D setup at the flop             224.18 ps    (views/lib/eftune__tt_025C_1v80.lib)
    shortest legal period           806.33 ps
    f_max                          1240.19 MHz
    OpenSTA                        1305.27 MHz   (final.v and final.spef, same corner)
    worst path: _6_ -> first_stage, D fall
```

The shortest legal period is +5.2 % from OpenSTA's 766.12 ps, and a difference of more than 10 % is a miss.

Both figures count the setup paths only. OpenSTA's clock pulse-width check needs a period of 781.44 ps at 50 % duty, longer than OpenSTA's setup paths and shorter than the ngspice sum, so at tt_025C_1v80 the pulse width sets OpenSTA's shortest period and the ngspice sum is longer still.

| launch | capture | D edge | launch CLK -> D (ps) | skew (ps) | D slew (ps) | CLK slew (ps) | setup (ps) | shortest period (ps) |
|---|---|---|---|---|---|---|---|---|
| _6_ | first_stage | fall | 582.15 | 0.00 | 51.92 | 249.79 | 224.18 | 806.33 |
| _6_ | first_stage | rise | 603.10 | 0.00 | 64.91 | 249.33 | 193.36 | 796.46 |
| first_stage | _0_ | fall | 549.84 | 0.00 | 90.70 | 249.64 | 62.33 | 612.17 |
| _0_ | _1_ | fall | 520.17 | 0.00 | 141.75 | 249.55 | 85.28 | 605.45 |
| first_stage | _0_ | rise | 581.51 | 0.00 | 178.79 | 249.48 | 23.09 | 604.59 |
| _2_ | _3_ | fall | 520.23 | 0.00 | 139.25 | 249.79 | 84.10 | 604.33 |
| _3_ | _4_ | fall | 515.55 | 0.00 | 139.06 | 249.49 | 84.08 | 599.63 |
| _4_ | _5_ | fall | 507.73 | 0.00 | 135.47 | 249.51 | 82.46 | 590.19 |
| _5_ | _6_ | fall | 506.23 | 0.00 | 129.96 | 249.34 | 80.03 | 586.26 |
| _1_ | _2_ | fall | 494.96 | 0.00 | 123.16 | 249.65 | 76.91 | 571.87 |
| _2_ | _3_ | rise | 530.14 | 0.00 | 197.02 | 249.38 | 29.98 | 560.11 |
| _0_ | _1_ | rise | 528.25 | 0.00 | 198.83 | 249.58 | 30.61 | 558.86 |
| _3_ | _4_ | rise | 521.39 | 0.00 | 191.29 | 249.63 | 27.76 | 549.15 |
| _5_ | _6_ | rise | 513.99 | 0.00 | 176.54 | 249.78 | 22.17 | 536.16 |
| _4_ | _5_ | rise | 510.83 | 0.00 | 183.66 | 249.65 | 24.88 | 535.71 |
| _1_ | _2_ | rise | 501.85 | 0.00 | 157.33 | 249.46 | 15.01 | 516.85 |

Each row is the worst of that edge over the run's clock cycles. Slews are taken between the Liberty's own slew points. The extraction has no resistance, so every CLK pin of the clock net is one node and the skew is zero by construction.

Run: `eftune fmax johnson8 --corner tt_025C_1v80` at commit e288b69 on 8 cores (nproc), 50.2 s in all: extraction 1.3 s, ngspice 48.2 s (20 cycles of 3 ns at a 5 ps step), OpenSTA 0.1 s.
