# Idivex block (issue 6): OpenROAD place and route, merged GDS, DRC and LVS

Written by `make block` (block/flow.tcl). Netlist block/idx_block.v: a static divide-by-2
whose master latch is built in the rows from idx_rload, three idx_pair and idx_tail, the
slave an idx_latch, idx_efbuf on the master's output, idx_bias; taps and fill added by
OpenROAD. Figures measured on the routed DEF (build/block/idx_block.def) and merged GDS.

| item | value |
|---|---|
| die | 148.80 x 73.92 um = 10999.3 um2 |
| core | 129.60 x 36.96 um (2 rows of IdivexSite, normal and flipped sharing VCC) |
| cells | idx_bias x1, idx_efbuf x1, idx_fill_1 x16, idx_fill_4 x29, idx_latch x1, idx_pair x3, idx_rload x1, idx_tail x1, idx_tap x7 |
| utilisation (logic cells / core) | 67.8 % (3246.6 um2); taps 7.8 %, fill 24.4 % |
| taps | idx_tap at both row ends (end caps) and every 80.64 um; largest gap between taps 77.76 um |
| signal wire length (detailed route) | 560.7 um |
| detailed-route violations | 0 |
| run_drc.py --no_density on the merged GDS | 0 items |
| run_lvs.py --run_mode=deep against the block netlist with the cells' schematics | PASS |
| BIAS | special net only (not in NETS): Metal3 stripes on the cells' bias track, Metal4 straps |
| VCC/VEE | Metal1 rails 2.52 um (the cells'), TopMetal1 straps 2.2 um at a 15.36 um pitch for each net (8 VCC, 8 VEE); a via stack at every crossing with its rail, at most 2 rows of cuts (Via1 to Via4: 8 cuts, 3.2 mA) |
| worst rail current at a strap | 2 rows x 0.16 mA/um x 7.68 um = 2.46 mA (limit 2.52 mA); the whole block's 5.08 mA against one TopMetal1 strap's 33.0 mA |

Nets that carry a tail current (1.5 mA DC): non-default rule "tail", 0.84 um wires, four-cut vias (block/vias.lef).

| net | length (um) | vias (name x count) | fewest cuts in a via |
|---|---|---|---|
| MQ | 80.5 | IdxVia2_4x1 x8, IdxVia3_2x2 x2 | 4 |
| MQN | 76.8 | IdxVia2_4x1 x7, IdxVia3_2x2 x2 | 4 |
| MSP | 70.4 | IdxVia2_4x1 x2 | 4 |
| MSS | 29.3 | IdxVia2_4x1 x2 | 4 |
| MT | 12.5 | IdxVia2_4x1 x2 | 4 |

Differential pairs: the router does not route pairs together. Length of each net (detailed route) and the mismatch:

| pair | length P (um) | length N (um) | mismatch (um) | mismatch (% of the longer) |
|---|---|---|---|---|
| CK / CKN | 68.1 | 96.8 | 28.7 | 30 |
| MQ / MQN | 80.5 | 76.8 | 3.7 | 5 |
| OUTP / OUTN | 44.0 | 50.2 | 6.2 | 12 |
| SQ / SQN | 29.0 | 3.1 | 25.9 | 89 |

Largest mismatch: 28.7 um.

Time per step (s, wall clock, 2 threads; run to run it varies):

| step | time (s) |
|---|---|
| openroad: read netlist | 0.0 |
| openroad: floorplan | 0.0 |
| openroad: taps | 0.0 |
| openroad: power grid | 0.0 |
| openroad: placement | 0.0 |
| openroad: global route | 0.1 |
| openroad: detailed route | 2.5 |
| openroad: write | 0.0 |
| openroad (total) | 2.7 |
| merge | 0.1 |
| run_drc.py | 20.5 |
| run_lvs.py | 3.6 |
| whole block step | 27.4 |
