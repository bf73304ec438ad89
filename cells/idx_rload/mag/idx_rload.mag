magic
tech ihp-sg13g2
timestamp 1797386977
<< checkpaint >>
rect -1000 -1126 1720 2638
<< psubdiff >>
rect 36 66 684 78
rect 36 18 48 66
rect 672 18 684 66
rect 36 6 684 18
<< psubdiffcont >>
rect 48 18 672 66
<< metal1 >>
rect 0 1386 720 1638
rect 94 1106 286 1386
rect 434 1106 626 1386
rect 94 776 286 956
rect 434 776 626 956
rect 0 66 720 126
rect 0 18 48 66
rect 672 18 720 66
rect 0 -126 720 18
<< metal3 >>
rect 0 294 720 378
use rppd_w2_l1p24  R1
timestamp 0
transform 1 0 190 0 1 1031
box -100 -105 100 105
use rppd_w2_l1p24  R2
timestamp 0
transform 1 0 530 0 1 1031
box -100 -105 100 105
<< labels >>
rlabel metal1 0 1386 720 1638 0 VCC
port 1 nsew power default
rlabel metal1 0 -126 720 126 0 VEE
port 2 nsew ground default
rlabel metal3 0 294 720 378 0 BIAS
port 3 nsew power default
rlabel metal1 94 776 286 956 0 OP
port 4 nsew signal default
rlabel metal1 434 776 626 956 0 ON
port 5 nsew signal default
<< properties >>
string FIXED_BBOX 0 0 720 1512
string LEFclass CORE
string LEFsite IdivexSite
string LEFsymmetry X
<< end >>
