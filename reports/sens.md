# Input sensitivity

Written by `make` (tcl/sens.tcl). Measured by `make sens` (tcl/sens.tcl; RC-extracted, VCC 3.0 V, a sine on CK and its complement on CKN about each divider's clock common mode, started in a logic state, 20 fF per output; divides = 30 output periods after 4 within 10 % of 2/fin, locked to the clock, OUTP swinging at least 0.2 V; amplitude to 10 %). The nominal amplitude is 400 mV differential peak (0.2 V on each input), the largest the VCE check covers. Reproduce: `tclsh tcl/sens.tcl run idx_div2 idx_div2_row`, then `tclsh tcl/sens.tcl report idx_div2 idx_div2_row`.

![sensitivity](sens.png)

| divider | corner | divides a 400 mV sine from (GHz) | to (GHz) | least amplitude there (mV) | input frequency of least drive (GHz) |
|---|---|---|---|---|---|
| idx_div2 | typ | 2.6 | 101 | <10.0 | 65.200 |
| idx_div2 | slow | 2.4000000000000004 | 83 | 11.9 | 54.600 |
| idx_div2_row | typ | 0.9 | 51 | 29.9 | 20.794 |
| idx_div2_row | slow | 0.9 | 43 | 35.5 | 18.210 |

### idx_div2, typ

| input frequency (GHz) | least differential amplitude, peak (mV) |
|---|---|
| 2.600 | 400.0 |
| 3.905 | 267.2 |
| 5.864 | 178.5 |
| 8.806 | 126.3 |
| 13.224 | 100.3 |
| 19.858 | 86.8 |
| 29.822 | 68.9 |
| 44.785 | 43.5 |
| 65.200 | <10.0 |
| 67.255 | <10.0 |
| 101.000 | 336.5 |

Twice the self-oscillation frequency: 65.200 GHz.

### idx_div2, slow

| input frequency (GHz) | least differential amplitude, peak (mV) |
|---|---|
| 2.400 | 400.0 |
| 3.558 | 275.0 |
| 5.275 | 189.1 |
| 7.819 | 137.7 |
| 11.592 | 112.5 |
| 17.185 | 94.7 |
| 25.475 | 77.4 |
| 37.767 | 48.8 |
| 54.600 | 11.9 |
| 55.988 | 17.8 |
| 83.000 | 308.6 |

Twice the self-oscillation frequency: 54.600 GHz.

### idx_div2_row, typ

| input frequency (GHz) | least differential amplitude, peak (mV) |
|---|---|
| 0.900 | 388.6 |
| 1.409 | 245.1 |
| 2.207 | 159.0 |
| 3.457 | 109.3 |
| 5.414 | 77.4 |
| 8.478 | 63.2 |
| 13.278 | 48.8 |
| 20.794 | 29.9 |
| 31.000 | 47.4 |
| 32.565 | 54.8 |
| 51.000 | 346.3 |

Twice the self-oscillation frequency: 31.000 GHz.

### idx_div2_row, slow

| input frequency (GHz) | least differential amplitude, peak (mV) |
|---|---|
| 0.900 | 366.9 |
| 1.383 | 245.1 |
| 2.125 | 159.0 |
| 3.266 | 112.5 |
| 5.018 | 82.0 |
| 7.712 | 68.9 |
| 11.850 | 54.8 |
| 18.210 | 35.5 |
| 27.000 | 59.7 |
| 27.983 | 65.1 |
| 43.000 | 356.4 |

Twice the self-oscillation frequency: 27.000 GHz.
