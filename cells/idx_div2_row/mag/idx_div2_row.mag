magic
tech ihp-sg13g2
timestamp 1797423830
<< checkpaint >>
rect -1000 -1126 19144 2974
<< metal1 >>
rect 0 1722 18144 1974
rect 0 -126 18144 126
<< metal2 >>
rect 2667 1737 2709 1764
rect 2667 1707 2673 1737
rect 2703 1707 2709 1737
rect 2667 379 2709 1707
rect 4203 1233 4245 1764
rect 7659 1485 7701 1491
rect 7659 1455 7665 1485
rect 7695 1455 7701 1485
rect 7659 1449 7701 1455
rect 7851 1485 7893 1491
rect 7851 1455 7857 1485
rect 7887 1455 7893 1485
rect 7851 1449 7893 1455
rect 4203 1203 4209 1233
rect 4239 1203 4245 1233
rect 4203 379 4245 1203
rect 6123 1233 6165 1239
rect 6123 1203 6129 1233
rect 6159 1203 6165 1233
rect 6123 1197 6165 1203
rect 8523 1233 8565 1239
rect 8523 1203 8529 1233
rect 8559 1203 8565 1233
rect 8523 1197 8565 1203
rect 8907 1233 8949 1239
rect 8907 1203 8913 1233
rect 8943 1203 8949 1233
rect 8907 1197 8949 1203
rect 9558 703 9642 1764
rect 9798 703 9882 1764
rect 15195 1611 15237 1617
rect 15195 1581 15201 1611
rect 15231 1581 15237 1611
rect 15195 1575 15237 1581
rect 10491 1485 10533 1491
rect 10491 1455 10497 1485
rect 10527 1455 10533 1485
rect 10491 1449 10533 1455
rect 10875 1485 10917 1491
rect 10875 1455 10881 1485
rect 10911 1455 10917 1485
rect 10875 1449 10917 1455
rect 11547 1485 11589 1491
rect 11547 1455 11553 1485
rect 11583 1455 11589 1485
rect 11547 1449 11589 1455
rect 16731 1359 16773 1365
rect 16731 1329 16737 1359
rect 16767 1329 16773 1359
rect 16731 1323 16773 1329
rect 11739 1233 11781 1239
rect 11739 1203 11745 1233
rect 11775 1203 11781 1233
rect 11739 1197 11781 1203
rect 13275 1233 13317 1239
rect 13275 1203 13281 1233
rect 13311 1203 13317 1233
rect 13275 1197 13317 1203
<< via2 >>
rect 2673 1707 2703 1737
rect 7665 1455 7695 1485
rect 7857 1455 7887 1485
rect 4209 1203 4239 1233
rect 6129 1203 6159 1233
rect 8529 1203 8559 1233
rect 8913 1203 8943 1233
rect 15201 1581 15231 1611
rect 10497 1455 10527 1485
rect 10881 1455 10911 1485
rect 11553 1455 11583 1485
rect 16737 1329 16767 1359
rect 11745 1203 11775 1233
rect 13281 1203 13311 1233
<< metal3 >>
rect 2667 1737 2709 1743
rect 2667 1707 2673 1737
rect 2703 1707 2709 1737
rect 2667 1701 2709 1707
rect 15195 1611 15237 1617
rect 15195 1581 15201 1611
rect 15231 1581 15237 1611
rect 15195 1575 15237 1581
rect 7659 1485 7701 1491
rect 7659 1455 7665 1485
rect 7695 1455 7701 1485
rect 7659 1449 7701 1455
rect 7851 1485 7893 1491
rect 7851 1455 7857 1485
rect 7887 1455 7893 1485
rect 7851 1449 7893 1455
rect 10491 1485 10533 1491
rect 10491 1455 10497 1485
rect 10527 1455 10533 1485
rect 10491 1449 10533 1455
rect 10875 1485 10917 1491
rect 10875 1455 10881 1485
rect 10911 1455 10917 1485
rect 10875 1449 10917 1455
rect 11547 1485 11589 1491
rect 11547 1455 11553 1485
rect 11583 1455 11589 1485
rect 11547 1449 11589 1455
rect 16731 1359 16773 1365
rect 16731 1329 16737 1359
rect 16767 1329 16773 1359
rect 16731 1323 16773 1329
rect 4203 1233 4245 1239
rect 4203 1203 4209 1233
rect 4239 1203 4245 1233
rect 4203 1197 4245 1203
rect 6123 1233 6165 1239
rect 6123 1203 6129 1233
rect 6159 1203 6165 1233
rect 6123 1197 6165 1203
rect 8523 1233 8565 1239
rect 8523 1203 8529 1233
rect 8559 1203 8565 1233
rect 8523 1197 8565 1203
rect 8907 1233 8949 1239
rect 8907 1203 8913 1233
rect 8943 1203 8949 1233
rect 8907 1197 8949 1203
rect 11739 1233 11781 1239
rect 11739 1203 11745 1233
rect 11775 1203 11781 1233
rect 11739 1197 11781 1203
rect 13275 1233 13317 1239
rect 13275 1203 13281 1233
rect 13311 1203 13317 1233
rect 13275 1197 13317 1203
rect 0 294 18144 378
<< via3 >>
rect 2673 1707 2703 1737
rect 15201 1581 15231 1611
rect 7665 1455 7695 1485
rect 7857 1455 7887 1485
rect 10497 1455 10527 1485
rect 10881 1455 10911 1485
rect 11553 1455 11583 1485
rect 16737 1329 16767 1359
rect 4209 1203 4239 1233
rect 6129 1203 6159 1233
rect 8529 1203 8559 1233
rect 8913 1203 8943 1233
rect 11745 1203 11775 1233
rect 13281 1203 13311 1233
<< metal4 >>
rect 2663 1737 2713 1747
rect 2663 1707 2673 1737
rect 2703 1707 2713 1737
rect 2663 1695 2713 1707
rect 2663 1665 2673 1695
rect 2703 1665 2713 1695
rect 2663 1655 2713 1665
rect 15191 1695 15241 1705
rect 15191 1665 15201 1695
rect 15231 1665 15241 1695
rect 15191 1611 15241 1665
rect 7655 1590 7705 1600
rect 7655 1560 7665 1590
rect 7695 1560 7705 1590
rect 7655 1485 7705 1560
rect 11543 1590 11593 1600
rect 11543 1560 11553 1590
rect 11583 1560 11593 1590
rect 15191 1581 15201 1611
rect 15231 1581 15241 1611
rect 15191 1571 15241 1581
rect 7655 1455 7665 1485
rect 7695 1455 7705 1485
rect 7655 1445 7705 1455
rect 7847 1485 7897 1495
rect 7847 1455 7857 1485
rect 7887 1455 7897 1485
rect 7847 1445 7897 1455
rect 10487 1485 10537 1495
rect 10487 1455 10497 1485
rect 10527 1455 10537 1485
rect 10487 1445 10537 1455
rect 10871 1485 10921 1495
rect 10871 1455 10881 1485
rect 10911 1455 10921 1485
rect 6119 1380 6169 1390
rect 6119 1350 6129 1380
rect 6159 1350 6169 1380
rect 4199 1233 4249 1243
rect 4199 1203 4209 1233
rect 4239 1203 4249 1233
rect 4199 1170 4249 1203
rect 6119 1233 6169 1350
rect 10871 1380 10921 1455
rect 11543 1485 11593 1560
rect 11543 1455 11553 1485
rect 11583 1455 11593 1485
rect 11543 1445 11593 1455
rect 13271 1485 13321 1495
rect 13271 1455 13281 1485
rect 13311 1455 13321 1485
rect 10871 1350 10881 1380
rect 10911 1350 10921 1380
rect 10871 1340 10921 1350
rect 6119 1203 6129 1233
rect 6159 1203 6169 1233
rect 6119 1193 6169 1203
rect 8519 1275 8569 1285
rect 8519 1245 8529 1275
rect 8559 1245 8569 1275
rect 8519 1233 8569 1245
rect 8519 1203 8529 1233
rect 8559 1203 8569 1233
rect 8519 1193 8569 1203
rect 8903 1275 8953 1285
rect 8903 1245 8913 1275
rect 8943 1245 8953 1275
rect 8903 1233 8953 1245
rect 8903 1203 8913 1233
rect 8943 1203 8953 1233
rect 8903 1193 8953 1203
rect 11735 1275 11785 1285
rect 11735 1245 11745 1275
rect 11775 1245 11785 1275
rect 11735 1233 11785 1245
rect 11735 1203 11745 1233
rect 11775 1203 11785 1233
rect 11735 1193 11785 1203
rect 13271 1233 13321 1455
rect 13271 1203 13281 1233
rect 13311 1203 13321 1233
rect 13271 1193 13321 1203
rect 16727 1359 16777 1369
rect 16727 1329 16737 1359
rect 16767 1329 16777 1359
rect 4199 1140 4209 1170
rect 4239 1140 4249 1170
rect 4199 1130 4249 1140
rect 16727 1170 16777 1329
rect 16727 1140 16737 1170
rect 16767 1140 16777 1170
rect 16727 1130 16777 1140
<< via4 >>
rect 2673 1665 2703 1695
rect 15201 1665 15231 1695
rect 7665 1560 7695 1590
rect 11553 1560 11583 1590
rect 7857 1455 7887 1485
rect 10497 1455 10527 1485
rect 6129 1350 6159 1380
rect 13281 1455 13311 1485
rect 10881 1350 10911 1380
rect 8529 1245 8559 1275
rect 8913 1245 8943 1275
rect 11745 1245 11775 1275
rect 4209 1140 4239 1170
rect 16737 1140 16767 1170
<< metal5 >>
rect 2663 1695 15241 1705
rect 2663 1665 2673 1695
rect 2703 1665 15201 1695
rect 15231 1665 15241 1695
rect 2663 1655 15241 1665
rect 7655 1590 11593 1600
rect 7655 1560 7665 1590
rect 7695 1560 11553 1590
rect 11583 1560 11593 1590
rect 7655 1550 11593 1560
rect 7847 1485 13321 1495
rect 7847 1455 7857 1485
rect 7887 1455 10497 1485
rect 10527 1455 13281 1485
rect 13311 1455 13321 1485
rect 7847 1445 13321 1455
rect 6119 1380 10921 1390
rect 6119 1350 6129 1380
rect 6159 1350 10881 1380
rect 10911 1350 10921 1380
rect 6119 1340 10921 1350
rect 8519 1275 11785 1285
rect 8519 1245 8529 1275
rect 8559 1245 8913 1275
rect 8943 1245 11745 1275
rect 11775 1245 11785 1275
rect 8519 1235 11785 1245
rect 4199 1170 16777 1180
rect 4199 1140 4209 1170
rect 4239 1140 16737 1170
rect 16767 1140 16777 1170
rect 4199 1130 16777 1140
use idx_bias  BIAS
timestamp 1797423719
transform 1 0 288 0 1 0
box 0 -126 1296 1974
use idx_efbuf  EF
timestamp 1797423719
transform 1 0 8640 0 1 0
box 0 -126 2160 1974
use idx_latch_row  M
timestamp 1797423798
transform -1 0 8640 0 1 0
box 0 -126 7056 1974
use idx_latch_row  S
timestamp 1797423798
transform 1 0 10800 0 1 0
box 0 -126 7056 1974
use idx_tap  TL
timestamp 1797423719
transform 1 0 0 0 1 0
box 0 -126 288 1974
use idx_tap  TR
timestamp 1797423719
transform 1 0 17856 0 1 0
box 0 -126 288 1974
<< labels >>
rlabel metal1 0 1722 18144 1974 0 VCC
port 1 nsew power default
rlabel metal1 0 -126 18144 126 0 VEE
port 2 nsew ground default
rlabel metal3 0 294 18144 378 0 BIAS
port 3 nsew power default
rlabel metal2 4203 379 4245 1764 0 CK
port 4 nsew signal default
rlabel metal2 2667 379 2709 1764 0 CKN
port 5 nsew signal default
rlabel metal2 9558 703 9642 1764 0 OUTP
port 6 nsew signal default
rlabel metal2 9798 703 9882 1764 0 OUTN
port 7 nsew signal default
<< properties >>
string FIXED_BBOX 0 0 18144 1848
string LEFclass BLOCK
string LEFsite IdivexSite
string LEFsymmetry X
<< end >>
