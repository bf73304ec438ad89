magic
tech ihp-sg13g2
timestamp 1797423719
<< checkpaint >>
rect -1000 -1126 3160 2974
rect 64 -1433 2204 -1126
<< psubdiff >>
rect 36 66 2124 78
rect 36 31 48 66
rect 2112 31 2124 66
rect 36 19 2124 31
<< psubdiffcont >>
rect 153 530 185 1031
rect 733 530 765 1031
rect 1383 530 1415 1031
rect 1963 530 1995 1031
rect 48 31 2112 66
<< metal1 >>
rect 0 1722 2160 1974
rect 148 1031 190 1036
rect 148 530 153 1031
rect 185 530 190 1031
rect 379 838 539 1722
rect 874 1341 1014 1351
rect 874 1261 884 1341
rect 1004 1261 1014 1341
rect 874 1241 1014 1261
rect 1134 1341 1274 1351
rect 1134 1261 1144 1341
rect 1264 1261 1274 1341
rect 1134 1241 1274 1261
rect 728 1031 770 1036
rect 267 634 309 640
rect 267 604 273 634
rect 303 631 309 634
rect 303 607 471 631
rect 303 604 309 607
rect 267 598 309 604
rect 148 126 190 530
rect 728 530 733 1031
rect 765 530 770 1031
rect 728 126 770 530
rect 1378 1031 1420 1036
rect 1378 530 1383 1031
rect 1415 530 1420 1031
rect 1609 838 1769 1722
rect 1958 1031 2000 1036
rect 1851 634 1893 640
rect 1851 631 1857 634
rect 1677 607 1857 631
rect 1851 604 1857 607
rect 1887 604 1893 634
rect 1851 598 1893 604
rect 874 126 1014 165
rect 1134 126 1274 165
rect 1378 126 1420 530
rect 1958 530 1963 1031
rect 1995 530 2000 1031
rect 1958 126 2000 530
rect 0 66 2160 126
rect 0 31 48 66
rect 2112 31 2160 66
rect 0 -126 2160 31
<< via1 >>
rect 884 1261 1004 1341
rect 1144 1261 1264 1341
rect 273 604 303 634
rect 1857 604 1887 634
<< metal2 >>
rect 267 634 309 1512
rect 918 1347 1002 1764
rect 1158 1347 1242 1764
rect 878 1341 1010 1347
rect 878 1261 884 1341
rect 1004 1261 1010 1341
rect 878 1255 1010 1261
rect 1138 1341 1270 1347
rect 1138 1261 1144 1341
rect 1264 1261 1270 1341
rect 1138 1255 1270 1261
rect 918 763 1002 1255
rect 429 703 1002 763
rect 1158 763 1242 1255
rect 1158 703 1719 763
rect 267 604 273 634
rect 303 604 309 634
rect 267 598 309 604
rect 1851 634 1893 1512
rect 1851 604 1857 634
rect 1887 604 1893 634
rect 1851 598 1893 604
<< metal3 >>
rect 0 294 2160 378
use idx_efbuf_npn13g2_nx1  Q1
timestamp 0
transform 1 0 459 0 1 733
box -315 -313 315 358
use idx_efbuf_npn13g2_nx1  Q2
timestamp 0
transform 1 0 1689 0 1 733
box -315 -313 315 358
use idx_efbuf_rppd_w1p4_l10p5  R1
timestamp 0
transform 1 0 944 0 1 703
box -70 -568 70 568
use idx_efbuf_rppd_w1p4_l10p5  R2
timestamp 0
transform 1 0 1204 0 1 703
box -70 -568 70 568
<< labels >>
rlabel metal1 0 1722 2160 1974 0 VCC
port 1 nsew power default
rlabel metal1 0 -126 2160 126 0 VEE
port 2 nsew ground default
rlabel metal3 0 294 2160 378 0 BIAS
port 3 nsew power default
rlabel metal2 918 703 1002 1764 0 OUTP
port 4 nsew signal default
rlabel metal2 267 598 309 1512 0 INP
port 5 nsew signal default
rlabel metal2 1158 703 1242 1764 0 OUTN
port 6 nsew signal default
rlabel metal2 1851 598 1893 1512 0 INN
port 7 nsew signal default
<< properties >>
string FIXED_BBOX 0 0 2160 1848
string LEFclass CORE
string LEFsite IdivexSite
string LEFsymmetry X
<< end >>
