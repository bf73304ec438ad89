# Input sensitivity

Written by `make` (tcl/sens.tcl). Measured by `make sens` (tcl/sens.tcl; RC-extracted, VCC 3.0 V, a sine on CK and its complement on CKN about each divider's clock common mode, started in a logic state, 20 fF per output; divides = 30 output periods after 4 (at the maximum toggle rate 20, as that maximum is found) within 10 % of 2/fin, locked to the clock, OUTP swinging at least 0.2 V; amplitude to 10 %). The nominal amplitude is 400 mV differential peak (0.2 V on each input), the largest the VCE check covers. Reproduce: `tclsh tcl/sens.tcl run idx_div2 idx_div2_row`, then `tclsh tcl/sens.tcl report idx_div2 idx_div2_row`.

![sensitivity](sens.png)

| divider | corner | divides a 400 mV sine from (GHz) | to (GHz) | least amplitude there (mV) | input frequency of least drive (GHz) |
|---|---|---|---|---|---|
| idx_div2 | typ | 2.8 | 92 | <10.0 | 60.000 |
| idx_div2 | slow | 2.6 | 76 | <10.0 | 50.800 |
| idx_div2_row | typ | 1.1 | 50 | 15.9 | 28.985 |
| idx_div2_row | slow | 1.1 | 43 | 28.2 | 25.470 |

### idx_div2, typ

| input frequency (GHz) | least differential amplitude, peak (mV) |
|---|---|
| 2.800 | 400.0 |
| 4.611 | 252.2 |
| 7.594 | 159.0 |
| 12.507 | 119.2 |
| 20.597 | 94.7 |
| 33.921 | 67.0 |
| 55.863 | 13.3 |
| 60.000 | <10.0 |
| 92.000 | 400.0 |

Twice the self-oscillation frequency: 60.000 GHz.

### idx_div2, slow

| input frequency (GHz) | least differential amplitude, peak (mV) |
|---|---|
| 2.600 | 400.0 |
| 4.211 | 252.2 |
| 6.820 | 168.5 |
| 11.046 | 126.3 |
| 17.889 | 106.2 |
| 28.974 | 75.2 |
| 46.925 | 15.9 |
| 50.800 | <10.0 |
| 76.000 | 317.6 |

Twice the self-oscillation frequency: 50.800 GHz.

### idx_div2_row, typ

| input frequency (GHz) | least differential amplitude, peak (mV) |
|---|---|
| 1.100 | 400.0 |
| 1.898 | 238.1 |
| 3.273 | 141.7 |
| 5.647 | 89.4 |
| 9.740 | 71.0 |
| 16.803 | 50.2 |
| 28.985 | 15.9 |
| 31.800 | 20.0 |
| 50.000 | 299.8 |

Twice the self-oscillation frequency: 31.800 GHz.

### idx_div2_row, slow

| input frequency (GHz) | least differential amplitude, peak (mV) |
|---|---|
| 1.100 | 400.0 |
| 1.857 | 238.1 |
| 3.135 | 141.7 |
| 5.293 | 94.7 |
| 8.936 | 75.2 |
| 15.087 | 53.2 |
| 25.470 | 28.2 |
| 27.800 | 35.5 |
| 43.000 | 377.6 |

Twice the self-oscillation frequency: 27.800 GHz.
