# johnson8 f_max

johnson8 is the test block, an 8-bit Johnson counter on our cells. The routed johnson8 is extracted flat with parasitic capacitance by `flow/extract_block.tcl` and simulated in ngspice at ss_100C_1v60. Each flip-flop-to-flip-flop path is timed from the launching flip-flop's own CLK pin to the capturing flip-flop's D pin, for a rising and a falling D. The setup time is read from `views/lib/eftune__ss_100C_1v60.lib` at the measured D and CLK slews, and OpenSTA's answer comes from the same routed block (final.v with final.spef) at the same corner. The testbench holds RESET_B low for 1 ns and then runs 20 clock cycles of 3 ns with 100 ps ramps at CLK and the SDC's set_load on every output.

```
HOW FAST CAN YOU CLOCK IT
    launch CLK -> capture D        1011.91 ps    (ngspice, extracted block, ss_100C_1v60)
    clock skew, capture - launch      0.00 ps    (same run)
    D setup at the flop              93.83 ps    (views/lib/eftune__ss_100C_1v60.lib)
    shortest legal period          1105.75 ps
    f_max                           904.37 MHz
    OpenSTA                         940.57 MHz   (final.v and final.spef, same corner)
    worst path: _7_ -> _0_, D fall
```

The shortest legal period is +4.0 % from OpenSTA's 1063.18 ps, and a difference of more than 10 % is a miss.

Both figures count the setup paths only. OpenSTA's clock pulse-width check needs a period of 1188.16 ps at 50 % duty, longer than either, so at ss_100C_1v60 the clock's pulse width sets the block's shortest period.

| launch | capture | D edge | launch CLK -> D (ps) | skew (ps) | D slew (ps) | CLK slew (ps) | setup (ps) | shortest period (ps) |
|---|---|---|---|---|---|---|---|---|
| _7_ | _0_ | fall | 1011.91 | 0.00 | 90.10 | 291.20 | 93.83 | 1105.75 |
| _7_ | _0_ | rise | 1097.78 | 0.00 | 111.61 | 291.30 | 2.61 | 1100.39 |
| _5_ | _6_ | fall | 922.04 | 0.00 | 232.40 | 290.93 | 162.37 | 1084.41 |
| _0_ | _1_ | fall | 922.34 | 0.00 | 230.02 | 291.14 | 161.14 | 1083.48 |
| _3_ | _4_ | fall | 918.33 | 0.00 | 237.05 | 291.02 | 164.57 | 1082.90 |
| _1_ | _2_ | fall | 903.44 | 0.00 | 224.53 | 291.05 | 158.54 | 1061.98 |
| _4_ | _5_ | fall | 889.17 | 0.00 | 215.25 | 290.98 | 154.11 | 1043.27 |
| _6_ | _7_ | fall | 871.75 | 0.00 | 205.71 | 290.79 | 149.59 | 1021.34 |
| _2_ | _3_ | fall | 867.01 | 0.00 | 195.07 | 291.06 | 144.36 | 1011.37 |
| _3_ | _4_ | rise | 878.00 | 0.00 | 287.66 | 291.48 | 80.75 | 958.75 |
| _5_ | _6_ | rise | 868.54 | 0.00 | 293.24 | 291.57 | 83.19 | 951.73 |
| _0_ | _1_ | rise | 869.40 | 0.00 | 281.34 | 291.35 | 77.99 | 947.39 |
| _1_ | _2_ | rise | 860.79 | 0.00 | 276.24 | 291.44 | 75.69 | 936.48 |
| _4_ | _5_ | rise | 844.63 | 0.00 | 252.24 | 291.52 | 65.00 | 909.63 |
| _6_ | _7_ | rise | 831.29 | 0.00 | 236.47 | 291.72 | 57.91 | 889.20 |
| _2_ | _3_ | rise | 821.09 | 0.00 | 216.78 | 291.44 | 49.28 | 870.37 |

Each row is the worst of that edge over the run's clock cycles. Slews are taken between the Liberty's own slew points. The extraction has no resistance, so every CLK pin of the clock net is one node and the skew is zero by construction.

Run: `eftune fmax johnson8 --corner ss_100C_1v60` at commit ed39360 on 8 cores (nproc), 41.3 s in all: extraction 1.2 s, ngspice 39.5 s (20 cycles of 3 ns at a 5 ps step), OpenSTA 0.1 s.
