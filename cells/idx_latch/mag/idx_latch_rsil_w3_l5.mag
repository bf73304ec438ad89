magic
tech ihp-sg13g2
timestamp 1797423719
<< checkpaint >>
rect -1150 -1285 1150 1285
<< poly >>
rect -150 278 150 285
rect -150 262 -143 278
rect 143 262 150 278
rect -150 250 150 262
rect -150 -262 150 -250
rect -150 -278 -143 -262
rect 143 -278 150 -262
rect -150 -285 150 -278
<< polycont >>
rect -143 262 143 278
rect -143 -278 143 -262
<< npolyres >>
rect -150 -250 150 250
<< metal1 >>
rect -148 278 148 283
rect -148 262 -143 278
rect 143 262 148 278
rect -148 257 148 262
rect -148 -262 148 -257
rect -148 -278 -143 -262
rect 143 -278 148 -262
rect -148 -283 148 -278
<< labels >>
rlabel polycont 0 270 0 270 0 R1
port 1 nsew
rlabel polycont 0 -270 0 -270 0 R2
port 2 nsew
<< properties >>
string gencell rsil
string library sg13g2
string MASKHINTS_CONTBAR -150 -285 150 285
string parameters w 3.0 l 5.0 m 1 nx 1 wmin 0.50 lmin 0.50 class resistor rho 7.0 val 11.666 dummy 0 dw 0.0 term 0.0 sterm 0.0 caplen 0 snake 0 guard 0 bar 1 glc 1 grc 1 gtc 1 gbc 1 roverlap 0 endcov 100 full_metal 1 hv_guard 0 n_guard 0 vias 0 viagb 0 viagt 0 viagl 0 viagr 0 doports 1
<< end >>
