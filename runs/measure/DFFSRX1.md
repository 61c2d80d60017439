# DFFSRX1 figures

Written by `eftune report DFFSRX1` from `build/measure/DFFSRX1/CORNER.json`, which `eftune measure DFFSRX1 --corner CORNER` wrote from the netlist of `eftune extract` (one `signoff extract` call for every cell). The kit's dfbbp_1 figures are read from the kit's Liberty of the same corner, interpolated at a 60 ps input transition (a 100 ps rail-to-rail ramp from 20 to 80 %) and a 5 fF load.

| figure | unit | DFFSRX1 tt_025C_1v80 | dfbbp_1 tt_025C_1v80 | DFFSRX1 ss_100C_1v60 | dfbbp_1 ss_100C_1v60 |
|---|---|---|---|---|---|
| ckq_rise_ps | ps | 410.40 | 513.50 | 747.42 | 966.65 |
| ckq_fall_ps | ps | 407.97 | 444.82 | 665.21 | 895.23 |
| mismatch_pct | % | 0.59 | 13.37 | 11.00 | 7.39 |
| ckq_worst_ps | ps | 410.40 | 513.50 | 747.42 | 966.65 |
| reset_clk_low_ps | ps | 418.79 | 340.92 | 746.67 | 650.55 |
| reset_clk_high_ps | ps | 456.45 | 340.92 | 749.07 | 650.55 |
| set_clk_low_ps | ps | 600.18 | 381.57 | 1141.86 | 761.47 |
| set_clk_high_ps | ps | 578.11 | 381.57 | 1007.53 | 761.47 |
| clock_cap_ff | fF | 1.98 | 1.79 | 1.93 | 1.66 |
| energy_fj | fJ | 100.12 | not compared | 79.72 | not compared |
| area_um2 | um2 | 45.04 | 32.53 | 45.04 | 32.53 |

| session | corner | wall (s) | CPU (s) | peak memory (MB) | run folder |
|---|---|---|---|---|---|
| DFFSRX1 | tt_025C_1v80 | 8.75 | 8.24 | 44 | build/measure/DFFSRX1/tt_025C_1v80 |
| DFFSRX1 | ss_100C_1v60 | 8.09 | 7.88 | 44 | build/measure/DFFSRX1/ss_100C_1v60 |

The area is the outline of DFFSRX1 as the generator draws it from `cells/DFFSRX1.widths.toml`.

The kit's Liberty has one clear arc for dfbbp_1, so its value stands in both reset rows. Its energy is given as internal power tables, which are not compared here.
