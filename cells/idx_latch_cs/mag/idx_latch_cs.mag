magic
tech ihp-sg13g2
timestamp 1797455811
<< checkpaint >>
rect -1000 -1126 15496 2974
<< metal1 >>
rect 0 1722 14496 1974
rect 0 -126 14496 126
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
rect 8699 1753 8773 1759
rect 8699 1691 8705 1753
rect 8767 1691 8773 1753
rect 8699 1685 8773 1691
rect 9995 1753 10069 1759
rect 9995 1691 10001 1753
rect 10063 1691 10069 1753
rect 9995 1685 10069 1691
rect 11003 1753 11077 1759
rect 11003 1691 11009 1753
rect 11071 1691 11077 1753
rect 11003 1685 11077 1691
rect 10235 1627 10309 1633
rect 10235 1565 10241 1627
rect 10303 1565 10309 1627
rect 10235 1559 10309 1565
rect 11387 1627 11461 1633
rect 11387 1565 11393 1627
rect 11455 1565 11461 1627
rect 11387 1559 11461 1565
rect 13115 1627 13189 1633
rect 13115 1565 13121 1627
rect 13183 1565 13189 1627
rect 13115 1559 13189 1565
rect 13691 1627 13765 1633
rect 13691 1565 13697 1627
rect 13759 1565 13765 1627
rect 13691 1559 13765 1565
rect 9467 1501 9541 1507
rect 9467 1439 9473 1501
rect 9535 1439 9541 1501
rect 9467 1433 9541 1439
rect 10091 1501 10165 1507
rect 10091 1439 10097 1501
rect 10159 1439 10165 1501
rect 10091 1433 10165 1439
rect 12731 1501 12805 1507
rect 12731 1439 12737 1501
rect 12799 1439 12805 1501
rect 12731 1433 12805 1439
rect 10619 1375 10693 1381
rect 10619 1313 10625 1375
rect 10687 1313 10693 1375
rect 10619 1307 10693 1313
rect 11771 1375 11845 1381
rect 11771 1313 11777 1375
rect 11839 1313 11845 1375
rect 11771 1307 11845 1313
rect 12347 1375 12421 1381
rect 12347 1313 12353 1375
rect 12415 1313 12421 1375
rect 12347 1307 12421 1313
rect 14363 1375 14437 1381
rect 14363 1313 14369 1375
rect 14431 1313 14437 1375
rect 14363 1307 14437 1313
rect 6587 1249 6661 1255
rect 6587 1187 6593 1249
rect 6655 1187 6661 1249
rect 6587 1181 6661 1187
rect 7835 1249 7909 1255
rect 7835 1187 7841 1249
rect 7903 1187 7909 1249
rect 7835 1181 7909 1187
rect 9083 1249 9157 1255
rect 9083 1187 9089 1249
rect 9151 1187 9157 1249
rect 9083 1181 9157 1187
rect 941 71 979 379
rect 2477 134 2515 379
rect 4589 197 4627 379
rect 6125 260 6163 379
rect 8333 260 8371 389
rect 6125 222 8371 260
rect 9869 197 9907 389
rect 4589 159 9907 197
rect 11981 134 12019 389
rect 2477 96 12019 134
rect 13517 71 13555 389
rect 941 33 13555 71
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
rect 8705 1691 8767 1753
rect 10001 1691 10063 1753
rect 11009 1691 11071 1753
rect 10241 1565 10303 1627
rect 11393 1565 11455 1627
rect 13121 1565 13183 1627
rect 13697 1565 13759 1627
rect 9473 1439 9535 1501
rect 10097 1439 10159 1501
rect 12737 1439 12799 1501
rect 10625 1313 10687 1375
rect 11777 1313 11839 1375
rect 12353 1313 12415 1375
rect 14369 1313 14431 1375
rect 6593 1187 6655 1249
rect 7841 1187 7903 1249
rect 9089 1187 9151 1249
<< metal3 >>
rect 3435 1759 5781 1764
rect 8715 1759 11061 1764
rect 3419 1753 5797 1759
rect 3419 1691 3425 1753
rect 3487 1691 4433 1753
rect 4495 1691 5729 1753
rect 5791 1691 5797 1753
rect 3419 1685 5797 1691
rect 8699 1753 11077 1759
rect 8699 1691 8705 1753
rect 8767 1691 10001 1753
rect 10063 1691 11009 1753
rect 11071 1691 11077 1753
rect 8699 1685 11077 1691
rect 3435 1680 5781 1685
rect 8715 1680 11061 1685
rect 747 1633 13749 1638
rect 731 1627 13765 1633
rect 731 1565 737 1627
rect 799 1565 1313 1627
rect 1375 1565 3041 1627
rect 3103 1565 4193 1627
rect 4255 1565 10241 1627
rect 10303 1565 11393 1627
rect 11455 1565 13121 1627
rect 13183 1565 13697 1627
rect 13759 1565 13765 1627
rect 731 1559 13765 1565
rect 747 1554 13749 1559
rect 1707 1507 5013 1512
rect 9483 1507 12789 1512
rect 1691 1501 5029 1507
rect 1691 1439 1697 1501
rect 1759 1439 4337 1501
rect 4399 1439 4961 1501
rect 5023 1439 5029 1501
rect 1691 1433 5029 1439
rect 9467 1501 12805 1507
rect 9467 1439 9473 1501
rect 9535 1439 10097 1501
rect 10159 1439 12737 1501
rect 12799 1439 12805 1501
rect 9467 1433 12805 1439
rect 1707 1428 5013 1433
rect 9483 1428 12789 1433
rect 75 1381 14421 1386
rect 59 1375 14437 1381
rect 59 1313 65 1375
rect 127 1313 2081 1375
rect 2143 1313 2657 1375
rect 2719 1313 3809 1375
rect 3871 1313 10625 1375
rect 10687 1313 11777 1375
rect 11839 1313 12353 1375
rect 12415 1313 14369 1375
rect 14431 1313 14437 1375
rect 59 1307 14437 1313
rect 75 1302 14421 1307
rect 5355 1255 6645 1260
rect 7851 1255 9141 1260
rect 5339 1249 6661 1255
rect 5339 1187 5345 1249
rect 5407 1187 6593 1249
rect 6655 1187 6661 1249
rect 5339 1181 6661 1187
rect 7835 1249 9157 1255
rect 7835 1187 7841 1249
rect 7903 1187 9089 1249
rect 9151 1187 9157 1249
rect 7835 1181 9157 1187
rect 5355 1176 6645 1181
rect 7851 1176 9141 1181
rect 0 294 14496 378
use idx_bleed  BLEED1
timestamp 1797455806
transform 1 0 4320 0 1 0
box 0 -126 192 1974
use idx_bleed  BLEED2
timestamp 1797455806
transform -1 0 10176 0 1 0
box 0 -126 192 1974
use idx_pair  CLK1
timestamp 1797455538
transform 1 0 4512 0 1 0
box 0 -126 1728 1974
use idx_pair  CLK2
timestamp 1797455538
transform -1 0 9984 0 1 0
box 0 -126 1728 1974
use idx_pair  PASS1
timestamp 1797455538
transform 1 0 864 0 1 0
box 0 -126 1728 1974
use idx_pair  PASS2
timestamp 1797455538
transform -1 0 13632 0 1 0
box 0 -126 1728 1974
use idx_rload  RL1
timestamp 1797455538
transform 1 0 0 0 1 0
box 0 -126 864 1974
use idx_rload  RL2
timestamp 1797455538
transform -1 0 14496 0 1 0
box 0 -126 864 1974
use idx_pair  STORE1
timestamp 1797455538
transform 1 0 2592 0 1 0
box 0 -126 1728 1974
use idx_pair  STORE2
timestamp 1797455538
transform -1 0 11904 0 1 0
box 0 -126 1728 1974
use idx_tail  TAIL1
timestamp 1797455539
transform 1 0 6240 0 1 0
box 0 -126 1008 1974
use idx_tail  TAIL2
timestamp 1797455539
transform -1 0 8256 0 1 0
box 0 -126 1008 1974
<< labels >>
rlabel metal1 0 1722 14496 1974 0 VCC
port 1 nsew power default
rlabel metal1 0 -126 14496 126 0 VEE
port 2 nsew ground default
rlabel metal3 0 294 14496 378 0 BIAS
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
string FIXED_BBOX 0 0 14496 1848
string LEFclass CORE
string LEFsite IdivexSite
string LEFsymmetry X
<< end >>
