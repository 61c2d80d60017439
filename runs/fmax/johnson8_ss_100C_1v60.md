# johnson8 f_max

johnson8 is the test block, an 8-bit Johnson counter on our cells. The routed johnson8 is extracted flat with parasitic capacitance by `flow/extract_block.tcl` and simulated in ngspice at ss_100C_1v60. Each flip-flop-to-flip-flop path is timed from the launching flip-flop's own CLK pin to the capturing flip-flop's D pin, for a rising and a falling D. The setup time is read from `views/lib/eftune__ss_100C_1v60.lib` at the measured D and CLK slews, and OpenSTA's answer comes from the same routed block (final.v with final.spef) at the same corner. The testbench holds RESET_B low for 1 ns and then runs 20 clock cycles of 3 ns with 100 ps ramps at CLK and the SDC's set_load on every output.

```
HOW FAST CAN YOU CLOCK IT
    launch CLK -> capture D        1063.51 ps    (ngspice, extracted block, ss_100C_1v60)
    clock skew, capture - launch      0.00 ps    (same run)
    D setup at the flop             400.10 ps    (views/lib/eftune__ss_100C_1v60.lib)
    shortest legal period          1463.62 ps
    f_max                           683.24 MHz
    OpenSTA                         736.15 MHz   (final.v and final.spef, same corner)
    worst path: _6_ -> first_stage, D fall
```

The shortest legal period is +7.7 % from OpenSTA's 1358.42 ps, and a difference of more than 10 % is a miss.

Both figures count the setup paths only. OpenSTA's clock pulse-width check needs a period of 1472.14 ps at 50 % duty, longer than either, so at ss_100C_1v60 the clock's pulse width sets the block's shortest period.

| launch | capture | D edge | launch CLK -> D (ps) | skew (ps) | D slew (ps) | CLK slew (ps) | setup (ps) | shortest period (ps) |
|---|---|---|---|---|---|---|---|---|
| _6_ | first_stage | fall | 1063.51 | 0.00 | 92.10 | 270.35 | 400.10 | 1463.62 |
| _6_ | first_stage | rise | 1109.16 | 0.00 | 127.09 | 270.03 | 293.08 | 1402.24 |
| _2_ | _3_ | fall | 947.62 | 0.00 | 263.01 | 269.99 | 165.12 | 1112.74 |
| _0_ | _1_ | fall | 942.75 | 0.00 | 264.50 | 270.08 | 165.80 | 1108.56 |
| _3_ | _4_ | fall | 942.43 | 0.00 | 259.28 | 270.00 | 163.31 | 1105.74 |
| _4_ | _5_ | fall | 920.16 | 0.00 | 248.52 | 270.01 | 158.10 | 1078.26 |
| first_stage | _0_ | rise | 1001.88 | 0.00 | 353.22 | 270.26 | 70.68 | 1072.56 |
| first_stage | _0_ | fall | 968.83 | 0.00 | 134.06 | 270.14 | 102.65 | 1071.48 |
| _5_ | _6_ | fall | 915.13 | 0.00 | 240.07 | 269.98 | 154.03 | 1069.16 |
| _1_ | _2_ | fall | 892.55 | 0.00 | 222.91 | 270.04 | 145.69 | 1038.25 |
| _2_ | _3_ | rise | 940.05 | 0.00 | 289.04 | 270.41 | 41.98 | 982.03 |
| _0_ | _1_ | rise | 933.47 | 0.00 | 288.63 | 270.33 | 41.83 | 975.31 |
| _3_ | _4_ | rise | 924.84 | 0.00 | 281.05 | 270.40 | 38.42 | 963.26 |
| _5_ | _6_ | rise | 910.21 | 0.00 | 258.76 | 270.43 | 28.46 | 938.67 |
| _4_ | _5_ | rise | 904.50 | 0.00 | 265.78 | 270.40 | 31.61 | 936.11 |
| _1_ | _2_ | rise | 893.09 | 0.00 | 229.31 | 270.37 | 15.35 | 908.44 |

Each row is the worst of that edge over the run's clock cycles. Slews are taken between the Liberty's own slew points. The extraction has no resistance, so every CLK pin of the clock net is one node and the skew is zero by construction.

Run: `eftune fmax johnson8 --corner ss_100C_1v60` at commit 220fdba on 8 cores (nproc), 71.9 s in all: extraction 1.4 s, ngspice 69.9 s (20 cycles of 3 ns at a 5 ps step), OpenSTA 0.1 s.
