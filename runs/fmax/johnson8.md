# johnson8 f_max

johnson8 is the test block, an 8-bit Johnson counter on our cells. The routed johnson8 is extracted flat with parasitic capacitance by `flow/extract_block.tcl` and simulated in ngspice at tt_025C_1v80. Each flip-flop-to-flip-flop path is timed from the launching flip-flop's own CLK pin to the capturing flip-flop's D pin, for a rising and a falling D. The setup time is read from `views/lib/eftune__tt_025C_1v80.lib` at the measured D and CLK slews, and OpenSTA's answer comes from the same routed block (final.v with final.spef) at the same corner. The testbench holds RESET_B low for 1 ns and then runs 20 clock cycles of 3 ns with 100 ps ramps at CLK and the SDC's set_load on every output.

```
HOW FAST CAN YOU CLOCK IT
    launch CLK -> capture D         608.44 ps    (ngspice, extracted block, tt_025C_1v80)
    clock skew, capture - launch      0.00 ps    (same run)
    D setup at the flop              63.20 ps    (views/lib/eftune__tt_025C_1v80.lib)
    shortest legal period           671.64 ps
    f_max                          1488.89 MHz
    OpenSTA                        1538.32 MHz   (final.v and final.spef, same corner)
    worst path: _7_ -> _0_, D fall
```

The shortest legal period is +3.3 % from OpenSTA's 650.06 ps, and a difference of more than 10 % is a miss.

| launch | capture | D edge | launch CLK -> D (ps) | skew (ps) | D slew (ps) | CLK slew (ps) | setup (ps) | shortest period (ps) |
|---|---|---|---|---|---|---|---|---|
| _7_ | _0_ | fall | 608.44 | 0.00 | 59.87 | 236.57 | 63.20 | 671.64 |
| _5_ | _6_ | fall | 537.28 | 0.00 | 141.23 | 236.06 | 100.67 | 637.94 |
| _0_ | _1_ | fall | 537.37 | 0.00 | 140.20 | 236.29 | 100.14 | 637.51 |
| _3_ | _4_ | fall | 533.00 | 0.00 | 144.74 | 236.08 | 102.28 | 635.28 |
| _7_ | _0_ | rise | 645.66 | 0.00 | 75.19 | 236.41 | -13.82 | 631.84 |
| _1_ | _2_ | fall | 524.96 | 0.00 | 136.36 | 236.05 | 98.44 | 623.40 |
| _4_ | _5_ | fall | 515.59 | 0.00 | 131.19 | 236.08 | 96.06 | 611.65 |
| _6_ | _7_ | fall | 505.95 | 0.00 | 125.49 | 236.00 | 93.46 | 599.41 |
| _2_ | _3_ | fall | 502.13 | 0.00 | 119.04 | 236.07 | 90.48 | 592.61 |
| _3_ | _4_ | rise | 532.81 | 0.00 | 196.62 | 236.92 | 32.00 | 564.80 |
| _5_ | _6_ | rise | 528.23 | 0.00 | 200.15 | 236.96 | 33.32 | 561.55 |
| _0_ | _1_ | rise | 527.94 | 0.00 | 191.32 | 236.72 | 30.04 | 557.98 |
| _1_ | _2_ | rise | 521.25 | 0.00 | 188.70 | 236.94 | 29.00 | 550.24 |
| _4_ | _5_ | rise | 510.53 | 0.00 | 170.82 | 236.91 | 22.24 | 532.76 |
| _6_ | _7_ | rise | 501.47 | 0.00 | 159.19 | 236.97 | 17.82 | 519.30 |
| _2_ | _3_ | rise | 494.10 | 0.00 | 144.72 | 236.93 | 12.36 | 506.46 |

Each row is the worst of that edge over the run's clock cycles. Slews are taken between the Liberty's own slew points. The extraction has no resistance, so every CLK pin of the clock net is one node and the skew is zero by construction.

Run: `eftune fmax johnson8 --corner tt_025C_1v80` at commit ed39360 on 8 cores (nproc), 39.2 s in all: extraction 1.5 s, ngspice 36.9 s (20 cycles of 3 ns at a 5 ps step), OpenSTA 0.1 s.
