# DFFSRX1 figures

Written by `eftune report DFFSRX1` from `build/measure/DFFSRX1/CORNER.json`, which `eftune measure DFFSRX1 --corner CORNER` wrote from the netlist of `eftune extract` (one `signoff extract` call for every cell). The kit's dfbbp_1 figures are read from the kit's Liberty of the same corner, interpolated at a 60 ps input transition (a 100 ps rail-to-rail ramp from 20 to 80 %) and a 5 fF load.

| figure | unit | DFFSRX1 tt_025C_1v80 | dfbbp_1 tt_025C_1v80 | DFFSRX1 ss_100C_1v60 | dfbbp_1 ss_100C_1v60 |
|---|---|---|---|---|---|
| ckq_rise_ps | ps | 409.52 | 513.50 | 686.59 | 966.65 |
| ckq_fall_ps | ps | 410.35 | 444.82 | 721.81 | 895.23 |
| mismatch_pct | % | 0.20 | 13.37 | 4.88 | 7.39 |
| ckq_worst_ps | ps | 410.35 | 513.50 | 721.81 | 966.65 |
| reset_clk_low_ps | ps | 412.06 | 340.92 | 738.23 | 650.55 |
| reset_clk_high_ps | ps | 448.24 | 340.92 | 749.03 | 650.55 |
| set_clk_low_ps | ps | 637.31 | 381.57 | 1130.98 | 761.47 |
| set_clk_high_ps | ps | 595.08 | 381.57 | 956.17 | 761.47 |
| clock_cap_ff | fF | 1.73 | 1.79 | 1.66 | 1.66 |
| energy_fj | fJ | 99.12 | not compared | 78.87 | not compared |
| area_um2 | um2 | 46.92 | 32.53 | 46.92 | 32.53 |

| session | corner | wall (s) | CPU (s) | peak memory (MB) | run folder |
|---|---|---|---|---|---|
| DFFSRX1 | tt_025C_1v80 | 5.57 | 5.56 | 42 | build/measure/DFFSRX1/tt_025C_1v80 |
| DFFSRX1 | ss_100C_1v60 | 5.41 | 5.39 | 42 | build/measure/DFFSRX1/ss_100C_1v60 |

The area is the outline of DFFSRX1 as the generator draws it from `cells/DFFSRX1.widths.toml`.

The kit's Liberty has one clear arc for dfbbp_1, so its value stands in both reset rows. Its energy is given as internal power tables, which are not compared here.
