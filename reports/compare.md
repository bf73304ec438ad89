# The rivals compared

Written by `make compare` (tcl/compare.tcl) from the Magic RC-extracted layouts: typ corner (hbt_typ/res_typ/cap_typ), VCC 3.0 V, 20 fF on each output. Area from the LEF; power at a 20 GHz sine clock of the nominal amplitude about each divider's clock common mode (tcl/divider.tcl figures); maximum toggle by bisection in the steady state (tcl/divider.tcl toggle, typ and slow, sine). Critical charge: tcl/see.tcl at a 20 GHz sine clock, the four-terminal strike, smallest collector charge giving an error, worst over eight strike times, 2 % (reports/see_idx_div2.md states the classes). A redundant divider counts as in error only when both of its output pairs are. Storage pair spacing: emitter centre to emitter centre of the master's cross-coupled pair, measured in the layout by tcl/compare.tcl. Area per fC: area / worst-HBT critical charge.

| divider | topology | area (um2) | power typ (mW) | supply current (mA) | max toggle typ / slow (GHz) | storage pair spacing (um) | worst HBT | Qcrit worst HBT (fC) | area per fC (um2/fC) | Qcrit worst, sharing w = 1.97 / 10 um (fC) | area per fC, sharing w = 1.97 / 10 um |
|---|---|---|---|---|---|---|---|---|---|---|---|
| idx_div2 | plain (the first paper's unhardened master stage), its latch drawn compact for speed at 2.6 mA tails (the others: 1.5 mA) | 3158 | 31.01 | 10.34 | 100 / 82 | 6.54 | S/SQ2 | 201.7 | 15.7 | 201.7 / 237.1 | 15.7 / 13.3 |
| idx_div2_row | plain, built from leaf-cell rows as the rivals are | 3424 | 19.54 | 6.51 | 50 / 42 | 7.74 | S/STORE/Q1 | 119.7 | 28.6 | 119.7 / 165.5 | 28.6 / 20.7 |
| idx_div2_sp | plain from leaf-cell rows, storage pair spaced apart | 3513 | 19.54 | 6.51 | 50 / 42 | 10.24 | S/STORE/Q1 | 119.7 | 29.3 | 119.7 / 154.0 | 29.3 / 22.8 |
| idx_div2_cs | current sharing (the second paper's Fig. 3/4) | 6103 | 28.53 | 9.51 | 29 / 24 | 7.74 | M/STORE1/Q2 | 151.2 | 40.4 | 151.2 / 212.9 | 40.4 / 28.7 |
| idx_div2_rd | redundant, decoupled (the first paper's Fig. 10/12) | 6502 | 34.52 | 11.51 | 32 / 27 | 64.74 | SA/STORE/Q1 | 140.7 | 46.2 | 140.7 / 162.5 | 46.2 / 40.0 |

Least area per femtocoulomb like for like (leaf-cell rows, 1.5 mA tails; struck alone): **idx_div2_row**, 28.6 um2/fC, 3 % less than the next, idx_div2_sp (29.3 um2/fC).

idx_div2 (the same circuit, its latch drawn compact for speed at 2.6 mA tails): 15.7 um2/fC; not ranked with the others, since the higher current raises every critical charge.

Area per fC (um2/fC) ranked, least first:

- struck alone, all five: idx_div2 15.7 < idx_div2_row 28.6 < idx_div2_sp 29.3 < idx_div2_cs 40.4 < idx_div2_rd 46.2
- struck alone, like for like (leaf-cell rows, 1.5 mA tails; idx_div2 left out): idx_div2_row 28.6 < idx_div2_sp 29.3 < idx_div2_cs 40.4 < idx_div2_rd 46.2
- sharing w = 1.97 um, all five: idx_div2 15.7 < idx_div2_row 28.6 < idx_div2_sp 29.3 < idx_div2_cs 40.4 < idx_div2_rd 46.2
- sharing w = 1.97 um, like for like (leaf-cell rows, 1.5 mA tails; idx_div2 left out): idx_div2_row 28.6 < idx_div2_sp 29.3 < idx_div2_cs 40.4 < idx_div2_rd 46.2
- sharing w = 10 um, all five: idx_div2 13.3 < idx_div2_row 20.7 < idx_div2_sp 22.8 < idx_div2_cs 28.7 < idx_div2_rd 40.0
- sharing w = 10 um, like for like (leaf-cell rows, 1.5 mA tails; idx_div2 left out): idx_div2_row 20.7 < idx_div2_sp 22.8 < idx_div2_cs 28.7 < idx_div2_rd 40.0

The like-for-like winner is the same under all three strike models.

Against idx_div2_row (the plain circuit, same leaf-cell construction), struck alone:

- idx_div2: area x 0.92, power x 1.59, worst-HBT critical charge x 1.69, area per fC x 0.55
- idx_div2_sp: area x 1.03, power x 1.00, worst-HBT critical charge x 1.00, area per fC x 1.03
- idx_div2_cs: area x 1.78, power x 1.46, worst-HBT critical charge x 1.26, area per fC x 1.41
- idx_div2_rd: area x 1.90, power x 1.77, worst-HBT critical charge x 1.18, area per fC x 1.62

Critical charge per HBT, struck alone (fC):

- idx_div2: M/CQ1 406.8; M/CQ2 850.5; M/PQ1 254.8; M/PQ2 245.8; M/SQ1 209.1; M/SQ2 205.4; M/TQ 3651.7; S/CQ1 371.8; S/CQ2 866.0; S/PQ1 245.8; S/PQ2 241.4; S/SQ1 205.4; S/SQ2 201.7; S/TQ 4141.8
- idx_div2_row: M/CLK/Q1 1625.3; M/CLK/Q2 514.0; M/PASS/Q1 187.7; M/PASS/Q2 174.7; M/STORE/Q1 135.8; M/STORE/Q2 124.1; M/TAIL/Q1 2287.6; S/CLK/Q1 1036.6; S/CLK/Q2 523.3; S/PASS/Q1 165.5; S/PASS/Q2 212.9; S/STORE/Q1 119.7; S/STORE/Q2 151.2; S/TAIL/Q1 2371.4
- idx_div2_sp: M/CLK/Q1 1625.3; M/CLK/Q2 504.8; M/PASS/Q1 184.3; M/PASS/Q2 174.7; M/STORE/Q1 133.4; M/STORE/Q2 124.1; M/TAIL/Q1 2287.6; S/CLK/Q1 1094.1; S/CLK/Q2 523.3; S/PASS/Q1 165.5; S/PASS/Q2 212.9; S/STORE/Q1 119.7; S/STORE/Q2 151.2; S/TAIL/Q1 2371.4
- idx_div2_cs: M/CLK1/Q1 2738.4; M/CLK1/Q2 572.5; M/CLK2/Q1 2738.4; M/CLK2/Q2 572.5; M/PASS1/Q1 269.0; M/PASS1/Q2 212.9; M/PASS2/Q1 269.0; M/PASS2/Q2 212.9; M/STORE1/Q1 181.1; M/STORE1/Q2 151.2; M/STORE2/Q1 181.1; M/STORE2/Q2 151.2; M/TAIL1/Q1 4531.6; M/TAIL2/Q1 4531.6; S/CLK1/Q1 2996.1; S/CLK1/Q2 637.8; S/CLK2/Q1 2996.1; S/CLK2/Q2 637.8; S/PASS1/Q1 232.9; S/PASS1/Q2 322.0; S/PASS2/Q1 232.9; S/PASS2/Q2 322.0; S/STORE1/Q1 151.2; S/STORE1/Q2 216.7; S/STORE2/Q1 151.2; S/STORE2/Q2 216.7; S/TAIL1/Q1 5328.0; S/TAIL2/Q1 5328.0
- idx_div2_rd: MA/CLK/Q1 791.5; MA/CLK/Q2 615.3; MA/PASS/Q1 327.8; MA/PASS/Q2 224.7; MA/STORE/Q1 228.8; MA/STORE/Q2 162.5; MA/TAIL/Q1 1055.4; MB/CLK/Q1 835.4; MB/CLK/Q2 697.8; MB/PASS/Q1 378.6; MB/PASS/Q2 224.7; MB/STORE/Q1 254.8; MB/STORE/Q2 154.0; MB/TAIL/Q1 1286.4; SA/CLK/Q1 723.4; SA/CLK/Q2 615.3; SA/PASS/Q1 232.9; SA/PASS/Q2 283.9; SA/STORE/Q1 140.7; SA/STORE/Q2 198.1; SA/TAIL/Q1 1263.5; SB/CLK/Q1 582.9; SB/CLK/Q2 736.5; SB/PASS/Q1 198.1; SB/PASS/Q2 250.3; SB/STORE/Q1 145.9; SB/STORE/Q2 201.7; SB/TAIL/Q1 1459.0

With charge sharing, a strike at a storage-pair HBT (fC; w = 1.97 / 10 um):

- idx_div2: M/SQ1 209.1 / 250.3; M/SQ2 205.4 / 241.4; S/SQ1 205.4 / 241.4; S/SQ2 201.7 / 237.1
- idx_div2_row: M/STORE/Q1 135.8 / 269.0; M/STORE/Q2 124.1 / 205.4; S/STORE/Q1 119.7 / 232.9; S/STORE/Q2 151.2 / 245.8
- idx_div2_sp: M/STORE/Q1 133.4 / 187.7; M/STORE/Q2 124.1 / 154.0; S/STORE/Q1 119.7 / 165.5; S/STORE/Q2 151.2 / 184.3
- idx_div2_cs: M/STORE1/Q1 181.1 / 339.8; M/STORE1/Q2 151.2 / 237.1; M/STORE2/Q1 181.1 / 339.8; M/STORE2/Q2 151.2 / 237.1; S/STORE1/Q1 151.2 / 273.8; S/STORE1/Q2 216.7 / 327.8; S/STORE2/Q1 151.2 / 273.8; S/STORE2/Q2 216.7 / 333.8
- idx_div2_rd: MA/STORE/Q1 228.8 / 209.1; MA/STORE/Q2 162.5 / 216.7; MB/STORE/Q1 254.8 / 254.8; MB/STORE/Q2 154.0 / 216.7; SA/STORE/Q1 140.7 / 162.5; SA/STORE/Q2 198.1 / 254.8; SB/STORE/Q1 145.9 / 181.1; SB/STORE/Q2 201.7 / 273.8
