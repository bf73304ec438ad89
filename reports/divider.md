# Divide-by-2: measured

Written by `make` (tcl/divtable.tcl). typ = hbt_typ/res_typ/cap_typ, slow =
hbt_wcs/res_wcs/cap_wcs, VCC = 3.0 V. Max toggle: the highest input
frequency (bisection, 1 GHz) at which, after 4 settling output cycles from
a logic state, 30 output periods are each within 10 % of 2/fin, locked to
the clock (edges wandering less than 10 % of a period), with OUTP swinging at least 0.2 V; the steady state: with
20 settling cycles the maximum divides and 1 GHz above it does not (else the maximum moves
until they do), and no hole under it (8 frequencies from 10 GHz up divide):
build/idx_div2/div/toggle_CORNER_VIEW.txt. Operating range at the nominal
amplitude: tcl/sens.tcl (reports/sens.md). Swing, delay (CK/CKN crossing
to OUTP/OUTN crossing) and power at 20 GHz; self-oscillation with both
clock inputs at the common mode. Tail current: the idx_bias cell driving an
RC-extracted idx_latch (its bench), typ or slow over VCC 2.7..3.3 V.

Clock: a sine on CK and its complement on CKN, common mode VCC - 1.21 V, 0.2 V on each (400 mV differential peak), started in a logic state; 20 fF on each output.

| idx_div2 | netlist | corner | OUTP swing (V) | tail current (mA) | CK to OUT delay (ps) | max toggle (GHz) | divides a sine of the nominal amplitude (GHz) | self-oscillation (GHz) | power (mW) | energy per output cycle at max toggle (fJ) | area (um2) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| | RC-extracted | typ | 0.368 | 2.164-2.953 | 7.4 | 100 | 2.9-100 | 32.4 | 31.01 | 620 | 3157.86 |
| | RC-extracted | slow | 0.357 | 1.950-2.644 | 8.6 | 82 | 2.7-82 | 27.2 | 27.99 | 683 | 3157.86 |
| | schematic | typ | 0.386 | - | 5.9 | 129 | - | 39.9 | 31.09 | 482 | 3157.86 |
| | schematic | slow | 0.373 | - | 6.9 | 104 | - | 33.2 | 28.04 | 539 | 3157.86 |

Maximum toggle rate (tcl/pitch.tcl target_fmax): typ 100 GHz RC-extracted against the target 100 GHz (met), 129 GHz on the schematic (the layout costs 22 %); slow 82 GHz RC-extracted against the target 80 GHz (met), 104 GHz on the schematic (the layout costs 21 %).

Against the kit's CMOS flip-flop (power at the maximum toggle rate; energy = power x 2/fin):

| cell | corner | area (um2) | max toggle (GHz) | power (mW) | energy per output cycle (fJ) |
|---|---|---|---|---|---|
| idx_div2 (RC-extracted, 3.0 V) | typ | 3157.86 | 100 | 31.01 | 620 |
| sg13g2_dfrbp_1 as toggle flop (kit netlist, 1.2 V) | typ | 52.62 | 3.5 | 0.172 | 98.2 |
| idx_div2 (RC-extracted, 3.0 V) | slow | 3157.86 | 82 | 27.99 | 683 |
| sg13g2_dfrbp_1 as toggle flop (kit netlist, 1.2 V) | slow | 52.62 | 2.7 | 0.131 | 97.0 |

Where the time goes, by cell: the maximum toggle rate (typ) of the extracted netlist with the capacitors one group of cells draws set to zero (`tclsh tcl/divider.tcl attr idx_div2 GROUP`):

| extracted capacitance removed | max toggle, typ (GHz) | gain (GHz) |
|---|---|---|
| none (the RC-extracted divider) | 100 | - |
| the two latches' own wiring (idx_latch) | 115 | +15 |
| the routing between the cells (idx_div2) | 102 | +2 |
| the output followers' wiring (idx_ef) | 102 | +2 |
| the bias cell's wiring (idx_bias) | 100 | +0 |
| all of the above (the kit's device cells keep theirs) | 121 | +21 |
| all, and the device cells' too (the schematic) | 129 | +29 |

And by node: total capacitance on the busiest nodes of the extracted divider (M/Q.. = master, S/.. = slave; S/Q and S/D are the nets SQ and MQ, M/D is SQN, S/DN is MQN):

| node (RC-extracted) | capacitance (fF) |
|---|---|
| BIAS | 33.3 |
| CKN | 21.9 |
| CK | 21.3 |
| S/D | 8.7 |
| S/DN | 8.7 |
| M/D | 7.2 |
| S/Q | 6.7 |
| M/PQ2/E | 6.4 |
| S/PQ2/E | 6.4 |
| M/SQ2/E | 5.6 |

Terminal VCE (`tclsh tcl/divider.tcl vcecheck idx_div2`, RC-extracted, every static logic state and dividing a sine at 5 and 50 GHz, VCC 2.7/3.0/3.3 V x typ/slow/fast): worst 1.301 V (S/CQ1, slow VCC=3.30 sine 5 GHz) against the limit 1.35 V (BVCEO 1.4 V less 0.05 V); every device in build/idx_div2/div/vcecheck.txt.
