magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797454557
<< checkpaint >>
rect -2000 -2252 4592 5948
<< psubdiff >>
rect 72 132 2520 156
rect 72 62 96 132
rect 2496 62 2520 132
rect 72 38 2520 62
<< psubdiffcont >>
rect 1062 1060 1126 2062
rect 2222 1060 2286 2062
rect 96 62 2496 132
<< metal1 >>
rect 0 3444 2592 3948
rect 1274 2436 2074 3444
rect 1052 2062 1136 2072
rect 564 1632 844 1652
rect 564 1472 584 1632
rect 824 1472 844 1632
rect 564 1432 844 1472
rect 1052 1060 1062 2062
rect 1126 1060 1136 2062
rect 1414 1676 1934 2300
rect 2212 2062 2296 2072
rect 1974 1268 2058 1280
rect 1974 1262 1986 1268
rect 1650 1214 1986 1262
rect 1974 1208 1986 1214
rect 2046 1208 2058 1268
rect 1974 1196 2058 1208
rect 564 252 844 330
rect 1052 252 1136 1060
rect 2212 1060 2222 2062
rect 2286 1060 2296 2062
rect 2212 252 2296 1060
rect 0 132 2592 252
rect 0 62 96 132
rect 2496 62 2592 132
rect 0 -252 2592 62
<< via1 >>
rect 584 1472 824 1632
rect 1986 1208 2046 1268
<< metal2 >>
rect 588 1644 756 3528
rect 572 1632 836 1644
rect 572 1472 584 1632
rect 824 1526 836 1632
rect 824 1472 1734 1526
rect 572 1460 1734 1472
rect 588 1406 1734 1460
rect 1974 1268 2058 1280
rect 1974 1208 1986 1268
rect 2046 1208 2058 1268
rect 1974 60 2058 1208
<< metal3 >>
rect 0 588 2592 756
use idx_ef_npn13g2_nx1  Q1
timestamp 0
transform 1 0 1674 0 1 1466
box -630 -626 630 716
use idx_ef_rppd_w1p4_l5p25  R1
timestamp 0
transform 1 0 704 0 1 881
box -140 -611 140 611
use idx_ef_rppd_w4_l0p5  RC
timestamp 0
transform 1 0 1674 0 1 2360
box -400 -136 400 136
<< labels >>
rlabel metal1 0 3444 2592 3948 0 VCC
port 1 nsew power default
rlabel metal1 0 -252 2592 252 0 VEE
port 2 nsew ground default
rlabel metal3 0 588 2592 756 0 BIAS
port 3 nsew power default
rlabel metal2 588 1406 756 3528 0 OUT
port 4 nsew signal default
rlabel metal2 1974 60 2058 1280 0 IN
port 5 nsew signal default
<< properties >>
string FIXED_BBOX 0 0 2592 3696
string LEFclass CORE
string LEFsite IdivexSite
string LEFsymmetry X
<< end >>
