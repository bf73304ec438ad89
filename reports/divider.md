# Divide-by-2: measured

Written by `make` (tcl/divtable.tcl). typ = hbt_typ/res_typ/cap_typ, slow =
hbt_wcs/res_wcs/cap_wcs, VCC = 3.0 V; clock: sine, common mode VCC - 1.25 V,
0.2 V amplitude each side; 20 fF on each output. Max toggle: the highest
input frequency (bisection, 1 GHz) at which 30 output periods after 10
settling ones are each within 10 % of 2/fin and OUTP swings at least 0.2 V.
Swing, delay (CK/CKN crossing to OUTP/OUTN crossing) and power at 20 GHz;
self-oscillation with both clock inputs at the common mode. Tail current:
the idx_bias cell driving an RC-extracted idx_tail (its bench), 3.0 V.

| idx_div2 | netlist | corner | OUTP swing (V) | tail current (mA) | CK to OUT delay (ps) | max toggle (GHz) | self-oscillation (GHz) | power (mW) | energy per output cycle at max toggle (fJ) | area (um2) |
|---|---|---|---|---|---|---|---|---|---|---|
| | RC-extracted | typ | 0.299 | 1.296-1.813 | 9.7 | 56 | 19.4 | 19.39 | 692 | 2838.53 |
| | RC-extracted | slow | 0.292 | 1.169-1.620 | 11.1 | 47 | 16.8 | 17.53 | 746 | 2838.53 |
| | schematic | typ | 0.324 | - | 6.9 | 98 | 32.6 | 19.39 | 396 | 2838.53 |
| | schematic | slow | 0.32 | - | 8.1 | 80 | 27.1 | 17.53 | 438 | 2838.53 |

Against the kit's CMOS flip-flop (power at the maximum toggle rate; energy = power x 2/fin):

| cell | corner | area (um2) | max toggle (GHz) | power (mW) | energy per output cycle (fJ) |
|---|---|---|---|---|---|
| idx_div2 (RC-extracted, 3.0 V) | typ | 2838.53 | 56 | 19.39 | 692 |
| sg13g2_dfrbp_1 as toggle flop (kit netlist, 1.2 V) | typ | 52.62 | 3.5 | 0.172 | 98.2 |
| idx_div2 (RC-extracted, 3.0 V) | slow | 2838.53 | 47 | 17.53 | 746 |
| sg13g2_dfrbp_1 as toggle flop (kit netlist, 1.2 V) | slow | 52.62 | 2.7 | 0.131 | 97.0 |

Where the time goes: total capacitance on the busiest nodes of the extracted divider (M/Q.. = master, S/.. = slave; S/Q and S/D are the nets SQ and MQ, M/D is SQN, S/DN is MQN):

| node (RC-extracted) | capacitance (fF) |
|---|---|
| BIAS | 36.5 |
| S/DN | 18.1 |
| CKN | 16.5 |
| S/Q | 15.7 |
| CK | 15.5 |
| S/D | 14.5 |
| M/D | 12.3 |
| S/SQ2/E | 7.7 |
| M/SQ2/E | 7.6 |
| M/PQ2/E | 5.8 |

Operating point: worst terminal VCE 1.325 V (XM/XCLK/XQ2/Xnpn13g2_base_0/X0, slow VCC=3.00) against BVCEO 1.4 V; every device and corner in build/idx_div2/div/opcheck.txt.
