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
