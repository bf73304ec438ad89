magic
tech ihp-sg13g2
timestamp 1797400139
<< checkpaint >>
rect -1000 -1126 1288 2974
<< psubdiff >>
rect 36 66 252 78
rect 36 31 48 66
rect 240 31 252 66
rect 36 19 252 31
<< psubdiffcont >>
rect 48 31 240 66
<< metal1 >>
rect 0 1722 288 1974
rect 0 66 288 126
rect 0 31 48 66
rect 240 31 288 66
rect 0 -126 288 31
<< metal3 >>
rect 0 294 288 378
<< labels >>
rlabel metal1 0 1722 288 1974 0 VCC
port 1 nsew power default
rlabel metal1 0 -126 288 126 0 VEE
port 2 nsew ground default
rlabel metal3 0 294 288 378 0 BIAS
port 3 nsew power default
<< properties >>
string FIXED_BBOX 0 0 288 1848
string LEFclass CORE WELLTAP
string LEFsite IdivexSite
string LEFsymmetry X
<< end >>
