# Critical charge per HBT: idx_div2

Written by `make see` (tcl/see.tcl) from ngspice runs of the Magic RC-extracted netlist at the typ corner, VCC 3.0 V, clock 20 GHz (sine, 0.8 V differential peak to peak), 20 fF on each output. Reproduce: `make see`; one HBT: `tclsh tcl/see.tcl qcrit idx_div2 M/SQ1`.

Strike: the second paper's four-terminal sources (i_bp C to B, i_sp C to substrate, i_en E to C; i_cn = -(i_bp + i_sp + i_en)), collector charge Q split 0.30 / 0.60 / 0.10 (base / substrate / emitter; ours: the papers give no numbers, the second paper finds the substrate share dominant); double exponential with tauR 50 ps and tauF 100 ps (the third paper's typical values). npn13G2 as the kit sets it: sw_nqs = 0 (no excess-phase delay).

Classes, against a strike-free run, from the differential output read 3/4 of a clock period after every CK rising edge; a reading is wrong when it is not on the strike-free side by 33 % of the strike-free value: **ok** none wrong; **transient** wrong readings, then the last 4 right again; **flip** the last 4 inverted (the feedback loop keeps the phase error); **unsettled** neither by the end (the run lasts until the pulse is below 5 % of the tail current, at least 8 periods, then 150 ps and 4 readings more). An error is any class but ok.

Critical charge: the smallest collector charge Q giving an error (a flip), worst over 8 strike times spread over one clock period, by bisection on a log scale from 1.0 to >10000 fC to 2 %. Strike time: the pulse onset after the CK rising edge, in ps (its peak follows 69.3 ps later).

| HBT | Qcrit error (fC) | worst strike onset (ps after CK rise) | Qcrit flip (fC) | worst strike onset for a flip (ps) |
|---|---|---|---|---|
| M/CQ1 | 406.8 | 18.8 (peak -11.9 from a CK rise) | 406.8 | 18.8 (peak -11.9 from a CK rise) |
| M/CQ2 | 850.5 | 25.0 (peak -5.7 from a CK rise) | 850.5 | 25.0 (peak -5.7 from a CK rise) |
| M/PQ1 | 254.8 | 43.8 (peak +13.1 from a CK rise) | 254.8 | 43.8 (peak +13.1 from a CK rise) |
| M/PQ2 | 245.8 | 6.2 (peak -24.4 from a CK rise) | 245.8 | 6.2 (peak -24.4 from a CK rise) |
| M/SQ1 | 209.1 | 43.8 (peak +13.1 from a CK rise) | 209.1 | 43.8 (peak +13.1 from a CK rise) |
| M/SQ2 | 205.4 | 6.2 (peak -24.4 from a CK rise) | 205.4 | 6.2 (peak -24.4 from a CK rise) |
| M/TQ | 3651.7 | 12.5 (peak -18.2 from a CK rise) | 4141.8 | 0.0 (peak +19.3 from a CK rise) |
| S/CQ1 | 371.8 | 0.0 (peak +19.3 from a CK rise) | 392.4 | 0.0 (peak +19.3 from a CK rise) |
| S/CQ2 | 866.0 | 0.0 (peak +19.3 from a CK rise) | 866.0 | 0.0 (peak +19.3 from a CK rise) |
| S/PQ1 | 245.8 | 0.0 (peak +19.3 from a CK rise) | 254.8 | 0.0 (peak +19.3 from a CK rise) |
| S/PQ2 | 241.4 | 37.5 (peak +6.8 from a CK rise) | 245.8 | 31.3 (peak +0.6 from a CK rise) |
| S/SQ1 | 205.4 | 0.0 (peak +19.3 from a CK rise) | 205.4 | 0.0 (peak +19.3 from a CK rise) |
| S/SQ2 | 201.7 | 31.3 (peak +0.6 from a CK rise) | 201.7 | 37.5 (peak +6.8 from a CK rise) |
| S/TQ | 4141.8 | 25.0 (peak -5.7 from a CK rise) | 4141.8 | 25.0 (peak -5.7 from a CK rise) |

Most sensitive HBT: **S/SQ2**, 201.7 fC.

Time step: with the maximum step halved (2 to 1 ps) the critical charge of S/SQ2 is 201.7 fC, a change of 0.0 % (limit 3 %; both bisections to 2 %, so a change below that shows as none).

## Strike time against the clock edge

The first paper finds a strike at the rising clock edge worst. Here, per HBT, the worst onset is listed above; over the core:

| strike onset (ps after CK rise) | HBTs whose error is worst there |
|---|---|
| 0.0 (peak +19.3 from a CK rise) | 4 |
| 6.2 (peak -24.4 from a CK rise) | 2 |
| 12.5 (peak -18.2 from a CK rise) | 1 |
| 18.8 (peak -11.9 from a CK rise) | 1 |
| 25.0 (peak -5.7 from a CK rise) | 2 |
| 31.3 (peak +0.6 from a CK rise) | 1 |
| 37.5 (peak +6.8 from a CK rise) | 1 |
| 43.8 (peak +13.1 from a CK rise) | 2 |

Error threshold of S/SQ2 at each strike time (fC; ">" where the bisection stopped once this time could no longer be the worst):

| strike onset (ps after CK rise) | Qcrit error (fC) |
|---|---|
| 0.0 (peak +19.3 from a CK rise) | >205.4 |
| 6.2 (peak -24.4 from a CK rise) | >205.4 |
| 12.5 (peak -18.2 from a CK rise) | >205.4 |
| 18.8 (peak -11.9 from a CK rise) | >205.4 |
| 25.0 (peak -5.7 from a CK rise) | 205.4 |
| 31.3 (peak +0.6 from a CK rise) | 201.7 |
| 37.5 (peak +6.8 from a CK rise) | 201.7 |
| 43.8 (peak +13.1 from a CK rise) | 201.7 |

Reading: the first paper's pulse lasts about 44 ps, under one 50 ps output period, so the clock phase it lands on decides; the third paper's time constants used here (peak 69.3 ps after onset, above a tenth of the peak for about 230 ps more) spread one strike over several clock periods, so the strike time can matter far less here: compare the thresholds above across the period; the worst onset of every HBT is in the first table. Set `-fclk` or the pulse constants in tcl/see.tcl to compare at another ratio.

## Map of S/SQ2

![map](see_idx_div2_map.png)

Columns: strike onset, 0.0, 6.2, 12.5, 18.8, 25.0, 31.3, 37.5, 43.8 ps after CK rise (left to right). Rows: Q from 10000.0 fC (top) down to 1.0 fC, three a decade. Colours: green ok, yellow transient, red flip, purple unsettled. The same map as text:

| Q (fC) | 0.0 | 6.2 | 12.5 | 18.8 | 25.0 | 31.3 | 37.5 | 43.8 |
|---|---|---|---|---|---|---|---|---|
| 1e+04 | transient | transient | transient | transient | transient | transient | flip | flip |
| 4.64e+03 | transient | transient | transient | transient | transient | transient | transient | transient |
| 2.15e+03 | transient | transient | transient | transient | transient | transient | flip | flip |
| 1e+03 | transient | transient | transient | flip | flip | flip | flip | flip |
| 464 | flip | flip | flip | flip | flip | flip | flip | flip |
| 215 | ok | ok | flip | flip | flip | flip | flip | flip |
| 100 | ok | ok | ok | ok | ok | ok | ok | ok |
| 46.4 | ok | ok | ok | ok | ok | ok | ok | ok |
| 21.5 | ok | ok | ok | ok | ok | ok | ok | ok |
| 10 | ok | ok | ok | ok | ok | ok | ok | ok |
| 4.64 | ok | ok | ok | ok | ok | ok | ok | ok |
| 2.15 | ok | ok | ok | ok | ok | ok | ok | ok |
| 1 | ok | ok | ok | ok | ok | ok | ok | ok |
