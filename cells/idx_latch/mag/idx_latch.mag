magic
tech ihp-sg13g2
timestamp 1797387710
<< checkpaint >>
rect -1000 -1126 7912 2638
<< metal1 >>
rect 0 1386 6912 1638
rect 0 -126 6912 126
<< metal2 >>
rect 27 1485 69 1491
rect 27 1455 33 1485
rect 63 1455 69 1485
rect 27 1100 69 1455
rect 651 1401 693 1491
rect 651 1371 657 1401
rect 687 1371 693 1401
rect 651 1100 693 1371
rect 795 379 837 1491
rect 1947 1485 1989 1491
rect 1947 1455 1953 1485
rect 1983 1455 1989 1485
rect 1947 1449 1989 1455
rect 1179 1401 1221 1407
rect 1179 1371 1185 1401
rect 1215 1371 1221 1401
rect 1179 1365 1221 1371
rect 1563 1317 1605 1323
rect 1563 1287 1569 1317
rect 1599 1287 1605 1317
rect 1563 1281 1605 1287
rect 2379 379 2421 1491
rect 2523 1485 2565 1491
rect 2523 1455 2529 1485
rect 2559 1455 2565 1485
rect 2523 1449 2565 1455
rect 3675 1485 3717 1491
rect 3675 1455 3681 1485
rect 3711 1455 3717 1485
rect 3675 1449 3717 1455
rect 2907 1401 2949 1407
rect 2907 1371 2913 1401
rect 2943 1371 2949 1401
rect 2907 1365 2949 1371
rect 4107 1401 4149 1407
rect 4107 1371 4113 1401
rect 4143 1371 4149 1401
rect 4107 1365 4149 1371
rect 3291 1233 3333 1239
rect 3291 1203 3297 1233
rect 3327 1203 3333 1233
rect 3291 1197 3333 1203
rect 4251 379 4293 1491
rect 4635 1317 4677 1323
rect 4635 1287 4641 1317
rect 4671 1287 4677 1317
rect 4635 1281 4677 1287
rect 5403 1233 5445 1239
rect 5403 1203 5409 1233
rect 5439 1203 5445 1233
rect 5403 1197 5445 1203
rect 5019 1149 5061 1155
rect 5019 1119 5025 1149
rect 5055 1119 5061 1149
rect 5019 1113 5061 1119
rect 5835 379 5877 1491
rect 6267 1149 6309 1155
rect 6267 1119 6273 1149
rect 6303 1119 6309 1149
rect 6267 1113 6309 1119
<< via2 >>
rect 33 1455 63 1485
rect 657 1371 687 1401
rect 1953 1455 1983 1485
rect 1185 1371 1215 1401
rect 1569 1287 1599 1317
rect 2529 1455 2559 1485
rect 3681 1455 3711 1485
rect 2913 1371 2943 1401
rect 4113 1371 4143 1401
rect 3297 1203 3327 1233
rect 4641 1287 4671 1317
rect 5409 1203 5439 1233
rect 5025 1119 5055 1149
rect 6273 1119 6303 1149
<< metal3 >>
rect 27 1485 3717 1491
rect 27 1455 33 1485
rect 63 1455 1953 1485
rect 1983 1455 2529 1485
rect 2559 1455 3681 1485
rect 3711 1455 3717 1485
rect 27 1449 3717 1455
rect 651 1401 4149 1407
rect 651 1371 657 1401
rect 687 1371 1185 1401
rect 1215 1371 2913 1401
rect 2943 1371 4113 1401
rect 4143 1371 4149 1401
rect 651 1365 4149 1371
rect 1563 1317 4677 1323
rect 1563 1287 1569 1317
rect 1599 1287 4641 1317
rect 4671 1287 4677 1317
rect 1563 1281 4677 1287
rect 3291 1233 5445 1239
rect 3291 1203 3297 1233
rect 3327 1203 5409 1233
rect 5439 1203 5445 1233
rect 3291 1197 5445 1203
rect 5019 1149 6309 1155
rect 5019 1119 5025 1149
rect 5055 1119 6273 1149
rect 6303 1119 6309 1149
rect 5019 1113 6309 1119
rect 0 294 6912 378
use idx_pair  CLK
timestamp 1797387708
transform 1 0 4176 0 1 0
box 0 -126 1728 1638
use idx_pair  PASS
timestamp 1797387708
transform 1 0 720 0 1 0
box 0 -126 1728 1638
use idx_rload  RL
timestamp 1797387708
transform 1 0 0 0 1 0
box 0 -126 720 1638
use idx_pair  STORE
timestamp 1797387708
transform 1 0 2448 0 1 0
box 0 -126 1728 1638
use idx_tail  TAIL
timestamp 1797387708
transform 1 0 5904 0 1 0
box 0 -126 1008 1638
<< labels >>
rlabel metal1 0 1386 6912 1638 0 VCC
port 1 nsew power default
rlabel metal1 0 -126 6912 126 0 VEE
port 2 nsew ground default
rlabel metal3 0 294 6912 378 0 BIAS
port 3 nsew power default
rlabel metal2 795 379 837 1491 0 D
port 4 nsew signal default
rlabel metal2 2379 379 2421 1491 0 DN
port 5 nsew signal default
rlabel metal2 4251 379 4293 1491 0 CK
port 6 nsew signal default
rlabel metal2 5835 379 5877 1491 0 CKN
port 7 nsew signal default
rlabel metal2 27 1100 69 1491 0 Q
port 8 nsew signal default
rlabel metal2 651 1100 693 1491 0 QN
port 9 nsew signal default
<< properties >>
string FIXED_BBOX 0 0 6912 1512
string LEFclass CORE
string LEFsite IdivexSite
string LEFsymmetry X
<< end >>
