magic
tech ihp-sg13g2
timestamp 1797389253
<< checkpaint >>
rect -1000 -1126 19144 2974
<< metal1 >>
rect 0 1722 18144 1974
rect 0 -126 18144 126
<< metal2 >>
rect 2331 1485 2373 1491
rect 2331 1455 2337 1485
rect 2367 1455 2373 1485
rect 2331 1449 2373 1455
rect 2523 1485 2565 1491
rect 2523 1455 2529 1485
rect 2559 1455 2565 1485
rect 2523 1449 2565 1455
rect 1659 1359 1701 1365
rect 1659 1329 1665 1359
rect 1695 1329 1701 1359
rect 1659 1323 1701 1329
rect 4059 1359 4101 1365
rect 4059 1329 4065 1359
rect 4095 1329 4101 1359
rect 4059 1323 4101 1329
rect 5958 1233 6042 1764
rect 5958 1203 5985 1233
rect 6015 1203 6042 1233
rect 5958 379 6042 1203
rect 7494 1359 7578 1764
rect 8715 1611 8757 1617
rect 8715 1581 8721 1611
rect 8751 1581 8757 1611
rect 8715 1575 8757 1581
rect 15771 1611 15813 1617
rect 15771 1581 15777 1611
rect 15807 1581 15813 1611
rect 15771 1575 15813 1581
rect 9387 1485 9429 1491
rect 9387 1455 9393 1485
rect 9423 1455 9429 1485
rect 9387 1449 9429 1455
rect 7494 1329 7521 1359
rect 7551 1329 7578 1359
rect 7494 379 7578 1329
rect 9579 1359 9621 1365
rect 9579 1329 9585 1359
rect 9615 1329 9621 1359
rect 9579 1323 9621 1329
rect 11115 1359 11157 1365
rect 11115 1329 11121 1359
rect 11151 1329 11157 1359
rect 11115 1323 11157 1329
rect 14571 1359 14613 1365
rect 14571 1329 14577 1359
rect 14607 1329 14613 1359
rect 14571 1323 14613 1329
rect 13035 1233 13077 1239
rect 13035 1203 13041 1233
rect 13071 1203 13077 1233
rect 13035 1197 13077 1203
rect 16614 703 16698 1764
rect 16854 703 16938 1764
rect 17739 1737 17781 1743
rect 17739 1707 17745 1737
rect 17775 1707 17781 1737
rect 17739 1701 17781 1707
<< via2 >>
rect 2337 1455 2367 1485
rect 2529 1455 2559 1485
rect 1665 1329 1695 1359
rect 4065 1329 4095 1359
rect 5985 1203 6015 1233
rect 8721 1581 8751 1611
rect 15777 1581 15807 1611
rect 9393 1455 9423 1485
rect 7521 1329 7551 1359
rect 9585 1329 9615 1359
rect 11121 1329 11151 1359
rect 14577 1329 14607 1359
rect 13041 1203 13071 1233
rect 17745 1707 17775 1737
<< metal3 >>
rect 17739 1737 17781 1743
rect 17739 1707 17745 1737
rect 17775 1707 17781 1737
rect 17739 1701 17781 1707
rect 8715 1611 8757 1617
rect 8715 1581 8721 1611
rect 8751 1581 8757 1611
rect 8715 1575 8757 1581
rect 15771 1611 15813 1617
rect 15771 1581 15777 1611
rect 15807 1581 15813 1611
rect 15771 1575 15813 1581
rect 2331 1485 2373 1491
rect 2331 1455 2337 1485
rect 2367 1455 2373 1485
rect 2331 1449 2373 1455
rect 2523 1485 2565 1491
rect 2523 1455 2529 1485
rect 2559 1455 2565 1485
rect 2523 1449 2565 1455
rect 9387 1485 9429 1491
rect 9387 1455 9393 1485
rect 9423 1455 9429 1485
rect 9387 1449 9429 1455
rect 1659 1359 1701 1365
rect 1659 1329 1665 1359
rect 1695 1329 1701 1359
rect 1659 1323 1701 1329
rect 4059 1359 4101 1365
rect 4059 1329 4065 1359
rect 4095 1329 4101 1359
rect 4059 1323 4101 1329
rect 7515 1359 7557 1365
rect 7515 1329 7521 1359
rect 7551 1329 7557 1359
rect 7515 1323 7557 1329
rect 9579 1359 9621 1365
rect 9579 1329 9585 1359
rect 9615 1329 9621 1359
rect 9579 1323 9621 1329
rect 11115 1359 11157 1365
rect 11115 1329 11121 1359
rect 11151 1329 11157 1359
rect 11115 1323 11157 1329
rect 14571 1359 14613 1365
rect 14571 1329 14577 1359
rect 14607 1329 14613 1359
rect 14571 1323 14613 1329
rect 5979 1233 6021 1239
rect 5979 1203 5985 1233
rect 6015 1203 6021 1233
rect 5979 1197 6021 1203
rect 13035 1233 13077 1239
rect 13035 1203 13041 1233
rect 13071 1203 13077 1233
rect 13035 1197 13077 1203
rect 0 294 18144 378
<< via3 >>
rect 17745 1707 17775 1737
rect 8721 1581 8751 1611
rect 15777 1581 15807 1611
rect 2337 1455 2367 1485
rect 2529 1455 2559 1485
rect 9393 1455 9423 1485
rect 1665 1329 1695 1359
rect 4065 1329 4095 1359
rect 7521 1329 7551 1359
rect 9585 1329 9615 1359
rect 11121 1329 11151 1359
rect 14577 1329 14607 1359
rect 5985 1203 6015 1233
rect 13041 1203 13071 1233
<< metal4 >>
rect 17735 1737 17785 1747
rect 17735 1707 17745 1737
rect 17775 1707 17785 1737
rect 2519 1695 2569 1705
rect 2519 1665 2529 1695
rect 2559 1665 2569 1695
rect 2327 1485 2377 1495
rect 2327 1455 2337 1485
rect 2367 1455 2377 1485
rect 2327 1445 2377 1455
rect 2519 1485 2569 1665
rect 9383 1695 9433 1705
rect 9383 1665 9393 1695
rect 9423 1665 9433 1695
rect 8711 1611 8761 1621
rect 2519 1455 2529 1485
rect 2559 1455 2569 1485
rect 2519 1445 2569 1455
rect 4055 1590 4105 1600
rect 4055 1560 4065 1590
rect 4095 1560 4105 1590
rect 1655 1380 1705 1390
rect 1655 1329 1665 1380
rect 1695 1329 1705 1380
rect 1655 1319 1705 1329
rect 4055 1359 4105 1560
rect 8711 1560 8721 1611
rect 8751 1560 8761 1611
rect 8711 1550 8761 1560
rect 9383 1485 9433 1665
rect 17735 1695 17785 1707
rect 17735 1665 17745 1695
rect 17775 1665 17785 1695
rect 17735 1655 17785 1665
rect 15767 1611 15817 1621
rect 15767 1560 15777 1611
rect 15807 1560 15817 1611
rect 15767 1550 15817 1560
rect 9383 1455 9393 1485
rect 9423 1455 9433 1485
rect 9383 1445 9433 1455
rect 11111 1485 11161 1495
rect 11111 1455 11121 1485
rect 11151 1455 11161 1485
rect 9575 1380 9625 1390
rect 4055 1329 4065 1359
rect 4095 1329 4105 1359
rect 4055 1319 4105 1329
rect 7511 1359 7561 1369
rect 7511 1329 7521 1359
rect 7551 1329 7561 1359
rect 7511 1275 7561 1329
rect 9575 1329 9585 1380
rect 9615 1329 9625 1380
rect 9575 1319 9625 1329
rect 11111 1359 11161 1455
rect 11111 1329 11121 1359
rect 11151 1329 11161 1359
rect 11111 1319 11161 1329
rect 14567 1359 14617 1369
rect 14567 1329 14577 1359
rect 14607 1329 14617 1359
rect 7511 1245 7521 1275
rect 7551 1245 7561 1275
rect 5975 1233 6025 1243
rect 7511 1235 7561 1245
rect 13031 1275 13081 1285
rect 13031 1245 13041 1275
rect 13071 1245 13081 1275
rect 5975 1203 5985 1233
rect 6015 1203 6025 1233
rect 5975 1170 6025 1203
rect 13031 1233 13081 1245
rect 13031 1203 13041 1233
rect 13071 1203 13081 1233
rect 13031 1193 13081 1203
rect 5975 1140 5985 1170
rect 6015 1140 6025 1170
rect 5975 1130 6025 1140
rect 14567 1170 14617 1329
rect 14567 1140 14577 1170
rect 14607 1140 14617 1170
rect 14567 1130 14617 1140
<< via4 >>
rect 2529 1665 2559 1695
rect 2337 1455 2367 1485
rect 9393 1665 9423 1695
rect 4065 1560 4095 1590
rect 1665 1359 1695 1380
rect 1665 1350 1695 1359
rect 8721 1581 8751 1590
rect 8721 1560 8751 1581
rect 17745 1665 17775 1695
rect 15777 1581 15807 1590
rect 15777 1560 15807 1581
rect 11121 1455 11151 1485
rect 9585 1359 9615 1380
rect 9585 1350 9615 1359
rect 7521 1245 7551 1275
rect 13041 1245 13071 1275
rect 5985 1140 6015 1170
rect 14577 1140 14607 1170
<< metal5 >>
rect 2519 1695 17785 1705
rect 2519 1665 2529 1695
rect 2559 1665 9393 1695
rect 9423 1665 17745 1695
rect 17775 1665 17785 1695
rect 2519 1655 17785 1665
rect 4055 1590 15817 1600
rect 4055 1560 4065 1590
rect 4095 1560 8721 1590
rect 8751 1560 15777 1590
rect 15807 1560 15817 1590
rect 4055 1550 15817 1560
rect 2327 1485 11161 1495
rect 2327 1455 2337 1485
rect 2367 1455 11121 1485
rect 11151 1455 11161 1485
rect 2327 1445 11161 1455
rect 1655 1380 9625 1390
rect 1655 1350 1665 1380
rect 1695 1350 9585 1380
rect 9615 1350 9625 1380
rect 1655 1340 9625 1350
rect 7511 1275 13081 1285
rect 7511 1245 7521 1275
rect 7551 1245 13041 1275
rect 13071 1245 13081 1275
rect 7511 1235 13081 1245
rect 5975 1170 14617 1180
rect 5975 1140 5985 1170
rect 6015 1140 14577 1170
rect 14607 1140 14617 1170
rect 5975 1130 14617 1140
use idx_bias  BIAS
timestamp 1797389236
transform 1 0 288 0 1 0
box 0 -126 1296 1974
use idx_efbuf  EF
timestamp 1797389236
transform 1 0 15696 0 1 0
box 0 -126 2160 1974
use idx_latch  M
timestamp 1797389251
transform 1 0 1584 0 1 0
box 0 -126 7056 1974
use idx_latch  S
timestamp 1797389251
transform 1 0 8640 0 1 0
box 0 -126 7056 1974
use idx_tap  TL
timestamp 1797389236
transform 1 0 0 0 1 0
box 0 -126 288 1974
use idx_tap  TR
timestamp 1797389236
transform 1 0 17856 0 1 0
box 0 -126 288 1974
<< labels >>
rlabel metal1 0 1722 18144 1974 0 VCC
port 1 nsew power default
rlabel metal1 0 -126 18144 126 0 VEE
port 2 nsew ground default
rlabel metal3 0 294 18144 378 0 BIAS
port 3 nsew power default
rlabel metal2 5958 379 6042 1764 0 CK
port 4 nsew signal default
rlabel metal2 7494 379 7578 1764 0 CKN
port 5 nsew signal default
rlabel metal2 16614 703 16698 1764 0 OUTP
port 6 nsew signal default
rlabel metal2 16854 703 16938 1764 0 OUTN
port 7 nsew signal default
<< properties >>
string FIXED_BBOX 0 0 18144 1848
string LEFclass BLOCK
string LEFsite IdivexSite
string LEFsymmetry X
<< end >>
