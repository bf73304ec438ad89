magic
tech ihp-sg13g2
timestamp 1797388239
<< checkpaint >>
rect -1100 -1553 1100 1553
<< poly >>
rect -100 546 100 553
rect -100 530 -93 546
rect 93 530 100 546
rect -100 510 100 530
rect -100 -530 100 -510
rect -100 -546 -93 -530
rect 93 -546 100 -530
rect -100 -553 100 -546
<< polycont >>
rect -93 530 93 546
rect -93 -546 93 -530
<< ppolyres >>
rect -100 -510 100 510
<< metal1 >>
rect -98 546 98 553
rect -98 530 -93 546
rect 93 530 98 546
rect -98 523 98 530
rect -98 -530 98 -523
rect -98 -546 -93 -530
rect 93 -546 98 -530
rect -98 -553 98 -546
<< labels >>
rlabel polycont 0 538 0 538 0 R1
port 1 nsew
rlabel polycont 0 -538 0 -538 0 R2
port 2 nsew
<< properties >>
string gencell rppd
string library sg13g2
string MASKHINTS_CONTBAR -100 -553 100 553
string parameters w 2.0 l 10.2 m 1 nx 1 wmin 0.50 lmin 0.50 class resistor rho 260.0 val 1.326k dummy 0 dw 0.0 term 0.0 sterm 0.0 caplen 0 guard 0 glc 1 grc 1 gtc 1 gbc 1 snake 0 full_metal 1 vias 0 n_guard 0 hv_guard 0 bar 1 viagb 0 viagt 0 viagl 0 viagr 0 doports 1
<< end >>
