magic
tech ihp-sg13g2
timestamp 1797455810
<< checkpaint >>
rect -1000 -1126 8248 2974
<< metal1 >>
rect 0 1722 7248 1974
rect 0 -126 7248 126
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
rect 3419 1753 3493 1759
rect 3419 1691 3425 1753
rect 3487 1691 3493 1753
rect 3419 1685 3493 1691
rect 4427 1753 4501 1759
rect 4427 1691 4433 1753
rect 4495 1691 4501 1753
rect 4427 1685 4501 1691
rect 3035 1627 3109 1633
rect 3035 1565 3041 1627
rect 3103 1565 3109 1627
rect 3035 1559 3109 1565
rect 4187 1627 4261 1633
rect 4187 1565 4193 1627
rect 4255 1565 4261 1627
rect 4187 1559 4261 1565
rect 4331 1501 4405 1507
rect 4331 1439 4337 1501
rect 4399 1439 4405 1501
rect 4331 1433 4405 1439
rect 2651 1375 2725 1381
rect 2651 1313 2657 1375
rect 2719 1313 2725 1375
rect 2651 1307 2725 1313
rect 3803 1375 3877 1381
rect 3803 1313 3809 1375
rect 3871 1313 3877 1375
rect 3803 1307 3877 1313
rect 4587 379 4629 1764
rect 5723 1753 5797 1759
rect 5723 1691 5729 1753
rect 5791 1691 5797 1753
rect 5723 1685 5797 1691
rect 4955 1501 5029 1507
rect 4955 1439 4961 1501
rect 5023 1439 5029 1501
rect 4955 1433 5029 1439
rect 5339 1249 5413 1255
rect 5339 1187 5345 1249
rect 5407 1187 5413 1249
rect 5339 1181 5413 1187
rect 6123 379 6165 1764
rect 6587 1249 6661 1255
rect 6587 1187 6593 1249
rect 6655 1187 6661 1249
rect 6587 1181 6661 1187
<< via2 >>
rect 65 1313 127 1375
rect 737 1565 799 1627
rect 1313 1565 1375 1627
rect 1697 1439 1759 1501
rect 2081 1313 2143 1375
rect 3425 1691 3487 1753
rect 4433 1691 4495 1753
rect 3041 1565 3103 1627
rect 4193 1565 4255 1627
rect 4337 1439 4399 1501
rect 2657 1313 2719 1375
rect 3809 1313 3871 1375
rect 5729 1691 5791 1753
rect 4961 1439 5023 1501
rect 5345 1187 5407 1249
rect 6593 1187 6655 1249
<< metal3 >>
rect 3435 1759 5781 1764
rect 3419 1753 5797 1759
rect 3419 1691 3425 1753
rect 3487 1691 4433 1753
rect 4495 1691 5729 1753
rect 5791 1691 5797 1753
rect 3419 1685 5797 1691
rect 3435 1680 5781 1685
rect 747 1633 4245 1638
rect 731 1627 4261 1633
rect 731 1565 737 1627
rect 799 1565 1313 1627
rect 1375 1565 3041 1627
rect 3103 1565 4193 1627
rect 4255 1565 4261 1627
rect 731 1559 4261 1565
rect 747 1554 4245 1559
rect 1707 1507 5013 1512
rect 1691 1501 5029 1507
rect 1691 1439 1697 1501
rect 1759 1439 4337 1501
rect 4399 1439 4961 1501
rect 5023 1439 5029 1501
rect 1691 1433 5029 1439
rect 1707 1428 5013 1433
rect 75 1381 3861 1386
rect 59 1375 3877 1381
rect 59 1313 65 1375
rect 127 1313 2081 1375
rect 2143 1313 2657 1375
rect 2719 1313 3809 1375
rect 3871 1313 3877 1375
rect 59 1307 3877 1313
rect 75 1302 3861 1307
rect 5355 1255 6645 1260
rect 5339 1249 6661 1255
rect 5339 1187 5345 1249
rect 5407 1187 6593 1249
rect 6655 1187 6661 1249
rect 5339 1181 6661 1187
rect 5355 1176 6645 1181
rect 0 294 7248 378
use idx_bleed  BLEED
timestamp 1797455806
transform 1 0 4320 0 1 0
box 0 -126 192 1974
use idx_pair  CLK
timestamp 1797455538
transform 1 0 4512 0 1 0
box 0 -126 1728 1974
use idx_pair  PASS
timestamp 1797455538
transform 1 0 864 0 1 0
box 0 -126 1728 1974
use idx_rload  RL
timestamp 1797455538
transform 1 0 0 0 1 0
box 0 -126 864 1974
use idx_pair  STORE
timestamp 1797455538
transform 1 0 2592 0 1 0
box 0 -126 1728 1974
use idx_tail  TAIL
timestamp 1797455539
transform 1 0 6240 0 1 0
box 0 -126 1008 1974
<< labels >>
rlabel metal1 0 1722 7248 1974 0 VCC
port 1 nsew power default
rlabel metal1 0 -126 7248 126 0 VEE
port 2 nsew ground default
rlabel metal3 0 294 7248 378 0 BIAS
port 3 nsew power default
rlabel metal2 939 379 981 1764 0 D
port 4 nsew signal default
rlabel metal2 2475 379 2517 1764 0 DN
port 5 nsew signal default
rlabel metal2 4587 379 4629 1764 0 CK
port 6 nsew signal default
rlabel metal2 6123 379 6165 1764 0 CKN
port 7 nsew signal default
rlabel metal2 54 1100 138 1764 0 Q
port 8 nsew signal default
rlabel metal2 726 1100 810 1764 0 QN
port 9 nsew signal default
<< properties >>
string FIXED_BBOX 0 0 7248 1848
string LEFclass CORE
string LEFsite IdivexSite
string LEFsymmetry X
<< end >>
