magic
tech ihp-sg13g2
timestamp 1797423802
<< checkpaint >>
rect -1000 -1126 15496 2974
<< metal1 >>
rect 0 1722 14496 1974
rect 0 -126 14496 126
<< metal2 >>
rect 2907 1737 2949 1764
rect 2907 1707 2913 1737
rect 2943 1707 2949 1737
rect 2907 598 2949 1707
rect 3867 1611 3909 1764
rect 3867 1581 3873 1611
rect 3903 1581 3909 1611
rect 3867 598 3909 1581
rect 5691 1485 5733 1491
rect 5691 1455 5697 1485
rect 5727 1455 5733 1485
rect 5691 1449 5733 1455
rect 6507 1485 6549 1491
rect 6507 1455 6513 1485
rect 6543 1455 6549 1485
rect 6507 1449 6549 1455
rect 4203 1359 4245 1365
rect 4203 1329 4209 1359
rect 4239 1329 4245 1359
rect 4203 1323 4245 1329
rect 5019 1233 5061 1239
rect 5019 1203 5025 1233
rect 5055 1203 5061 1233
rect 5019 1197 5061 1203
rect 7083 1233 7125 1239
rect 7083 1203 7089 1233
rect 7119 1203 7125 1233
rect 7083 1197 7125 1203
rect 7734 703 7818 1764
rect 7974 703 8058 1764
rect 11883 1737 11925 1743
rect 11883 1707 11889 1737
rect 11919 1707 11925 1737
rect 11883 1701 11925 1707
rect 12843 1611 12885 1617
rect 12843 1581 12849 1611
rect 12879 1581 12885 1611
rect 12843 1575 12885 1581
rect 8667 1485 8709 1491
rect 8667 1455 8673 1485
rect 8703 1455 8709 1485
rect 8667 1449 8709 1455
rect 10059 1485 10101 1491
rect 10059 1455 10065 1485
rect 10095 1455 10101 1485
rect 10059 1449 10101 1455
rect 11547 1485 11589 1491
rect 11547 1455 11553 1485
rect 11583 1455 11589 1485
rect 11547 1449 11589 1455
rect 10731 1359 10773 1365
rect 10731 1329 10737 1359
rect 10767 1329 10773 1359
rect 10731 1323 10773 1329
rect 9243 1233 9285 1239
rect 9243 1203 9249 1233
rect 9279 1203 9285 1233
rect 9243 1197 9285 1203
<< via2 >>
rect 2913 1707 2943 1737
rect 3873 1581 3903 1611
rect 5697 1455 5727 1485
rect 6513 1455 6543 1485
rect 4209 1329 4239 1359
rect 5025 1203 5055 1233
rect 7089 1203 7119 1233
rect 11889 1707 11919 1737
rect 12849 1581 12879 1611
rect 8673 1455 8703 1485
rect 10065 1455 10095 1485
rect 11553 1455 11583 1485
rect 10737 1329 10767 1359
rect 9249 1203 9279 1233
<< metal3 >>
rect 2907 1737 11925 1747
rect 2907 1707 2913 1737
rect 2943 1707 11889 1737
rect 11919 1707 11925 1737
rect 2907 1697 11925 1707
rect 3867 1611 12885 1621
rect 3867 1581 3873 1611
rect 3903 1581 12849 1611
rect 12879 1581 12885 1611
rect 3867 1571 12885 1581
rect 5691 1485 5733 1491
rect 5691 1455 5697 1485
rect 5727 1455 5733 1485
rect 5691 1449 5733 1455
rect 6507 1485 6549 1491
rect 6507 1455 6513 1485
rect 6543 1455 6549 1485
rect 6507 1449 6549 1455
rect 8667 1485 8709 1491
rect 8667 1455 8673 1485
rect 8703 1455 8709 1485
rect 8667 1449 8709 1455
rect 10059 1485 10101 1491
rect 10059 1455 10065 1485
rect 10095 1455 10101 1485
rect 10059 1449 10101 1455
rect 11547 1485 11589 1491
rect 11547 1455 11553 1485
rect 11583 1455 11589 1485
rect 11547 1449 11589 1455
rect 4203 1359 4245 1365
rect 4203 1329 4209 1359
rect 4239 1329 4245 1359
rect 4203 1323 4245 1329
rect 10731 1359 10773 1365
rect 10731 1329 10737 1359
rect 10767 1329 10773 1359
rect 10731 1323 10773 1329
rect 5019 1233 5061 1239
rect 5019 1203 5025 1233
rect 5055 1203 5061 1233
rect 5019 1197 5061 1203
rect 7083 1233 7125 1239
rect 7083 1203 7089 1233
rect 7119 1203 7125 1233
rect 7083 1197 7125 1203
rect 9243 1233 9285 1239
rect 9243 1203 9249 1233
rect 9279 1203 9285 1233
rect 9243 1197 9285 1203
rect 0 294 14496 378
<< via3 >>
rect 5697 1455 5727 1485
rect 6513 1455 6543 1485
rect 8673 1455 8703 1485
rect 10065 1455 10095 1485
rect 11553 1455 11583 1485
rect 4209 1329 4239 1359
rect 10737 1329 10767 1359
rect 5025 1203 5055 1233
rect 7089 1203 7119 1233
rect 9249 1203 9279 1233
<< metal4 >>
rect 6507 1800 6549 1806
rect 6507 1770 6513 1800
rect 6543 1770 6549 1800
rect 6507 1764 6549 1770
rect 10059 1800 10101 1806
rect 10059 1770 10065 1800
rect 10095 1770 10101 1800
rect 10059 1764 10101 1770
rect 5691 1590 5733 1596
rect 5691 1560 5697 1590
rect 5727 1560 5733 1590
rect 5691 1554 5733 1560
rect 5697 1491 5727 1554
rect 6513 1491 6543 1764
rect 8667 1590 8709 1596
rect 8667 1560 8673 1590
rect 8703 1560 8709 1590
rect 8667 1554 8709 1560
rect 8673 1491 8703 1554
rect 10065 1491 10095 1764
rect 11547 1590 11589 1596
rect 11547 1560 11553 1590
rect 11583 1560 11589 1590
rect 11547 1554 11589 1560
rect 11553 1491 11583 1554
rect 5691 1485 5733 1491
rect 5691 1455 5697 1485
rect 5727 1455 5733 1485
rect 5691 1449 5733 1455
rect 6507 1485 6549 1491
rect 6507 1455 6513 1485
rect 6543 1455 6549 1485
rect 6507 1449 6549 1455
rect 8667 1485 8709 1491
rect 8667 1455 8673 1485
rect 8703 1455 8709 1485
rect 8667 1449 8709 1455
rect 10059 1485 10101 1491
rect 10059 1455 10065 1485
rect 10095 1455 10101 1485
rect 10059 1449 10101 1455
rect 11547 1485 11589 1491
rect 11547 1455 11553 1485
rect 11583 1455 11589 1485
rect 11547 1449 11589 1455
rect 4203 1380 4245 1386
rect 4203 1329 4209 1380
rect 4239 1329 4245 1380
rect 4203 1323 4245 1329
rect 10731 1380 10773 1386
rect 10731 1329 10737 1380
rect 10767 1329 10773 1380
rect 10731 1323 10773 1329
rect 5019 1233 5061 1239
rect 5019 1203 5025 1233
rect 5055 1203 5061 1233
rect 5019 1197 5061 1203
rect 7083 1233 7125 1239
rect 7083 1203 7089 1233
rect 7119 1203 7125 1233
rect 7083 1197 7125 1203
rect 9243 1233 9285 1239
rect 9243 1203 9249 1233
rect 9279 1203 9285 1233
rect 9243 1197 9285 1203
rect 5025 1176 5055 1197
rect 7089 1176 7119 1197
rect 9249 1176 9279 1197
rect 5019 1170 5061 1176
rect 5019 1140 5025 1170
rect 5055 1140 5061 1170
rect 5019 1134 5061 1140
rect 7083 1170 7125 1176
rect 7083 1140 7089 1170
rect 7119 1140 7125 1170
rect 7083 1134 7125 1140
rect 9243 1170 9285 1176
rect 9243 1140 9249 1170
rect 9279 1140 9285 1170
rect 9243 1134 9285 1140
<< via4 >>
rect 6513 1770 6543 1800
rect 10065 1770 10095 1800
rect 5697 1560 5727 1590
rect 8673 1560 8703 1590
rect 11553 1560 11583 1590
rect 4209 1359 4239 1380
rect 4209 1350 4239 1359
rect 10737 1359 10767 1380
rect 10737 1350 10767 1359
rect 5025 1140 5055 1170
rect 7089 1140 7119 1170
rect 9249 1140 9279 1170
<< metal5 >>
rect 6507 1800 6549 1806
rect 10059 1800 10101 1806
rect 6507 1770 6513 1800
rect 6543 1770 10065 1800
rect 10095 1770 10101 1800
rect 6507 1764 6549 1770
rect 10059 1764 10101 1770
rect 5691 1590 5733 1596
rect 8667 1590 8709 1596
rect 11547 1590 11589 1596
rect 5691 1560 5697 1590
rect 5727 1560 8673 1590
rect 8703 1560 11553 1590
rect 11583 1560 11589 1590
rect 5691 1554 5733 1560
rect 8667 1554 8709 1560
rect 11547 1554 11589 1560
rect 4203 1380 4245 1386
rect 10731 1380 10773 1386
rect 4203 1350 4209 1380
rect 4239 1350 10737 1380
rect 10767 1350 10773 1380
rect 4203 1344 4245 1350
rect 10731 1344 10773 1350
rect 5019 1170 5061 1176
rect 7083 1170 7125 1176
rect 9243 1170 9285 1176
rect 5019 1140 5025 1170
rect 5055 1140 7089 1170
rect 7119 1140 9249 1170
rect 9279 1140 9285 1170
rect 5019 1134 5061 1140
rect 7083 1134 7125 1140
rect 9243 1134 9285 1140
use idx_bias  BIAS
timestamp 1797423719
transform 1 0 288 0 1 0
box 0 -126 1296 1974
use idx_efbuf  EF
timestamp 1797423719
transform 1 0 6816 0 1 0
box 0 -126 2160 1974
use idx_latch  M
timestamp 1797423719
transform -1 0 6816 0 1 0
box 0 -126 5232 1974
use idx_latch  S
timestamp 1797423719
transform 1 0 8976 0 1 0
box 0 -126 5232 1974
use idx_tap  TL
timestamp 1797423719
transform 1 0 0 0 1 0
box 0 -126 288 1974
use idx_tap  TR
timestamp 1797423719
transform 1 0 14208 0 1 0
box 0 -126 288 1974
<< labels >>
rlabel metal1 0 1722 14496 1974 0 VCC
port 1 nsew power default
rlabel metal1 0 -126 14496 126 0 VEE
port 2 nsew ground default
rlabel metal3 0 294 14496 378 0 BIAS
port 3 nsew power default
rlabel metal2 3867 598 3909 1764 0 CK
port 4 nsew signal default
rlabel metal2 2907 598 2949 1764 0 CKN
port 5 nsew signal default
rlabel metal2 7734 703 7818 1764 0 OUTP
port 6 nsew signal default
rlabel metal2 7974 703 8058 1764 0 OUTN
port 7 nsew signal default
<< properties >>
string FIXED_BBOX 0 0 14496 1848
string LEFclass BLOCK
string LEFsite IdivexSite
string LEFsymmetry X
<< end >>
