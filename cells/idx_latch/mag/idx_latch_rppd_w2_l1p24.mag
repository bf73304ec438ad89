magic
tech ihp-sg13g2
timestamp 1797399917
<< checkpaint >>
rect -1100 -1105 1100 1105
<< poly >>
rect -100 98 100 105
rect -100 82 -93 98
rect 93 82 100 98
rect -100 62 100 82
rect -100 -82 100 -62
rect -100 -98 -93 -82
rect 93 -98 100 -82
rect -100 -105 100 -98
<< polycont >>
rect -93 82 93 98
rect -93 -98 93 -82
<< ppolyres >>
rect -100 -62 100 62
<< metal1 >>
rect -98 98 98 105
rect -98 82 -93 98
rect 93 82 98 98
rect -98 75 98 82
rect -98 -82 98 -75
rect -98 -98 -93 -82
rect 93 -98 98 -82
rect -98 -105 98 -98
<< labels >>
rlabel polycont 0 90 0 90 0 R1
port 1 nsew
rlabel polycont 0 -90 0 -90 0 R2
port 2 nsew
<< properties >>
string gencell rppd
string library sg13g2
string MASKHINTS_CONTBAR -100 -105 100 105
string parameters w 2.0 l 1.24 m 1 nx 1 wmin 0.50 lmin 0.50 class resistor rho 260.0 val 161.2 dummy 0 dw 0.0 term 0.0 sterm 0.0 caplen 0 guard 0 glc 1 grc 1 gtc 1 gbc 1 snake 0 full_metal 1 vias 0 n_guard 0 hv_guard 0 bar 1 viagb 0 viagt 0 viagl 0 viagr 0 doports 1
<< end >>
