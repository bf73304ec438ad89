magic
tech ihp-sg13g2
timestamp 1797455806
<< checkpaint >>
rect -1025 -1283 1025 1283
<< poly >>
rect -25 276 25 283
rect -25 260 -18 276
rect 18 260 25 276
rect -25 240 25 260
rect -25 -260 25 -240
rect -25 -276 -18 -260
rect 18 -276 25 -260
rect -25 -283 25 -276
<< polycont >>
rect -18 260 18 276
rect -18 -276 18 -260
<< ppolyres >>
rect -25 -240 25 240
<< metal1 >>
rect -23 276 23 283
rect -23 260 -18 276
rect 18 260 23 276
rect -23 253 23 260
rect -23 -260 23 -253
rect -23 -276 -18 -260
rect 18 -276 23 -260
rect -23 -283 23 -276
<< labels >>
rlabel polycont 0 268 0 268 0 R1
port 1 nsew
rlabel polycont 0 -268 0 -268 0 R2
port 2 nsew
<< properties >>
string gencell rppd
string library sg13g2
string MASKHINTS_CONTBAR -25 -283 25 283
string parameters w 0.5 l 4.8 m 1 nx 1 wmin 0.50 lmin 0.50 class resistor rho 260.0 val 2.496k dummy 0 dw 0.0 term 0.0 sterm 0.0 caplen 0 guard 0 glc 1 grc 1 gtc 1 gbc 1 snake 0 full_metal 1 vias 0 n_guard 0 hv_guard 0 bar 1 viagb 0 viagt 0 viagl 0 viagr 0 doports 1
<< end >>
