magic
tech ihp-sg13g2
timestamp 1797455812
<< checkpaint >>
rect -1000 -1126 34024 2974
<< metal1 >>
rect 0 1722 33024 1974
rect 0 -126 33024 126
<< metal2 >>
rect 9915 1737 9957 1764
rect 9915 1707 9921 1737
rect 9951 1707 9957 1737
rect 9915 379 9957 1707
rect 11451 1233 11493 1764
rect 15099 1485 15141 1491
rect 15099 1455 15105 1485
rect 15135 1455 15141 1485
rect 15099 1449 15141 1455
rect 15291 1485 15333 1491
rect 15291 1455 15297 1485
rect 15327 1455 15333 1485
rect 15291 1449 15333 1455
rect 11451 1203 11457 1233
rect 11487 1203 11493 1233
rect 11451 379 11493 1203
rect 13563 1233 13605 1239
rect 13563 1203 13569 1233
rect 13599 1203 13605 1233
rect 13563 1197 13605 1203
rect 15963 1233 16005 1239
rect 15963 1203 15969 1233
rect 15999 1203 16005 1233
rect 15963 1197 16005 1203
rect 16347 1233 16389 1239
rect 16347 1203 16353 1233
rect 16383 1203 16389 1233
rect 16347 1197 16389 1203
rect 16998 703 17082 1764
rect 17238 703 17322 1764
rect 17931 1485 17973 1491
rect 17931 1455 17937 1485
rect 17967 1455 17973 1485
rect 17931 1449 17973 1455
rect 18315 1485 18357 1491
rect 18315 1455 18321 1485
rect 18351 1455 18357 1485
rect 18315 1449 18357 1455
rect 18987 1485 19029 1491
rect 18987 1455 18993 1485
rect 19023 1455 19029 1485
rect 18987 1449 19029 1455
rect 24363 1485 24405 1491
rect 24363 1455 24369 1485
rect 24399 1455 24405 1485
rect 24363 1449 24405 1455
rect 19179 1233 19221 1239
rect 19179 1203 19185 1233
rect 19215 1203 19221 1233
rect 19179 1197 19221 1203
rect 20715 1233 20757 1239
rect 20715 1203 20721 1233
rect 20751 1203 20757 1233
rect 20715 1197 20757 1203
rect 22827 1233 22869 1239
rect 22827 1203 22833 1233
rect 22863 1203 22869 1233
rect 22827 1197 22869 1203
<< via2 >>
rect 9921 1707 9951 1737
rect 15105 1455 15135 1485
rect 15297 1455 15327 1485
rect 11457 1203 11487 1233
rect 13569 1203 13599 1233
rect 15969 1203 15999 1233
rect 16353 1203 16383 1233
rect 17937 1455 17967 1485
rect 18321 1455 18351 1485
rect 18993 1455 19023 1485
rect 24369 1455 24399 1485
rect 19185 1203 19215 1233
rect 20721 1203 20751 1233
rect 22833 1203 22863 1233
<< metal3 >>
rect 9915 1737 9957 1743
rect 9915 1707 9921 1737
rect 9951 1707 9957 1737
rect 9915 1701 9957 1707
rect 15099 1485 15141 1491
rect 15099 1455 15105 1485
rect 15135 1455 15141 1485
rect 15099 1449 15141 1455
rect 15291 1485 15333 1491
rect 15291 1455 15297 1485
rect 15327 1455 15333 1485
rect 15291 1449 15333 1455
rect 17931 1485 17973 1491
rect 17931 1455 17937 1485
rect 17967 1455 17973 1485
rect 17931 1449 17973 1455
rect 18315 1485 18357 1491
rect 18315 1455 18321 1485
rect 18351 1455 18357 1485
rect 18315 1449 18357 1455
rect 18987 1485 19029 1491
rect 18987 1455 18993 1485
rect 19023 1455 19029 1485
rect 18987 1449 19029 1455
rect 24363 1485 24405 1491
rect 24363 1455 24369 1485
rect 24399 1455 24405 1485
rect 24363 1449 24405 1455
rect 11451 1233 11493 1239
rect 11451 1203 11457 1233
rect 11487 1203 11493 1233
rect 11451 1197 11493 1203
rect 13563 1233 13605 1239
rect 13563 1203 13569 1233
rect 13599 1203 13605 1233
rect 13563 1197 13605 1203
rect 15963 1233 16005 1239
rect 15963 1203 15969 1233
rect 15999 1203 16005 1233
rect 15963 1197 16005 1203
rect 16347 1233 16389 1239
rect 16347 1203 16353 1233
rect 16383 1203 16389 1233
rect 16347 1197 16389 1203
rect 19179 1233 19221 1239
rect 19179 1203 19185 1233
rect 19215 1203 19221 1233
rect 19179 1197 19221 1203
rect 20715 1233 20757 1239
rect 20715 1203 20721 1233
rect 20751 1203 20757 1233
rect 20715 1197 20757 1203
rect 22827 1233 22869 1239
rect 22827 1203 22833 1233
rect 22863 1203 22869 1233
rect 22827 1197 22869 1203
rect 0 294 33024 378
<< via3 >>
rect 9921 1707 9951 1737
rect 15105 1455 15135 1485
rect 15297 1455 15327 1485
rect 17937 1455 17967 1485
rect 18321 1455 18351 1485
rect 18993 1455 19023 1485
rect 24369 1455 24399 1485
rect 11457 1203 11487 1233
rect 13569 1203 13599 1233
rect 15969 1203 15999 1233
rect 16353 1203 16383 1233
rect 19185 1203 19215 1233
rect 20721 1203 20751 1233
rect 22833 1203 22863 1233
<< metal4 >>
rect 9911 1737 9961 1747
rect 9911 1707 9921 1737
rect 9951 1707 9961 1737
rect 9911 1695 9961 1707
rect 9911 1665 9921 1695
rect 9951 1665 9961 1695
rect 9911 1655 9961 1665
rect 22823 1695 22873 1705
rect 22823 1665 22833 1695
rect 22863 1665 22873 1695
rect 15095 1590 15145 1600
rect 15095 1560 15105 1590
rect 15135 1560 15145 1590
rect 15095 1485 15145 1560
rect 18983 1590 19033 1600
rect 18983 1560 18993 1590
rect 19023 1560 19033 1590
rect 15095 1455 15105 1485
rect 15135 1455 15145 1485
rect 15095 1445 15145 1455
rect 15287 1485 15337 1495
rect 15287 1455 15297 1485
rect 15327 1455 15337 1485
rect 15287 1445 15337 1455
rect 17927 1485 17977 1495
rect 17927 1455 17937 1485
rect 17967 1455 17977 1485
rect 17927 1445 17977 1455
rect 18311 1485 18361 1495
rect 18311 1455 18321 1485
rect 18351 1455 18361 1485
rect 13559 1380 13609 1390
rect 13559 1350 13569 1380
rect 13599 1350 13609 1380
rect 11447 1233 11497 1243
rect 11447 1203 11457 1233
rect 11487 1203 11497 1233
rect 11447 1170 11497 1203
rect 13559 1233 13609 1350
rect 18311 1380 18361 1455
rect 18983 1485 19033 1560
rect 18983 1455 18993 1485
rect 19023 1455 19033 1485
rect 18983 1445 19033 1455
rect 20711 1485 20761 1495
rect 20711 1455 20721 1485
rect 20751 1455 20761 1485
rect 18311 1350 18321 1380
rect 18351 1350 18361 1380
rect 18311 1340 18361 1350
rect 13559 1203 13569 1233
rect 13599 1203 13609 1233
rect 13559 1193 13609 1203
rect 15959 1275 16009 1285
rect 15959 1245 15969 1275
rect 15999 1245 16009 1275
rect 15959 1233 16009 1245
rect 15959 1203 15969 1233
rect 15999 1203 16009 1233
rect 15959 1193 16009 1203
rect 16343 1275 16393 1285
rect 16343 1245 16353 1275
rect 16383 1245 16393 1275
rect 16343 1233 16393 1245
rect 16343 1203 16353 1233
rect 16383 1203 16393 1233
rect 16343 1193 16393 1203
rect 19175 1275 19225 1285
rect 19175 1245 19185 1275
rect 19215 1245 19225 1275
rect 19175 1233 19225 1245
rect 19175 1203 19185 1233
rect 19215 1203 19225 1233
rect 19175 1193 19225 1203
rect 20711 1233 20761 1455
rect 20711 1203 20721 1233
rect 20751 1203 20761 1233
rect 20711 1193 20761 1203
rect 22823 1233 22873 1665
rect 22823 1203 22833 1233
rect 22863 1203 22873 1233
rect 22823 1193 22873 1203
rect 24359 1485 24409 1495
rect 24359 1455 24369 1485
rect 24399 1455 24409 1485
rect 11447 1140 11457 1170
rect 11487 1140 11497 1170
rect 11447 1130 11497 1140
rect 24359 1170 24409 1455
rect 24359 1140 24369 1170
rect 24399 1140 24409 1170
rect 24359 1130 24409 1140
<< via4 >>
rect 9921 1665 9951 1695
rect 22833 1665 22863 1695
rect 15105 1560 15135 1590
rect 18993 1560 19023 1590
rect 15297 1455 15327 1485
rect 17937 1455 17967 1485
rect 13569 1350 13599 1380
rect 20721 1455 20751 1485
rect 18321 1350 18351 1380
rect 15969 1245 15999 1275
rect 16353 1245 16383 1275
rect 19185 1245 19215 1275
rect 11457 1140 11487 1170
rect 24369 1140 24399 1170
<< metal5 >>
rect 9911 1695 22873 1705
rect 9911 1665 9921 1695
rect 9951 1665 22833 1695
rect 22863 1665 22873 1695
rect 9911 1655 22873 1665
rect 15095 1590 19033 1600
rect 15095 1560 15105 1590
rect 15135 1560 18993 1590
rect 19023 1560 19033 1590
rect 15095 1550 19033 1560
rect 15287 1485 20761 1495
rect 15287 1455 15297 1485
rect 15327 1455 17937 1485
rect 17967 1455 20721 1485
rect 20751 1455 20761 1485
rect 15287 1445 20761 1455
rect 13559 1380 18361 1390
rect 13559 1350 13569 1380
rect 13599 1350 18321 1380
rect 18351 1350 18361 1380
rect 13559 1340 18361 1350
rect 15959 1275 19225 1285
rect 15959 1245 15969 1275
rect 15999 1245 16353 1275
rect 16383 1245 19185 1275
rect 19215 1245 19225 1275
rect 15959 1235 19225 1245
rect 11447 1170 24409 1180
rect 11447 1140 11457 1170
rect 11487 1140 24369 1170
rect 24399 1140 24409 1170
rect 11447 1130 24409 1140
use idx_bias  BIAS
timestamp 1797455539
transform 1 0 288 0 1 0
box 0 -126 1296 1974
use idx_efbuf  EF
timestamp 1797455539
transform 1 0 16080 0 1 0
box 0 -126 2160 1974
use idx_latch_cs  M
timestamp 1797455811
transform -1 0 16080 0 1 0
box 0 -126 14496 1974
use idx_latch_cs  S
timestamp 1797455811
transform 1 0 18240 0 1 0
box 0 -126 14496 1974
use idx_tap  TL
timestamp 1797455539
transform 1 0 0 0 1 0
box 0 -126 288 1974
use idx_tap  TR
timestamp 1797455539
transform 1 0 32736 0 1 0
box 0 -126 288 1974
<< labels >>
rlabel metal1 0 1722 33024 1974 0 VCC
port 1 nsew power default
rlabel metal1 0 -126 33024 126 0 VEE
port 2 nsew ground default
rlabel metal3 0 294 33024 378 0 BIAS
port 3 nsew power default
rlabel metal2 11451 379 11493 1764 0 CK
port 4 nsew signal default
rlabel metal2 9915 379 9957 1764 0 CKN
port 5 nsew signal default
rlabel metal2 16998 703 17082 1764 0 OUTP
port 6 nsew signal default
rlabel metal2 17238 703 17322 1764 0 OUTN
port 7 nsew signal default
<< properties >>
string FIXED_BBOX 0 0 33024 1848
string LEFclass BLOCK
string LEFsite IdivexSite
string LEFsymmetry X
<< end >>
