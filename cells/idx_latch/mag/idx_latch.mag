magic
tech ihp-sg13g2
timestamp 1797403024
<< checkpaint >>
rect -1000 -1126 6664 2974
<< psubdiff >>
rect 36 66 2892 78
rect 36 31 48 66
rect 2880 31 2892 66
rect 36 19 2892 31
<< psubdiffcont >>
rect 153 530 185 1031
rect 733 530 765 1031
rect 807 530 839 1031
rect 1387 530 1419 1031
rect 1461 530 1493 1031
rect 2041 530 2073 1031
rect 2115 530 2147 1031
rect 2695 530 2727 1031
rect 48 31 2880 66
<< metal1 >>
rect 0 1722 5664 1974
rect 686 1372 886 1722
rect 1994 1372 2194 1722
rect 379 1157 1193 1222
rect 379 1127 753 1157
rect 783 1127 1193 1157
rect 379 1062 1193 1127
rect 1365 1157 2501 1222
rect 1365 1127 1385 1157
rect 1415 1127 2501 1157
rect 1365 1062 2501 1127
rect 148 1031 190 1036
rect 148 530 153 1031
rect 185 530 190 1031
rect 379 838 539 1062
rect 728 1031 770 1036
rect 148 126 190 530
rect 429 415 489 627
rect 429 385 444 415
rect 474 385 489 415
rect 429 375 489 385
rect 728 530 733 1031
rect 765 530 770 1031
rect 728 126 770 530
rect 802 1031 844 1036
rect 802 530 807 1031
rect 839 530 844 1031
rect 1033 838 1193 1062
rect 1382 1031 1424 1036
rect 802 126 844 530
rect 1083 415 1143 627
rect 1083 385 1098 415
rect 1128 385 1143 415
rect 1083 375 1143 385
rect 1382 530 1387 1031
rect 1419 530 1424 1031
rect 1382 126 1424 530
rect 1456 1031 1498 1036
rect 1456 530 1461 1031
rect 1493 530 1498 1031
rect 1687 838 1847 1062
rect 2036 1031 2078 1036
rect 1456 126 1498 530
rect 1737 415 1797 627
rect 1737 385 1752 415
rect 1782 385 1797 415
rect 1737 375 1797 385
rect 2036 530 2041 1031
rect 2073 530 2078 1031
rect 2036 126 2078 530
rect 2110 1031 2152 1036
rect 2110 530 2115 1031
rect 2147 530 2152 1031
rect 2341 838 2501 1062
rect 2690 1031 2732 1036
rect 2110 126 2152 530
rect 2391 415 2451 627
rect 2391 385 2406 415
rect 2436 385 2451 415
rect 2391 375 2451 385
rect 2690 530 2695 1031
rect 2727 530 2732 1031
rect 2690 126 2732 530
rect 0 66 5664 126
rect 0 31 48 66
rect 2880 31 5664 66
rect 0 -126 5664 31
<< via1 >>
rect 753 1127 783 1157
rect 1385 1127 1415 1157
rect 444 385 474 415
rect 1098 385 1128 415
rect 1752 385 1782 415
rect 2406 385 2436 415
<< metal2 >>
rect 75 421 117 1764
rect 747 1275 789 1764
rect 747 1255 758 1275
rect 778 1255 789 1275
rect 747 1157 789 1255
rect 747 1127 753 1157
rect 783 1127 789 1157
rect 747 1062 789 1127
rect 1379 1157 1421 1764
rect 1464 1275 1496 1281
rect 1464 1255 1470 1275
rect 1490 1255 1496 1275
rect 1464 1249 1496 1255
rect 1379 1127 1385 1157
rect 1415 1127 1421 1157
rect 422 764 496 770
rect 422 702 428 764
rect 490 702 496 764
rect 422 696 496 702
rect 1076 764 1150 770
rect 1076 702 1082 764
rect 1144 702 1150 764
rect 1076 696 1150 702
rect 1379 421 1421 1127
rect 1465 421 1495 1249
rect 1730 764 1804 770
rect 1730 702 1736 764
rect 1798 702 1804 764
rect 1730 696 1804 702
rect 2384 764 2458 770
rect 2384 702 2390 764
rect 2452 702 2458 764
rect 2384 696 2458 702
rect 2811 421 2853 1764
rect 75 415 480 421
rect 75 385 444 415
rect 474 385 480 415
rect 75 379 480 385
rect 1092 415 1421 421
rect 1092 385 1098 415
rect 1128 385 1421 415
rect 1092 379 1421 385
rect 1459 415 1788 421
rect 1459 385 1752 415
rect 1782 385 1788 415
rect 1459 379 1788 385
rect 2400 415 2853 421
rect 2400 385 2406 415
rect 2436 385 2853 415
rect 2400 379 2853 385
rect 3003 379 3045 1764
rect 3755 1375 3829 1381
rect 3755 1313 3761 1375
rect 3823 1313 3829 1375
rect 3755 1307 3829 1313
rect 3371 1186 3445 1192
rect 3371 1124 3377 1186
rect 3439 1124 3445 1186
rect 3371 1118 3445 1124
rect 4139 1186 4213 1192
rect 4139 1124 4145 1186
rect 4207 1124 4213 1186
rect 4139 1118 4213 1124
rect 4539 379 4581 1764
rect 5243 1375 5317 1381
rect 5243 1313 5249 1375
rect 5311 1313 5317 1375
rect 5243 1307 5317 1313
rect 1465 370 1495 379
<< via2 >>
rect 758 1255 778 1275
rect 1470 1255 1490 1275
rect 428 702 490 764
rect 1082 702 1144 764
rect 1736 702 1798 764
rect 2390 702 2452 764
rect 3761 1313 3823 1375
rect 3377 1124 3439 1186
rect 4145 1124 4207 1186
rect 5249 1313 5311 1375
<< metal3 >>
rect 3771 1381 5301 1386
rect 3755 1375 5317 1381
rect 3755 1313 3761 1375
rect 3823 1313 5249 1375
rect 5311 1313 5317 1375
rect 3755 1307 5317 1313
rect 3771 1302 5301 1307
rect 752 1275 1496 1281
rect 752 1255 758 1275
rect 778 1255 1470 1275
rect 1490 1255 1496 1275
rect 752 1249 1496 1255
rect 3371 1186 3445 1192
rect 3371 1182 3377 1186
rect 417 1124 3377 1182
rect 3439 1182 3445 1186
rect 4134 1186 4218 1197
rect 3439 1124 3450 1182
rect 417 1098 3450 1124
rect 4134 1124 4145 1186
rect 4207 1124 4218 1186
rect 417 764 501 1098
rect 417 702 428 764
rect 490 702 501 764
rect 417 691 501 702
rect 1071 764 1809 775
rect 1071 702 1082 764
rect 1144 702 1736 764
rect 1798 702 1809 764
rect 1071 691 1809 702
rect 2379 764 2463 1098
rect 2379 702 2390 764
rect 2452 702 2463 764
rect 2379 691 2463 702
rect 1398 476 1482 691
rect 1398 414 1409 476
rect 1471 414 1482 476
rect 1398 403 1482 414
rect 4134 476 4218 1124
rect 4134 414 4145 476
rect 4207 414 4218 476
rect 4134 403 4218 414
rect 0 294 5664 378
<< via3 >>
rect 1409 414 1471 476
rect 4145 414 4207 476
<< metal4 >>
rect 1398 476 4218 487
rect 1398 414 1409 476
rect 1471 414 4145 476
rect 4207 414 4218 476
rect 1398 403 4218 414
use idx_pair  CLK
timestamp 1797402996
transform 1 0 2928 0 1 0
box 0 -126 1728 1974
use idx_latch_npn13g2_nx1  PQ1
timestamp 0
transform 1 0 459 0 1 733
box -315 -313 315 358
use idx_latch_npn13g2_nx1  PQ2
timestamp 0
transform 1 0 2421 0 1 733
box -315 -313 315 358
use idx_latch_rppd_w2_l1p24  RL1
timestamp 0
transform 1 0 2094 0 1 1297
box -100 -105 100 105
use idx_latch_rppd_w2_l1p24  RL2
timestamp 0
transform 1 0 786 0 1 1297
box -100 -105 100 105
use idx_latch_npn13g2_nx1  SQ1
timestamp 0
transform 1 0 1113 0 1 733
box -315 -313 315 358
use idx_latch_npn13g2_nx1  SQ2
timestamp 0
transform 1 0 1767 0 1 733
box -315 -313 315 358
use idx_tail  TAIL
timestamp 1797402997
transform -1 0 5664 0 1 0
box 0 -126 1008 1974
<< labels >>
rlabel metal1 0 1722 5664 1974 0 VCC
port 1 nsew power default
rlabel metal1 0 -126 5664 126 0 VEE
port 2 nsew ground default
rlabel metal3 0 294 5664 378 0 BIAS
port 3 nsew power default
rlabel metal2 75 379 117 1764 0 D
port 4 nsew signal default
rlabel metal2 2811 379 2853 1764 0 DN
port 5 nsew signal default
rlabel metal2 3003 379 3045 1764 0 CK
port 6 nsew signal default
rlabel metal2 4539 379 4581 1764 0 CKN
port 7 nsew signal default
rlabel metal2 1379 379 1421 1764 0 Q
port 8 nsew signal default
rlabel metal2 747 1062 789 1764 0 QN
port 9 nsew signal default
<< properties >>
string FIXED_BBOX 0 0 5664 1848
string LEFclass CORE
string LEFsite IdivexSite
string LEFsymmetry X
<< end >>
