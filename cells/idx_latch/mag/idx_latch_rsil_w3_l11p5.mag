magic
tech ihp-sg13g2
timestamp 1797431922
<< checkpaint >>
rect -1150 -1610 1150 1610
<< poly >>
rect -150 603 150 610
rect -150 587 -143 603
rect 143 587 150 603
rect -150 575 150 587
rect -150 -587 150 -575
rect -150 -603 -143 -587
rect 143 -603 150 -587
rect -150 -610 150 -603
<< polycont >>
rect -143 587 143 603
rect -143 -603 143 -587
<< npolyres >>
rect -150 -575 150 575
<< metal1 >>
rect -148 603 148 608
rect -148 587 -143 603
rect 143 587 148 603
rect -148 582 148 587
rect -148 -587 148 -582
rect -148 -603 -143 -587
rect 143 -603 148 -587
rect -148 -608 148 -603
<< labels >>
rlabel polycont 0 595 0 595 0 R1
port 1 nsew
rlabel polycont 0 -595 0 -595 0 R2
port 2 nsew
<< properties >>
string gencell rsil
string library sg13g2
string MASKHINTS_CONTBAR -150 -610 150 610
string parameters w 3.0 l 11.5 m 1 nx 1 wmin 0.50 lmin 0.50 class resistor rho 7.0 val 26.833 dummy 0 dw 0.0 term 0.0 sterm 0.0 caplen 0 snake 0 guard 0 bar 1 glc 1 grc 1 gtc 1 gbc 1 roverlap 0 endcov 100 full_metal 1 hv_guard 0 n_guard 0 vias 0 viagb 0 viagt 0 viagl 0 viagr 0 doports 1
<< end >>
