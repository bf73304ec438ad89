magic
tech ihp-sg13g2
timestamp 1797388239
<< checkpaint >>
rect -1050 -1285 1050 1285
<< poly >>
rect -50 278 50 285
rect -50 262 -43 278
rect 43 262 50 278
rect -50 250 50 262
rect -50 -262 50 -250
rect -50 -278 -43 -262
rect 43 -278 50 -262
rect -50 -285 50 -278
<< polycont >>
rect -43 262 43 278
rect -43 -278 43 -262
<< npolyres >>
rect -50 -250 50 250
<< metal1 >>
rect -48 278 48 283
rect -48 262 -43 278
rect 43 262 48 278
rect -48 257 48 262
rect -48 -262 48 -257
rect -48 -278 -43 -262
rect 43 -278 48 -262
rect -48 -283 48 -278
<< labels >>
rlabel polycont 0 270 0 270 0 R1
port 1 nsew
rlabel polycont 0 -270 0 -270 0 R2
port 2 nsew
<< properties >>
string gencell rsil
string library sg13g2
string MASKHINTS_CONTBAR -50 -285 50 285
string parameters w 1.0 l 5.0 m 1 nx 1 wmin 0.50 lmin 0.50 class resistor rho 7.0 val 35.0 dummy 0 dw 0.0 term 0.0 sterm 0.0 caplen 0 snake 0 guard 0 bar 1 glc 1 grc 1 gtc 1 gbc 1 roverlap 0 endcov 100 full_metal 1 hv_guard 0 n_guard 0 vias 0 viagb 0 viagt 0 viagl 0 viagr 0 doports 1
<< end >>
