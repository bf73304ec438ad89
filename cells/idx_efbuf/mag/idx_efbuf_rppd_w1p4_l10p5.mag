magic
tech ihp-sg13g2
timestamp 1797388239
<< checkpaint >>
rect -1070 -1568 1070 1568
<< poly >>
rect -70 561 70 568
rect -70 545 -63 561
rect 63 545 70 561
rect -70 525 70 545
rect -70 -545 70 -525
rect -70 -561 -63 -545
rect 63 -561 70 -545
rect -70 -568 70 -561
<< polycont >>
rect -63 545 63 561
rect -63 -561 63 -545
<< ppolyres >>
rect -70 -525 70 525
<< metal1 >>
rect -68 561 68 568
rect -68 545 -63 561
rect 63 545 68 561
rect -68 538 68 545
rect -68 -545 68 -538
rect -68 -561 -63 -545
rect 63 -561 68 -545
rect -68 -568 68 -561
<< labels >>
rlabel polycont 0 553 0 553 0 R1
port 1 nsew
rlabel polycont 0 -553 0 -553 0 R2
port 2 nsew
<< properties >>
string gencell rppd
string library sg13g2
string MASKHINTS_CONTBAR -70 -568 70 568
string parameters w 1.4 l 10.5 m 1 nx 1 wmin 0.50 lmin 0.50 class resistor rho 260.0 val 1.95k dummy 0 dw 0.0 term 0.0 sterm 0.0 caplen 0 guard 0 glc 1 grc 1 gtc 1 gbc 1 snake 0 full_metal 1 vias 0 n_guard 0 hv_guard 0 bar 1 viagb 0 viagt 0 viagl 0 viagr 0 doports 1
<< end >>
