# RC-extracted netlists

Written by `make` (`tclsh tcl/rcx.tcl report`) from this build's netlists, build/CELL/CELL.rc.spice (tcl/rcx.tcl says how each is made).

| cell | devices | resistors | capacitors | nets | capacitance (fF) | C-only run (fF) |
|---|---|---|---|---|---|---|
| idx_tap | 0 | 0 | 2 | 3 | 0.96 | 0.96 |
| idx_fill_1 | 0 | 0 | 4 | 4 | 0.65 | 0.65 |
| idx_fill_4 | 0 | 0 | 4 | 4 | 1.24 | 1.24 |
| idx_rload | 2 | 2 | 24 | 7 | 6.01 | 6.01 |
| idx_tail | 2 | 6 | 21 | 6 | 6.89 | 6.89 |
| idx_pair | 2 | 11 | 59 | 8 | 12.76 | 12.76 |
| idx_bleed | 1 | 2 | 15 | 6 | 3.09 | 3.09 |
| idx_latch | 14 | 47 | 282 | 19 | 50.42 | 50.42 |
| idx_efbuf | 4 | 16 | 80 | 9 | 19.64 | 19.64 |
| idx_ef | 3 | 8 | 46 | 8 | 10.90 | 10.90 |
| idx_bias | 3 | 9 | 31 | 6 | 12.99 | 12.99 |
| idx_div2 | 37 | 200 | 1006 | 40 | 163.72 | 163.72 |
| idx_latch_row | 11 | 96 | 469 | 17 | 68.25 | 68.25 |
| idx_div2_row | 29 | 248 | 1393 | 32 | 201.25 | 201.25 |
| idx_pair_sp | 2 | 11 | 56 | 8 | 13.62 | 13.62 |
| idx_latch_sp | 11 | 96 | 470 | 17 | 70.02 | 70.02 |
| idx_div2_sp | 29 | 248 | 1395 | 32 | 205.12 | 205.12 |
| idx_latch_cs | 22 | 206 | 1192 | 25 | 202.17 | 202.17 |
| idx_div2_cs | 51 | 461 | 3104 | 48 | 470.09 | 470.09 |
| idx_latch_rd | 11 | 83 | 452 | 19 | 66.11 | 66.11 |
| idx_div2_rd | 55 | 458 | 3093 | 56 | 499.34 | 499.34 |

Resistance between two nodes (a pin, or a device terminal INST/PIN), every resistor of the net in the path (nodal analysis; tcl/pitch.tcl rc_paths states the ranges `tclsh tests/rcx.tcl paths` holds):

| cell | path | from | to | resistance (ohm) | stated range (ohm) |
|---|---|---|---|---|---|
| idx_latch | Q pin to the pass pair's collector | Q | PQ2/C | 5.9 | 4..8 |
| idx_latch | BIAS pin to the tail's base | BIAS | TQ/B | 23.4 | 16..32 |
| idx_latch | QN pin to a load over the Metal3 bridge | QN | RL2/R2 | 10.0 | 7..14 |
| idx_div2 | CK pin to the slave's clock base | CK | S/CQ2/B | 36.1 | 25..50 |
| idx_div2 | slave Q to the master's DN base | S/Q | M/PQ2/B | 27.6 | 19..39 |

idx_latch CK->Q, typ, VCC 3 V, 10 fF (the latch bench's circuit, 0.1 ps maximum step): 5.02 ps on the RC netlist, 4.75 ps with its resistors shorted (+5.6 %; `tclsh tests/rcx.tcl ckq` requires at least +3 %).
