magic
tech ihp-sg13g2
timestamp 1797423819
<< checkpaint >>
rect -1000 -1126 33256 2974
<< metal1 >>
rect 0 1722 32256 1974
rect 0 -126 32256 126
<< metal2 >>
rect 9723 1737 9765 1764
rect 9723 1707 9729 1737
rect 9759 1707 9765 1737
rect 9723 379 9765 1707
rect 11259 1233 11301 1764
rect 14715 1485 14757 1491
rect 14715 1455 14721 1485
rect 14751 1455 14757 1485
rect 14715 1449 14757 1455
rect 14907 1485 14949 1491
rect 14907 1455 14913 1485
rect 14943 1455 14949 1485
rect 14907 1449 14949 1455
rect 11259 1203 11265 1233
rect 11295 1203 11301 1233
rect 11259 379 11301 1203
rect 13179 1233 13221 1239
rect 13179 1203 13185 1233
rect 13215 1203 13221 1233
rect 13179 1197 13221 1203
rect 15579 1233 15621 1239
rect 15579 1203 15585 1233
rect 15615 1203 15621 1233
rect 15579 1197 15621 1203
rect 15963 1233 16005 1239
rect 15963 1203 15969 1233
rect 15999 1203 16005 1233
rect 15963 1197 16005 1203
rect 16614 703 16698 1764
rect 16854 703 16938 1764
rect 17547 1485 17589 1491
rect 17547 1455 17553 1485
rect 17583 1455 17589 1485
rect 17547 1449 17589 1455
rect 17931 1485 17973 1491
rect 17931 1455 17937 1485
rect 17967 1455 17973 1485
rect 17931 1449 17973 1455
rect 18603 1485 18645 1491
rect 18603 1455 18609 1485
rect 18639 1455 18645 1485
rect 18603 1449 18645 1455
rect 23787 1485 23829 1491
rect 23787 1455 23793 1485
rect 23823 1455 23829 1485
rect 23787 1449 23829 1455
rect 18795 1233 18837 1239
rect 18795 1203 18801 1233
rect 18831 1203 18837 1233
rect 18795 1197 18837 1203
rect 20331 1233 20373 1239
rect 20331 1203 20337 1233
rect 20367 1203 20373 1233
rect 20331 1197 20373 1203
rect 22251 1233 22293 1239
rect 22251 1203 22257 1233
rect 22287 1203 22293 1233
rect 22251 1197 22293 1203
<< via2 >>
rect 9729 1707 9759 1737
rect 14721 1455 14751 1485
rect 14913 1455 14943 1485
rect 11265 1203 11295 1233
rect 13185 1203 13215 1233
rect 15585 1203 15615 1233
rect 15969 1203 15999 1233
rect 17553 1455 17583 1485
rect 17937 1455 17967 1485
rect 18609 1455 18639 1485
rect 23793 1455 23823 1485
rect 18801 1203 18831 1233
rect 20337 1203 20367 1233
rect 22257 1203 22287 1233
<< metal3 >>
rect 9723 1737 9765 1743
rect 9723 1707 9729 1737
rect 9759 1707 9765 1737
rect 9723 1701 9765 1707
rect 14715 1485 14757 1491
rect 14715 1455 14721 1485
rect 14751 1455 14757 1485
rect 14715 1449 14757 1455
rect 14907 1485 14949 1491
rect 14907 1455 14913 1485
rect 14943 1455 14949 1485
rect 14907 1449 14949 1455
rect 17547 1485 17589 1491
rect 17547 1455 17553 1485
rect 17583 1455 17589 1485
rect 17547 1449 17589 1455
rect 17931 1485 17973 1491
rect 17931 1455 17937 1485
rect 17967 1455 17973 1485
rect 17931 1449 17973 1455
rect 18603 1485 18645 1491
rect 18603 1455 18609 1485
rect 18639 1455 18645 1485
rect 18603 1449 18645 1455
rect 23787 1485 23829 1491
rect 23787 1455 23793 1485
rect 23823 1455 23829 1485
rect 23787 1449 23829 1455
rect 11259 1233 11301 1239
rect 11259 1203 11265 1233
rect 11295 1203 11301 1233
rect 11259 1197 11301 1203
rect 13179 1233 13221 1239
rect 13179 1203 13185 1233
rect 13215 1203 13221 1233
rect 13179 1197 13221 1203
rect 15579 1233 15621 1239
rect 15579 1203 15585 1233
rect 15615 1203 15621 1233
rect 15579 1197 15621 1203
rect 15963 1233 16005 1239
rect 15963 1203 15969 1233
rect 15999 1203 16005 1233
rect 15963 1197 16005 1203
rect 18795 1233 18837 1239
rect 18795 1203 18801 1233
rect 18831 1203 18837 1233
rect 18795 1197 18837 1203
rect 20331 1233 20373 1239
rect 20331 1203 20337 1233
rect 20367 1203 20373 1233
rect 20331 1197 20373 1203
rect 22251 1233 22293 1239
rect 22251 1203 22257 1233
rect 22287 1203 22293 1233
rect 22251 1197 22293 1203
rect 0 294 32256 378
<< via3 >>
rect 9729 1707 9759 1737
rect 14721 1455 14751 1485
rect 14913 1455 14943 1485
rect 17553 1455 17583 1485
rect 17937 1455 17967 1485
rect 18609 1455 18639 1485
rect 23793 1455 23823 1485
rect 11265 1203 11295 1233
rect 13185 1203 13215 1233
rect 15585 1203 15615 1233
rect 15969 1203 15999 1233
rect 18801 1203 18831 1233
rect 20337 1203 20367 1233
rect 22257 1203 22287 1233
<< metal4 >>
rect 9719 1737 9769 1747
rect 9719 1707 9729 1737
rect 9759 1707 9769 1737
rect 9719 1695 9769 1707
rect 9719 1665 9729 1695
rect 9759 1665 9769 1695
rect 9719 1655 9769 1665
rect 22247 1695 22297 1705
rect 22247 1665 22257 1695
rect 22287 1665 22297 1695
rect 14711 1590 14761 1600
rect 14711 1560 14721 1590
rect 14751 1560 14761 1590
rect 14711 1485 14761 1560
rect 18599 1590 18649 1600
rect 18599 1560 18609 1590
rect 18639 1560 18649 1590
rect 14711 1455 14721 1485
rect 14751 1455 14761 1485
rect 14711 1445 14761 1455
rect 14903 1485 14953 1495
rect 14903 1455 14913 1485
rect 14943 1455 14953 1485
rect 14903 1445 14953 1455
rect 17543 1485 17593 1495
rect 17543 1455 17553 1485
rect 17583 1455 17593 1485
rect 17543 1445 17593 1455
rect 17927 1485 17977 1495
rect 17927 1455 17937 1485
rect 17967 1455 17977 1485
rect 13175 1380 13225 1390
rect 13175 1350 13185 1380
rect 13215 1350 13225 1380
rect 11255 1233 11305 1243
rect 11255 1203 11265 1233
rect 11295 1203 11305 1233
rect 11255 1170 11305 1203
rect 13175 1233 13225 1350
rect 17927 1380 17977 1455
rect 18599 1485 18649 1560
rect 18599 1455 18609 1485
rect 18639 1455 18649 1485
rect 18599 1445 18649 1455
rect 20327 1485 20377 1495
rect 20327 1455 20337 1485
rect 20367 1455 20377 1485
rect 17927 1350 17937 1380
rect 17967 1350 17977 1380
rect 17927 1340 17977 1350
rect 13175 1203 13185 1233
rect 13215 1203 13225 1233
rect 13175 1193 13225 1203
rect 15575 1275 15625 1285
rect 15575 1245 15585 1275
rect 15615 1245 15625 1275
rect 15575 1233 15625 1245
rect 15575 1203 15585 1233
rect 15615 1203 15625 1233
rect 15575 1193 15625 1203
rect 15959 1275 16009 1285
rect 15959 1245 15969 1275
rect 15999 1245 16009 1275
rect 15959 1233 16009 1245
rect 15959 1203 15969 1233
rect 15999 1203 16009 1233
rect 15959 1193 16009 1203
rect 18791 1275 18841 1285
rect 18791 1245 18801 1275
rect 18831 1245 18841 1275
rect 18791 1233 18841 1245
rect 18791 1203 18801 1233
rect 18831 1203 18841 1233
rect 18791 1193 18841 1203
rect 20327 1233 20377 1455
rect 20327 1203 20337 1233
rect 20367 1203 20377 1233
rect 20327 1193 20377 1203
rect 22247 1233 22297 1665
rect 22247 1203 22257 1233
rect 22287 1203 22297 1233
rect 22247 1193 22297 1203
rect 23783 1485 23833 1495
rect 23783 1455 23793 1485
rect 23823 1455 23833 1485
rect 11255 1140 11265 1170
rect 11295 1140 11305 1170
rect 11255 1130 11305 1140
rect 23783 1170 23833 1455
rect 23783 1140 23793 1170
rect 23823 1140 23833 1170
rect 23783 1130 23833 1140
<< via4 >>
rect 9729 1665 9759 1695
rect 22257 1665 22287 1695
rect 14721 1560 14751 1590
rect 18609 1560 18639 1590
rect 14913 1455 14943 1485
rect 17553 1455 17583 1485
rect 13185 1350 13215 1380
rect 20337 1455 20367 1485
rect 17937 1350 17967 1380
rect 15585 1245 15615 1275
rect 15969 1245 15999 1275
rect 18801 1245 18831 1275
rect 11265 1140 11295 1170
rect 23793 1140 23823 1170
<< metal5 >>
rect 9719 1695 22297 1705
rect 9719 1665 9729 1695
rect 9759 1665 22257 1695
rect 22287 1665 22297 1695
rect 9719 1655 22297 1665
rect 14711 1590 18649 1600
rect 14711 1560 14721 1590
rect 14751 1560 18609 1590
rect 18639 1560 18649 1590
rect 14711 1550 18649 1560
rect 14903 1485 20377 1495
rect 14903 1455 14913 1485
rect 14943 1455 17553 1485
rect 17583 1455 20337 1485
rect 20367 1455 20377 1485
rect 14903 1445 20377 1455
rect 13175 1380 17977 1390
rect 13175 1350 13185 1380
rect 13215 1350 17937 1380
rect 17967 1350 17977 1380
rect 13175 1340 17977 1350
rect 15575 1275 18841 1285
rect 15575 1245 15585 1275
rect 15615 1245 15969 1275
rect 15999 1245 18801 1275
rect 18831 1245 18841 1275
rect 15575 1235 18841 1245
rect 11255 1170 23833 1180
rect 11255 1140 11265 1170
rect 11295 1140 23793 1170
rect 23823 1140 23833 1170
rect 11255 1130 23833 1140
use idx_bias  BIAS
timestamp 1797423719
transform 1 0 288 0 1 0
box 0 -126 1296 1974
use idx_efbuf  EF
timestamp 1797423719
transform 1 0 15696 0 1 0
box 0 -126 2160 1974
use idx_latch_cs  M
timestamp 1797423799
transform -1 0 15696 0 1 0
box 0 -126 14112 1974
use idx_latch_cs  S
timestamp 1797423799
transform 1 0 17856 0 1 0
box 0 -126 14112 1974
use idx_tap  TL
timestamp 1797423719
transform 1 0 0 0 1 0
box 0 -126 288 1974
use idx_tap  TR
timestamp 1797423719
transform 1 0 31968 0 1 0
box 0 -126 288 1974
<< labels >>
rlabel metal1 0 1722 32256 1974 0 VCC
port 1 nsew power default
rlabel metal1 0 -126 32256 126 0 VEE
port 2 nsew ground default
rlabel metal3 0 294 32256 378 0 BIAS
port 3 nsew power default
rlabel metal2 11259 379 11301 1764 0 CK
port 4 nsew signal default
rlabel metal2 9723 379 9765 1764 0 CKN
port 5 nsew signal default
rlabel metal2 16614 703 16698 1764 0 OUTP
port 6 nsew signal default
rlabel metal2 16854 703 16938 1764 0 OUTN
port 7 nsew signal default
<< properties >>
string FIXED_BBOX 0 0 32256 1848
string LEFclass BLOCK
string LEFsite IdivexSite
string LEFsymmetry X
<< end >>
