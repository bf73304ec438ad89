magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797423719
<< checkpaint >>
rect -2125 -2210 2125 2210
<< poly >>
rect -125 196 125 210
rect -125 164 -111 196
rect 111 164 125 196
rect -125 124 125 164
rect -125 -164 125 -124
rect -125 -196 -111 -164
rect 111 -196 125 -164
rect -125 -210 125 -196
<< polycont >>
rect -111 164 111 196
rect -111 -196 111 -164
<< ppolyres >>
rect -125 -124 125 124
<< metal1 >>
rect -121 196 121 210
rect -121 164 -111 196
rect 111 164 121 196
rect -121 150 121 164
rect -121 -164 121 -150
rect -121 -196 -111 -164
rect 111 -196 121 -164
rect -121 -210 121 -196
<< labels >>
rlabel polycont 0 180 0 180 0 R1
port 1 nsew
rlabel polycont 0 -180 0 -180 0 R2
port 2 nsew
<< properties >>
string gencell rppd
string library sg13g2
string MASKHINTS_CONTBAR -125 -210 125 210
string parameters w 1.25 l 1.24 m 1 nx 1 wmin 0.50 lmin 0.50 class resistor rho 260.0 val 257.919 dummy 0 dw 0.0 term 0.0 sterm 0.0 caplen 0 guard 0 glc 1 grc 1 gtc 1 gbc 1 snake 0 full_metal 1 vias 0 n_guard 0 hv_guard 0 bar 1 viagb 0 viagt 0 viagl 0 viagr 0 doports 1
<< end >>
