# johnson8 f_max

johnson8 is the test block, an 8-bit Johnson counter on our cells. The routed johnson8 is extracted flat with parasitic capacitance by `flow/extract_block.tcl` and simulated in ngspice at tt_025C_1v80. Each flip-flop-to-flip-flop path is timed from the launching flip-flop's own CLK pin to the capturing flip-flop's D pin, for a rising and a falling D. The setup time is read from `views/lib/eftune__tt_025C_1v80.lib` at the measured D and CLK slews, and OpenSTA's answer comes from the same routed block (final.v with final.spef) at the same corner. The testbench holds RESET_B low for 1 ns and then runs 20 clock cycles of 3 ns with 100 ps ramps at CLK and the SDC's set_load on every output.

```
HOW FAST CAN YOU CLOCK IT
    launch CLK -> capture D         611.84 ps    (ngspice, extracted block, tt_025C_1v80)
    clock skew, capture - launch      0.00 ps    (same run)
    D setup at the flop              57.47 ps    (views/lib/eftune__tt_025C_1v80.lib)
    shortest legal period           669.31 ps
    f_max                          1494.08 MHz
    OpenSTA                        1540.60 MHz   (final.v and final.spef, same corner)
    worst path: _7_ -> _0_, D fall
```

The shortest legal period is +3.1 % from OpenSTA's 649.10 ps, and a difference of more than 10 % is a miss.

| launch | capture | D edge | launch CLK -> D (ps) | skew (ps) | D slew (ps) | CLK slew (ps) | setup (ps) | shortest period (ps) |
|---|---|---|---|---|---|---|---|---|
| _7_ | _0_ | fall | 611.84 | 0.00 | 61.42 | 254.20 | 57.47 | 669.31 |
| _1_ | _2_ | fall | 538.79 | 0.00 | 146.38 | 254.12 | 96.39 | 635.17 |
| _7_ | _0_ | rise | 643.09 | 0.00 | 77.80 | 253.70 | -16.49 | 626.60 |
| _5_ | _6_ | fall | 531.30 | 0.00 | 136.96 | 253.71 | 92.18 | 623.48 |
| _6_ | _7_ | fall | 529.46 | 0.00 | 133.71 | 253.47 | 90.74 | 620.21 |
| _3_ | _4_ | fall | 526.76 | 0.00 | 138.16 | 253.78 | 92.71 | 619.47 |
| _2_ | _3_ | fall | 523.72 | 0.00 | 136.35 | 253.88 | 91.86 | 615.58 |
| _0_ | _1_ | fall | 519.21 | 0.00 | 130.80 | 254.16 | 89.25 | 608.45 |
| _4_ | _5_ | fall | 516.04 | 0.00 | 131.86 | 253.77 | 89.83 | 605.87 |
| _1_ | _2_ | rise | 536.32 | 0.00 | 208.19 | 253.77 | 32.52 | 568.84 |
| _3_ | _4_ | rise | 523.35 | 0.00 | 184.09 | 254.11 | 23.38 | 546.73 |
| _5_ | _6_ | rise | 520.32 | 0.00 | 190.70 | 254.16 | 25.85 | 546.17 |
| _6_ | _7_ | rise | 522.58 | 0.00 | 179.91 | 254.41 | 21.74 | 544.31 |
| _2_ | _3_ | rise | 517.89 | 0.00 | 185.76 | 254.01 | 24.03 | 541.92 |
| _4_ | _5_ | rise | 512.10 | 0.00 | 175.00 | 254.13 | 19.96 | 532.06 |
| _0_ | _1_ | rise | 510.44 | 0.00 | 168.67 | 253.75 | 17.67 | 528.11 |

Each row is the worst of that edge over the run's clock cycles. Slews are taken between the Liberty's own slew points. The extraction has no resistance, so every CLK pin of the clock net is one node and the skew is zero by construction.

Run: `eftune fmax johnson8 --corner tt_025C_1v80` at commit 14be87d on 8 cores (nproc), 35.2 s in all: extraction 0.9 s, ngspice 33.8 s (20 cycles of 3 ns at a 5 ps step), OpenSTA 0.1 s.
