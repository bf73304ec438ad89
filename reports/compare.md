# The rivals compared

Written by `make compare` (tcl/compare.tcl) from the Magic RC-extracted layouts: typ corner (hbt_typ/res_typ/cap_typ), VCC 3.0 V, 20 fF on each output. Area from the LEF; power at a 20 GHz clock (tcl/divider.tcl figures); maximum toggle by bisection (tcl/divider.tcl toggle, typ and slow). Critical charge: tcl/see.tcl at a 20 GHz clock, the four-terminal strike, smallest collector charge giving an error, worst over eight strike times, 2 % (reports/see_idx_div2.md states the classes). A redundant divider counts as in error only when both of its output pairs are. Storage pair spacing: emitter centre to emitter centre of the master's cross-coupled pair, measured in the layout by tcl/compare.tcl. Area per fC: area / worst-HBT critical charge.

| divider | topology | area (um2) | power typ (mW) | supply current (mA) | max toggle typ / slow (GHz) | storage pair spacing (um) | worst HBT | Qcrit worst HBT (fC) | area per fC (um2/fC) | Qcrit worst, sharing w = 1.97 / 10 um (fC) | area per fC, sharing w = 1.97 / 10 um |
|---|---|---|---|---|---|---|---|---|---|---|---|
| idx_div2 | plain (the first paper's unhardened master stage), its latch drawn compact for speed at 2.6 mA tails (the others: 1.5 mA) | 3158 | 30.83 | 10.28 | 101 / 83 | 6.54 | M/SQ2 | 212.9 | 14.8 | 212.9 / 259.5 | 14.8 / 12.2 |
| idx_div2_row | plain, built from leaf-cell rows as the rivals are | 3353 | 19.39 | 6.46 | 50 / 42 | 7.74 | S/STORE/Q1 | 117.6 | 28.5 | 117.6 / 162.5 | 28.5 / 20.6 |
| idx_div2_sp | plain from leaf-cell rows, storage pair spaced apart | 3442 | 19.39 | 6.46 | 50 / 42 | 10.24 | S/STORE/Q1 | 115.5 | 29.8 | 115.5 / 159.6 | 29.8 / 21.6 |
| idx_div2_cs | current sharing (the second paper's Fig. 3/4) | 5961 | 28.22 | 9.41 | 29 / 25 | 7.74 | S/STORE1/Q1 | 151.2 | 39.4 | 151.2 / 212.9 | 39.4 / 28.0 |
| idx_div2_rd | redundant, decoupled (the first paper's Fig. 10/12) | 6360 | 34.21 | 11.4 | 32 / 28 | 62.82 | SA/STORE/Q1 | 140.7 | 45.2 | 140.7 / 162.5 | 45.2 / 39.1 |

Least area per femtocoulomb like for like (leaf-cell rows, 1.5 mA tails; struck alone): **idx_div2_row**, 28.5 um2/fC, 4 % less than the next, idx_div2_sp (29.8 um2/fC).

idx_div2 (the same circuit, its latch drawn compact for speed at 2.6 mA tails): 14.8 um2/fC; not ranked with the others, since the higher current raises every critical charge.

Area per fC (um2/fC) ranked, least first:

- struck alone, all five: idx_div2 14.8 < idx_div2_row 28.5 < idx_div2_sp 29.8 < idx_div2_cs 39.4 < idx_div2_rd 45.2
- struck alone, like for like (leaf-cell rows, 1.5 mA tails; idx_div2 left out): idx_div2_row 28.5 < idx_div2_sp 29.8 < idx_div2_cs 39.4 < idx_div2_rd 45.2
- sharing w = 1.97 um, all five: idx_div2 14.8 < idx_div2_row 28.5 < idx_div2_sp 29.8 < idx_div2_cs 39.4 < idx_div2_rd 45.2
- sharing w = 1.97 um, like for like (leaf-cell rows, 1.5 mA tails; idx_div2 left out): idx_div2_row 28.5 < idx_div2_sp 29.8 < idx_div2_cs 39.4 < idx_div2_rd 45.2
- sharing w = 10 um, all five: idx_div2 12.2 < idx_div2_row 20.6 < idx_div2_sp 21.6 < idx_div2_cs 28.0 < idx_div2_rd 39.1
- sharing w = 10 um, like for like (leaf-cell rows, 1.5 mA tails; idx_div2 left out): idx_div2_row 20.6 < idx_div2_sp 21.6 < idx_div2_cs 28.0 < idx_div2_rd 39.1

The like-for-like winner is the same under all three strike models.

Against idx_div2_row (the plain circuit, same leaf-cell construction), struck alone:

- idx_div2: area x 0.94, power x 1.59, worst-HBT critical charge x 1.81, area per fC x 0.52
- idx_div2_sp: area x 1.03, power x 1.00, worst-HBT critical charge x 0.98, area per fC x 1.05
- idx_div2_cs: area x 1.78, power x 1.46, worst-HBT critical charge x 1.29, area per fC x 1.38
- idx_div2_rd: area x 1.90, power x 1.76, worst-HBT critical charge x 1.20, area per fC x 1.59

Critical charge per HBT, struck alone (fC):

- idx_div2: M/CQ1 445.1; M/CQ2 805.8; M/PQ1 273.8; M/PQ2 264.2; M/SQ1 220.7; M/SQ2 212.9; M/TQ 2996.1; S/CQ1 406.8; S/CQ2 820.5; S/PQ1 264.2; S/PQ2 259.5; S/SQ1 216.7; S/SQ2 212.9; S/TQ 3995.4
- idx_div2_row: M/CLK/Q1 1715.4; M/CLK/Q2 461.4; M/PASS/Q1 181.1; M/PASS/Q2 168.5; M/STORE/Q1 133.4; M/STORE/Q2 121.9; M/TAIL/Q1 2287.6; S/CLK/Q1 1000.0; S/CLK/Q2 469.8; S/PASS/Q1 162.5; S/PASS/Q2 212.9; S/STORE/Q1 117.6; S/STORE/Q2 151.2; S/TAIL/Q1 2329.1
- idx_div2_sp: M/CLK/Q1 1715.4; M/CLK/Q2 453.2; M/PASS/Q1 181.1; M/PASS/Q2 168.5; M/STORE/Q1 131.0; M/STORE/Q2 121.9; M/TAIL/Q1 2287.6; S/CLK/Q1 1036.6; S/CLK/Q2 469.8; S/PASS/Q1 162.5; S/PASS/Q2 212.9; S/STORE/Q1 115.5; S/STORE/Q2 151.2; S/TAIL/Q1 2329.1
- idx_div2_cs: M/CLK1/Q1 2838.7; M/CLK1/Q2 542.5; M/CLK2/Q1 2838.7; M/CLK2/Q2 542.5; M/PASS1/Q1 264.2; M/PASS1/Q2 212.9; M/PASS2/Q1 264.2; M/PASS2/Q2 212.9; M/STORE1/Q1 184.3; M/STORE1/Q2 154.0; M/STORE2/Q1 184.3; M/STORE2/Q2 154.0; M/TAIL1/Q1 4141.8; M/TAIL2/Q1 4141.8; S/CLK1/Q1 3162.3; S/CLK1/Q2 593.5; S/CLK2/Q1 3162.3; S/CLK2/Q2 593.5; S/PASS1/Q1 228.8; S/PASS1/Q2 327.8; S/PASS2/Q1 228.8; S/PASS2/Q2 327.8; S/STORE1/Q1 151.2; S/STORE1/Q2 224.7; S/STORE2/Q1 151.2; S/STORE2/Q2 224.7; S/TAIL1/Q1 4613.8; S/TAIL2/Q1 4613.8
- idx_div2_rd: MA/CLK/Q1 791.5; MA/CLK/Q2 604.3; MA/PASS/Q1 322.0; MA/PASS/Q2 216.7; MA/STORE/Q1 228.8; MA/STORE/Q2 159.6; MA/TAIL/Q1 1074.6; MB/CLK/Q1 835.4; MB/CLK/Q2 685.4; MB/PASS/Q1 378.6; MB/PASS/Q2 220.7; MB/STORE/Q1 254.8; MB/STORE/Q2 154.0; MB/TAIL/Q1 1263.5; SA/CLK/Q1 723.4; SA/CLK/Q2 604.3; SA/PASS/Q1 224.7; SA/PASS/Q2 273.8; SA/STORE/Q1 140.7; SA/STORE/Q2 198.1; SA/TAIL/Q1 1240.9; SB/CLK/Q1 582.9; SB/CLK/Q2 736.5; SB/PASS/Q1 198.1; SB/PASS/Q2 254.8; SB/STORE/Q1 145.9; SB/STORE/Q2 201.7; SB/TAIL/Q1 1433.0

With charge sharing, a strike at a storage-pair HBT (fC; w = 1.97 / 10 um):

- idx_div2: M/SQ1 220.7 / 273.8; M/SQ2 212.9 / 264.2; S/SQ1 216.7 / 264.2; S/SQ2 212.9 / 259.5
- idx_div2_row: M/STORE/Q1 133.4 / 264.2; M/STORE/Q2 121.9 / 228.8; S/STORE/Q1 117.6 / 228.8; S/STORE/Q2 151.2 / 264.2
- idx_div2_sp: M/STORE/Q1 131.0 / 184.3; M/STORE/Q2 121.9 / 165.5; S/STORE/Q1 115.5 / 159.6; S/STORE/Q2 151.2 / 198.1
- idx_div2_cs: M/STORE1/Q1 184.3 / 333.8; M/STORE1/Q2 154.0 / 259.5; M/STORE2/Q1 184.3 / 333.8; M/STORE2/Q2 154.0 / 259.5; S/STORE1/Q1 151.2 / 273.8; S/STORE1/Q2 224.7 / 358.7; S/STORE2/Q1 151.2 / 273.8; S/STORE2/Q2 224.7 / 365.2
- idx_div2_rd: MA/STORE/Q1 228.8 / 212.9; MA/STORE/Q2 159.6 / 220.7; MB/STORE/Q1 254.8 / 259.5; MB/STORE/Q2 154.0 / 220.7; SA/STORE/Q1 140.7 / 162.5; SA/STORE/Q2 198.1 / 264.2; SB/STORE/Q1 145.9 / 184.3; SB/STORE/Q2 201.7 / 269.0
