# Divide-by-2: measured

Written by `make` (tcl/divtable.tcl). typ = hbt_typ/res_typ/cap_typ, slow =
hbt_wcs/res_wcs/cap_wcs, VCC = 3.0 V; clock: sine, common mode VCC - 1.25 V,
0.2 V amplitude each side; 20 fF on each output. Max toggle: the highest
input frequency (bisection, 1 GHz) at which 30 output periods after 10
settling ones are each within 10 % of 2/fin and OUTP swings at least 0.2 V.
Swing, delay (CK/CKN crossing to OUTP/OUTN crossing) and power at 20 GHz;
self-oscillation with both clock inputs at the common mode. Tail current:
the idx_bias cell driving an RC-extracted idx_latch (its bench), typ
or slow over VCC 2.7..3.3 V.

| idx_div2 | netlist | corner | OUTP swing (V) | tail current (mA) | CK to OUT delay (ps) | max toggle (GHz) | self-oscillation (GHz) | power (mW) | energy per output cycle at max toggle (fJ) | area (um2) |
|---|---|---|---|---|---|---|---|---|---|---|
| | RC-extracted | typ | 0.369 | 2.199-3.004 | 7.1 | 101 | 32.7 | 30.83 | 610 | 3157.86 |
| | RC-extracted | slow | 0.359 | 1.977-2.682 | 8.3 | 83 | 27.5 | 27.86 | 671 | 3157.86 |
| | schematic | typ | 0.385 | - | 5.5 | 130 | 40.2 | 30.89 | 475 | 3157.86 |
| | schematic | slow | 0.375 | - | 6.6 | 99 | 33.4 | 27.9 | 564 | 3157.86 |

Against the kit's CMOS flip-flop (power at the maximum toggle rate; energy = power x 2/fin):

| cell | corner | area (um2) | max toggle (GHz) | power (mW) | energy per output cycle (fJ) |
|---|---|---|---|---|---|
| idx_div2 (RC-extracted, 3.0 V) | typ | 3157.86 | 101 | 30.83 | 610 |
| sg13g2_dfrbp_1 as toggle flop (kit netlist, 1.2 V) | typ | 52.62 | 3.5 | 0.172 | 98.2 |
| idx_div2 (RC-extracted, 3.0 V) | slow | 3157.86 | 83 | 27.86 | 671 |
| sg13g2_dfrbp_1 as toggle flop (kit netlist, 1.2 V) | slow | 52.62 | 2.7 | 0.131 | 97.0 |

Where the time goes, by cell: the maximum toggle rate (typ) of the extracted netlist with the capacitors one group of cells draws set to zero (`tclsh tcl/divider.tcl attr idx_div2 GROUP`):

| extracted capacitance removed | max toggle, typ (GHz) | gain (GHz) |
|---|---|---|
| none (the RC-extracted divider) | 101 | - |
| the two latches' own wiring (idx_latch) | 117 | +16 |
| the routing between the cells (idx_div2) | 103 | +2 |
| the output followers' wiring (idx_ef) | 103 | +2 |
| the bias cell's wiring (idx_bias) | 101 | +0 |
| all of the above (the kit's device cells keep theirs) | 122 | +21 |
| all, and the device cells' too (the schematic) | 130 | +29 |

And by node: total capacitance on the busiest nodes of the extracted divider (M/Q.. = master, S/.. = slave; S/Q and S/D are the nets SQ and MQ, M/D is SQN, S/DN is MQN):

| node (RC-extracted) | capacitance (fF) |
|---|---|
| BIAS | 33.3 |
| CKN | 21.7 |
| CK | 21.2 |
| S/D | 8.7 |
| S/DN | 8.6 |
| M/D | 7.2 |
| S/Q | 6.7 |
| M/PQ2/E | 6.2 |
| S/PQ2/E | 6.2 |
| M/SQ2/E | 5.4 |

Operating point: worst terminal VCE 1.297 V (XM/XCQ2/Xnpn13g2_base_0/X0, slow VCC=3.00) against BVCEO 1.4 V; every device and corner in build/idx_div2/div/opcheck.txt.
