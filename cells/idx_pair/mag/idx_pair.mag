magic
tech ihp-sg13g2
timestamp 1797400140
<< checkpaint >>
rect -1000 -1126 2728 2974
<< psubdiff >>
rect 36 66 1692 78
rect 36 31 48 66
rect 1680 31 1692 66
rect 36 19 1692 31
<< psubdiffcont >>
rect 153 530 185 1031
rect 733 530 765 1031
rect 927 530 959 1031
rect 1507 530 1539 1031
rect 48 31 1680 66
<< metal1 >>
rect 0 1722 1728 1974
rect 379 1202 539 1211
rect 379 1140 449 1202
rect 511 1140 539 1202
rect 148 1031 190 1036
rect 148 530 153 1031
rect 185 530 190 1031
rect 379 838 539 1140
rect 1153 1202 1313 1211
rect 1153 1140 1217 1202
rect 1279 1140 1313 1202
rect 728 1031 770 1036
rect 148 126 190 530
rect 429 415 489 627
rect 429 385 444 415
rect 474 385 489 415
rect 429 375 489 385
rect 728 530 733 1031
rect 765 530 770 1031
rect 728 126 770 530
rect 922 1031 964 1036
rect 922 530 927 1031
rect 959 530 964 1031
rect 1153 838 1313 1140
rect 1502 1031 1544 1036
rect 922 126 964 530
rect 1203 415 1263 627
rect 1203 385 1218 415
rect 1248 385 1263 415
rect 1203 375 1263 385
rect 1502 530 1507 1031
rect 1539 530 1544 1031
rect 1502 126 1544 530
rect 0 66 1728 126
rect 0 31 48 66
rect 1680 31 1728 66
rect 0 -126 1728 31
<< via1 >>
rect 449 1140 511 1202
rect 1217 1140 1279 1202
rect 444 385 474 415
rect 1218 385 1248 415
<< metal2 >>
rect 75 421 117 1764
rect 438 1202 522 1764
rect 438 1140 449 1202
rect 511 1140 522 1202
rect 438 1100 522 1140
rect 822 773 906 1764
rect 1206 1202 1290 1764
rect 1206 1140 1217 1202
rect 1279 1140 1290 1202
rect 1206 1100 1290 1140
rect 459 693 1233 773
rect 1611 421 1653 1764
rect 75 415 480 421
rect 75 385 444 415
rect 474 385 480 415
rect 75 379 480 385
rect 1212 415 1653 421
rect 1212 385 1218 415
rect 1248 385 1653 415
rect 1212 379 1653 385
<< metal3 >>
rect 0 294 1728 378
use idx_pair_npn13g2_nx1  Q1
timestamp 0
transform 1 0 459 0 1 733
box -315 -313 315 358
use idx_pair_npn13g2_nx1  Q2
timestamp 0
transform 1 0 1233 0 1 733
box -315 -313 315 358
<< labels >>
rlabel metal1 0 1722 1728 1974 0 VCC
port 1 nsew power default
rlabel metal1 0 -126 1728 126 0 VEE
port 2 nsew ground default
rlabel metal3 0 294 1728 378 0 BIAS
port 3 nsew power default
rlabel metal2 822 693 906 1764 0 E
port 4 nsew signal default
rlabel metal2 438 1100 522 1764 0 C1
port 5 nsew signal default
rlabel metal2 1206 1100 1290 1764 0 C2
port 6 nsew signal default
rlabel metal2 75 379 117 1764 0 B1
port 7 nsew signal default
rlabel metal2 1611 379 1653 1764 0 B2
port 8 nsew signal default
<< properties >>
string FIXED_BBOX 0 0 1728 1848
string LEFclass CORE
string LEFsite IdivexSite
string LEFsymmetry X
<< end >>
