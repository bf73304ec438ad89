magic
tech ihp-sg13g2
timestamp 1797455810
<< checkpaint >>
rect -1000 -1126 8488 2974
<< metal1 >>
rect 0 1722 7488 1974
rect 0 -126 7488 126
<< metal2 >>
rect 54 1375 138 1764
rect 54 1313 65 1375
rect 127 1313 138 1375
rect 54 1100 138 1313
rect 726 1627 810 1764
rect 726 1565 737 1627
rect 799 1565 810 1627
rect 726 1100 810 1565
rect 939 379 981 1764
rect 1307 1627 1381 1633
rect 1307 1565 1313 1627
rect 1375 1565 1381 1627
rect 1307 1559 1381 1565
rect 1691 1501 1765 1507
rect 1691 1439 1697 1501
rect 1759 1439 1765 1501
rect 1691 1433 1765 1439
rect 2075 1375 2149 1381
rect 2075 1313 2081 1375
rect 2143 1313 2149 1375
rect 2075 1307 2149 1313
rect 2475 379 2517 1764
rect 3515 1753 3589 1759
rect 3515 1691 3521 1753
rect 3583 1691 3589 1753
rect 3515 1685 3589 1691
rect 4667 1753 4741 1759
rect 4667 1691 4673 1753
rect 4735 1691 4741 1753
rect 4667 1685 4741 1691
rect 3035 1627 3109 1633
rect 3035 1565 3041 1627
rect 3103 1565 3109 1627
rect 3035 1559 3109 1565
rect 4427 1627 4501 1633
rect 4427 1565 4433 1627
rect 4495 1565 4501 1627
rect 4427 1559 4501 1565
rect 4571 1501 4645 1507
rect 4571 1439 4577 1501
rect 4639 1439 4645 1501
rect 4571 1433 4645 1439
rect 2651 1375 2725 1381
rect 2651 1313 2657 1375
rect 2719 1313 2725 1375
rect 2651 1307 2725 1313
rect 4043 1375 4117 1381
rect 4043 1313 4049 1375
rect 4111 1313 4117 1375
rect 4043 1307 4117 1313
rect 4827 379 4869 1764
rect 5963 1753 6037 1759
rect 5963 1691 5969 1753
rect 6031 1691 6037 1753
rect 5963 1685 6037 1691
rect 5195 1501 5269 1507
rect 5195 1439 5201 1501
rect 5263 1439 5269 1501
rect 5195 1433 5269 1439
rect 5579 1249 5653 1255
rect 5579 1187 5585 1249
rect 5647 1187 5653 1249
rect 5579 1181 5653 1187
rect 6363 379 6405 1764
rect 6827 1249 6901 1255
rect 6827 1187 6833 1249
rect 6895 1187 6901 1249
rect 6827 1181 6901 1187
<< via2 >>
rect 65 1313 127 1375
rect 737 1565 799 1627
rect 1313 1565 1375 1627
rect 1697 1439 1759 1501
rect 2081 1313 2143 1375
rect 3521 1691 3583 1753
rect 4673 1691 4735 1753
rect 3041 1565 3103 1627
rect 4433 1565 4495 1627
rect 4577 1439 4639 1501
rect 2657 1313 2719 1375
rect 4049 1313 4111 1375
rect 5969 1691 6031 1753
rect 5201 1439 5263 1501
rect 5585 1187 5647 1249
rect 6833 1187 6895 1249
<< metal3 >>
rect 3531 1759 6021 1764
rect 3515 1753 6037 1759
rect 3515 1691 3521 1753
rect 3583 1691 4673 1753
rect 4735 1691 5969 1753
rect 6031 1691 6037 1753
rect 3515 1685 6037 1691
rect 3531 1680 6021 1685
rect 747 1633 4485 1638
rect 731 1627 4501 1633
rect 731 1565 737 1627
rect 799 1565 1313 1627
rect 1375 1565 3041 1627
rect 3103 1565 4433 1627
rect 4495 1565 4501 1627
rect 731 1559 4501 1565
rect 747 1554 4485 1559
rect 1707 1507 5253 1512
rect 1691 1501 5269 1507
rect 1691 1439 1697 1501
rect 1759 1439 4577 1501
rect 4639 1439 5201 1501
rect 5263 1439 5269 1501
rect 1691 1433 5269 1439
rect 1707 1428 5253 1433
rect 75 1381 4101 1386
rect 59 1375 4117 1381
rect 59 1313 65 1375
rect 127 1313 2081 1375
rect 2143 1313 2657 1375
rect 2719 1313 4049 1375
rect 4111 1313 4117 1375
rect 59 1307 4117 1313
rect 75 1302 4101 1307
rect 5595 1255 6885 1260
rect 5579 1249 6901 1255
rect 5579 1187 5585 1249
rect 5647 1187 6833 1249
rect 6895 1187 6901 1249
rect 5579 1181 6901 1187
rect 5595 1176 6885 1181
rect 0 294 7488 378
use idx_bleed  BLEED
timestamp 1797455806
transform 1 0 4560 0 1 0
box 0 -126 192 1974
use idx_pair  CLK
timestamp 1797455538
transform 1 0 4752 0 1 0
box 0 -126 1728 1974
use idx_pair  PASS
timestamp 1797455538
transform 1 0 864 0 1 0
box 0 -126 1728 1974
use idx_rload  RL
timestamp 1797455538
transform 1 0 0 0 1 0
box 0 -126 864 1974
use idx_pair_sp  STORE
timestamp 1797455539
transform 1 0 2592 0 1 0
box 0 -126 1968 1974
use idx_tail  TAIL
timestamp 1797455539
transform 1 0 6480 0 1 0
box 0 -126 1008 1974
<< labels >>
rlabel metal1 0 1722 7488 1974 0 VCC
port 1 nsew power default
rlabel metal1 0 -126 7488 126 0 VEE
port 2 nsew ground default
rlabel metal3 0 294 7488 378 0 BIAS
port 3 nsew power default
rlabel metal2 939 379 981 1764 0 D
port 4 nsew signal default
rlabel metal2 2475 379 2517 1764 0 DN
port 5 nsew signal default
rlabel metal2 4827 379 4869 1764 0 CK
port 6 nsew signal default
rlabel metal2 6363 379 6405 1764 0 CKN
port 7 nsew signal default
rlabel metal2 54 1100 138 1764 0 Q
port 8 nsew signal default
rlabel metal2 726 1100 810 1764 0 QN
port 9 nsew signal default
<< properties >>
string FIXED_BBOX 0 0 7488 1848
string LEFclass CORE
string LEFsite IdivexSite
string LEFsymmetry X
<< end >>
