# Tuner run of DFFRX1

Written by `eftune tune` from build/tune/DFFRX1/evals.csv. Command: `eftune tune DFFRX1 --goal balance --budget 40 --seed 1 --workers 2` (seed 1, budget 40, 2 workers), at tt_025C_1v80 on the netlists of `signoff extract`.

40 evaluations were used, 0 of them failed, and 71 repeated vectors were answered from the log. The run took 254 s wall and 308 s CPU, 7.7 s CPU an evaluation.

The goal is the least sum of CLK capacitance, energy and area, each over the starting design's, with a mismatch of at most 9 % and a worst clock-to-Q no slower than the starting design's.

| evaluation | mismatch (%) | rise (ps) | fall (ps) | CLK (fF) | energy (fJ) | area (um2) | objective | within limits |
|---|---|---|---|---|---|---|---|---|
| 0 (start) | 0.97 | 367.6 | 371.2 | 2.148 | 83.48 | 35.66 | 3.0000 | yes |
| 37 (best) | 6.12 | 370.5 | 347.9 | 1.958 | 81.25 | 35.66 | 2.8848 | yes |

Pareto front over mismatch, CLK capacitance, energy and area:

| evaluation | mismatch (%) | rise (ps) | fall (ps) | CLK (fF) | energy (fJ) | area (um2) | objective | within limits |
|---|---|---|---|---|---|---|---|---|
| 0 | 0.97 | 367.6 | 371.2 | 2.148 | 83.48 | 35.66 | 3.0000 | yes |
| 9 | 0.89 | 362.8 | 366.1 | 2.200 | 83.87 | 35.66 | 3.0289 | yes |
| 15 | 6.82 | 388.9 | 362.3 | 1.913 | 81.50 | 35.66 | 2.8668 | no |
| 19 | 12.55 | 391.7 | 342.6 | 1.895 | 81.33 | 35.66 | 2.8564 | no |
| 31 | 3.15 | 372.1 | 360.3 | 1.958 | 81.37 | 35.66 | 2.8862 | no |
| 32 | 5.73 | 371.9 | 350.6 | 1.953 | 81.18 | 35.66 | 2.8818 | no |
| 33 | 3.43 | 371.9 | 359.2 | 1.972 | 81.09 | 35.66 | 2.8894 | no |
| 38 | 2.51 | 366.4 | 357.2 | 1.980 | 81.21 | 35.66 | 2.8946 | yes |
| 39 | 5.44 | 367.9 | 347.9 | 1.971 | 81.34 | 35.66 | 2.8921 | yes |

Widths of the best evaluation that differ from the starting ones:

| device | start (um) | best (um) |
|---|---|---|
| MN_CLKN | 0.42 | 0.36 |
| MP_CLKN | 0.64 | 0.51 |
| MN_CLKP | 0.42 | 0.36 |
| MP_CLKP | 0.64 | 0.51 |
| MN_TG3 | 0.42 | 0.36 |
| MP_TG3 | 0.42 | 0.48 |
| MN_Q | 0.52 | 0.385 |
