# Input sensitivity

Written by `make` (tcl/sens.tcl). Measured by `make sens` (tcl/sens.tcl; RC-extracted, VCC 3.0 V, a sine on CK and its complement on CKN about each divider's clock common mode, started in a logic state, 20 fF per output; divides = 30 output periods after 4 within 10 % of 2/fin, locked to the clock, OUTP swinging at least 0.2 V; amplitude to 10 %). The nominal amplitude is 400 mV differential peak (0.2 V on each input), the largest the VCE check covers. Reproduce: `tclsh tcl/sens.tcl run idx_div2 idx_div2_row`, then `tclsh tcl/sens.tcl report idx_div2 idx_div2_row`.

![sensitivity](sens.png)

| divider | corner | divides a 400 mV sine from (GHz) | to (GHz) | least amplitude there (mV) | input frequency of least drive (GHz) |
|---|---|---|---|---|---|
| idx_div2 | typ | 2.9 | 100 | <10.0 | 64.800 |
| idx_div2 | slow | 2.7 | 82 | <10.0 | 54.400 |
| idx_div2_row | typ | 1.1 | 50 | 37.6 | 28.985 |
| idx_div2_row | slow | <= 1.0 | 42 | 50.2 | 24.624 |

### idx_div2, typ

| input frequency (GHz) | least differential amplitude, peak (mV) |
|---|---|
| 2.900 | 400.0 |
| 4.809 | 238.1 |
| 7.975 | 159.0 |
| 13.224 | 112.5 |
| 21.929 | 89.4 |
| 36.365 | 63.2 |
| 60.304 | 11.9 |
| 64.800 | <10.0 |
| 100.000 | 336.5 |

Twice the self-oscillation frequency: 64.800 GHz.

### idx_div2, slow

| input frequency (GHz) | least differential amplitude, peak (mV) |
|---|---|
| 2.700 | 400.0 |
| 4.397 | 252.2 |
| 7.160 | 168.5 |
| 11.660 | 126.3 |
| 18.988 | 100.3 |
| 30.921 | 71.0 |
| 50.354 | 14.1 |
| 54.400 | <10.0 |
| 82.000 | 299.8 |

Twice the self-oscillation frequency: 54.400 GHz.

### idx_div2_row, typ

| input frequency (GHz) | least differential amplitude, peak (mV) |
|---|---|
| 1.100 | 377.6 |
| 1.898 | 224.8 |
| 3.273 | 133.8 |
| 5.647 | 89.4 |
| 9.740 | 71.0 |
| 16.803 | 47.4 |
| 28.985 | 37.6 |
| 31.400 | 47.4 |
| 50.000 | 336.5 |

Twice the self-oscillation frequency: 31.400 GHz.

### idx_div2_row, slow

| input frequency (GHz) | least differential amplitude, peak (mV) |
|---|---|
| 1.000 | 400.0 |
| 1.706 | 238.1 |
| 2.909 | 141.7 |
| 4.962 | 94.7 |
| 8.464 | 75.2 |
| 14.437 | 53.2 |
| 24.624 | 50.2 |
| 27.400 | 63.2 |
| 42.000 | 317.6 |

Twice the self-oscillation frequency: 27.400 GHz.
