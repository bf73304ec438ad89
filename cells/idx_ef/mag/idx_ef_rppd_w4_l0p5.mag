magic
tech ihp-sg13g2
timestamp 1797454557
<< checkpaint >>
rect -1200 -1068 1200 1068
<< poly >>
rect -200 61 200 68
rect -200 45 -193 61
rect 193 45 200 61
rect -200 25 200 45
rect -200 -45 200 -25
rect -200 -61 -193 -45
rect 193 -61 200 -45
rect -200 -68 200 -61
<< polycont >>
rect -193 45 193 61
rect -193 -61 193 -45
<< ppolyres >>
rect -200 -25 200 25
<< metal1 >>
rect -198 61 198 68
rect -198 45 -193 61
rect 193 45 198 61
rect -198 38 198 45
rect -198 -45 198 -38
rect -198 -61 -193 -45
rect 193 -61 198 -45
rect -198 -68 198 -61
<< labels >>
rlabel polycont 0 53 0 53 0 R1
port 1 nsew
rlabel polycont 0 -53 0 -53 0 R2
port 2 nsew
<< properties >>
string gencell rppd
string library sg13g2
string MASKHINTS_CONTBAR -200 -68 200 68
string parameters w 4.0 l 0.5 m 1 nx 1 wmin 0.50 lmin 0.50 class resistor rho 260.0 val 32.5 dummy 0 dw 0.0 term 0.0 sterm 0.0 caplen 0 guard 0 glc 1 grc 1 gtc 1 gbc 1 snake 0 full_metal 1 vias 0 n_guard 0 hv_guard 0 bar 1 viagb 0 viagt 0 viagl 0 viagr 0 doports 1
<< end >>
