magic
tech ihp-sg13g2
timestamp 1797400139
<< checkpaint >>
rect -1000 -1126 1864 2974
<< psubdiff >>
rect 36 66 828 78
rect 36 31 48 66
rect 816 31 828 66
rect 36 19 828 31
<< psubdiffcont >>
rect 48 31 816 66
<< metal1 >>
rect 0 1722 864 1974
rect 192 1662 392 1722
rect 472 1662 672 1722
rect 54 1488 392 1512
rect 54 1426 65 1488
rect 127 1426 392 1488
rect 54 1417 392 1426
rect 472 1488 810 1512
rect 472 1426 737 1488
rect 799 1426 810 1488
rect 472 1417 810 1426
rect 0 66 864 126
rect 0 31 48 66
rect 816 31 864 66
rect 0 -126 864 31
<< via1 >>
rect 65 1426 127 1488
rect 737 1426 799 1488
<< metal2 >>
rect 54 1488 138 1764
rect 54 1426 65 1488
rect 127 1426 138 1488
rect 54 1100 138 1426
rect 726 1488 810 1764
rect 726 1426 737 1488
rect 799 1426 810 1488
rect 726 1100 810 1426
<< metal3 >>
rect 0 294 864 378
use idx_rload_rppd_w2_l1p24  R1
timestamp 0
transform 1 0 292 0 1 1587
box -100 -105 100 105
use idx_rload_rppd_w2_l1p24  R2
timestamp 0
transform 1 0 572 0 1 1587
box -100 -105 100 105
<< labels >>
rlabel metal1 0 1722 864 1974 0 VCC
port 1 nsew power default
rlabel metal1 0 -126 864 126 0 VEE
port 2 nsew ground default
rlabel metal3 0 294 864 378 0 BIAS
port 3 nsew power default
rlabel metal2 54 1100 138 1764 0 OP
port 4 nsew signal default
rlabel metal2 726 1100 810 1764 0 ON
port 5 nsew signal default
<< properties >>
string FIXED_BBOX 0 0 864 1848
string LEFclass CORE
string LEFsite IdivexSite
string LEFsymmetry X
<< end >>
