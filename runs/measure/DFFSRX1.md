# DFFSRX1 figures

Written by `eftune report DFFSRX1` from `build/measure/DFFSRX1/CORNER.json`, which `eftune measure DFFSRX1 --corner CORNER` wrote from the netlist of `eftune extract` (one `signoff extract` call for every cell). The kit's dfbbp_1 figures are read from the kit's Liberty of the same corner, interpolated at a 60 ps input transition (a 100 ps rail-to-rail ramp from 20 to 80 %) and a 5 fF load.

| figure | unit | DFFSRX1 tt_025C_1v80 | dfbbp_1 tt_025C_1v80 | DFFSRX1 ss_100C_1v60 | dfbbp_1 ss_100C_1v60 |
|---|---|---|---|---|---|
| ckq_rise_ps | ps | 413.12 | 513.50 | 752.76 | 966.65 |
| ckq_fall_ps | ps | 414.49 | 444.82 | 677.12 | 895.23 |
| mismatch_pct | % | 0.33 | 13.37 | 10.05 | 7.39 |
| ckq_worst_ps | ps | 414.49 | 513.50 | 752.76 | 966.65 |
| reset_clk_low_ps | ps | 422.41 | 340.92 | 754.06 | 650.55 |
| reset_clk_high_ps | ps | 460.56 | 340.92 | 756.90 | 650.55 |
| set_clk_low_ps | ps | 601.81 | 381.57 | 1145.36 | 761.47 |
| set_clk_high_ps | ps | 579.77 | 381.57 | 1011.09 | 761.47 |
| clock_cap_ff | fF | 2.00 | 1.79 | 1.95 | 1.66 |
| energy_fj | fJ | 101.67 | not compared | 81.11 | not compared |
| area_um2 | um2 | 46.92 | 32.53 | 46.92 | 32.53 |

| session | corner | wall (s) | CPU (s) | peak memory (MB) | run folder |
|---|---|---|---|---|---|
| DFFSRX1 | tt_025C_1v80 | 8.00 | 7.96 | 44 | build/measure/DFFSRX1/tt_025C_1v80 |
| DFFSRX1 | ss_100C_1v60 | 9.54 | 9.50 | 44 | build/measure/DFFSRX1/ss_100C_1v60 |

The area is the outline of DFFSRX1 as the generator draws it from `cells/DFFSRX1.widths.toml`.

The kit's Liberty has one clear arc for dfbbp_1, so its value stands in both reset rows. Its energy is given as internal power tables, which are not compared here.
