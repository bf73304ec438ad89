magic
tech ihp-sg13g2
timestamp 1797387708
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
rect 120 1326 320 1386
rect 400 1326 600 1386
rect 27 1176 69 1182
rect 651 1176 693 1182
rect 27 1146 33 1176
rect 63 1146 320 1176
rect 379 1146 657 1176
rect 687 1146 693 1176
rect 27 1140 69 1146
rect 651 1140 693 1146
rect 0 66 720 126
rect 0 18 48 66
rect 672 18 720 66
rect 0 -126 720 18
<< via1 >>
rect 33 1146 63 1176
rect 657 1146 687 1176
<< metal2 >>
rect 27 1176 69 1491
rect 27 1146 33 1176
rect 63 1146 69 1176
rect 27 1100 69 1146
rect 651 1176 693 1491
rect 651 1146 657 1176
rect 687 1146 693 1176
rect 651 1100 693 1146
<< metal3 >>
rect 0 294 720 378
use idx_rload_rppd_w2_l1p24  R1
timestamp 0
transform 1 0 220 0 1 1251
box -100 -105 100 105
use idx_rload_rppd_w2_l1p24  R2
timestamp 0
transform 1 0 500 0 1 1251
box -100 -105 100 105
<< labels >>
rlabel metal1 0 1386 720 1638 0 VCC
port 1 nsew power default
rlabel metal1 0 -126 720 126 0 VEE
port 2 nsew ground default
rlabel metal3 0 294 720 378 0 BIAS
port 3 nsew power default
rlabel metal2 27 1100 69 1491 0 OP
port 4 nsew signal default
rlabel metal2 651 1100 693 1491 0 ON
port 5 nsew signal default
<< properties >>
string FIXED_BBOX 0 0 720 1512
string LEFclass CORE
string LEFsite IdivexSite
string LEFsymmetry X
<< end >>
