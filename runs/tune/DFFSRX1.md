# Tuner run of DFFSRX1

Written by `eftune tune` from build/tune/DFFSRX1/evals.csv. Command: `eftune tune DFFSRX1 --goal balance --budget 40 --seed 1 --workers 2` (seed 1, budget 40, 2 workers), at tt_025C_1v80 on the netlists of `signoff extract`.

40 evaluations were used, 0 of them failed, and 65 repeated vectors were answered from the log. The run took 285 s wall and 345 s CPU, 8.6 s CPU an evaluation.

The goal is the least sum of CLK capacitance, energy and area, each over the starting design's, with a mismatch of at most 9 % and a worst clock-to-Q no slower than the starting design's.

| evaluation | mismatch (%) | rise (ps) | fall (ps) | CLK (fF) | energy (fJ) | area (um2) | objective | within limits |
|---|---|---|---|---|---|---|---|---|
| 0 (start) | 0.59 | 410.4 | 408.0 | 1.976 | 100.12 | 45.04 | 3.0000 | yes |
| 31 (best) | 0.20 | 409.5 | 410.3 | 1.734 | 99.12 | 46.92 | 2.9093 | yes |

Pareto front over mismatch, CLK capacitance, energy and area:

| evaluation | mismatch (%) | rise (ps) | fall (ps) | CLK (fF) | energy (fJ) | area (um2) | objective | within limits |
|---|---|---|---|---|---|---|---|---|
| 0 | 0.59 | 410.4 | 408.0 | 1.976 | 100.12 | 45.04 | 3.0000 | yes |
| 2 | 0.56 | 390.1 | 387.9 | 2.076 | 100.37 | 45.04 | 3.0533 | yes |
| 3 | 7.56 | 391.6 | 423.6 | 1.921 | 100.03 | 45.04 | 2.9713 | no |
| 6 | 10.73 | 437.1 | 390.2 | 2.052 | 99.61 | 45.04 | 3.0338 | no |
| 7 | 10.83 | 386.3 | 433.2 | 1.862 | 99.60 | 45.04 | 2.9373 | no |
| 9 | 4.10 | 388.4 | 405.0 | 1.917 | 100.46 | 45.04 | 2.9738 | yes |
| 19 | 4.24 | 424.5 | 406.5 | 1.772 | 98.72 | 46.92 | 2.9246 | no |
| 22 | 2.05 | 407.0 | 415.5 | 1.715 | 98.95 | 46.92 | 2.8978 | no |
| 23 | 4.86 | 406.0 | 426.8 | 1.671 | 98.78 | 46.92 | 2.8741 | no |
| 25 | 3.84 | 404.2 | 420.4 | 1.715 | 99.05 | 46.92 | 2.8988 | no |
| 27 | 2.24 | 419.6 | 410.2 | 1.734 | 98.87 | 46.92 | 2.9068 | no |
| 29 | 1.96 | 407.1 | 415.3 | 1.715 | 98.96 | 46.92 | 2.8980 | no |
| 32 | 0.45 | 413.7 | 411.8 | 1.724 | 98.98 | 46.92 | 2.9030 | no |
| 34 | 0.90 | 409.6 | 413.3 | 1.720 | 99.02 | 46.92 | 2.9010 | no |
| 36 | 0.07 | 411.7 | 412.0 | 1.724 | 99.02 | 46.92 | 2.9035 | no |

Widths of the best evaluation that differ from the starting ones:

| device | start (um) | best (um) |
|---|---|---|
| MN_CLKN | 0.42 | 0.36 |
| MP_CLKN | 0.64 | 0.495 |
| MN_CLKP | 0.42 | 0.36 |
| MP_CLKP | 0.64 | 0.495 |
| MN_TG3 | 0.42 | 0.36 |
| MP_TG3 | 0.42 | 0.605 |
| MN_S | 0.36 | 0.47 |
| MP_S | 0.72 | 0.83 |
| MN_Q | 0.52 | 0.515 |
| MP_Q | 0.84 | 0.6 |
