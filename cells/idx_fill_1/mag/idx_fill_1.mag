magic
tech ihp-sg13g2
timestamp 1797388497
<< checkpaint >>
rect -1000 -1126 1048 2974
<< metal1 >>
rect 0 1722 48 1974
rect 0 -126 48 126
<< metal3 >>
rect 0 294 48 378
<< labels >>
rlabel metal1 0 1722 48 1974 0 VCC
port 1 nsew power default
rlabel metal1 0 -126 48 126 0 VEE
port 2 nsew ground default
rlabel metal3 0 294 48 378 0 BIAS
port 3 nsew power default
<< properties >>
string FIXED_BBOX 0 0 48 1848
string LEFclass CORE SPACER
string LEFsite IdivexSite
string LEFsymmetry X
<< end >>
