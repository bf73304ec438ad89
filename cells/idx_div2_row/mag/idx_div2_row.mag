magic
tech ihp-sg13g2
timestamp 1797455811
<< checkpaint >>
rect -1000 -1126 19528 2974
<< metal1 >>
rect 0 1722 18528 1974
rect 0 -126 18528 126
<< metal2 >>
rect 2667 1737 2709 1764
rect 2667 1707 2673 1737
rect 2703 1707 2709 1737
rect 2667 379 2709 1707
rect 4203 1233 4245 1764
rect 7851 1485 7893 1491
rect 7851 1455 7857 1485
rect 7887 1455 7893 1485
rect 7851 1449 7893 1455
rect 8043 1485 8085 1491
rect 8043 1455 8049 1485
rect 8079 1455 8085 1485
rect 8043 1449 8085 1455
rect 4203 1203 4209 1233
rect 4239 1203 4245 1233
rect 4203 379 4245 1203
rect 6315 1233 6357 1239
rect 6315 1203 6321 1233
rect 6351 1203 6357 1233
rect 6315 1197 6357 1203
rect 8715 1233 8757 1239
rect 8715 1203 8721 1233
rect 8751 1203 8757 1233
rect 8715 1197 8757 1203
rect 9099 1233 9141 1239
rect 9099 1203 9105 1233
rect 9135 1203 9141 1233
rect 9099 1197 9141 1203
rect 9750 703 9834 1764
rect 9990 703 10074 1764
rect 15579 1611 15621 1617
rect 15579 1581 15585 1611
rect 15615 1581 15621 1611
rect 15579 1575 15621 1581
rect 10683 1485 10725 1491
rect 10683 1455 10689 1485
rect 10719 1455 10725 1485
rect 10683 1449 10725 1455
rect 11067 1485 11109 1491
rect 11067 1455 11073 1485
rect 11103 1455 11109 1485
rect 11067 1449 11109 1455
rect 11739 1485 11781 1491
rect 11739 1455 11745 1485
rect 11775 1455 11781 1485
rect 11739 1449 11781 1455
rect 17115 1359 17157 1365
rect 17115 1329 17121 1359
rect 17151 1329 17157 1359
rect 17115 1323 17157 1329
rect 11931 1233 11973 1239
rect 11931 1203 11937 1233
rect 11967 1203 11973 1233
rect 11931 1197 11973 1203
rect 13467 1233 13509 1239
rect 13467 1203 13473 1233
rect 13503 1203 13509 1233
rect 13467 1197 13509 1203
<< via2 >>
rect 2673 1707 2703 1737
rect 7857 1455 7887 1485
rect 8049 1455 8079 1485
rect 4209 1203 4239 1233
rect 6321 1203 6351 1233
rect 8721 1203 8751 1233
rect 9105 1203 9135 1233
rect 15585 1581 15615 1611
rect 10689 1455 10719 1485
rect 11073 1455 11103 1485
rect 11745 1455 11775 1485
rect 17121 1329 17151 1359
rect 11937 1203 11967 1233
rect 13473 1203 13503 1233
<< metal3 >>
rect 2667 1737 2709 1743
rect 2667 1707 2673 1737
rect 2703 1707 2709 1737
rect 2667 1701 2709 1707
rect 15579 1611 15621 1617
rect 15579 1581 15585 1611
rect 15615 1581 15621 1611
rect 15579 1575 15621 1581
rect 7851 1485 7893 1491
rect 7851 1455 7857 1485
rect 7887 1455 7893 1485
rect 7851 1449 7893 1455
rect 8043 1485 8085 1491
rect 8043 1455 8049 1485
rect 8079 1455 8085 1485
rect 8043 1449 8085 1455
rect 10683 1485 10725 1491
rect 10683 1455 10689 1485
rect 10719 1455 10725 1485
rect 10683 1449 10725 1455
rect 11067 1485 11109 1491
rect 11067 1455 11073 1485
rect 11103 1455 11109 1485
rect 11067 1449 11109 1455
rect 11739 1485 11781 1491
rect 11739 1455 11745 1485
rect 11775 1455 11781 1485
rect 11739 1449 11781 1455
rect 17115 1359 17157 1365
rect 17115 1329 17121 1359
rect 17151 1329 17157 1359
rect 17115 1323 17157 1329
rect 4203 1233 4245 1239
rect 4203 1203 4209 1233
rect 4239 1203 4245 1233
rect 4203 1197 4245 1203
rect 6315 1233 6357 1239
rect 6315 1203 6321 1233
rect 6351 1203 6357 1233
rect 6315 1197 6357 1203
rect 8715 1233 8757 1239
rect 8715 1203 8721 1233
rect 8751 1203 8757 1233
rect 8715 1197 8757 1203
rect 9099 1233 9141 1239
rect 9099 1203 9105 1233
rect 9135 1203 9141 1233
rect 9099 1197 9141 1203
rect 11931 1233 11973 1239
rect 11931 1203 11937 1233
rect 11967 1203 11973 1233
rect 11931 1197 11973 1203
rect 13467 1233 13509 1239
rect 13467 1203 13473 1233
rect 13503 1203 13509 1233
rect 13467 1197 13509 1203
rect 0 294 18528 378
<< via3 >>
rect 2673 1707 2703 1737
rect 15585 1581 15615 1611
rect 7857 1455 7887 1485
rect 8049 1455 8079 1485
rect 10689 1455 10719 1485
rect 11073 1455 11103 1485
rect 11745 1455 11775 1485
rect 17121 1329 17151 1359
rect 4209 1203 4239 1233
rect 6321 1203 6351 1233
rect 8721 1203 8751 1233
rect 9105 1203 9135 1233
rect 11937 1203 11967 1233
rect 13473 1203 13503 1233
<< metal4 >>
rect 2663 1737 2713 1747
rect 2663 1707 2673 1737
rect 2703 1707 2713 1737
rect 2663 1695 2713 1707
rect 2663 1665 2673 1695
rect 2703 1665 2713 1695
rect 2663 1655 2713 1665
rect 15575 1695 15625 1705
rect 15575 1665 15585 1695
rect 15615 1665 15625 1695
rect 15575 1611 15625 1665
rect 7847 1590 7897 1600
rect 7847 1560 7857 1590
rect 7887 1560 7897 1590
rect 7847 1485 7897 1560
rect 11735 1590 11785 1600
rect 11735 1560 11745 1590
rect 11775 1560 11785 1590
rect 15575 1581 15585 1611
rect 15615 1581 15625 1611
rect 15575 1571 15625 1581
rect 7847 1455 7857 1485
rect 7887 1455 7897 1485
rect 7847 1445 7897 1455
rect 8039 1485 8089 1495
rect 8039 1455 8049 1485
rect 8079 1455 8089 1485
rect 8039 1445 8089 1455
rect 10679 1485 10729 1495
rect 10679 1455 10689 1485
rect 10719 1455 10729 1485
rect 10679 1445 10729 1455
rect 11063 1485 11113 1495
rect 11063 1455 11073 1485
rect 11103 1455 11113 1485
rect 6311 1380 6361 1390
rect 6311 1350 6321 1380
rect 6351 1350 6361 1380
rect 4199 1233 4249 1243
rect 4199 1203 4209 1233
rect 4239 1203 4249 1233
rect 4199 1170 4249 1203
rect 6311 1233 6361 1350
rect 11063 1380 11113 1455
rect 11735 1485 11785 1560
rect 11735 1455 11745 1485
rect 11775 1455 11785 1485
rect 11735 1445 11785 1455
rect 13463 1485 13513 1495
rect 13463 1455 13473 1485
rect 13503 1455 13513 1485
rect 11063 1350 11073 1380
rect 11103 1350 11113 1380
rect 11063 1340 11113 1350
rect 6311 1203 6321 1233
rect 6351 1203 6361 1233
rect 6311 1193 6361 1203
rect 8711 1275 8761 1285
rect 8711 1245 8721 1275
rect 8751 1245 8761 1275
rect 8711 1233 8761 1245
rect 8711 1203 8721 1233
rect 8751 1203 8761 1233
rect 8711 1193 8761 1203
rect 9095 1275 9145 1285
rect 9095 1245 9105 1275
rect 9135 1245 9145 1275
rect 9095 1233 9145 1245
rect 9095 1203 9105 1233
rect 9135 1203 9145 1233
rect 9095 1193 9145 1203
rect 11927 1275 11977 1285
rect 11927 1245 11937 1275
rect 11967 1245 11977 1275
rect 11927 1233 11977 1245
rect 11927 1203 11937 1233
rect 11967 1203 11977 1233
rect 11927 1193 11977 1203
rect 13463 1233 13513 1455
rect 13463 1203 13473 1233
rect 13503 1203 13513 1233
rect 13463 1193 13513 1203
rect 17111 1359 17161 1369
rect 17111 1329 17121 1359
rect 17151 1329 17161 1359
rect 4199 1140 4209 1170
rect 4239 1140 4249 1170
rect 4199 1130 4249 1140
rect 17111 1170 17161 1329
rect 17111 1140 17121 1170
rect 17151 1140 17161 1170
rect 17111 1130 17161 1140
<< via4 >>
rect 2673 1665 2703 1695
rect 15585 1665 15615 1695
rect 7857 1560 7887 1590
rect 11745 1560 11775 1590
rect 8049 1455 8079 1485
rect 10689 1455 10719 1485
rect 6321 1350 6351 1380
rect 13473 1455 13503 1485
rect 11073 1350 11103 1380
rect 8721 1245 8751 1275
rect 9105 1245 9135 1275
rect 11937 1245 11967 1275
rect 4209 1140 4239 1170
rect 17121 1140 17151 1170
<< metal5 >>
rect 2663 1695 15625 1705
rect 2663 1665 2673 1695
rect 2703 1665 15585 1695
rect 15615 1665 15625 1695
rect 2663 1655 15625 1665
rect 7847 1590 11785 1600
rect 7847 1560 7857 1590
rect 7887 1560 11745 1590
rect 11775 1560 11785 1590
rect 7847 1550 11785 1560
rect 8039 1485 13513 1495
rect 8039 1455 8049 1485
rect 8079 1455 10689 1485
rect 10719 1455 13473 1485
rect 13503 1455 13513 1485
rect 8039 1445 13513 1455
rect 6311 1380 11113 1390
rect 6311 1350 6321 1380
rect 6351 1350 11073 1380
rect 11103 1350 11113 1380
rect 6311 1340 11113 1350
rect 8711 1275 11977 1285
rect 8711 1245 8721 1275
rect 8751 1245 9105 1275
rect 9135 1245 11937 1275
rect 11967 1245 11977 1275
rect 8711 1235 11977 1245
rect 4199 1170 17161 1180
rect 4199 1140 4209 1170
rect 4239 1140 17121 1170
rect 17151 1140 17161 1170
rect 4199 1130 17161 1140
use idx_bias  BIAS
timestamp 1797455539
transform 1 0 288 0 1 0
box 0 -126 1296 1974
use idx_efbuf  EF
timestamp 1797455539
transform 1 0 8832 0 1 0
box 0 -126 2160 1974
use idx_latch_row  M
timestamp 1797455810
transform -1 0 8832 0 1 0
box 0 -126 7248 1974
use idx_latch_row  S
timestamp 1797455810
transform 1 0 10992 0 1 0
box 0 -126 7248 1974
use idx_tap  TL
timestamp 1797455539
transform 1 0 0 0 1 0
box 0 -126 288 1974
use idx_tap  TR
timestamp 1797455539
transform 1 0 18240 0 1 0
box 0 -126 288 1974
<< labels >>
rlabel metal1 0 1722 18528 1974 0 VCC
port 1 nsew power default
rlabel metal1 0 -126 18528 126 0 VEE
port 2 nsew ground default
rlabel metal3 0 294 18528 378 0 BIAS
port 3 nsew power default
rlabel metal2 4203 379 4245 1764 0 CK
port 4 nsew signal default
rlabel metal2 2667 379 2709 1764 0 CKN
port 5 nsew signal default
rlabel metal2 9750 703 9834 1764 0 OUTP
port 6 nsew signal default
rlabel metal2 9990 703 10074 1764 0 OUTN
port 7 nsew signal default
<< properties >>
string FIXED_BBOX 0 0 18528 1848
string LEFclass BLOCK
string LEFsite IdivexSite
string LEFsymmetry X
<< end >>
