# Idivex block (issue 6): OpenROAD place and route, merged GDS, DRC and LVS

Written by `make block` (block/flow.tcl). Netlist block/idx_block.v: a static divide-by-2
whose master latch is built in the rows from idx_rload, three idx_pair, idx_tail and
idx_bleed, the slave an idx_latch, idx_efbuf on the master's output, idx_bias; taps and fill added by
OpenROAD. Figures measured on the routed DEF (build/block/idx_block.def) and merged GDS.

| item | value |
|---|---|
| die | 119.04 x 92.40 um = 10999.3 um2 |
| core | 99.84 x 55.44 um (3 rows of IdivexSite, alternately normal and flipped: neighbouring rows share a VCC or a VEE rail) |
| cells | idx_bias x1, idx_bleed x1, idx_efbuf x1, idx_fill_1 x13, idx_fill_4 x51, idx_latch x1, idx_pair x3, idx_rload x1, idx_tail x1, idx_tap x12 |
| utilisation (logic cells / core) | 53.7 % (2971.6 um2); taps 11.5 %, fill 34.8 % |
| taps | idx_tap at both row ends (end caps) and between cells (tapcell, -distance 40.32 um, staggered); neighbouring taps in a row at most 80.64 um apart (rule: tap_max 80.64 um, checked) |
| signal wire length (detailed route) | 767.8 um |
| detailed-route violations | 0 |
| run_drc.py --no_density on the merged GDS | 0 items |
| run_lvs.py --run_mode=deep against the block netlist with the cells' schematics | PASS |
| BIAS | special net only (not in NETS): Metal3 stripes on the cells' bias track, Metal4 straps |
| VCC/VEE | Metal1 rails 2.52 um (the cells'), TopMetal1 straps 2.2 um at a 15.36 um pitch for each net (7 VCC, 7 VEE; checked: every neighbouring pair 15.36 um apart, a rail end at most 5.76 um from a strap of its net); a via stack at every crossing with its rail, at most 2 rows of cuts (Via1 to Via4: 8 cuts, 3.2 mA) |
| worst rail current at a strap | 2 rows x 0.16 mA/um x 7.68 um = 2.46 mA (limit 2.52 mA); the whole block's 7.63 mA against one TopMetal1 strap's 33.0 mA |

Nets that carry a tail current (1.5 mA DC): non-default rule "tail", 0.84 um wires, four-cut vias (block/vias.lef).

| net | length (um) | vias (name x count) | fewest cuts in a via |
|---|---|---|---|
| MQ | 86.8 | IdxVia2_4x1 x11 | 4 |
| MQN | 101.6 | IdxVia2_4x1 x7, IdxVia3_2x2 x2 | 4 |
| MSP | 77.6 | IdxVia2_4x1 x3 | 4 |
| MSS | 111.2 | IdxVia2_4x1 x3, IdxVia3_2x2 x3 | 4 |
| MT | 65.4 | IdxVia2_4x1 x4 | 4 |

Differential pairs: the router does not route pairs together. Length of each net (detailed route) and the mismatch:

| pair | length P (um) | length N (um) | mismatch (um) | mismatch (% of the longer) |
|---|---|---|---|---|
| CK / CKN | 98.0 | 73.6 | 24.5 | 25 |
| MQ / MQN | 86.8 | 101.6 | 14.8 | 15 |
| OUTP / OUTN | 28.4 | 37.2 | 8.8 | 24 |
| SQ / SQN | 47.7 | 40.1 | 7.6 | 16 |

Largest mismatch: 24.5 um.

Time per step (s, wall clock, 2 threads; run to run it varies):

| step | time (s) |
|---|---|
| openroad: read netlist | 0.0 |
| openroad: floorplan | 0.0 |
| openroad: taps | 0.0 |
| openroad: power grid | 0.0 |
| openroad: placement | 0.0 |
| openroad: global route | 0.1 |
| openroad: detailed route | 2.1 |
| openroad: write | 0.0 |
| openroad (total) | 2.6 |
| merge | 0.2 |
| run_drc.py | 17.5 |
| run_lvs.py | 4.9 |
| whole block step | 26.0 |
