# The rivals compared

Written by `make compare` (tcl/compare.tcl) from the Magic RC-extracted layouts: typ corner (hbt_typ/res_typ/cap_typ), VCC 3.0 V, 20 fF on each output. Area from the LEF; power at a 20 GHz sine clock of the nominal amplitude about each divider's clock common mode (tcl/divider.tcl figures); maximum toggle by bisection in the steady state (tcl/divider.tcl toggle, typ and slow, sine). Critical charge: tcl/see.tcl at a 20 GHz sine clock, the four-terminal strike, smallest collector charge giving an error, worst over eight strike times, 0.5 %, each at a maximum time step whose halving moves it under 3 % or marked as not settled (reports/see_idx_div2.md states the classes, the search and the step). A redundant divider counts as in error only when both of its output pairs are. Storage pair spacing: emitter centre to emitter centre of the master's cross-coupled pair, measured in the layout by tcl/compare.tcl. Area per fC: area / worst-HBT critical charge.

| divider | topology | area (um2) | power typ (mW) | supply current (mA) | max toggle typ / slow (GHz) | storage pair spacing (um) | worst HBT | Qcrit worst HBT (fC) | area per fC (um2/fC) | Qcrit worst, sharing w = 1.97 / 10 um (fC) | area per fC, sharing w = 1.97 / 10 um |
|---|---|---|---|---|---|---|---|---|---|---|---|
| idx_div2 | plain (the first paper's unhardened master stage), its latch drawn compact for speed at 2.6 mA tails (the others: 1.5 mA) | 3158 | 30.82 | 10.27 | 92 / 76 | 6.54 | S/SQ2 | 179.4 | 17.6 | 179.4 / 214.8 | 17.6 / 14.7 |
| idx_div2_row | plain, built from leaf-cell rows as the rivals are | 3424 | 19.46 | 6.49 | 50 / 43 | 7.74 | S/STORE/Q1 | 115.5 | 29.6 | 115.5 / 161.8 | 29.6 / 21.2 |
| idx_div2_sp | plain from leaf-cell rows, storage pair spaced apart | 3513 | 19.46 | 6.49 | 50 / 42 | 10.24 | S/STORE/Q1 | 115.0 | 30.5 | 115.0 / 154.0 | 30.5 / 22.8 |
| idx_div2_cs | current sharing (the second paper's Fig. 3/4) | 6103 | 28.37 | 9.46 | 31 / 27 | 7.74 | S/STORE1/Q1 | 168.5 | 36.2 | 168.5 / 214.8 | 36.2 / 28.4 |
| idx_div2_rd | redundant, decoupled (the first paper's Fig. 10/12) | 6502 | 34.34 | 11.45 | 29 / 25 | 64.74 | not compared | - | - | - | - |

Not compared (idx_div2_rd, below and in the rankings; NOT_YET_MET.md holds it): idx_div2_rd: the strike-free output is not settled at a sample (9.342191e-02 V): the divider does not divide at 20.0 GHz, typ.

Least area per femtocoulomb like for like (leaf-cell rows, 1.5 mA tails; struck alone): **idx_div2_row**, 29.6 um2/fC, 3 % less than the next, idx_div2_sp (30.5 um2/fC).

idx_div2 (the same circuit, its latch drawn compact for speed at 2.6 mA tails): 17.6 um2/fC; not ranked with the others, since the higher current raises every critical charge.

Area per fC (um2/fC) ranked, least first:

- struck alone, all 4 compared: idx_div2 17.6 < idx_div2_row 29.6 < idx_div2_sp 30.5 < idx_div2_cs 36.2
- struck alone, like for like (leaf-cell rows, 1.5 mA tails; idx_div2 left out): idx_div2_row 29.6 < idx_div2_sp 30.5 < idx_div2_cs 36.2
- sharing w = 1.97 um, all 4 compared: idx_div2 17.6 < idx_div2_row 29.6 < idx_div2_sp 30.5 < idx_div2_cs 36.2
- sharing w = 1.97 um, like for like (leaf-cell rows, 1.5 mA tails; idx_div2 left out): idx_div2_row 29.6 < idx_div2_sp 30.5 < idx_div2_cs 36.2
- sharing w = 10 um, all 4 compared: idx_div2 14.7 < idx_div2_row 21.2 < idx_div2_sp 22.8 < idx_div2_cs 28.4
- sharing w = 10 um, like for like (leaf-cell rows, 1.5 mA tails; idx_div2 left out): idx_div2_row 21.2 < idx_div2_sp 22.8 < idx_div2_cs 28.4

The like-for-like winner is the same under all three strike models.

Against idx_div2_row (the plain circuit, same leaf-cell construction), struck alone:

- idx_div2: area x 0.92, power x 1.58, worst-HBT critical charge x 1.55, area per fC x 0.59
- idx_div2_sp: area x 1.03, power x 1.00, worst-HBT critical charge x 1.00, area per fC x 1.03
- idx_div2_cs: area x 1.78, power x 1.46, worst-HBT critical charge x 1.46, area per fC x 1.22

Critical charge per HBT, struck alone (fC):

- idx_div2: M/CQ1 405.0; M/CQ2 827.9; M/PQ1 246.9; M/PQ2 241.4; M/SQ1 193.7; M/SQ2 189.4; M/TQ 4491.0 (not settled at 0.5 ps); S/CQ1 370.1; S/CQ2 816.8; S/PQ1 230.8; S/PQ2 225.7; S/SQ1 182.7; S/SQ2 179.4; S/TQ 3995.4
- idx_div2_row: M/CLK/Q1 1574.9; M/CLK/Q2 500.3; M/PASS/Q1 186.8; M/PASS/Q2 172.3; M/STORE/Q1 134.0; M/STORE/Q2 123.5; M/TAIL/Q1 3292.9 (not settled at 0.5 ps); S/CLK/Q1 1036.6; S/CLK/Q2 484.8; S/PASS/Q1 161.8; S/PASS/Q2 204.4; S/STORE/Q1 115.5; S/STORE/Q2 145.9; S/TAIL/Q1 2969.3 (not settled at 0.5 ps)
- idx_div2_sp: M/CLK/Q1 1574.9; M/CLK/Q2 498.0; M/PASS/Q1 185.2; M/PASS/Q2 172.3; M/STORE/Q1 132.2; M/STORE/Q2 123.5; M/TAIL/Q1 3292.9 (not settled at 0.5 ps); S/CLK/Q1 1065.0; S/CLK/Q2 484.8; S/PASS/Q1 161.1; S/PASS/Q2 205.4; S/STORE/Q1 115.0; S/STORE/Q2 145.9; S/TAIL/Q1 2956.0 (not settled at 0.5 ps)
- idx_div2_cs: M/CLK1/Q1 2436.2; M/CLK1/Q2 637.8; M/CLK2/Q1 2392.8; M/CLK2/Q2 649.4; M/PASS1/Q1 275.1; M/PASS1/Q2 214.8; M/PASS2/Q1 276.3; M/PASS2/Q2 214.8; M/STORE1/Q1 202.6; M/STORE1/Q2 175.4; M/STORE2/Q1 206.3; M/STORE2/Q2 177.8; M/TAIL1/Q1 3684.7 (not settled at 0.5 ps); M/TAIL2/Q1 3413.5 (not settled at 0.5 ps); S/CLK1/Q1 2559.8; S/CLK1/Q2 640.7; S/CLK2/Q1 2606.2; S/CLK2/Q2 649.4; S/PASS1/Q1 252.5; S/PASS1/Q2 346.0; S/PASS2/Q1 250.3; S/PASS2/Q2 341.4; S/STORE1/Q1 168.5; S/STORE1/Q2 242.5; S/STORE2/Q1 169.2; S/STORE2/Q2 243.6; S/TAIL1/Q1 4740.0 (not settled at 0.5 ps); S/TAIL2/Q1 4593.1 (not settled at 0.5 ps)

With charge sharing, a strike at a storage-pair HBT (fC; w = 1.97 / 10 um):

- idx_div2: M/SQ1 193.7 / 238.2; M/SQ2 189.4 / 227.7; S/SQ1 182.7 / 220.7; S/SQ2 179.4 / 214.8
- idx_div2_row: M/STORE/Q1 134.0 / 264.2; M/STORE/Q2 123.5 / 206.3; S/STORE/Q1 115.5 / 224.7; S/STORE/Q2 145.9 / 236.1
- idx_div2_sp: M/STORE/Q1 132.2 / 185.2; M/STORE/Q2 123.5 / 154.0; S/STORE/Q1 115.0 / 158.9; S/STORE/Q2 145.9 / 177.8
- idx_div2_cs: M/STORE1/Q1 202.6 / 378.6; M/STORE1/Q2 175.4 / 275.1; M/STORE2/Q1 206.3 / 387.2; M/STORE2/Q2 177.8 / 278.8; S/STORE1/Q1 168.5 / 310.6; S/STORE1/Q2 242.5 / 376.9; S/STORE2/Q1 169.2 / 313.4; S/STORE2/Q2 243.6 / 378.6

Time step: each critical charge above was found again at half its maximum time step and moved by under 3 % (tcl/see.tcl converge, up to 2 halvings); the figures marked with a step needed a finer one than 2 ps.

Not settled in the time step (each halving still moves it by 3 % or more; NOT_YET_MET.md holds them): idx_div2 M/TQ (3684.7 fC at 2 ps, 4104.7 fC at 1 ps, 4491.0 fC at 0.5 ps); idx_div2_row M/TAIL/Q1 (2267.1 fC at 2 ps, 2571.3 fC at 1 ps, 3292.9 fC at 0.5 ps); idx_div2_row S/TAIL/Q1 (2246.8 fC at 2 ps, 2491.6 fC at 1 ps, 2969.3 fC at 0.5 ps); idx_div2_sp M/TAIL/Q1 (2267.1 fC at 2 ps, 2571.3 fC at 1 ps, 3292.9 fC at 0.5 ps); idx_div2_sp S/TAIL/Q1 (2246.8 fC at 2 ps, 2491.6 fC at 1 ps, 2956.0 fC at 0.5 ps); idx_div2_cs M/TAIL1/Q1 (2618.0 fC at 2 ps, 2956.0 fC at 1 ps, 3684.7 fC at 0.5 ps); idx_div2_cs M/TAIL2/Q1 (2502.9 fC at 2 ps, 2800.7 fC at 1 ps, 3413.5 fC at 0.5 ps); idx_div2_cs S/TAIL1/Q1 (3871.6 fC at 2 ps, 4179.2 fC at 1 ps, 4740.0 fC at 0.5 ps); idx_div2_cs S/TAIL2/Q1 (3718.0 fC at 2 ps, 4031.5 fC at 1 ps, 4593.1 fC at 0.5 ps).
