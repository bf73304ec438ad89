magic
tech ihp-sg13g2
timestamp 1797455811
<< checkpaint >>
rect -1000 -1126 20008 2974
<< metal1 >>
rect 0 1722 19008 1974
rect 0 -126 19008 126
<< metal2 >>
rect 2667 1737 2709 1764
rect 2667 1707 2673 1737
rect 2703 1707 2709 1737
rect 2667 379 2709 1707
rect 4203 1233 4245 1764
rect 8091 1485 8133 1491
rect 8091 1455 8097 1485
rect 8127 1455 8133 1485
rect 8091 1449 8133 1455
rect 8283 1485 8325 1491
rect 8283 1455 8289 1485
rect 8319 1455 8325 1485
rect 8283 1449 8325 1455
rect 4203 1203 4209 1233
rect 4239 1203 4245 1233
rect 4203 379 4245 1203
rect 6555 1233 6597 1239
rect 6555 1203 6561 1233
rect 6591 1203 6597 1233
rect 6555 1197 6597 1203
rect 8955 1233 8997 1239
rect 8955 1203 8961 1233
rect 8991 1203 8997 1233
rect 8955 1197 8997 1203
rect 9339 1233 9381 1239
rect 9339 1203 9345 1233
rect 9375 1203 9381 1233
rect 9339 1197 9381 1203
rect 9990 703 10074 1764
rect 10230 703 10314 1764
rect 16059 1611 16101 1617
rect 16059 1581 16065 1611
rect 16095 1581 16101 1611
rect 16059 1575 16101 1581
rect 10923 1485 10965 1491
rect 10923 1455 10929 1485
rect 10959 1455 10965 1485
rect 10923 1449 10965 1455
rect 11307 1485 11349 1491
rect 11307 1455 11313 1485
rect 11343 1455 11349 1485
rect 11307 1449 11349 1455
rect 11979 1485 12021 1491
rect 11979 1455 11985 1485
rect 12015 1455 12021 1485
rect 11979 1449 12021 1455
rect 17595 1359 17637 1365
rect 17595 1329 17601 1359
rect 17631 1329 17637 1359
rect 17595 1323 17637 1329
rect 12171 1233 12213 1239
rect 12171 1203 12177 1233
rect 12207 1203 12213 1233
rect 12171 1197 12213 1203
rect 13707 1233 13749 1239
rect 13707 1203 13713 1233
rect 13743 1203 13749 1233
rect 13707 1197 13749 1203
<< via2 >>
rect 2673 1707 2703 1737
rect 8097 1455 8127 1485
rect 8289 1455 8319 1485
rect 4209 1203 4239 1233
rect 6561 1203 6591 1233
rect 8961 1203 8991 1233
rect 9345 1203 9375 1233
rect 16065 1581 16095 1611
rect 10929 1455 10959 1485
rect 11313 1455 11343 1485
rect 11985 1455 12015 1485
rect 17601 1329 17631 1359
rect 12177 1203 12207 1233
rect 13713 1203 13743 1233
<< metal3 >>
rect 2667 1737 2709 1743
rect 2667 1707 2673 1737
rect 2703 1707 2709 1737
rect 2667 1701 2709 1707
rect 16059 1611 16101 1617
rect 16059 1581 16065 1611
rect 16095 1581 16101 1611
rect 16059 1575 16101 1581
rect 8091 1485 8133 1491
rect 8091 1455 8097 1485
rect 8127 1455 8133 1485
rect 8091 1449 8133 1455
rect 8283 1485 8325 1491
rect 8283 1455 8289 1485
rect 8319 1455 8325 1485
rect 8283 1449 8325 1455
rect 10923 1485 10965 1491
rect 10923 1455 10929 1485
rect 10959 1455 10965 1485
rect 10923 1449 10965 1455
rect 11307 1485 11349 1491
rect 11307 1455 11313 1485
rect 11343 1455 11349 1485
rect 11307 1449 11349 1455
rect 11979 1485 12021 1491
rect 11979 1455 11985 1485
rect 12015 1455 12021 1485
rect 11979 1449 12021 1455
rect 17595 1359 17637 1365
rect 17595 1329 17601 1359
rect 17631 1329 17637 1359
rect 17595 1323 17637 1329
rect 4203 1233 4245 1239
rect 4203 1203 4209 1233
rect 4239 1203 4245 1233
rect 4203 1197 4245 1203
rect 6555 1233 6597 1239
rect 6555 1203 6561 1233
rect 6591 1203 6597 1233
rect 6555 1197 6597 1203
rect 8955 1233 8997 1239
rect 8955 1203 8961 1233
rect 8991 1203 8997 1233
rect 8955 1197 8997 1203
rect 9339 1233 9381 1239
rect 9339 1203 9345 1233
rect 9375 1203 9381 1233
rect 9339 1197 9381 1203
rect 12171 1233 12213 1239
rect 12171 1203 12177 1233
rect 12207 1203 12213 1233
rect 12171 1197 12213 1203
rect 13707 1233 13749 1239
rect 13707 1203 13713 1233
rect 13743 1203 13749 1233
rect 13707 1197 13749 1203
rect 0 294 19008 378
<< via3 >>
rect 2673 1707 2703 1737
rect 16065 1581 16095 1611
rect 8097 1455 8127 1485
rect 8289 1455 8319 1485
rect 10929 1455 10959 1485
rect 11313 1455 11343 1485
rect 11985 1455 12015 1485
rect 17601 1329 17631 1359
rect 4209 1203 4239 1233
rect 6561 1203 6591 1233
rect 8961 1203 8991 1233
rect 9345 1203 9375 1233
rect 12177 1203 12207 1233
rect 13713 1203 13743 1233
<< metal4 >>
rect 2663 1737 2713 1747
rect 2663 1707 2673 1737
rect 2703 1707 2713 1737
rect 2663 1695 2713 1707
rect 2663 1665 2673 1695
rect 2703 1665 2713 1695
rect 2663 1655 2713 1665
rect 16055 1695 16105 1705
rect 16055 1665 16065 1695
rect 16095 1665 16105 1695
rect 16055 1611 16105 1665
rect 8087 1590 8137 1600
rect 8087 1560 8097 1590
rect 8127 1560 8137 1590
rect 8087 1485 8137 1560
rect 11975 1590 12025 1600
rect 11975 1560 11985 1590
rect 12015 1560 12025 1590
rect 16055 1581 16065 1611
rect 16095 1581 16105 1611
rect 16055 1571 16105 1581
rect 8087 1455 8097 1485
rect 8127 1455 8137 1485
rect 8087 1445 8137 1455
rect 8279 1485 8329 1495
rect 8279 1455 8289 1485
rect 8319 1455 8329 1485
rect 8279 1445 8329 1455
rect 10919 1485 10969 1495
rect 10919 1455 10929 1485
rect 10959 1455 10969 1485
rect 10919 1445 10969 1455
rect 11303 1485 11353 1495
rect 11303 1455 11313 1485
rect 11343 1455 11353 1485
rect 6551 1380 6601 1390
rect 6551 1350 6561 1380
rect 6591 1350 6601 1380
rect 4199 1233 4249 1243
rect 4199 1203 4209 1233
rect 4239 1203 4249 1233
rect 4199 1170 4249 1203
rect 6551 1233 6601 1350
rect 11303 1380 11353 1455
rect 11975 1485 12025 1560
rect 11975 1455 11985 1485
rect 12015 1455 12025 1485
rect 11975 1445 12025 1455
rect 13703 1485 13753 1495
rect 13703 1455 13713 1485
rect 13743 1455 13753 1485
rect 11303 1350 11313 1380
rect 11343 1350 11353 1380
rect 11303 1340 11353 1350
rect 6551 1203 6561 1233
rect 6591 1203 6601 1233
rect 6551 1193 6601 1203
rect 8951 1275 9001 1285
rect 8951 1245 8961 1275
rect 8991 1245 9001 1275
rect 8951 1233 9001 1245
rect 8951 1203 8961 1233
rect 8991 1203 9001 1233
rect 8951 1193 9001 1203
rect 9335 1275 9385 1285
rect 9335 1245 9345 1275
rect 9375 1245 9385 1275
rect 9335 1233 9385 1245
rect 9335 1203 9345 1233
rect 9375 1203 9385 1233
rect 9335 1193 9385 1203
rect 12167 1275 12217 1285
rect 12167 1245 12177 1275
rect 12207 1245 12217 1275
rect 12167 1233 12217 1245
rect 12167 1203 12177 1233
rect 12207 1203 12217 1233
rect 12167 1193 12217 1203
rect 13703 1233 13753 1455
rect 13703 1203 13713 1233
rect 13743 1203 13753 1233
rect 13703 1193 13753 1203
rect 17591 1359 17641 1369
rect 17591 1329 17601 1359
rect 17631 1329 17641 1359
rect 4199 1140 4209 1170
rect 4239 1140 4249 1170
rect 4199 1130 4249 1140
rect 17591 1170 17641 1329
rect 17591 1140 17601 1170
rect 17631 1140 17641 1170
rect 17591 1130 17641 1140
<< via4 >>
rect 2673 1665 2703 1695
rect 16065 1665 16095 1695
rect 8097 1560 8127 1590
rect 11985 1560 12015 1590
rect 8289 1455 8319 1485
rect 10929 1455 10959 1485
rect 6561 1350 6591 1380
rect 13713 1455 13743 1485
rect 11313 1350 11343 1380
rect 8961 1245 8991 1275
rect 9345 1245 9375 1275
rect 12177 1245 12207 1275
rect 4209 1140 4239 1170
rect 17601 1140 17631 1170
<< metal5 >>
rect 2663 1695 16105 1705
rect 2663 1665 2673 1695
rect 2703 1665 16065 1695
rect 16095 1665 16105 1695
rect 2663 1655 16105 1665
rect 8087 1590 12025 1600
rect 8087 1560 8097 1590
rect 8127 1560 11985 1590
rect 12015 1560 12025 1590
rect 8087 1550 12025 1560
rect 8279 1485 13753 1495
rect 8279 1455 8289 1485
rect 8319 1455 10929 1485
rect 10959 1455 13713 1485
rect 13743 1455 13753 1485
rect 8279 1445 13753 1455
rect 6551 1380 11353 1390
rect 6551 1350 6561 1380
rect 6591 1350 11313 1380
rect 11343 1350 11353 1380
rect 6551 1340 11353 1350
rect 8951 1275 12217 1285
rect 8951 1245 8961 1275
rect 8991 1245 9345 1275
rect 9375 1245 12177 1275
rect 12207 1245 12217 1275
rect 8951 1235 12217 1245
rect 4199 1170 17641 1180
rect 4199 1140 4209 1170
rect 4239 1140 17601 1170
rect 17631 1140 17641 1170
rect 4199 1130 17641 1140
use idx_bias  BIAS
timestamp 1797455539
transform 1 0 288 0 1 0
box 0 -126 1296 1974
use idx_efbuf  EF
timestamp 1797455539
transform 1 0 9072 0 1 0
box 0 -126 2160 1974
use idx_latch_sp  M
timestamp 1797455810
transform -1 0 9072 0 1 0
box 0 -126 7488 1974
use idx_latch_sp  S
timestamp 1797455810
transform 1 0 11232 0 1 0
box 0 -126 7488 1974
use idx_tap  TL
timestamp 1797455539
transform 1 0 0 0 1 0
box 0 -126 288 1974
use idx_tap  TR
timestamp 1797455539
transform 1 0 18720 0 1 0
box 0 -126 288 1974
<< labels >>
rlabel metal1 0 1722 19008 1974 0 VCC
port 1 nsew power default
rlabel metal1 0 -126 19008 126 0 VEE
port 2 nsew ground default
rlabel metal3 0 294 19008 378 0 BIAS
port 3 nsew power default
rlabel metal2 4203 379 4245 1764 0 CK
port 4 nsew signal default
rlabel metal2 2667 379 2709 1764 0 CKN
port 5 nsew signal default
rlabel metal2 9990 703 10074 1764 0 OUTP
port 6 nsew signal default
rlabel metal2 10230 703 10314 1764 0 OUTN
port 7 nsew signal default
<< properties >>
string FIXED_BBOX 0 0 19008 1848
string LEFclass BLOCK
string LEFsite IdivexSite
string LEFsymmetry X
<< end >>
