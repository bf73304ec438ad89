magic
tech ihp-sg13g2
timestamp 1797399966
<< checkpaint >>
rect -1000 -1126 16360 2974
<< metal1 >>
rect 0 1722 15360 1974
rect 0 -126 15360 126
<< metal2 >>
rect 2667 875 2709 1764
rect 2667 845 2673 875
rect 2703 845 2709 875
rect 2667 379 2709 845
rect 4203 615 4245 1764
rect 7131 1737 7173 1743
rect 7131 1707 7137 1737
rect 7167 1707 7173 1737
rect 7131 1701 7173 1707
rect 6459 1485 6501 1491
rect 6459 1455 6465 1485
rect 6495 1455 6501 1485
rect 6459 1449 6501 1455
rect 4395 1359 4437 1365
rect 4395 1329 4401 1359
rect 4431 1329 4437 1359
rect 4395 1323 4437 1329
rect 5827 1359 5869 1365
rect 5827 1329 5833 1359
rect 5863 1329 5869 1359
rect 5827 1323 5869 1329
rect 7323 1233 7365 1239
rect 7323 1203 7329 1233
rect 7359 1203 7365 1233
rect 7323 1197 7365 1203
rect 8166 703 8250 1764
rect 8406 703 8490 1764
rect 10155 1737 10197 1743
rect 10155 1707 10161 1737
rect 10191 1707 10197 1737
rect 10155 1701 10197 1707
rect 9291 1485 9333 1491
rect 9291 1455 9297 1485
rect 9327 1455 9333 1485
rect 9291 1449 9333 1455
rect 12219 1485 12261 1491
rect 12219 1455 12225 1485
rect 12255 1455 12261 1485
rect 12219 1449 12261 1455
rect 10787 1359 10829 1365
rect 10787 1329 10793 1359
rect 10823 1329 10829 1359
rect 10787 1323 10829 1329
rect 9483 1233 9525 1239
rect 9483 1203 9489 1233
rect 9519 1203 9525 1233
rect 9483 1197 9525 1203
rect 12411 875 12453 881
rect 12411 845 12417 875
rect 12447 845 12453 875
rect 12411 839 12453 845
rect 4203 585 4209 615
rect 4239 585 4245 615
rect 4203 379 4245 585
rect 13947 615 13989 621
rect 13947 585 13953 615
rect 13983 585 13989 615
rect 13947 579 13989 585
<< via2 >>
rect 2673 845 2703 875
rect 7137 1707 7167 1737
rect 6465 1455 6495 1485
rect 4401 1329 4431 1359
rect 5833 1329 5863 1359
rect 7329 1203 7359 1233
rect 10161 1707 10191 1737
rect 9297 1455 9327 1485
rect 12225 1455 12255 1485
rect 10793 1329 10823 1359
rect 9489 1203 9519 1233
rect 12417 845 12447 875
rect 4209 585 4239 615
rect 13953 585 13983 615
<< metal3 >>
rect 7131 1737 7173 1743
rect 7131 1707 7137 1737
rect 7167 1707 7173 1737
rect 7131 1701 7173 1707
rect 10155 1737 10197 1743
rect 10155 1707 10161 1737
rect 10191 1707 10197 1737
rect 10155 1701 10197 1707
rect 6459 1485 6501 1491
rect 6459 1455 6465 1485
rect 6495 1455 6501 1485
rect 6459 1449 6501 1455
rect 9291 1485 9333 1491
rect 9291 1455 9297 1485
rect 9327 1455 9333 1485
rect 9291 1449 9333 1455
rect 12219 1485 12261 1491
rect 12219 1455 12225 1485
rect 12255 1455 12261 1485
rect 12219 1449 12261 1455
rect 4395 1359 4437 1365
rect 4395 1329 4401 1359
rect 4431 1329 4437 1359
rect 4395 1323 4437 1329
rect 5827 1359 5869 1365
rect 5827 1329 5833 1359
rect 5863 1329 5869 1359
rect 5827 1323 5869 1329
rect 10787 1359 10829 1365
rect 10787 1329 10793 1359
rect 10823 1329 10829 1359
rect 10787 1323 10829 1329
rect 7323 1233 7365 1239
rect 7323 1203 7329 1233
rect 7359 1203 7365 1233
rect 7323 1197 7365 1203
rect 9483 1233 9525 1239
rect 9483 1203 9489 1233
rect 9519 1203 9525 1233
rect 9483 1197 9525 1203
rect 2667 875 2709 881
rect 2667 845 2673 875
rect 2703 845 2709 875
rect 2667 839 2709 845
rect 12411 875 12453 881
rect 12411 845 12417 875
rect 12447 845 12453 875
rect 12411 839 12453 845
rect 4203 615 4245 621
rect 4203 585 4209 615
rect 4239 585 4245 615
rect 4203 579 4245 585
rect 13947 615 13989 621
rect 13947 585 13953 615
rect 13983 585 13989 615
rect 13947 579 13989 585
rect 0 294 15360 378
<< via3 >>
rect 7137 1707 7167 1737
rect 10161 1707 10191 1737
rect 6465 1455 6495 1485
rect 9297 1455 9327 1485
rect 12225 1455 12255 1485
rect 4401 1329 4431 1359
rect 5833 1329 5863 1359
rect 10793 1329 10823 1359
rect 7329 1203 7359 1233
rect 9489 1203 9519 1233
rect 2673 845 2703 875
rect 12417 845 12447 875
rect 4209 585 4239 615
rect 13953 585 13983 615
<< metal4 >>
rect 7131 1737 7173 1743
rect 7131 1707 7137 1737
rect 7167 1707 7173 1737
rect 7131 1695 7173 1707
rect 7131 1665 7137 1695
rect 7167 1665 7173 1695
rect 7131 1659 7173 1665
rect 10155 1737 10197 1743
rect 10155 1707 10161 1737
rect 10191 1707 10197 1737
rect 10155 1695 10197 1707
rect 10155 1665 10161 1695
rect 10191 1665 10197 1695
rect 10155 1659 10197 1665
rect 6459 1520 6501 1526
rect 6459 1490 6465 1520
rect 6495 1490 6501 1520
rect 6459 1485 6501 1490
rect 6459 1455 6465 1485
rect 6495 1455 6501 1485
rect 6459 1449 6501 1455
rect 9291 1520 9333 1526
rect 9291 1490 9297 1520
rect 9327 1490 9333 1520
rect 9291 1485 9333 1490
rect 9291 1455 9297 1485
rect 9327 1455 9333 1485
rect 9291 1449 9333 1455
rect 12219 1520 12261 1526
rect 12219 1490 12225 1520
rect 12255 1490 12261 1520
rect 12219 1485 12261 1490
rect 12219 1455 12225 1485
rect 12255 1455 12261 1485
rect 12219 1449 12261 1455
rect 4395 1359 4437 1365
rect 4395 1315 4401 1359
rect 4431 1315 4437 1359
rect 5827 1359 5869 1365
rect 5827 1329 5833 1359
rect 5863 1329 5869 1359
rect 5827 1323 5869 1329
rect 10787 1359 10829 1365
rect 4395 1309 4437 1315
rect 5833 1176 5863 1323
rect 10787 1315 10793 1359
rect 10823 1315 10829 1359
rect 10787 1309 10829 1315
rect 7323 1233 7365 1239
rect 7323 1203 7329 1233
rect 7359 1203 7365 1233
rect 7323 1197 7365 1203
rect 9483 1233 9525 1239
rect 9483 1203 9489 1233
rect 9519 1203 9525 1233
rect 9483 1197 9525 1203
rect 7329 1176 7359 1197
rect 9489 1176 9519 1197
rect 5827 1170 5869 1176
rect 5827 1140 5833 1170
rect 5863 1140 5869 1170
rect 5827 1134 5869 1140
rect 7323 1170 7365 1176
rect 7323 1140 7329 1170
rect 7359 1140 7365 1170
rect 7323 1134 7365 1140
rect 9483 1170 9525 1176
rect 9483 1140 9489 1170
rect 9519 1140 9525 1170
rect 9483 1134 9525 1140
rect 2663 875 2713 885
rect 2663 845 2673 875
rect 2703 845 2713 875
rect 2663 835 2713 845
rect 12407 875 12457 885
rect 12407 845 12417 875
rect 12447 845 12457 875
rect 12407 835 12457 845
rect 4199 615 4249 625
rect 4199 585 4209 615
rect 4239 585 4249 615
rect 4199 575 4249 585
rect 13943 615 13993 625
rect 13943 585 13953 615
rect 13983 585 13993 615
rect 13943 575 13993 585
<< via4 >>
rect 7137 1665 7167 1695
rect 10161 1665 10191 1695
rect 6465 1490 6495 1520
rect 9297 1490 9327 1520
rect 12225 1490 12255 1520
rect 4401 1329 4431 1345
rect 4401 1315 4431 1329
rect 10793 1329 10823 1345
rect 10793 1315 10823 1329
rect 5833 1140 5863 1170
rect 7329 1140 7359 1170
rect 9489 1140 9519 1170
rect 2673 845 2703 875
rect 12417 845 12447 875
rect 4209 585 4239 615
rect 13953 585 13983 615
<< metal5 >>
rect 7131 1695 7173 1701
rect 10155 1695 10197 1701
rect 7131 1665 7137 1695
rect 7167 1665 10161 1695
rect 10191 1665 10197 1695
rect 7131 1659 7173 1665
rect 10155 1659 10197 1665
rect 6459 1520 6501 1526
rect 9291 1520 9333 1526
rect 12219 1520 12261 1526
rect 6459 1490 6465 1520
rect 6495 1490 9297 1520
rect 9327 1490 12225 1520
rect 12255 1490 12261 1520
rect 6459 1484 6501 1490
rect 9291 1484 9333 1490
rect 12219 1484 12261 1490
rect 4395 1345 4437 1351
rect 10787 1345 10829 1351
rect 4395 1315 4401 1345
rect 4431 1315 10793 1345
rect 10823 1315 10829 1345
rect 4395 1309 4437 1315
rect 10787 1309 10829 1315
rect 5827 1170 5869 1176
rect 7323 1170 7365 1176
rect 9483 1170 9525 1176
rect 5827 1140 5833 1170
rect 5863 1140 7329 1170
rect 7359 1140 9489 1170
rect 9519 1140 9525 1170
rect 5827 1134 5869 1140
rect 7323 1134 7365 1140
rect 9483 1134 9525 1140
rect 2663 875 12457 885
rect 2663 845 2673 875
rect 2703 845 12417 875
rect 12447 845 12457 875
rect 2663 835 12457 845
rect 4199 615 13993 625
rect 4199 585 4209 615
rect 4239 585 13953 615
rect 13983 585 13993 615
rect 4199 575 13993 585
use idx_bias  BIAS
timestamp 1797397874
transform 1 0 288 0 1 0
box 0 -126 1296 1974
use idx_efbuf  EF
timestamp 1797397874
transform 1 0 7248 0 1 0
box 0 -126 2160 1974
use idx_latch  M
timestamp 1797399917
transform -1 0 7248 0 1 0
box 0 -126 5664 1974
use idx_latch  S
timestamp 1797399917
transform 1 0 9408 0 1 0
box 0 -126 5664 1974
use idx_tap  TL
timestamp 1797397873
transform 1 0 0 0 1 0
box 0 -126 288 1974
use idx_tap  TR
timestamp 1797397873
transform 1 0 15072 0 1 0
box 0 -126 288 1974
<< labels >>
rlabel metal1 0 1722 15360 1974 0 VCC
port 1 nsew power default
rlabel metal1 0 -126 15360 126 0 VEE
port 2 nsew ground default
rlabel metal3 0 294 15360 378 0 BIAS
port 3 nsew power default
rlabel metal2 4203 379 4245 1764 0 CK
port 4 nsew signal default
rlabel metal2 2667 379 2709 1764 0 CKN
port 5 nsew signal default
rlabel metal2 8166 703 8250 1764 0 OUTP
port 6 nsew signal default
rlabel metal2 8406 703 8490 1764 0 OUTN
port 7 nsew signal default
<< properties >>
string FIXED_BBOX 0 0 15360 1848
string LEFclass BLOCK
string LEFsite IdivexSite
string LEFsymmetry X
<< end >>
