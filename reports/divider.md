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
| | RC-extracted | typ | 0.372 | 2.143-2.918 | 8.1 | 92 | 2.8-92 | 30.0 | 30.82 | 670 | 3157.86 |
| | RC-extracted | slow | 0.36 | 1.933-2.616 | 9.3 | 76 | 2.6-76 | 25.4 | 27.83 | 732 | 3157.86 |
| | schematic | typ | 0.386 | - | 5.9 | 129 | - | 39.9 | 31.09 | 482 | 3157.86 |
| | schematic | slow | 0.373 | - | 6.9 | 104 | - | 33.2 | 28.04 | 539 | 3157.86 |

Maximum toggle rate (tcl/pitch.tcl target_fmax): typ 92 GHz RC-extracted against the target 100 GHz (missed: NOT_YET_MET.md), 129 GHz on the schematic (the layout costs 29 %); slow 76 GHz RC-extracted against the target 80 GHz (missed: NOT_YET_MET.md), 104 GHz on the schematic (the layout costs 27 %).

Against the kit's CMOS flip-flop (power at the maximum toggle rate; energy = power x 2/fin):

| cell | corner | area (um2) | max toggle (GHz) | power (mW) | energy per output cycle (fJ) |
|---|---|---|---|---|---|
| idx_div2 (RC-extracted, 3.0 V) | typ | 3157.86 | 92 | 30.82 | 670 |
| sg13g2_dfrbp_1 as toggle flop (kit netlist, 1.2 V) | typ | 52.62 | 3.5 | 0.172 | 98.2 |
| idx_div2 (RC-extracted, 3.0 V) | slow | 3157.86 | 76 | 27.83 | 732 |
| sg13g2_dfrbp_1 as toggle flop (kit netlist, 1.2 V) | slow | 52.62 | 2.7 | 0.131 | 97.0 |

Where the time goes, by cell: the maximum toggle rate (typ) of the extracted netlist with one group of cells' capacitors set to zero, its resistors kept (a capacitor belongs to the cell whose instance names its node; `tclsh tcl/divider.tcl attr idx_div2 GROUP`):

| extracted capacitance removed | max toggle, typ (GHz) | gain (GHz) |
|---|---|---|
| none (the RC-extracted divider) | 92 | - |
| the two latches' own wiring (idx_latch) | 96 | +4 |
| the routing between the cells (idx_div2) | 111 | +19 |
| the output followers' wiring (idx_ef) | 92 | +0 |
| the bias cell's wiring (idx_bias) | 92 | +0 |
| every capacitor of the netlist (its resistors kept) | 117 | +25 |
| none, the resistors shorted instead (the wires' resistance) | 100 | +8 |
| every capacitor and resistor the layout adds (the schematic) | 129 | +37 |

And by net: total capacitance on the busiest nets of the divider, from Magic's C-only run (the capacitance the RC netlist spreads over each net's nodes; M/.. = master, S/.. = slave; S/Q and S/D are the nets SQ and MQ, M/D is SQN, S/DN is MQN):

| net (Magic C-only, as in the RC netlist) | capacitance (fF) |
|---|---|
| BIAS | 22.9 |
| CK | 12.2 |
| CKN | 12.0 |
| S/D | 9.6 |
| S/DN | 9.6 |
| M/PQ2/E | 8.1 |
| S/PQ2/E | 8.1 |
| M/D | 7.9 |
| S/Q | 7.5 |
| M/SQ2/E | 7.2 |

Terminal VCE (`tclsh tcl/divider.tcl vcecheck idx_div2`, RC-extracted, every static logic state and dividing a sine at 5 and 50 GHz, VCC 2.7/3.0/3.3 V x typ/slow/fast): worst 1.299 V (S/CQ1, slow VCC=3.30 sine 5 GHz) against the limit 1.35 V (BVCEO 1.4 V less 0.05 V); every device in build/idx_div2/div/vcecheck.txt.
