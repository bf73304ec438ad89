# Not yet met

One list: every figure the library states as a target that its
measurements miss, and every item of the user's brief that is not yet
built and proven by a check of `make test`. `make` writes it from the
results and tests/brief.tsv; `make test` fails when it is not the list
the build and the checks give, and CI prints it with its count on every
run. It is empty only when every figure is met and every item proven; no
release is cut while a row stands.

<!-- nym:begin -->
Figures missed (targets of tcl/pitch.tcl):

| id | figure | target | measured | corner and netlist | owner |
|---|---|---|---|---|---|
| fig.fsine_lo.typ | idx_div2 divides a sine clock of the nominal amplitude (400 mV differential peak) down to the input frequency | <= 1.0 GHz | 2.8 GHz (lowest that divides) | typ, RC-extracted (`make sens`; make test: `tclsh tcl/sens.tcl spot`) | issue 30: a slow sine crossing leaves both latches transparent long enough for the loop to race; a clock input stage with gain or hysteresis is not built yet |
| fig.fsine_lo.slow | idx_div2 divides a sine clock of the nominal amplitude (400 mV differential peak) down to the input frequency | <= 1.0 GHz | 2.6 GHz (lowest that divides) | slow, RC-extracted (`make sens`; make test: `tclsh tcl/sens.tcl spot`) | issue 30: a slow sine crossing leaves both latches transparent long enough for the loop to race; a clock input stage with gain or hysteresis is not built yet |
| fig.fmax.typ | idx_div2 maximum toggle rate (steady state, sine of the nominal amplitude) | >= 100 GHz | 92 GHz | typ, RC-extracted (`make build/idx_div2/div/toggle_typ_ext.ok`) | open: the wiring the layout adds, its resistance and its capacitance (reports/divider.md, where the time goes: the rate with each part removed); no issue cuts it further yet |
| fig.fmax.slow | idx_div2 maximum toggle rate (steady state, sine of the nominal amplitude) | >= 80 GHz | 76 GHz | slow, RC-extracted (`make build/idx_div2/div/toggle_slow_ext.ok`) | open: the wiring the layout adds, its resistance and its capacitance (reports/divider.md, where the time goes: the rate with each part removed); no issue cuts it further yet |
| fig.qsettle.see | critical charges of reports/see_idx_div2.md settled in the time step | halving the step moves each under 3 %, within 2 halvings | not settled: idx_div2 M/TQ (3684.7 fC at 2 ps, 4104.7 fC at 1 ps, 4491.0 fC at 0.5 ps); idx_div2 S/TQ (3995.4 fC at 2 ps, 4031.5 fC at 1 ps, 4067.9 fC at 0.5 ps) | typ, RC-extracted (`make see`) | open (no issue yet): each halving of the maximum step gives another charge; the figure is printed at the finest step |
| fig.qsettle.compare | critical charges of reports/compare.md settled in the time step | halving the step moves each under 3 %, within 2 halvings | not settled: idx_div2 M/TQ (3684.7 fC at 2 ps, 4104.7 fC at 1 ps, 4491.0 fC at 0.5 ps); idx_div2_row M/TAIL/Q1 (2267.1 fC at 2 ps, 2571.3 fC at 1 ps, 3292.9 fC at 0.5 ps); idx_div2_row S/TAIL/Q1 (2246.8 fC at 2 ps, 2491.6 fC at 1 ps, 2969.3 fC at 0.5 ps); idx_div2_sp M/TAIL/Q1 (2267.1 fC at 2 ps, 2571.3 fC at 1 ps, 3292.9 fC at 0.5 ps); idx_div2_sp S/TAIL/Q1 (2246.8 fC at 2 ps, 2491.6 fC at 1 ps, 2956.0 fC at 0.5 ps); idx_div2_cs M/TAIL1/Q1 (2618.0 fC at 2 ps, 2956.0 fC at 1 ps, 3684.7 fC at 0.5 ps); idx_div2_cs M/TAIL2/Q1 (2502.9 fC at 2 ps, 2800.7 fC at 1 ps, 3413.5 fC at 0.5 ps); idx_div2_cs S/TAIL1/Q1 (3871.6 fC at 2 ps, 4179.2 fC at 1 ps, 4740.0 fC at 0.5 ps); idx_div2_cs S/TAIL2/Q1 (3718.0 fC at 2 ps, 4031.5 fC at 1 ps, 4593.1 fC at 0.5 ps) | typ, RC-extracted (`make compare`) | open (no issue yet): each halving of the maximum step gives another charge; the figure is printed at the finest step |
| fig.compared | every rival divider's critical charges in the comparison (reports/compare.md) | every divider compared | not compared: idx_div2_rd (idx_div2_rd: the strike-free output is not settled at a sample (9.342191e-02 V): the divider does not divide at 20.0 GHz, typ) | typ, RC-extracted (`make compare`) | issue 25 (the rivals' open work): in the RC-extracted layout its strike-free output misses the 0.1 V decision margin at a sample (the measured column), so no strike can be classed |

Brief items not yet built and proven by a check of `make test` (../shared/brief/items.tsv; tests/brief.tsv maps every id to its checks):

| id | kind | the brief asks | what is missing | owner |
|---|---|---|---|---|
| pitch.bias | row | the bias-rail track on a thicker metal than the rails, in every row cell | the bias track is drawn by one proc in every row cell, but no check reads it back: no test finds each row cell's BIAS on Metal3 (thicker than the Metal1 rails) at bias_y, bias_w wide, reaching both cell edges | issue 20 |
| cell.tap | cell | tap cell | DRC, both LVS, the array and the block hold, but the brief asks a stated DC test of a cell with no logic and the bench step passes idx_tap with 'none' | issue 18 |
| cell.fill | cell | fill cell | DRC, both LVS, the array and the block hold for idx_fill_1 and idx_fill_4, but the brief asks a stated DC test of a cell with no logic and the bench step passes them with 'none' | issue 18 |
| div.table | row | measured table: swing, tail current, clock-to-output delay, maximum toggle rate, at typical and slow corners | make test reruns the maximum toggle rate (typ and slow, extracted and schematic) but not the table's swing, tail current and CK-to-OUT delay, and checks none of the committed table's figures against a run | issue 19 |
| see.classes | row | each outcome classified: no error, single disturbed period, feedback-propagated phase flip | the classifier returns no error, a disturbed period or a phase flip, but no check shows a disturbed period and a flip each classed as such (the proofs see only 'ok' and 'an error') | issue 20 |
| see.qcrit | row | critical charge per node | make test finds one HBT's critical charge (M/SQ1) and proves the time-step gate each figure of the tables goes through (see_gate: 2.9 % passes, 3.1 % fails or is refined, an unsettled figure is marked; see_gatereal: a real strike that moves stops the run); the per-node table itself (make see, reports/see_idx_div2.md) is rerun and checked by nothing in make test | issue 19 |
| see.edge | row | where the worst strike time falls, compared with the first paper's clock-edge finding (a comparison, not a pass mark) | the strike-time comparison with the first paper is written by make see only; make test neither reruns nor checks it | issue 24 |
| rival.rd | cell | the first paper's redundant, decoupled hardened divider, laid out | idx_div2_rd (DRC, both LVS, the extracted bench: division and VCE) and idx_latch_rd (DRC, both LVS) pass, but neither is placed in the abutment array, and the divider's second output pair (OUT2P/OUT2N) is not checked for division | issue 25 |
| rival.cs | cell | a current-sharing variant with split tail paths after the second paper, laid out | idx_div2_cs (DRC, both LVS, the extracted bench: division and VCE) and idx_latch_cs (DRC, both LVS) pass, but neither is placed in the abutment array | issue 25 |
| rival.sp | cell | a version with wider storage-pair spacing, laid out | idx_div2_sp (DRC, both LVS, the extracted bench: division and VCE; the spacing test), idx_latch_sp and idx_pair_sp (DRC, both LVS) pass, but none is placed in the abutment array | issue 25 |
| rival.table | row | one table: layout area, tail current, maximum rate, critical charge per node, storage-collector spacing measured from the layout, area per femtocoulomb | the comparison (reports/compare.md, make compare) is rerun and checked by nothing in make test: its critical charges, power, maximum rates and area per fC; only the storage-pair spacing is measured by a test | issue 19 |
| p2.biasstrike | row | bias-cell strike study | not built: no strike on idx_bias or the tails' bias path is studied | issue 21 |
| p2.cmim | cell | the third paper's bypass capacitor across the current-setting resistor, built as cap_cmim | not built: no cap_cmim bypass across the bias cell's current-setting resistor | issue 21 |
| p2.div4 | cell | a divide-by-4 demonstrator chained from the winning cell | not built: no divide-by-4 from the winning cell | issue 22 |
| p2.corners | row | corner sweeps from cornerHBT and cornerRES, run as a make target | not built: no make target sweeps cornerHBT x cornerRES (only typ and slow, and fast in the VCE check) | issue 23 |
| tests.fixtures | row | files taken from elsewhere live in tests/fixtures/ | no tests/fixtures/ folder and no check that a file taken from elsewhere lives there | issue 20 |
| ci.swing | row | current-mode and HBT cells reach the stated swing; cells with no logic get a stated DC test instead | the benches state swing or a DC figure for the latch, followers, load, tail, bias and dividers, but idx_pair, idx_pair_sp, idx_bleed and the row latches (idx_latch_row, _sp, _cs, _rd) have no swing test of their own, and idx_tap and the fill cells no stated DC test (the bench step passes them with 'none') | issue 18 |
| ci.block | row | OpenROAD places and routes a block that uses every row cell; its merged GDS passes DRC and LVS | the routed block passes DRC and LVS but places only idx_tap, idx_fill_1, idx_fill_4, idx_rload, idx_tail, idx_pair, idx_bleed, idx_latch, idx_efbuf and idx_bias: idx_ef and the rivals' row cells are never placed | issue 25 |
| ci.time | row | CI ends within 60 minutes | make test's time is printed on every run and stated in README, but the house rule makes time a report, never a pass mark, and no bound by count (decks, time points) stands in for it | issue 18 |
| readme.packages | row | where a package named in the brief is not served, the nearest one is used and README says so | README does not say which tools and packages the brief names, which are served here and which nearest one stands in (klayout-pex: Magic parasitics are used instead) | issue 31 |
<!-- nym:end -->
