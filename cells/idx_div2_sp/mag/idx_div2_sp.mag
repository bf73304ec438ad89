magic
tech ihp-sg13g2
timestamp 1797423842
<< checkpaint >>
rect -1000 -1126 19624 2974
<< metal1 >>
rect 0 1722 18624 1974
rect 0 -126 18624 126
<< metal2 >>
rect 2667 1737 2709 1764
rect 2667 1707 2673 1737
rect 2703 1707 2709 1737
rect 2667 379 2709 1707
rect 4203 1233 4245 1764
rect 7899 1485 7941 1491
rect 7899 1455 7905 1485
rect 7935 1455 7941 1485
rect 7899 1449 7941 1455
rect 8091 1485 8133 1491
rect 8091 1455 8097 1485
rect 8127 1455 8133 1485
rect 8091 1449 8133 1455
rect 4203 1203 4209 1233
rect 4239 1203 4245 1233
rect 4203 379 4245 1203
rect 6363 1233 6405 1239
rect 6363 1203 6369 1233
rect 6399 1203 6405 1233
rect 6363 1197 6405 1203
rect 8763 1233 8805 1239
rect 8763 1203 8769 1233
rect 8799 1203 8805 1233
rect 8763 1197 8805 1203
rect 9147 1233 9189 1239
rect 9147 1203 9153 1233
rect 9183 1203 9189 1233
rect 9147 1197 9189 1203
rect 9798 703 9882 1764
rect 10038 703 10122 1764
rect 15675 1611 15717 1617
rect 15675 1581 15681 1611
rect 15711 1581 15717 1611
rect 15675 1575 15717 1581
rect 10731 1485 10773 1491
rect 10731 1455 10737 1485
rect 10767 1455 10773 1485
rect 10731 1449 10773 1455
rect 11115 1485 11157 1491
rect 11115 1455 11121 1485
rect 11151 1455 11157 1485
rect 11115 1449 11157 1455
rect 11787 1485 11829 1491
rect 11787 1455 11793 1485
rect 11823 1455 11829 1485
rect 11787 1449 11829 1455
rect 17211 1359 17253 1365
rect 17211 1329 17217 1359
rect 17247 1329 17253 1359
rect 17211 1323 17253 1329
rect 11979 1233 12021 1239
rect 11979 1203 11985 1233
rect 12015 1203 12021 1233
rect 11979 1197 12021 1203
rect 13515 1233 13557 1239
rect 13515 1203 13521 1233
rect 13551 1203 13557 1233
rect 13515 1197 13557 1203
<< via2 >>
rect 2673 1707 2703 1737
rect 7905 1455 7935 1485
rect 8097 1455 8127 1485
rect 4209 1203 4239 1233
rect 6369 1203 6399 1233
rect 8769 1203 8799 1233
rect 9153 1203 9183 1233
rect 15681 1581 15711 1611
rect 10737 1455 10767 1485
rect 11121 1455 11151 1485
rect 11793 1455 11823 1485
rect 17217 1329 17247 1359
rect 11985 1203 12015 1233
rect 13521 1203 13551 1233
<< metal3 >>
rect 2667 1737 2709 1743
rect 2667 1707 2673 1737
rect 2703 1707 2709 1737
rect 2667 1701 2709 1707
rect 15675 1611 15717 1617
rect 15675 1581 15681 1611
rect 15711 1581 15717 1611
rect 15675 1575 15717 1581
rect 7899 1485 7941 1491
rect 7899 1455 7905 1485
rect 7935 1455 7941 1485
rect 7899 1449 7941 1455
rect 8091 1485 8133 1491
rect 8091 1455 8097 1485
rect 8127 1455 8133 1485
rect 8091 1449 8133 1455
rect 10731 1485 10773 1491
rect 10731 1455 10737 1485
rect 10767 1455 10773 1485
rect 10731 1449 10773 1455
rect 11115 1485 11157 1491
rect 11115 1455 11121 1485
rect 11151 1455 11157 1485
rect 11115 1449 11157 1455
rect 11787 1485 11829 1491
rect 11787 1455 11793 1485
rect 11823 1455 11829 1485
rect 11787 1449 11829 1455
rect 17211 1359 17253 1365
rect 17211 1329 17217 1359
rect 17247 1329 17253 1359
rect 17211 1323 17253 1329
rect 4203 1233 4245 1239
rect 4203 1203 4209 1233
rect 4239 1203 4245 1233
rect 4203 1197 4245 1203
rect 6363 1233 6405 1239
rect 6363 1203 6369 1233
rect 6399 1203 6405 1233
rect 6363 1197 6405 1203
rect 8763 1233 8805 1239
rect 8763 1203 8769 1233
rect 8799 1203 8805 1233
rect 8763 1197 8805 1203
rect 9147 1233 9189 1239
rect 9147 1203 9153 1233
rect 9183 1203 9189 1233
rect 9147 1197 9189 1203
rect 11979 1233 12021 1239
rect 11979 1203 11985 1233
rect 12015 1203 12021 1233
rect 11979 1197 12021 1203
rect 13515 1233 13557 1239
rect 13515 1203 13521 1233
rect 13551 1203 13557 1233
rect 13515 1197 13557 1203
rect 0 294 18624 378
<< via3 >>
rect 2673 1707 2703 1737
rect 15681 1581 15711 1611
rect 7905 1455 7935 1485
rect 8097 1455 8127 1485
rect 10737 1455 10767 1485
rect 11121 1455 11151 1485
rect 11793 1455 11823 1485
rect 17217 1329 17247 1359
rect 4209 1203 4239 1233
rect 6369 1203 6399 1233
rect 8769 1203 8799 1233
rect 9153 1203 9183 1233
rect 11985 1203 12015 1233
rect 13521 1203 13551 1233
<< metal4 >>
rect 2663 1737 2713 1747
rect 2663 1707 2673 1737
rect 2703 1707 2713 1737
rect 2663 1695 2713 1707
rect 2663 1665 2673 1695
rect 2703 1665 2713 1695
rect 2663 1655 2713 1665
rect 15671 1695 15721 1705
rect 15671 1665 15681 1695
rect 15711 1665 15721 1695
rect 15671 1611 15721 1665
rect 7895 1590 7945 1600
rect 7895 1560 7905 1590
rect 7935 1560 7945 1590
rect 7895 1485 7945 1560
rect 11783 1590 11833 1600
rect 11783 1560 11793 1590
rect 11823 1560 11833 1590
rect 15671 1581 15681 1611
rect 15711 1581 15721 1611
rect 15671 1571 15721 1581
rect 7895 1455 7905 1485
rect 7935 1455 7945 1485
rect 7895 1445 7945 1455
rect 8087 1485 8137 1495
rect 8087 1455 8097 1485
rect 8127 1455 8137 1485
rect 8087 1445 8137 1455
rect 10727 1485 10777 1495
rect 10727 1455 10737 1485
rect 10767 1455 10777 1485
rect 10727 1445 10777 1455
rect 11111 1485 11161 1495
rect 11111 1455 11121 1485
rect 11151 1455 11161 1485
rect 6359 1380 6409 1390
rect 6359 1350 6369 1380
rect 6399 1350 6409 1380
rect 4199 1233 4249 1243
rect 4199 1203 4209 1233
rect 4239 1203 4249 1233
rect 4199 1170 4249 1203
rect 6359 1233 6409 1350
rect 11111 1380 11161 1455
rect 11783 1485 11833 1560
rect 11783 1455 11793 1485
rect 11823 1455 11833 1485
rect 11783 1445 11833 1455
rect 13511 1485 13561 1495
rect 13511 1455 13521 1485
rect 13551 1455 13561 1485
rect 11111 1350 11121 1380
rect 11151 1350 11161 1380
rect 11111 1340 11161 1350
rect 6359 1203 6369 1233
rect 6399 1203 6409 1233
rect 6359 1193 6409 1203
rect 8759 1275 8809 1285
rect 8759 1245 8769 1275
rect 8799 1245 8809 1275
rect 8759 1233 8809 1245
rect 8759 1203 8769 1233
rect 8799 1203 8809 1233
rect 8759 1193 8809 1203
rect 9143 1275 9193 1285
rect 9143 1245 9153 1275
rect 9183 1245 9193 1275
rect 9143 1233 9193 1245
rect 9143 1203 9153 1233
rect 9183 1203 9193 1233
rect 9143 1193 9193 1203
rect 11975 1275 12025 1285
rect 11975 1245 11985 1275
rect 12015 1245 12025 1275
rect 11975 1233 12025 1245
rect 11975 1203 11985 1233
rect 12015 1203 12025 1233
rect 11975 1193 12025 1203
rect 13511 1233 13561 1455
rect 13511 1203 13521 1233
rect 13551 1203 13561 1233
rect 13511 1193 13561 1203
rect 17207 1359 17257 1369
rect 17207 1329 17217 1359
rect 17247 1329 17257 1359
rect 4199 1140 4209 1170
rect 4239 1140 4249 1170
rect 4199 1130 4249 1140
rect 17207 1170 17257 1329
rect 17207 1140 17217 1170
rect 17247 1140 17257 1170
rect 17207 1130 17257 1140
<< via4 >>
rect 2673 1665 2703 1695
rect 15681 1665 15711 1695
rect 7905 1560 7935 1590
rect 11793 1560 11823 1590
rect 8097 1455 8127 1485
rect 10737 1455 10767 1485
rect 6369 1350 6399 1380
rect 13521 1455 13551 1485
rect 11121 1350 11151 1380
rect 8769 1245 8799 1275
rect 9153 1245 9183 1275
rect 11985 1245 12015 1275
rect 4209 1140 4239 1170
rect 17217 1140 17247 1170
<< metal5 >>
rect 2663 1695 15721 1705
rect 2663 1665 2673 1695
rect 2703 1665 15681 1695
rect 15711 1665 15721 1695
rect 2663 1655 15721 1665
rect 7895 1590 11833 1600
rect 7895 1560 7905 1590
rect 7935 1560 11793 1590
rect 11823 1560 11833 1590
rect 7895 1550 11833 1560
rect 8087 1485 13561 1495
rect 8087 1455 8097 1485
rect 8127 1455 10737 1485
rect 10767 1455 13521 1485
rect 13551 1455 13561 1485
rect 8087 1445 13561 1455
rect 6359 1380 11161 1390
rect 6359 1350 6369 1380
rect 6399 1350 11121 1380
rect 11151 1350 11161 1380
rect 6359 1340 11161 1350
rect 8759 1275 12025 1285
rect 8759 1245 8769 1275
rect 8799 1245 9153 1275
rect 9183 1245 11985 1275
rect 12015 1245 12025 1275
rect 8759 1235 12025 1245
rect 4199 1170 17257 1180
rect 4199 1140 4209 1170
rect 4239 1140 17217 1170
rect 17247 1140 17257 1170
rect 4199 1130 17257 1140
use idx_bias  BIAS
timestamp 1797423719
transform 1 0 288 0 1 0
box 0 -126 1296 1974
use idx_efbuf  EF
timestamp 1797423719
transform 1 0 8880 0 1 0
box 0 -126 2160 1974
use idx_latch_sp  M
timestamp 1797423801
transform -1 0 8880 0 1 0
box 0 -126 7296 1974
use idx_latch_sp  S
timestamp 1797423801
transform 1 0 11040 0 1 0
box 0 -126 7296 1974
use idx_tap  TL
timestamp 1797423719
transform 1 0 0 0 1 0
box 0 -126 288 1974
use idx_tap  TR
timestamp 1797423719
transform 1 0 18336 0 1 0
box 0 -126 288 1974
<< labels >>
rlabel metal1 0 1722 18624 1974 0 VCC
port 1 nsew power default
rlabel metal1 0 -126 18624 126 0 VEE
port 2 nsew ground default
rlabel metal3 0 294 18624 378 0 BIAS
port 3 nsew power default
rlabel metal2 4203 379 4245 1764 0 CK
port 4 nsew signal default
rlabel metal2 2667 379 2709 1764 0 CKN
port 5 nsew signal default
rlabel metal2 9798 703 9882 1764 0 OUTP
port 6 nsew signal default
rlabel metal2 10038 703 10122 1764 0 OUTN
port 7 nsew signal default
<< properties >>
string FIXED_BBOX 0 0 18624 1848
string LEFclass BLOCK
string LEFsite IdivexSite
string LEFsymmetry X
<< end >>
