magic
tech ihp-sg13g2
timestamp 1797402720
<< checkpaint >>
rect -1000 -1126 2968 2974
<< psubdiff >>
rect 36 66 1932 78
rect 36 31 48 66
rect 1920 31 1932 66
rect 36 19 1932 31
<< psubdiffcont >>
rect 153 530 185 1031
rect 733 530 765 1031
rect 1177 530 1209 1031
rect 1757 530 1789 1031
rect 48 31 1920 66
<< metal1 >>
rect 0 1722 1968 1974
rect 379 1202 539 1211
rect 379 1140 449 1202
rect 511 1140 539 1202
rect 148 1031 190 1036
rect 148 530 153 1031
rect 185 530 190 1031
rect 379 838 539 1140
rect 1403 1202 1563 1211
rect 1403 1140 1457 1202
rect 1519 1140 1563 1202
rect 728 1031 770 1036
rect 148 126 190 530
rect 429 415 489 627
rect 429 385 444 415
rect 474 385 489 415
rect 429 375 489 385
rect 728 530 733 1031
rect 765 530 770 1031
rect 728 126 770 530
rect 1172 1031 1214 1036
rect 1172 530 1177 1031
rect 1209 530 1214 1031
rect 1403 838 1563 1140
rect 1752 1031 1794 1036
rect 1172 126 1214 530
rect 1453 415 1513 627
rect 1453 385 1468 415
rect 1498 385 1513 415
rect 1453 375 1513 385
rect 1752 530 1757 1031
rect 1789 530 1794 1031
rect 1752 126 1794 530
rect 0 66 1968 126
rect 0 31 48 66
rect 1920 31 1968 66
rect 0 -126 1968 31
<< via1 >>
rect 449 1140 511 1202
rect 1457 1140 1519 1202
rect 444 385 474 415
rect 1468 385 1498 415
<< metal2 >>
rect 75 421 117 1764
rect 438 1202 522 1764
rect 438 1140 449 1202
rect 511 1140 522 1202
rect 438 1100 522 1140
rect 918 773 1002 1764
rect 1446 1202 1530 1764
rect 1446 1140 1457 1202
rect 1519 1140 1530 1202
rect 1446 1100 1530 1140
rect 459 693 1483 773
rect 1851 421 1893 1764
rect 75 415 480 421
rect 75 385 444 415
rect 474 385 480 415
rect 75 379 480 385
rect 1462 415 1893 421
rect 1462 385 1468 415
rect 1498 385 1893 415
rect 1462 379 1893 385
<< metal3 >>
rect 0 294 1968 378
use idx_pair_sp_npn13g2_nx1  Q1
timestamp 0
transform 1 0 459 0 1 733
box -315 -313 315 358
use idx_pair_sp_npn13g2_nx1  Q2
timestamp 0
transform 1 0 1483 0 1 733
box -315 -313 315 358
<< labels >>
rlabel metal1 0 1722 1968 1974 0 VCC
port 1 nsew power default
rlabel metal1 0 -126 1968 126 0 VEE
port 2 nsew ground default
rlabel metal3 0 294 1968 378 0 BIAS
port 3 nsew power default
rlabel metal2 918 693 1002 1764 0 E
port 4 nsew signal default
rlabel metal2 438 1100 522 1764 0 C1
port 5 nsew signal default
rlabel metal2 1446 1100 1530 1764 0 C2
port 6 nsew signal default
rlabel metal2 75 379 117 1764 0 B1
port 7 nsew signal default
rlabel metal2 1851 379 1893 1764 0 B2
port 8 nsew signal default
<< properties >>
string FIXED_BBOX 0 0 1968 1848
string LEFclass CORE
string LEFsite IdivexSite
string LEFsymmetry X
<< end >>
