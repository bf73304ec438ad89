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
| | RC-extracted | typ | 0.323 | 1.296-1.813 | 11.5 | 50 | 15.3 | 19.39 | 776 | 3353.01 |
| | RC-extracted | slow | 0.313 | 1.169-1.620 | 13.2 | 42 | 13.4 | 17.53 | 835 | 3353.01 |
| | schematic | typ | 0.324 | - | 6.9 | 98 | 32.6 | 19.39 | 396 | 3353.01 |
| | schematic | slow | 0.32 | - | 8.1 | 80 | 27.1 | 17.53 | 438 | 3353.01 |

Against the kit's CMOS flip-flop (power at the maximum toggle rate; energy = power x 2/fin):

| cell | corner | area (um2) | max toggle (GHz) | power (mW) | energy per output cycle (fJ) |
|---|---|---|---|---|---|
| idx_div2 (RC-extracted, 3.0 V) | typ | 3353.01 | 50 | 19.39 | 776 |
| sg13g2_dfrbp_1 as toggle flop (kit netlist, 1.2 V) | typ | 52.62 | 3.5 | 0.172 | 98.2 |
| idx_div2 (RC-extracted, 3.0 V) | slow | 3353.01 | 42 | 17.53 | 835 |
| sg13g2_dfrbp_1 as toggle flop (kit netlist, 1.2 V) | slow | 52.62 | 2.7 | 0.131 | 97.0 |

Where the time goes: total capacitance on the busiest nodes of the extracted divider (M/Q.. = master, S/.. = slave; S/Q and S/D are the nets SQ and MQ, M/D is SQN, S/DN is MQN):

| node (RC-extracted) | capacitance (fF) |
|---|---|
| BIAS | 35.8 |
| S/DN | 27.5 |
| M/D | 23.4 |
| S/Q | 22.9 |
| CKN | 22.9 |
| S/D | 21.7 |
| CK | 21.5 |
| S/PASS/E | 10.1 |
| M/PASS/E | 9.9 |
| M/CLK/C2 | 6.5 |

Operating point: worst terminal VCE 1.325 V (XM/XCLK/XQ2/Xnpn13g2_base_0/X0, slow VCC=3.00) against BVCEO 1.4 V; every device and corner in build/idx_div2/div/opcheck.txt.
