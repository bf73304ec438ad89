# Cells

Written by `make` (tcl/report.tcl) from the last build. DRC: Magic full DRC count and the kit's run_drc.py --no_density items; LVS: netgen against the hand-written schematic and the kit's run_lvs.py (deep); EMPTY = no device on either side. Bench figures are ngspice on the Magic RC-extracted netlist; typ = hbt_typ/res_typ/cap_typ, slow = hbt_wcs/res_wcs/cap_wcs; a range a-b spans VCC 2.7..3.3 V; every check with its band is in reports/bench/CELL.txt. Cells without figures are tested inside the cells that use them.

| cell | size (um) | area (um2) | Magic DRC | run_drc.py items | netgen LVS | KLayout LVS | bench figures (RC-extracted; V, mA, ohm, ps) |
|---|---|---|---|---|---|---|---|
| idx_tap | 2.88 x 18.48 | 53.22 | 0 | 0 | PASS | EMPTY | lvs_rc PASS |
| idx_fill_1 | 0.48 x 18.48 | 8.87 | 0 | 0 | PASS | EMPTY | lvs_rc PASS |
| idx_fill_4 | 1.92 x 18.48 | 35.48 | 0 | 0 | PASS | EMPTY | lvs_rc PASS |
| idx_rload | 8.64 x 18.48 | 159.67 | 0 | 0 | PASS | PASS | r_typ 198.1; r_slow 214.1; lvs_rc PASS |
| idx_tail | 10.08 x 18.48 | 186.28 | 0 | 0 | PASS | PASS | vbias_typ 0.967; itail_typ 1.452-1.538; isupply_typ 1.538; vbias_slow 0.993; itail_slow 1.450-1.522; lvs_rc PASS |
| idx_pair | 17.28 x 18.48 | 319.33 | 0 | 0 | PASS | PASS | lvs_rc PASS |
| idx_bleed | 1.92 x 18.48 | 35.48 | 0 | 0 | PASS | PASS | lvs_rc PASS |
| idx_latch | 53.76 x 18.48 | 993.48 | 0 | 0 | PASS | PASS | swing_typ 0.340; tcq_typ 5.0; swing_slow 0.364; tcq_slow 5.9; isupply_typ 2.522; itail_typ 2.143-2.918; itail_slow 1.933-2.616; itail_fast 2.394-3.286; lvs_rc PASS |
| idx_efbuf | 21.6 x 18.48 | 399.17 | 0 | 0 | PASS | PASS | outhi_typ 2.118; outlo_typ 1.829; isupply_typ 1.985; vshift_typ 0.863-0.889; swing_typ 0.289; vce_max_typ_hi 1.179; delay_typ 1.5/1.6; outhi_slow 2.108; outlo_slow 1.819; vshift_slow 0.872-0.900; swing_slow 0.289; vce_max_slow_hi 1.189; delay_slow 1.8/1.9; lvs_rc PASS |
| idx_ef | 12.96 x 18.48 | 239.5 | 0 | 0 | PASS | PASS | outhi_typ 2.073; outlo_typ 1.789; isupply_typ 1.892; vshift_typ 0.899-0.939; swing_typ 0.284; vce_max_typ_hi 1.121; delay_typ 1.1/1.3; outhi_slow 2.058; outlo_slow 1.775; vshift_slow 0.911-0.955; swing_slow 0.283; vce_max_slow_hi 1.139; delay_slow 1.3/1.5; lvs_rc PASS |
| idx_bias | 12.96 x 18.48 | 239.5 | 0 | 0 | PASS | PASS | isupply_typ 1.497; itail_typ 1.290-1.800; vbias_typ 0.952-0.989; itail_slow 1.163-1.610; vbias_slow 0.963-1.002; lvs_rc PASS |
| idx_div2 | 85.44 x 36.96 | 3157.86 | 0 | 0 | PASS | PASS | vce_worst 1.299; lvs_rc PASS |
| idx_latch_row | 72.48 x 18.48 | 1339.43 | 0 | 0 | PASS | PASS | lvs_rc PASS |
| idx_div2_row | 185.28 x 18.48 | 3423.97 | 0 | 0 | PASS | PASS | vce_worst 1.290; lvs_rc PASS |
| idx_pair_sp | 19.68 x 18.48 | 363.69 | 0 | 0 | PASS | PASS | lvs_rc PASS |
| idx_latch_sp | 74.88 x 18.48 | 1383.78 | 0 | 0 | PASS | PASS | lvs_rc PASS |
| idx_div2_sp | 190.08 x 18.48 | 3512.68 | 0 | 0 | PASS | PASS | vce_worst 1.290; lvs_rc PASS |
| idx_latch_cs | 144.96 x 18.48 | 2678.86 | 0 | 0 | PASS | PASS | lvs_rc PASS |
| idx_div2_cs | 330.24 x 18.48 | 6102.84 | 0 | 0 | PASS | PASS | vce_worst 1.293; lvs_rc PASS |
| idx_latch_rd | 72.48 x 18.48 | 1339.43 | 0 | 0 | PASS | PASS | lvs_rc PASS |
| idx_div2_rd | 351.84 x 18.48 | 6502.0 | 0 | 0 | PASS | PASS | vce_worst 1.300; lvs_rc PASS |
