magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797438609
<< checkpaint >>
rect -2140 -2611 2140 2611
<< poly >>
rect -140 597 140 611
rect -140 565 -126 597
rect 126 565 140 597
rect -140 525 140 565
rect -140 -565 140 -525
rect -140 -597 -126 -565
rect 126 -597 140 -565
rect -140 -611 140 -597
<< polycont >>
rect -126 565 126 597
rect -126 -597 126 -565
<< ppolyres >>
rect -140 -525 140 525
<< metal1 >>
rect -136 597 136 611
rect -136 565 -126 597
rect 126 565 136 597
rect -136 551 136 565
rect -136 -565 136 -551
rect -136 -597 -126 -565
rect 126 -597 136 -565
rect -136 -611 136 -597
<< labels >>
rlabel polycont 0 581 0 581 0 R1
port 1 nsew
rlabel polycont 0 -581 0 -581 0 R2
port 2 nsew
<< properties >>
string gencell rppd
string library sg13g2
string MASKHINTS_CONTBAR -140 -611 140 611
string parameters w 1.4 l 5.25 m 1 nx 1 wmin 0.50 lmin 0.50 class resistor rho 260.0 val 975.0 dummy 0 dw 0.0 term 0.0 sterm 0.0 caplen 0 guard 0 glc 1 grc 1 gtc 1 gbc 1 snake 0 full_metal 1 vias 0 n_guard 0 hv_guard 0 bar 1 viagb 0 viagt 0 viagl 0 viagr 0 doports 1
<< end >>
