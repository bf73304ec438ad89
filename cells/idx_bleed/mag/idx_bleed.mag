magic
tech ihp-sg13g2
timestamp 1797455806
<< checkpaint >>
rect -1000 -1126 1192 2974
<< psubdiff >>
rect 36 66 156 78
rect 36 31 48 66
rect 144 31 156 66
rect 36 19 156 31
<< psubdiffcont >>
rect 48 31 144 66
<< metal1 >>
rect 0 1722 192 1974
rect 71 1666 165 1672
rect 71 1636 129 1666
rect 159 1636 165 1666
rect 71 1630 165 1636
rect 27 1130 121 1136
rect 27 1100 33 1130
rect 63 1100 121 1130
rect 27 1094 121 1100
rect 0 66 192 126
rect 0 31 48 66
rect 144 31 192 66
rect 0 -126 192 31
<< via1 >>
rect 129 1636 159 1666
rect 33 1100 63 1130
<< metal2 >>
rect 27 1130 69 1764
rect 27 1100 33 1130
rect 63 1100 69 1130
rect 123 1666 165 1764
rect 123 1636 129 1666
rect 159 1636 165 1666
rect 123 1100 165 1636
rect 27 1094 69 1100
<< metal3 >>
rect 0 294 192 378
use idx_bleed_rppd_w0p5_l4p8  R1
timestamp 0
transform 1 0 96 0 1 1383
box -25 -283 25 283
<< labels >>
rlabel metal1 0 1722 192 1974 0 VCC
port 1 nsew power default
rlabel metal1 0 -126 192 126 0 VEE
port 2 nsew ground default
rlabel metal3 0 294 192 378 0 BIAS
port 3 nsew power default
rlabel metal2 27 1094 69 1764 0 A
port 4 nsew signal default
rlabel metal2 123 1100 165 1764 0 B
port 5 nsew signal default
<< properties >>
string FIXED_BBOX 0 0 192 1848
string LEFclass CORE
string LEFsite IdivexSite
string LEFsymmetry X
<< end >>
