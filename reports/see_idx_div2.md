# Critical charge per HBT: idx_div2

Written by `make see` (tcl/see.tcl) from ngspice runs of the Magic RC-extracted netlist at the typ corner, VCC 3.0 V, clock 20 GHz (sine, 0.8 V differential peak to peak), 20 fF on each output. Reproduce: `make see`; one HBT: `tclsh tcl/see.tcl qcrit idx_div2 M/SQ1`.

Strike: the second paper's four-terminal sources (i_bp C to B, i_sp C to substrate, i_en E to C; i_cn = -(i_bp + i_sp + i_en)), collector charge Q split 0.30 / 0.60 / 0.10 (base / substrate / emitter; ours: the papers give no numbers, the second paper finds the substrate share dominant); double exponential with tauR 50 ps and tauF 100 ps (the third paper's typical values). npn13G2 as the kit sets it: sw_nqs = 0 (no excess-phase delay).

Classes, against a strike-free run, from the differential output read 3/4 of a clock period after every CK rising edge; a reading is wrong when it is not on the strike-free side by 33 % of the strike-free value: **ok** none wrong; **transient** wrong readings, then the last 4 right again; **flip** the last 4 inverted (the feedback loop keeps the phase error); **unsettled** neither by the end (the run lasts until the pulse is below 5 % of the tail current, at least 8 periods, then 150 ps and 4 readings more). An error is any class but ok.

Critical charge: the smallest collector charge Q giving an error (a flip), worst over 8 strike times spread over one clock period, from 1.0 to >10000 fC: one charge a decade, then from the decade below the first error a scan of 8 charges a decade up to the first error at any strike time (the class need not grow with the charge: a tail HBT's flips come in bands, with ok charges above them), then bisection on a log scale to 0.5 %. Strike time: the pulse onset after the CK rising edge, in ps (its peak follows 69.3 ps later).

Time step: every critical charge is found again with the maximum time step halved; halving must move it by under 3 %, the move taken from the two bisection brackets (the farthest ends apart, so a figure passes only if the move is under the limit whatever the charges within the brackets). Where it moves more, the HBT is run again at half that step, up to 2 halvings, and its figures are taken at the step whose halving moved them under the limit (the last column); an HBT still moving after the last halving is reported at the finest step as not settled, with its charge at each step, and NOT_YET_MET.md lists it (run alone, `tclsh tcl/see.tcl qcrit`, it stops with that line).

| HBT | Qcrit error (fC) | worst strike onset (ps after CK rise) | Qcrit flip (fC) | worst strike onset for a flip (ps) | max time step (ps); at half of it: error / flip (fC), largest move (%) |
|---|---|---|---|---|---|
| M/CQ1 | 405.0 | 31.3 (peak +0.6 from a CK rise) | 405.0 | 31.3 (peak +0.6 from a CK rise) | 2; 408.6 / 408.6, 1.4 / 1.4 |
| M/CQ2 | 827.9 | 25.0 (peak -5.7 from a CK rise) | 827.9 | 25.0 (peak -5.7 from a CK rise) | 2; 831.6 / 835.4, 0.9 / 1.4 |
| M/PQ1 | 246.9 | 43.8 (peak +13.1 from a CK rise) | 246.9 | 43.8 (peak +13.1 from a CK rise) | 2; 246.9 / 246.9, 0.5 / 0.5 |
| M/PQ2 | 241.4 | 12.5 (peak -18.2 from a CK rise) | 241.4 | 12.5 (peak -18.2 from a CK rise) | 2; 241.4 / 241.4, 0.5 / 0.5 |
| M/SQ1 | 193.7 | 43.8 (peak +13.1 from a CK rise) | 193.7 | 43.8 (peak +13.1 from a CK rise) | 2; 194.6 / 194.6, 0.9 / 0.9 |
| M/SQ2 | 189.4 | 12.5 (peak -18.2 from a CK rise) | 190.2 | 18.8 (peak -11.9 from a CK rise) | 2; 190.2 / 190.2, 0.9 / 0.5 |
| M/TQ | 4491.0 | 18.8 (peak -11.9 from a CK rise) | 4491.0 | 18.8 (peak -11.9 from a CK rise) | 0.5: not settled (3684.7 fC at 2 ps, 4104.7 fC at 1 ps, 4491.0 fC at 0.5 ps) |
| S/CQ1 | 370.1 | 43.8 (peak +13.1 from a CK rise) | 387.2 | 43.8 (peak +13.1 from a CK rise) | 2; 373.5 / 394.2, 1.4 / 2.3 |
| S/CQ2 | 816.8 | 0.0 (peak +19.3 from a CK rise) | 816.8 | 0.0 (peak +19.3 from a CK rise) | 2; 820.5 / 820.5, 0.9 / 0.9 |
| S/PQ1 | 230.8 | 0.0 (peak +19.3 from a CK rise) | 235.0 | 0.0 (peak +19.3 from a CK rise) | 2; 230.8 / 235.0, 0.5 / 0.5 |
| S/PQ2 | 225.7 | 37.5 (peak +6.8 from a CK rise) | 228.8 | 37.5 (peak +6.8 from a CK rise) | 2; 225.7 / 228.8, 0.5 / 0.5 |
| S/SQ1 | 182.7 | 0.0 (peak +19.3 from a CK rise) | 185.0 | 0.0 (peak +19.3 from a CK rise) | 2; 183.5 / 185.0, 0.9 / 0.3 |
| S/SQ2 | 179.4 | 37.5 (peak +6.8 from a CK rise) | 181.1 | 37.5 (peak +6.8 from a CK rise) | 2; 180.2 / 181.9, 0.9 / 0.9 |
| S/TQ | 4067.9 | 43.8 (peak +13.1 from a CK rise) | 5233.0 | 6.2 (peak -24.4 from a CK rise) | 0.5: not settled (3995.4 fC at 2 ps, 4031.5 fC at 1 ps, 4067.9 fC at 0.5 ps) |

Not settled in the time step (each halving still moves it by 3 % or more; NOT_YET_MET.md holds them): idx_div2 M/TQ (3684.7 fC at 2 ps, 4104.7 fC at 1 ps, 4491.0 fC at 0.5 ps); idx_div2 S/TQ (3995.4 fC at 2 ps, 4031.5 fC at 1 ps, 4067.9 fC at 0.5 ps).

Most sensitive HBT: **S/SQ2**, 179.4 fC.

Time step: every HBT at 2 ps but M/TQ 0.5 ps, S/TQ 0.5 ps (halving moved each figure under 3 %).

## Strike time against the clock edge

The first paper finds a strike at the rising clock edge worst. Here, per HBT, the worst onset is listed above; over the core:

| strike onset (ps after CK rise) | HBTs whose error is worst there |
|---|---|
| 0.0 (peak +19.3 from a CK rise) | 3 |
| 12.5 (peak -18.2 from a CK rise) | 2 |
| 18.8 (peak -11.9 from a CK rise) | 1 |
| 25.0 (peak -5.7 from a CK rise) | 1 |
| 31.3 (peak +0.6 from a CK rise) | 1 |
| 37.5 (peak +6.8 from a CK rise) | 2 |
| 43.8 (peak +13.1 from a CK rise) | 4 |

Error threshold of S/SQ2 at each strike time (fC; ">" where the bisection stopped once this time could no longer be the worst):

| strike onset (ps after CK rise) | Qcrit error (fC) |
|---|---|
| 0.0 (peak +19.3 from a CK rise) | >191.1 |
| 6.2 (peak -24.4 from a CK rise) | >191.1 |
| 12.5 (peak -18.2 from a CK rise) | >184.3 |
| 18.8 (peak -11.9 from a CK rise) | >184.3 |
| 25.0 (peak -5.7 from a CK rise) | >181.1 |
| 31.3 (peak +0.6 from a CK rise) | >179.4 |
| 37.5 (peak +6.8 from a CK rise) | 179.4 |
| 43.8 (peak +13.1 from a CK rise) | >179.4 |

Reading: the first paper's pulse lasts about 44 ps, under one 50 ps output period, so the clock phase it lands on decides; the third paper's time constants used here (peak 69.3 ps after onset, above a tenth of the peak for about 230 ps more) spread one strike over several clock periods, so the strike time can matter far less here: compare the thresholds above across the period; the worst onset of every HBT is in the first table. Set `-fclk` or the pulse constants in tcl/see.tcl to compare at another ratio.

## Map of S/SQ2

![map](see_idx_div2_map.png)

Columns: strike onset, 0.0, 6.2, 12.5, 18.8, 25.0, 31.3, 37.5, 43.8 ps after CK rise (left to right). Rows: Q from 10000.0 fC (top) down to 1.0 fC, three a decade. Colours: green ok, yellow transient, red flip, purple unsettled. The same map as text:

| Q (fC) | 0.0 | 6.2 | 12.5 | 18.8 | 25.0 | 31.3 | 37.5 | 43.8 |
|---|---|---|---|---|---|---|---|---|
| 1e+04 | transient | flip | flip | flip | flip | flip | flip | flip |
| 4.64e+03 | transient | transient | transient | transient | transient | transient | flip | flip |
| 2.15e+03 | transient | transient | transient | transient | flip | flip | flip | flip |
| 1e+03 | transient | flip | flip | flip | flip | flip | flip | flip |
| 464 | flip | flip | flip | flip | flip | flip | transient | transient |
| 215 | flip | flip | flip | flip | flip | flip | transient | transient |
| 100 | ok | ok | ok | ok | ok | ok | ok | ok |
| 46.4 | ok | ok | ok | ok | ok | ok | ok | ok |
| 21.5 | ok | ok | ok | ok | ok | ok | ok | ok |
| 10 | ok | ok | ok | ok | ok | ok | ok | ok |
| 4.64 | ok | ok | ok | ok | ok | ok | ok | ok |
| 2.15 | ok | ok | ok | ok | ok | ok | ok | ok |
| 1 | ok | ok | ok | ok | ok | ok | ok | ok |
