magic
tech ihp-sg13g2
timestamp 1797431953
<< checkpaint >>
rect -1000 -1126 15784 2974
<< metal1 >>
rect 0 1722 14784 1974
rect 0 -126 14784 126
<< metal2 >>
rect 3051 1737 3093 1764
rect 3051 1707 3057 1737
rect 3087 1707 3093 1737
rect 3051 598 3093 1707
rect 4011 1611 4053 1764
rect 4011 1581 4017 1611
rect 4047 1581 4053 1611
rect 4011 598 4053 1581
rect 5835 1485 5877 1491
rect 5835 1455 5841 1485
rect 5871 1455 5877 1485
rect 5835 1449 5877 1455
rect 6651 1485 6693 1491
rect 6651 1455 6657 1485
rect 6687 1455 6693 1485
rect 6651 1449 6693 1455
rect 4347 1359 4389 1365
rect 4347 1329 4353 1359
rect 4383 1329 4389 1359
rect 4347 1323 4389 1329
rect 5163 1233 5205 1239
rect 5163 1203 5169 1233
rect 5199 1203 5205 1233
rect 5163 1197 5205 1203
rect 7227 1233 7269 1239
rect 7227 1203 7233 1233
rect 7263 1203 7269 1233
rect 7227 1197 7269 1203
rect 7878 703 7962 1764
rect 8118 703 8202 1764
rect 12027 1737 12069 1743
rect 12027 1707 12033 1737
rect 12063 1707 12069 1737
rect 12027 1701 12069 1707
rect 12987 1611 13029 1617
rect 12987 1581 12993 1611
rect 13023 1581 13029 1611
rect 12987 1575 13029 1581
rect 8811 1485 8853 1491
rect 8811 1455 8817 1485
rect 8847 1455 8853 1485
rect 8811 1449 8853 1455
rect 10203 1485 10245 1491
rect 10203 1455 10209 1485
rect 10239 1455 10245 1485
rect 10203 1449 10245 1455
rect 11691 1485 11733 1491
rect 11691 1455 11697 1485
rect 11727 1455 11733 1485
rect 11691 1449 11733 1455
rect 10875 1359 10917 1365
rect 10875 1329 10881 1359
rect 10911 1329 10917 1359
rect 10875 1323 10917 1329
rect 9387 1233 9429 1239
rect 9387 1203 9393 1233
rect 9423 1203 9429 1233
rect 9387 1197 9429 1203
<< via2 >>
rect 3057 1707 3087 1737
rect 4017 1581 4047 1611
rect 5841 1455 5871 1485
rect 6657 1455 6687 1485
rect 4353 1329 4383 1359
rect 5169 1203 5199 1233
rect 7233 1203 7263 1233
rect 12033 1707 12063 1737
rect 12993 1581 13023 1611
rect 8817 1455 8847 1485
rect 10209 1455 10239 1485
rect 11697 1455 11727 1485
rect 10881 1329 10911 1359
rect 9393 1203 9423 1233
<< metal3 >>
rect 3051 1737 12069 1747
rect 3051 1707 3057 1737
rect 3087 1707 12033 1737
rect 12063 1707 12069 1737
rect 3051 1697 12069 1707
rect 4011 1611 13029 1621
rect 4011 1581 4017 1611
rect 4047 1581 12993 1611
rect 13023 1581 13029 1611
rect 4011 1571 13029 1581
rect 5835 1485 5877 1491
rect 5835 1455 5841 1485
rect 5871 1455 5877 1485
rect 5835 1449 5877 1455
rect 6651 1485 6693 1491
rect 6651 1455 6657 1485
rect 6687 1455 6693 1485
rect 6651 1449 6693 1455
rect 8811 1485 8853 1491
rect 8811 1455 8817 1485
rect 8847 1455 8853 1485
rect 8811 1449 8853 1455
rect 10203 1485 10245 1491
rect 10203 1455 10209 1485
rect 10239 1455 10245 1485
rect 10203 1449 10245 1455
rect 11691 1485 11733 1491
rect 11691 1455 11697 1485
rect 11727 1455 11733 1485
rect 11691 1449 11733 1455
rect 4347 1359 4389 1365
rect 4347 1329 4353 1359
rect 4383 1329 4389 1359
rect 4347 1323 4389 1329
rect 10875 1359 10917 1365
rect 10875 1329 10881 1359
rect 10911 1329 10917 1359
rect 10875 1323 10917 1329
rect 5163 1233 5205 1239
rect 5163 1203 5169 1233
rect 5199 1203 5205 1233
rect 5163 1197 5205 1203
rect 7227 1233 7269 1239
rect 7227 1203 7233 1233
rect 7263 1203 7269 1233
rect 7227 1197 7269 1203
rect 9387 1233 9429 1239
rect 9387 1203 9393 1233
rect 9423 1203 9429 1233
rect 9387 1197 9429 1203
rect 0 294 14784 378
<< via3 >>
rect 5841 1455 5871 1485
rect 6657 1455 6687 1485
rect 8817 1455 8847 1485
rect 10209 1455 10239 1485
rect 11697 1455 11727 1485
rect 4353 1329 4383 1359
rect 10881 1329 10911 1359
rect 5169 1203 5199 1233
rect 7233 1203 7263 1233
rect 9393 1203 9423 1233
<< metal4 >>
rect 6651 1800 6693 1806
rect 6651 1770 6657 1800
rect 6687 1770 6693 1800
rect 6651 1764 6693 1770
rect 10203 1800 10245 1806
rect 10203 1770 10209 1800
rect 10239 1770 10245 1800
rect 10203 1764 10245 1770
rect 5835 1590 5877 1596
rect 5835 1560 5841 1590
rect 5871 1560 5877 1590
rect 5835 1554 5877 1560
rect 5841 1491 5871 1554
rect 6657 1491 6687 1764
rect 8811 1590 8853 1596
rect 8811 1560 8817 1590
rect 8847 1560 8853 1590
rect 8811 1554 8853 1560
rect 8817 1491 8847 1554
rect 10209 1491 10239 1764
rect 11691 1590 11733 1596
rect 11691 1560 11697 1590
rect 11727 1560 11733 1590
rect 11691 1554 11733 1560
rect 11697 1491 11727 1554
rect 5835 1485 5877 1491
rect 5835 1455 5841 1485
rect 5871 1455 5877 1485
rect 5835 1449 5877 1455
rect 6651 1485 6693 1491
rect 6651 1455 6657 1485
rect 6687 1455 6693 1485
rect 6651 1449 6693 1455
rect 8811 1485 8853 1491
rect 8811 1455 8817 1485
rect 8847 1455 8853 1485
rect 8811 1449 8853 1455
rect 10203 1485 10245 1491
rect 10203 1455 10209 1485
rect 10239 1455 10245 1485
rect 10203 1449 10245 1455
rect 11691 1485 11733 1491
rect 11691 1455 11697 1485
rect 11727 1455 11733 1485
rect 11691 1449 11733 1455
rect 4347 1380 4389 1386
rect 4347 1329 4353 1380
rect 4383 1329 4389 1380
rect 4347 1323 4389 1329
rect 10875 1380 10917 1386
rect 10875 1329 10881 1380
rect 10911 1329 10917 1380
rect 10875 1323 10917 1329
rect 5163 1233 5205 1239
rect 5163 1203 5169 1233
rect 5199 1203 5205 1233
rect 5163 1197 5205 1203
rect 7227 1233 7269 1239
rect 7227 1203 7233 1233
rect 7263 1203 7269 1233
rect 7227 1197 7269 1203
rect 9387 1233 9429 1239
rect 9387 1203 9393 1233
rect 9423 1203 9429 1233
rect 9387 1197 9429 1203
rect 5169 1176 5199 1197
rect 7233 1176 7263 1197
rect 9393 1176 9423 1197
rect 5163 1170 5205 1176
rect 5163 1140 5169 1170
rect 5199 1140 5205 1170
rect 5163 1134 5205 1140
rect 7227 1170 7269 1176
rect 7227 1140 7233 1170
rect 7263 1140 7269 1170
rect 7227 1134 7269 1140
rect 9387 1170 9429 1176
rect 9387 1140 9393 1170
rect 9423 1140 9429 1170
rect 9387 1134 9429 1140
<< via4 >>
rect 6657 1770 6687 1800
rect 10209 1770 10239 1800
rect 5841 1560 5871 1590
rect 8817 1560 8847 1590
rect 11697 1560 11727 1590
rect 4353 1359 4383 1380
rect 4353 1350 4383 1359
rect 10881 1359 10911 1380
rect 10881 1350 10911 1359
rect 5169 1140 5199 1170
rect 7233 1140 7263 1170
rect 9393 1140 9423 1170
<< metal5 >>
rect 6651 1800 6693 1806
rect 10203 1800 10245 1806
rect 6651 1770 6657 1800
rect 6687 1770 10209 1800
rect 10239 1770 10245 1800
rect 6651 1764 6693 1770
rect 10203 1764 10245 1770
rect 5835 1590 5877 1596
rect 8811 1590 8853 1596
rect 11691 1590 11733 1596
rect 5835 1560 5841 1590
rect 5871 1560 8817 1590
rect 8847 1560 11697 1590
rect 11727 1560 11733 1590
rect 5835 1554 5877 1560
rect 8811 1554 8853 1560
rect 11691 1554 11733 1560
rect 4347 1380 4389 1386
rect 10875 1380 10917 1386
rect 4347 1350 4353 1380
rect 4383 1350 10881 1380
rect 10911 1350 10917 1380
rect 4347 1344 4389 1350
rect 10875 1344 10917 1350
rect 5163 1170 5205 1176
rect 7227 1170 7269 1176
rect 9387 1170 9429 1176
rect 5163 1140 5169 1170
rect 5199 1140 7233 1170
rect 7263 1140 9393 1170
rect 9423 1140 9429 1170
rect 5163 1134 5205 1140
rect 7227 1134 7269 1140
rect 9387 1134 9429 1140
use idx_bias  BIAS
timestamp 1797431661
transform 1 0 288 0 1 0
box 0 -126 1296 1974
use idx_efbuf  EF
timestamp 1797431661
transform 1 0 6960 0 1 0
box 0 -126 2160 1974
use idx_latch  M
timestamp 1797431922
transform -1 0 6960 0 1 0
box 0 -126 5376 1974
use idx_latch  S
timestamp 1797431922
transform 1 0 9120 0 1 0
box 0 -126 5376 1974
use idx_tap  TL
timestamp 1797431661
transform 1 0 0 0 1 0
box 0 -126 288 1974
use idx_tap  TR
timestamp 1797431661
transform 1 0 14496 0 1 0
box 0 -126 288 1974
<< labels >>
rlabel metal1 0 1722 14784 1974 0 VCC
port 1 nsew power default
rlabel metal1 0 -126 14784 126 0 VEE
port 2 nsew ground default
rlabel metal3 0 294 14784 378 0 BIAS
port 3 nsew power default
rlabel metal2 4011 598 4053 1764 0 CK
port 4 nsew signal default
rlabel metal2 3051 598 3093 1764 0 CKN
port 5 nsew signal default
rlabel metal2 7878 703 7962 1764 0 OUTP
port 6 nsew signal default
rlabel metal2 8118 703 8202 1764 0 OUTN
port 7 nsew signal default
<< properties >>
string FIXED_BBOX 0 0 14784 1848
string LEFclass BLOCK
string LEFsite IdivexSite
string LEFsymmetry X
<< end >>
