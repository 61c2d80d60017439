# DFFRX1 figures

Written by `eftune report DFFRX1` from `build/measure/DFFRX1/CORNER.json`, which `eftune measure DFFRX1 --corner CORNER` wrote from the netlist of `eftune extract` (one `signoff extract` call for every cell). The kit's dfrtp_1 figures are read from the kit's Liberty of the same corner, interpolated at a 60 ps input transition (a 100 ps rail-to-rail ramp from 20 to 80 %) and a 5 fF load.

| figure | unit | DFFRX1 tt_025C_1v80 | dfrtp_1 tt_025C_1v80 | DFFRX1 ss_100C_1v60 | dfrtp_1 ss_100C_1v60 |
|---|---|---|---|---|---|
| ckq_rise_ps | ps | 370.55 | 335.50 | 654.75 | 658.92 |
| ckq_fall_ps | ps | 347.85 | 371.28 | 653.37 | 752.50 |
| mismatch_pct | % | 6.12 | 9.64 | 0.21 | 12.44 |
| ckq_worst_ps | ps | 370.55 | 371.28 | 654.75 | 752.50 |
| reset_clk_low_ps | ps | 343.65 | 214.48 | 668.06 | 431.37 |
| reset_clk_high_ps | ps | 411.79 | 214.48 | 761.83 | 431.37 |
| clock_cap_ff | fF | 1.96 | 1.79 | 1.89 | 1.69 |
| energy_fj | fJ | 81.25 | not compared | 64.61 | not compared |
| area_um2 | um2 | 35.66 | 25.02 | 35.66 | 25.02 |

| session | corner | wall (s) | CPU (s) | peak memory (MB) | run folder |
|---|---|---|---|---|---|
| DFFRX1 | tt_025C_1v80 | 3.70 | 3.67 | 39 | build/measure/DFFRX1/tt_025C_1v80 |
| DFFRX1 | ss_100C_1v60 | 3.74 | 3.73 | 39 | build/measure/DFFRX1/ss_100C_1v60 |

The area is the outline of DFFRX1 as the generator draws it from `cells/DFFRX1.widths.toml`.

The kit's Liberty has one clear arc for dfrtp_1, so its value stands in both reset rows. Its energy is given as internal power tables, which are not compared here.
