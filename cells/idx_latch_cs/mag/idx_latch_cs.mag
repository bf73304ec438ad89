magic
tech ihp-sg13g2
timestamp 1797397532
<< checkpaint >>
rect -1000 -1126 15112 2974
<< metal1 >>
rect 0 1722 14112 1974
rect 0 -126 14112 126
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
rect 3035 1627 3109 1633
rect 3035 1565 3041 1627
rect 3103 1565 3109 1627
rect 3035 1559 3109 1565
rect 4187 1627 4261 1633
rect 4187 1565 4193 1627
rect 4255 1565 4261 1627
rect 4187 1559 4261 1565
rect 2651 1375 2725 1381
rect 2651 1313 2657 1375
rect 2719 1313 2725 1375
rect 2651 1307 2725 1313
rect 3803 1375 3877 1381
rect 3803 1313 3809 1375
rect 3871 1313 3877 1375
rect 3803 1307 3877 1313
rect 4395 379 4437 1764
rect 5531 1753 5605 1759
rect 5531 1691 5537 1753
rect 5599 1691 5605 1753
rect 5531 1685 5605 1691
rect 4763 1501 4837 1507
rect 4763 1439 4769 1501
rect 4831 1439 4837 1501
rect 4763 1433 4837 1439
rect 5147 1249 5221 1255
rect 5147 1187 5153 1249
rect 5215 1187 5221 1249
rect 5147 1181 5221 1187
rect 5931 379 5973 1764
rect 8507 1753 8581 1759
rect 8507 1691 8513 1753
rect 8575 1691 8581 1753
rect 8507 1685 8581 1691
rect 10619 1753 10693 1759
rect 10619 1691 10625 1753
rect 10687 1691 10693 1753
rect 10619 1685 10693 1691
rect 9851 1627 9925 1633
rect 9851 1565 9857 1627
rect 9919 1565 9925 1627
rect 9851 1559 9925 1565
rect 11003 1627 11077 1633
rect 11003 1565 11009 1627
rect 11071 1565 11077 1627
rect 11003 1559 11077 1565
rect 12731 1627 12805 1633
rect 12731 1565 12737 1627
rect 12799 1565 12805 1627
rect 12731 1559 12805 1565
rect 13307 1627 13381 1633
rect 13307 1565 13313 1627
rect 13375 1565 13381 1627
rect 13307 1559 13381 1565
rect 9275 1501 9349 1507
rect 9275 1439 9281 1501
rect 9343 1439 9349 1501
rect 9275 1433 9349 1439
rect 12347 1501 12421 1507
rect 12347 1439 12353 1501
rect 12415 1439 12421 1501
rect 12347 1433 12421 1439
rect 10235 1375 10309 1381
rect 10235 1313 10241 1375
rect 10303 1313 10309 1375
rect 10235 1307 10309 1313
rect 11387 1375 11461 1381
rect 11387 1313 11393 1375
rect 11455 1313 11461 1375
rect 11387 1307 11461 1313
rect 11963 1375 12037 1381
rect 11963 1313 11969 1375
rect 12031 1313 12037 1375
rect 11963 1307 12037 1313
rect 13979 1375 14053 1381
rect 13979 1313 13985 1375
rect 14047 1313 14053 1375
rect 13979 1307 14053 1313
rect 6395 1249 6469 1255
rect 6395 1187 6401 1249
rect 6463 1187 6469 1249
rect 6395 1181 6469 1187
rect 7643 1249 7717 1255
rect 7643 1187 7649 1249
rect 7711 1187 7717 1249
rect 7643 1181 7717 1187
rect 8891 1249 8965 1255
rect 8891 1187 8897 1249
rect 8959 1187 8965 1249
rect 8891 1181 8965 1187
rect 941 71 979 379
rect 2477 134 2515 379
rect 4397 197 4435 379
rect 5933 260 5971 379
rect 8141 260 8179 389
rect 5933 222 8179 260
rect 9677 197 9715 389
rect 4397 159 9715 197
rect 11597 134 11635 389
rect 2477 96 11635 134
rect 13133 71 13171 389
rect 941 33 13171 71
<< via2 >>
rect 65 1313 127 1375
rect 737 1565 799 1627
rect 1313 1565 1375 1627
rect 1697 1439 1759 1501
rect 2081 1313 2143 1375
rect 3425 1691 3487 1753
rect 3041 1565 3103 1627
rect 4193 1565 4255 1627
rect 2657 1313 2719 1375
rect 3809 1313 3871 1375
rect 5537 1691 5599 1753
rect 4769 1439 4831 1501
rect 5153 1187 5215 1249
rect 8513 1691 8575 1753
rect 10625 1691 10687 1753
rect 9857 1565 9919 1627
rect 11009 1565 11071 1627
rect 12737 1565 12799 1627
rect 13313 1565 13375 1627
rect 9281 1439 9343 1501
rect 12353 1439 12415 1501
rect 10241 1313 10303 1375
rect 11393 1313 11455 1375
rect 11969 1313 12031 1375
rect 13985 1313 14047 1375
rect 6401 1187 6463 1249
rect 7649 1187 7711 1249
rect 8897 1187 8959 1249
<< metal3 >>
rect 3435 1759 5589 1764
rect 8523 1759 10677 1764
rect 3419 1753 5605 1759
rect 3419 1691 3425 1753
rect 3487 1691 5537 1753
rect 5599 1691 5605 1753
rect 3419 1685 5605 1691
rect 8507 1753 10693 1759
rect 8507 1691 8513 1753
rect 8575 1691 10625 1753
rect 10687 1691 10693 1753
rect 8507 1685 10693 1691
rect 3435 1680 5589 1685
rect 8523 1680 10677 1685
rect 747 1633 13365 1638
rect 731 1627 13381 1633
rect 731 1565 737 1627
rect 799 1565 1313 1627
rect 1375 1565 3041 1627
rect 3103 1565 4193 1627
rect 4255 1565 9857 1627
rect 9919 1565 11009 1627
rect 11071 1565 12737 1627
rect 12799 1565 13313 1627
rect 13375 1565 13381 1627
rect 731 1559 13381 1565
rect 747 1554 13365 1559
rect 1707 1507 4821 1512
rect 9291 1507 12405 1512
rect 1691 1501 4837 1507
rect 1691 1439 1697 1501
rect 1759 1439 4769 1501
rect 4831 1439 4837 1501
rect 1691 1433 4837 1439
rect 9275 1501 12421 1507
rect 9275 1439 9281 1501
rect 9343 1439 12353 1501
rect 12415 1439 12421 1501
rect 9275 1433 12421 1439
rect 1707 1428 4821 1433
rect 9291 1428 12405 1433
rect 75 1381 14037 1386
rect 59 1375 14053 1381
rect 59 1313 65 1375
rect 127 1313 2081 1375
rect 2143 1313 2657 1375
rect 2719 1313 3809 1375
rect 3871 1313 10241 1375
rect 10303 1313 11393 1375
rect 11455 1313 11969 1375
rect 12031 1313 13985 1375
rect 14047 1313 14053 1375
rect 59 1307 14053 1313
rect 75 1302 14037 1307
rect 5163 1255 6453 1260
rect 7659 1255 8949 1260
rect 5147 1249 6469 1255
rect 5147 1187 5153 1249
rect 5215 1187 6401 1249
rect 6463 1187 6469 1249
rect 5147 1181 6469 1187
rect 7643 1249 8965 1255
rect 7643 1187 7649 1249
rect 7711 1187 8897 1249
rect 8959 1187 8965 1249
rect 7643 1181 8965 1187
rect 5163 1176 6453 1181
rect 7659 1176 8949 1181
rect 0 294 14112 378
use idx_pair  CLK1
timestamp 1797397166
transform 1 0 4320 0 1 0
box 0 -126 1728 1974
use idx_pair  CLK2
timestamp 1797397166
transform -1 0 9792 0 1 0
box 0 -126 1728 1974
use idx_pair  PASS1
timestamp 1797397166
transform 1 0 864 0 1 0
box 0 -126 1728 1974
use idx_pair  PASS2
timestamp 1797397166
transform -1 0 13248 0 1 0
box 0 -126 1728 1974
use idx_rload  RL1
timestamp 1797397165
transform 1 0 0 0 1 0
box 0 -126 864 1974
use idx_rload  RL2
timestamp 1797397165
transform -1 0 14112 0 1 0
box 0 -126 864 1974
use idx_pair  STORE1
timestamp 1797397166
transform 1 0 2592 0 1 0
box 0 -126 1728 1974
use idx_pair  STORE2
timestamp 1797397166
transform -1 0 11520 0 1 0
box 0 -126 1728 1974
use idx_tail  TAIL1
timestamp 1797397166
transform 1 0 6048 0 1 0
box 0 -126 1008 1974
use idx_tail  TAIL2
timestamp 1797397166
transform -1 0 8064 0 1 0
box 0 -126 1008 1974
<< labels >>
rlabel metal1 0 1722 14112 1974 0 VCC
port 1 nsew power default
rlabel metal1 0 -126 14112 126 0 VEE
port 2 nsew ground default
rlabel metal3 0 294 14112 378 0 BIAS
port 3 nsew power default
rlabel metal2 939 379 981 1764 0 D
port 4 nsew signal default
rlabel metal2 2475 379 2517 1764 0 DN
port 5 nsew signal default
rlabel metal2 4395 379 4437 1764 0 CK
port 6 nsew signal default
rlabel metal2 5931 379 5973 1764 0 CKN
port 7 nsew signal default
rlabel metal2 54 1100 138 1764 0 Q
port 8 nsew signal default
rlabel metal2 726 1100 810 1764 0 QN
port 9 nsew signal default
<< properties >>
string FIXED_BBOX 0 0 14112 1848
string LEFclass CORE
string LEFsite IdivexSite
string LEFsymmetry X
<< end >>
