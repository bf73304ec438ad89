# Cells

Written by `make` (tcl/report.tcl) from the last build. DRC: Magic full DRC count and the kit's run_drc.py --no_density items; LVS: netgen against the hand-written schematic and the kit's run_lvs.py (deep); EMPTY = no device on either side. DC figures are ngspice on the Magic RC-extracted netlist; typ = hbt_typ/res_typ/cap_typ, slow = hbt_wcs/res_wcs/cap_wcs.

| cell | size (um) | area (um2) | Magic DRC | run_drc.py items | netgen LVS | KLayout LVS | DC test (RC-extracted) |
|---|---|---|---|---|---|---|---|
| idx_tap | 2.88 x 15.12 | 43.55 | 0 | 0 | PASS | EMPTY | none (no device) |
| idx_fill_1 | 0.48 x 15.12 | 7.26 | 0 | 0 | PASS | EMPTY | none (no device) |
| idx_fill_4 | 1.92 x 15.12 | 29.03 | 0 | 0 | PASS | EMPTY | none (no device) |
| idx_rload | 7.2 x 15.12 | 108.86 | 0 | 0 | PASS | PASS | R(VCC-OP) typ ext 195.2 ohm; R(VCC-ON)/R(VCC-OP) typ ext 1; R(VCC-OP) slow ext 211.3 ohm; R(VCC-ON)/R(VCC-OP) slow ext 1 |
| idx_tail | 10.08 x 15.12 | 152.41 | 0 | 0 | PASS | PASS | I(T) typ ext VCC=2.70 1.499 mA; I(T) typ ext VCC=3.00 1.544 mA; I(T) typ ext VCC=3.30 1.592 mA; I(T) slow ext VCC=2.70 1.491 mA; I(T) slow ext VCC=3.00 1.529 mA; I(T) slow ext VCC=3.30 1.568 mA |
| idx_pair | 17.28 x 15.12 | 261.27 | 0 | 0 | PASS | PASS | none (no device) |
| idx_latch | 69.12 x 15.12 | 1045.09 | 0 | 0 | PASS | PASS | Q-QN tracking D=1 typ ext 0.3001 V; Q-QN holding with D=0 typ ext 0.2985 V; Q-QN tracking D=0 typ ext -0.3012 V; swing V(Q) typ ext 0.3009 V; CK->Q delay typ ext 8.729 ps; Q-QN tracking D=1 slow ext 0.3201 V; Q-QN holding with D=0 slow ext 0.318 V; Q-QN tracking D=0 slow ext -0.3215 V; swing V(Q) slow ext 0.3211 V; CK->Q delay slow ext 9.993 ps |
| idx_efbuf | 21.6 x 15.12 | 326.59 | 0 | 0 | PASS | PASS | V(IN)-V(OUT) shift_p typ ext VCC=2.70 0.8731 V; V(IN)-V(OUT) shift_n typ ext VCC=2.70 0.8622 V; output swing swing typ ext VCC=2.70 0.2891 V; output swing swing_b typ ext VCC=2.70 0.2891 V; V(IN)-V(OUT) shift_p typ ext VCC=3.00 0.8812 V; V(IN)-V(OUT) shift_n typ ext VCC=3.00 0.8707 V; output swing swing typ ext VCC=3.00 0.2895 V; output swing swing_b typ ext VCC=3.00 0.2895 V; V(IN)-V(OUT) shift_p typ ext VCC=3.30 0.8887 V; V(IN)-V(OUT) shift_n typ ext VCC=3.30 0.8784 V; output swing swing typ ext VCC=3.30 0.2897 V; output swing swing_b typ ext VCC=3.30 0.2897 V; follower VCE typ ext VCC=3.30 1.178 V; delay IN->OUT rise typ ext 1.477 ps; delay IN->OUT fall typ ext 1.557 ps; V(IN)-V(OUT) shift_p slow ext VCC=2.70 0.8825 V; V(IN)-V(OUT) shift_n slow ext VCC=2.70 0.8712 V; output swing swing slow ext VCC=2.70 0.2887 V; output swing swing_b slow ext VCC=2.70 0.2887 V; V(IN)-V(OUT) shift_p slow ext VCC=3.00 0.8913 V; V(IN)-V(OUT) shift_n slow ext VCC=3.00 0.8804 V; output swing swing slow ext VCC=3.00 0.2891 V; output swing swing_b slow ext VCC=3.00 0.2891 V; V(IN)-V(OUT) shift_p slow ext VCC=3.30 0.8996 V; V(IN)-V(OUT) shift_n slow ext VCC=3.30 0.8889 V; output swing swing slow ext VCC=3.30 0.2893 V; output swing swing_b slow ext VCC=3.30 0.2893 V; follower VCE slow ext VCC=3.30 1.189 V; delay IN->OUT rise slow ext 1.743 ps; delay IN->OUT fall slow ext 1.814 ps |
| idx_bias | 12.96 x 15.12 | 195.96 | 0 | 0 | PASS | PASS | I(T) typ ext VCC=2.70 1.296 mA; I(T) typ ext VCC=3.00 1.546 mA; I(T) typ ext VCC=3.00 (sizing) 1.546 mA; I(T) typ ext VCC=3.30 1.813 mA; I(T) slow ext VCC=2.70 1.169 mA; I(T) slow ext VCC=3.00 1.388 mA; I(T) slow ext VCC=3.30 1.62 mA |
