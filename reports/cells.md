# Cells

Written by `make` (lib/report.tcl) from the last build. DRC: Magic full DRC count and the kit's run_drc.py --no_density items; LVS: netgen against the hand-written schematic and the kit's run_lvs.py (deep); EMPTY = no device on either side. DC figures are ngspice on the Magic RC-extracted netlist; typ = hbt_typ/res_typ/cap_typ, slow = hbt_wcs/res_wcs/cap_wcs.

| cell | size (um) | area (um2) | Magic DRC | run_drc.py items | netgen LVS | KLayout LVS | DC test (RC-extracted) |
|---|---|---|---|---|---|---|---|
| idx_tap | 2.88 x 15.12 | 43.55 | 0 | 0 | PASS | EMPTY | none (no device) |
| idx_fill_1 | 0.48 x 15.12 | 7.26 | - | - | - | - | none (no device) |
| idx_rload | 7.2 x 15.12 | 108.86 | - | - | PASS | FAIL | R(VCC-OP) typ ext 200.2 ohm; R(VCC-ON)/R(VCC-OP) typ ext 1; R(VCC-OP) slow ext 216.3 ohm; R(VCC-ON)/R(VCC-OP) slow ext 1 |
