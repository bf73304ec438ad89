magic
tech ihp-sg13g2
timestamp 1797431922
<< checkpaint >>
rect -1070 -1105 1070 1105
<< poly >>
rect -70 98 70 105
rect -70 82 -63 98
rect 63 82 70 98
rect -70 62 70 82
rect -70 -82 70 -62
rect -70 -98 -63 -82
rect 63 -98 70 -82
rect -70 -105 70 -98
<< polycont >>
rect -63 82 63 98
rect -63 -98 63 -82
<< ppolyres >>
rect -70 -62 70 62
<< metal1 >>
rect -68 98 68 105
rect -68 82 -63 98
rect 63 82 68 98
rect -68 75 68 82
rect -68 -82 68 -75
rect -68 -98 -63 -82
rect 63 -98 68 -82
rect -68 -105 68 -98
<< labels >>
rlabel polycont 0 90 0 90 0 R1
port 1 nsew
rlabel polycont 0 -90 0 -90 0 R2
port 2 nsew
<< properties >>
string gencell rppd
string library sg13g2
string MASKHINTS_CONTBAR -70 -105 70 105
string parameters w 1.4 l 1.24 m 1 nx 1 wmin 0.50 lmin 0.50 class resistor rho 260.0 val 230.285 dummy 0 dw 0.0 term 0.0 sterm 0.0 caplen 0 guard 0 glc 1 grc 1 gtc 1 gbc 1 snake 0 full_metal 1 vias 0 n_guard 0 hv_guard 0 bar 1 viagb 0 viagt 0 viagl 0 viagr 0 doports 1
<< end >>
