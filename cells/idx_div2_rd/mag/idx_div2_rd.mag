magic
tech ihp-sg13g2
timestamp 1797455811
<< checkpaint >>
rect -1000 -1126 36184 2974
<< metal1 >>
rect 0 1722 35184 1974
rect 0 -126 35184 126
<< metal2 >>
rect 2667 1737 2709 1764
rect 2667 1707 2673 1737
rect 2703 1707 2709 1737
rect 2667 379 2709 1707
rect 4203 1233 4245 1764
rect 9915 1737 9957 1743
rect 9915 1707 9921 1737
rect 9951 1707 9957 1737
rect 9915 1701 9957 1707
rect 4587 1611 4629 1617
rect 4587 1581 4593 1611
rect 4623 1581 4629 1611
rect 4587 1575 4629 1581
rect 8043 1485 8085 1491
rect 8043 1455 8049 1485
rect 8079 1455 8085 1485
rect 8043 1449 8085 1455
rect 15291 1485 15333 1491
rect 15291 1455 15297 1485
rect 15327 1455 15333 1485
rect 15291 1449 15333 1455
rect 15963 1485 16005 1491
rect 15963 1455 15969 1485
rect 15999 1455 16005 1485
rect 15963 1449 16005 1455
rect 11835 1359 11877 1365
rect 11835 1329 11841 1359
rect 11871 1329 11877 1359
rect 11835 1323 11877 1329
rect 16347 1359 16389 1365
rect 16347 1329 16353 1359
rect 16383 1329 16389 1359
rect 16347 1323 16389 1329
rect 4203 1203 4209 1233
rect 4239 1203 4245 1233
rect 4203 379 4245 1203
rect 6123 1233 6165 1239
rect 6123 1203 6129 1233
rect 6159 1203 6165 1233
rect 6123 1197 6165 1203
rect 6315 1233 6357 1239
rect 6315 1203 6321 1233
rect 6351 1203 6357 1233
rect 6315 1197 6357 1203
rect 7851 1233 7893 1239
rect 7851 1203 7857 1233
rect 7887 1203 7893 1233
rect 7851 1197 7893 1203
rect 8715 1233 8757 1239
rect 8715 1203 8721 1233
rect 8751 1203 8757 1233
rect 8715 1197 8757 1203
rect 11451 1233 11493 1239
rect 11451 1203 11457 1233
rect 11487 1203 11493 1233
rect 11451 1197 11493 1203
rect 13371 1233 13413 1239
rect 13371 1203 13377 1233
rect 13407 1203 13413 1233
rect 13371 1197 13413 1203
rect 13563 1233 13605 1239
rect 13563 1203 13569 1233
rect 13599 1203 13605 1233
rect 13563 1197 13605 1203
rect 15099 1233 15141 1239
rect 15099 1203 15105 1233
rect 15135 1203 15141 1233
rect 15099 1197 15141 1203
rect 16998 703 17082 1764
rect 17238 703 17322 1764
rect 17931 1485 17973 1491
rect 17931 1455 17937 1485
rect 17967 1455 17973 1485
rect 17931 1449 17973 1455
rect 18507 1233 18549 1239
rect 18507 1203 18513 1233
rect 18543 1203 18549 1233
rect 18507 1197 18549 1203
rect 19158 703 19242 1764
rect 19398 703 19482 1764
rect 30123 1737 30165 1743
rect 30123 1707 30129 1737
rect 30159 1707 30165 1737
rect 30123 1701 30165 1707
rect 24987 1611 25029 1617
rect 24987 1581 24993 1611
rect 25023 1581 25029 1611
rect 24987 1575 25029 1581
rect 32235 1611 32277 1617
rect 32235 1581 32241 1611
rect 32271 1581 32277 1611
rect 32235 1575 32277 1581
rect 20091 1485 20133 1491
rect 20091 1455 20097 1485
rect 20127 1455 20133 1485
rect 20091 1449 20133 1455
rect 21339 1485 21381 1491
rect 21339 1455 21345 1485
rect 21375 1455 21381 1485
rect 21339 1449 21381 1455
rect 26523 1359 26565 1365
rect 26523 1329 26529 1359
rect 26559 1329 26565 1359
rect 26523 1323 26565 1329
rect 33771 1359 33813 1365
rect 33771 1329 33777 1359
rect 33807 1329 33813 1359
rect 33771 1323 33813 1329
rect 20475 1233 20517 1239
rect 20475 1203 20481 1233
rect 20511 1203 20517 1233
rect 20475 1197 20517 1203
rect 21147 1233 21189 1239
rect 21147 1203 21153 1233
rect 21183 1203 21189 1233
rect 21147 1197 21189 1203
rect 22875 1233 22917 1239
rect 22875 1203 22881 1233
rect 22911 1203 22917 1233
rect 22875 1197 22917 1203
rect 23067 1233 23109 1239
rect 23067 1203 23073 1233
rect 23103 1203 23109 1233
rect 23067 1197 23109 1203
rect 24603 1233 24645 1239
rect 24603 1203 24609 1233
rect 24639 1203 24645 1233
rect 24603 1197 24645 1203
rect 27723 1233 27765 1239
rect 27723 1203 27729 1233
rect 27759 1203 27765 1233
rect 27723 1197 27765 1203
rect 28395 1233 28437 1239
rect 28395 1203 28401 1233
rect 28431 1203 28437 1233
rect 28395 1197 28437 1203
rect 28587 1233 28629 1239
rect 28587 1203 28593 1233
rect 28623 1203 28629 1233
rect 28587 1197 28629 1203
rect 30315 1233 30357 1239
rect 30315 1203 30321 1233
rect 30351 1203 30357 1233
rect 30315 1197 30357 1203
rect 31851 1233 31893 1239
rect 31851 1203 31857 1233
rect 31887 1203 31893 1233
rect 31851 1197 31893 1203
<< via2 >>
rect 2673 1707 2703 1737
rect 9921 1707 9951 1737
rect 4593 1581 4623 1611
rect 8049 1455 8079 1485
rect 15297 1455 15327 1485
rect 15969 1455 15999 1485
rect 11841 1329 11871 1359
rect 16353 1329 16383 1359
rect 4209 1203 4239 1233
rect 6129 1203 6159 1233
rect 6321 1203 6351 1233
rect 7857 1203 7887 1233
rect 8721 1203 8751 1233
rect 11457 1203 11487 1233
rect 13377 1203 13407 1233
rect 13569 1203 13599 1233
rect 15105 1203 15135 1233
rect 17937 1455 17967 1485
rect 18513 1203 18543 1233
rect 30129 1707 30159 1737
rect 24993 1581 25023 1611
rect 32241 1581 32271 1611
rect 20097 1455 20127 1485
rect 21345 1455 21375 1485
rect 26529 1329 26559 1359
rect 33777 1329 33807 1359
rect 20481 1203 20511 1233
rect 21153 1203 21183 1233
rect 22881 1203 22911 1233
rect 23073 1203 23103 1233
rect 24609 1203 24639 1233
rect 27729 1203 27759 1233
rect 28401 1203 28431 1233
rect 28593 1203 28623 1233
rect 30321 1203 30351 1233
rect 31857 1203 31887 1233
<< metal3 >>
rect 2667 1737 2709 1743
rect 2667 1707 2673 1737
rect 2703 1707 2709 1737
rect 2667 1701 2709 1707
rect 9915 1737 9957 1743
rect 9915 1707 9921 1737
rect 9951 1707 9957 1737
rect 9915 1701 9957 1707
rect 30123 1737 30165 1743
rect 30123 1707 30129 1737
rect 30159 1707 30165 1737
rect 30123 1701 30165 1707
rect 4587 1611 4629 1617
rect 4587 1581 4593 1611
rect 4623 1581 4629 1611
rect 4587 1575 4629 1581
rect 24987 1611 25029 1617
rect 24987 1581 24993 1611
rect 25023 1581 25029 1611
rect 24987 1575 25029 1581
rect 32235 1611 32277 1617
rect 32235 1581 32241 1611
rect 32271 1581 32277 1611
rect 32235 1575 32277 1581
rect 8043 1485 8085 1491
rect 8043 1455 8049 1485
rect 8079 1455 8085 1485
rect 8043 1449 8085 1455
rect 15291 1485 15333 1491
rect 15291 1455 15297 1485
rect 15327 1455 15333 1485
rect 15291 1449 15333 1455
rect 15963 1485 16005 1491
rect 15963 1455 15969 1485
rect 15999 1455 16005 1485
rect 15963 1449 16005 1455
rect 17931 1485 17973 1491
rect 17931 1455 17937 1485
rect 17967 1455 17973 1485
rect 17931 1449 17973 1455
rect 20091 1485 20133 1491
rect 20091 1455 20097 1485
rect 20127 1455 20133 1485
rect 20091 1449 20133 1455
rect 21339 1485 21381 1491
rect 21339 1455 21345 1485
rect 21375 1455 21381 1485
rect 21339 1449 21381 1455
rect 11835 1359 11877 1365
rect 11835 1329 11841 1359
rect 11871 1329 11877 1359
rect 11835 1323 11877 1329
rect 16347 1359 16389 1365
rect 16347 1329 16353 1359
rect 16383 1329 16389 1359
rect 16347 1323 16389 1329
rect 26523 1359 26565 1365
rect 26523 1329 26529 1359
rect 26559 1329 26565 1359
rect 26523 1323 26565 1329
rect 33771 1359 33813 1365
rect 33771 1329 33777 1359
rect 33807 1329 33813 1359
rect 33771 1323 33813 1329
rect 4203 1233 4245 1239
rect 4203 1203 4209 1233
rect 4239 1203 4245 1233
rect 4203 1197 4245 1203
rect 6123 1233 6165 1239
rect 6123 1203 6129 1233
rect 6159 1203 6165 1233
rect 6123 1197 6165 1203
rect 6315 1233 6357 1239
rect 6315 1203 6321 1233
rect 6351 1203 6357 1233
rect 6315 1197 6357 1203
rect 7851 1233 7893 1239
rect 7851 1203 7857 1233
rect 7887 1203 7893 1233
rect 7851 1197 7893 1203
rect 8715 1233 8757 1239
rect 8715 1203 8721 1233
rect 8751 1203 8757 1233
rect 8715 1197 8757 1203
rect 11451 1233 11493 1239
rect 11451 1203 11457 1233
rect 11487 1203 11493 1233
rect 11451 1197 11493 1203
rect 13371 1233 13413 1239
rect 13371 1203 13377 1233
rect 13407 1203 13413 1233
rect 13371 1197 13413 1203
rect 13563 1233 13605 1239
rect 13563 1203 13569 1233
rect 13599 1203 13605 1233
rect 13563 1197 13605 1203
rect 15099 1233 15141 1239
rect 15099 1203 15105 1233
rect 15135 1203 15141 1233
rect 15099 1197 15141 1203
rect 18507 1233 18549 1239
rect 18507 1203 18513 1233
rect 18543 1203 18549 1233
rect 18507 1197 18549 1203
rect 20475 1233 20517 1239
rect 20475 1203 20481 1233
rect 20511 1203 20517 1233
rect 20475 1197 20517 1203
rect 21147 1233 21189 1239
rect 21147 1203 21153 1233
rect 21183 1203 21189 1233
rect 21147 1197 21189 1203
rect 22875 1233 22917 1239
rect 22875 1203 22881 1233
rect 22911 1203 22917 1233
rect 22875 1197 22917 1203
rect 23067 1233 23109 1239
rect 23067 1203 23073 1233
rect 23103 1203 23109 1233
rect 23067 1197 23109 1203
rect 24603 1233 24645 1239
rect 24603 1203 24609 1233
rect 24639 1203 24645 1233
rect 24603 1197 24645 1203
rect 27723 1233 27765 1239
rect 27723 1203 27729 1233
rect 27759 1203 27765 1233
rect 27723 1197 27765 1203
rect 28395 1233 28437 1239
rect 28395 1203 28401 1233
rect 28431 1203 28437 1233
rect 28395 1197 28437 1203
rect 28587 1233 28629 1239
rect 28587 1203 28593 1233
rect 28623 1203 28629 1233
rect 28587 1197 28629 1203
rect 30315 1233 30357 1239
rect 30315 1203 30321 1233
rect 30351 1203 30357 1233
rect 30315 1197 30357 1203
rect 31851 1233 31893 1239
rect 31851 1203 31857 1233
rect 31887 1203 31893 1233
rect 31851 1197 31893 1203
rect 0 294 35184 378
<< via3 >>
rect 2673 1707 2703 1737
rect 9921 1707 9951 1737
rect 30129 1707 30159 1737
rect 4593 1581 4623 1611
rect 24993 1581 25023 1611
rect 32241 1581 32271 1611
rect 8049 1455 8079 1485
rect 15297 1455 15327 1485
rect 15969 1455 15999 1485
rect 17937 1455 17967 1485
rect 20097 1455 20127 1485
rect 21345 1455 21375 1485
rect 11841 1329 11871 1359
rect 16353 1329 16383 1359
rect 26529 1329 26559 1359
rect 33777 1329 33807 1359
rect 4209 1203 4239 1233
rect 6129 1203 6159 1233
rect 6321 1203 6351 1233
rect 7857 1203 7887 1233
rect 8721 1203 8751 1233
rect 11457 1203 11487 1233
rect 13377 1203 13407 1233
rect 13569 1203 13599 1233
rect 15105 1203 15135 1233
rect 18513 1203 18543 1233
rect 20481 1203 20511 1233
rect 21153 1203 21183 1233
rect 22881 1203 22911 1233
rect 23073 1203 23103 1233
rect 24609 1203 24639 1233
rect 27729 1203 27759 1233
rect 28401 1203 28431 1233
rect 28593 1203 28623 1233
rect 30321 1203 30351 1233
rect 31857 1203 31887 1233
<< metal4 >>
rect 2663 1737 2713 1747
rect 2663 1707 2673 1737
rect 2703 1707 2713 1737
rect 2663 1695 2713 1707
rect 2663 1665 2673 1695
rect 2703 1665 2713 1695
rect 2663 1655 2713 1665
rect 9911 1737 9961 1747
rect 9911 1707 9921 1737
rect 9951 1707 9961 1737
rect 9911 1695 9961 1707
rect 30119 1737 30169 1747
rect 30119 1707 30129 1737
rect 30159 1707 30169 1737
rect 9911 1665 9921 1695
rect 9951 1665 9961 1695
rect 9911 1655 9961 1665
rect 24983 1695 25033 1705
rect 24983 1665 24993 1695
rect 25023 1665 25033 1695
rect 4583 1611 4633 1621
rect 4583 1560 4593 1611
rect 4623 1560 4633 1611
rect 24983 1611 25033 1665
rect 4583 1550 4633 1560
rect 15287 1590 15337 1600
rect 15287 1560 15297 1590
rect 15327 1560 15337 1590
rect 8039 1485 8089 1495
rect 8039 1455 8049 1485
rect 8079 1455 8089 1485
rect 8039 1445 8089 1455
rect 11831 1485 11881 1495
rect 11831 1455 11841 1485
rect 11871 1455 11881 1485
rect 6119 1380 6169 1390
rect 6119 1350 6129 1380
rect 6159 1350 6169 1380
rect 4199 1233 4249 1243
rect 4199 1203 4209 1233
rect 4239 1203 4249 1233
rect 4199 1170 4249 1203
rect 6119 1233 6169 1350
rect 11831 1359 11881 1455
rect 15287 1485 15337 1560
rect 20087 1590 20137 1600
rect 20087 1560 20097 1590
rect 20127 1560 20137 1590
rect 24983 1581 24993 1611
rect 25023 1581 25033 1611
rect 24983 1571 25033 1581
rect 30119 1590 30169 1707
rect 15287 1455 15297 1485
rect 15327 1455 15337 1485
rect 15287 1445 15337 1455
rect 15959 1485 16009 1495
rect 15959 1455 15969 1485
rect 15999 1455 16009 1485
rect 11831 1329 11841 1359
rect 11871 1329 11881 1359
rect 15959 1380 16009 1455
rect 17927 1485 17977 1495
rect 17927 1455 17937 1485
rect 17967 1455 17977 1485
rect 17927 1445 17977 1455
rect 20087 1485 20137 1560
rect 30119 1560 30129 1590
rect 30159 1560 30169 1590
rect 32231 1695 32281 1705
rect 32231 1665 32241 1695
rect 32271 1665 32281 1695
rect 32231 1611 32281 1665
rect 32231 1581 32241 1611
rect 32271 1581 32281 1611
rect 32231 1571 32281 1581
rect 30119 1550 30169 1560
rect 20087 1455 20097 1485
rect 20127 1455 20137 1485
rect 20087 1445 20137 1455
rect 21335 1485 21385 1495
rect 21335 1455 21345 1485
rect 21375 1455 21385 1485
rect 15959 1350 15969 1380
rect 15999 1350 16009 1380
rect 15959 1340 16009 1350
rect 16343 1380 16393 1390
rect 11831 1319 11881 1329
rect 16343 1329 16353 1380
rect 16383 1329 16393 1380
rect 21335 1380 21385 1455
rect 21335 1350 21345 1380
rect 21375 1350 21385 1380
rect 21335 1340 21385 1350
rect 22871 1485 22921 1495
rect 22871 1455 22881 1485
rect 22911 1455 22921 1485
rect 16343 1319 16393 1329
rect 8711 1275 8761 1285
rect 8711 1245 8721 1275
rect 8751 1245 8761 1275
rect 6119 1203 6129 1233
rect 6159 1203 6169 1233
rect 6119 1193 6169 1203
rect 6311 1233 6361 1243
rect 6311 1203 6321 1233
rect 6351 1203 6361 1233
rect 4199 1140 4209 1170
rect 4239 1140 4249 1170
rect 4199 1130 4249 1140
rect 6311 750 6361 1203
rect 6311 720 6321 750
rect 6351 720 6361 750
rect 6311 710 6361 720
rect 7847 1233 7897 1243
rect 7847 1203 7857 1233
rect 7887 1203 7897 1233
rect 7847 645 7897 1203
rect 8711 1233 8761 1245
rect 13367 1275 13417 1285
rect 13367 1245 13377 1275
rect 13407 1245 13417 1275
rect 8711 1203 8721 1233
rect 8751 1203 8761 1233
rect 8711 1193 8761 1203
rect 11447 1233 11497 1243
rect 11447 1203 11457 1233
rect 11487 1203 11497 1233
rect 11447 1170 11497 1203
rect 13367 1233 13417 1245
rect 18503 1275 18553 1285
rect 18503 1245 18513 1275
rect 18543 1245 18553 1275
rect 13367 1203 13377 1233
rect 13407 1203 13417 1233
rect 13367 1193 13417 1203
rect 13559 1233 13609 1243
rect 13559 1203 13569 1233
rect 13599 1203 13609 1233
rect 11447 1140 11457 1170
rect 11487 1140 11497 1170
rect 11447 1130 11497 1140
rect 7847 615 7857 645
rect 7887 615 7897 645
rect 7847 605 7897 615
rect 13559 540 13609 1203
rect 15095 1233 15145 1243
rect 15095 1203 15105 1233
rect 15135 1203 15145 1233
rect 15095 855 15145 1203
rect 18503 1233 18553 1245
rect 18503 1203 18513 1233
rect 18543 1203 18553 1233
rect 18503 1193 18553 1203
rect 20471 1233 20521 1243
rect 20471 1203 20481 1233
rect 20511 1203 20521 1233
rect 15095 825 15105 855
rect 15135 825 15145 855
rect 15095 815 15145 825
rect 13559 510 13569 540
rect 13599 510 13609 540
rect 13559 500 13609 510
rect 20471 540 20521 1203
rect 21143 1233 21193 1243
rect 21143 1203 21153 1233
rect 21183 1203 21193 1233
rect 21143 645 21193 1203
rect 22871 1233 22921 1455
rect 26519 1359 26569 1369
rect 26519 1329 26529 1359
rect 26559 1329 26569 1359
rect 22871 1203 22881 1233
rect 22911 1203 22921 1233
rect 22871 1193 22921 1203
rect 23063 1233 23113 1243
rect 23063 1203 23073 1233
rect 23103 1203 23113 1233
rect 23063 750 23113 1203
rect 24599 1233 24649 1243
rect 24599 1203 24609 1233
rect 24639 1203 24649 1233
rect 24599 855 24649 1203
rect 26519 1170 26569 1329
rect 33767 1359 33817 1369
rect 33767 1329 33777 1359
rect 33807 1329 33817 1359
rect 28583 1275 28633 1285
rect 28583 1245 28593 1275
rect 28623 1245 28633 1275
rect 26519 1140 26529 1170
rect 26559 1140 26569 1170
rect 26519 1130 26569 1140
rect 27719 1233 27769 1243
rect 27719 1203 27729 1233
rect 27759 1203 27769 1233
rect 24599 825 24609 855
rect 24639 825 24649 855
rect 24599 815 24649 825
rect 23063 720 23073 750
rect 23103 720 23113 750
rect 23063 710 23113 720
rect 27719 750 27769 1203
rect 28391 1233 28441 1243
rect 28391 1203 28401 1233
rect 28431 1203 28441 1233
rect 28391 855 28441 1203
rect 28583 1233 28633 1245
rect 28583 1203 28593 1233
rect 28623 1203 28633 1233
rect 28583 1193 28633 1203
rect 30311 1233 30361 1243
rect 30311 1203 30321 1233
rect 30351 1203 30361 1233
rect 28391 825 28401 855
rect 28431 825 28441 855
rect 28391 815 28441 825
rect 27719 720 27729 750
rect 27759 720 27769 750
rect 27719 710 27769 720
rect 21143 615 21153 645
rect 21183 615 21193 645
rect 21143 605 21193 615
rect 20471 510 20481 540
rect 20511 510 20521 540
rect 20471 500 20521 510
rect 30311 540 30361 1203
rect 31847 1233 31897 1243
rect 31847 1203 31857 1233
rect 31887 1203 31897 1233
rect 31847 645 31897 1203
rect 33767 1170 33817 1329
rect 33767 1140 33777 1170
rect 33807 1140 33817 1170
rect 33767 1130 33817 1140
rect 31847 615 31857 645
rect 31887 615 31897 645
rect 31847 605 31897 615
rect 30311 510 30321 540
rect 30351 510 30361 540
rect 30311 500 30361 510
<< via4 >>
rect 2673 1665 2703 1695
rect 9921 1665 9951 1695
rect 24993 1665 25023 1695
rect 4593 1581 4623 1590
rect 4593 1560 4623 1581
rect 15297 1560 15327 1590
rect 8049 1455 8079 1485
rect 11841 1455 11871 1485
rect 6129 1350 6159 1380
rect 20097 1560 20127 1590
rect 17937 1455 17967 1485
rect 30129 1560 30159 1590
rect 32241 1665 32271 1695
rect 15969 1350 15999 1380
rect 16353 1359 16383 1380
rect 16353 1350 16383 1359
rect 21345 1350 21375 1380
rect 22881 1455 22911 1485
rect 8721 1245 8751 1275
rect 4209 1140 4239 1170
rect 6321 720 6351 750
rect 13377 1245 13407 1275
rect 18513 1245 18543 1275
rect 11457 1140 11487 1170
rect 7857 615 7887 645
rect 15105 825 15135 855
rect 13569 510 13599 540
rect 28593 1245 28623 1275
rect 26529 1140 26559 1170
rect 24609 825 24639 855
rect 23073 720 23103 750
rect 28401 825 28431 855
rect 27729 720 27759 750
rect 21153 615 21183 645
rect 20481 510 20511 540
rect 33777 1140 33807 1170
rect 31857 615 31887 645
rect 30321 510 30351 540
<< metal5 >>
rect 2663 1695 32281 1705
rect 2663 1665 2673 1695
rect 2703 1665 9921 1695
rect 9951 1665 24993 1695
rect 25023 1665 32241 1695
rect 32271 1665 32281 1695
rect 2663 1655 32281 1665
rect 4583 1590 30169 1600
rect 4583 1560 4593 1590
rect 4623 1560 15297 1590
rect 15327 1560 20097 1590
rect 20127 1560 30129 1590
rect 30159 1560 30169 1590
rect 4583 1550 30169 1560
rect 8039 1485 22921 1495
rect 8039 1455 8049 1485
rect 8079 1455 11841 1485
rect 11871 1455 17937 1485
rect 17967 1455 22881 1485
rect 22911 1455 22921 1485
rect 8039 1445 22921 1455
rect 6119 1380 21385 1390
rect 6119 1350 6129 1380
rect 6159 1350 15969 1380
rect 15999 1350 16353 1380
rect 16383 1350 21345 1380
rect 21375 1350 21385 1380
rect 6119 1340 21385 1350
rect 8711 1275 28633 1285
rect 8711 1245 8721 1275
rect 8751 1245 13377 1275
rect 13407 1245 18513 1275
rect 18543 1245 28593 1275
rect 28623 1245 28633 1275
rect 8711 1235 28633 1245
rect 4199 1170 33817 1180
rect 4199 1140 4209 1170
rect 4239 1140 11457 1170
rect 11487 1140 26529 1170
rect 26559 1140 33777 1170
rect 33807 1140 33817 1170
rect 4199 1130 33817 1140
rect 15095 855 28441 865
rect 15095 825 15105 855
rect 15135 825 24609 855
rect 24639 825 28401 855
rect 28431 825 28441 855
rect 15095 815 28441 825
rect 6311 750 27769 760
rect 6311 720 6321 750
rect 6351 720 23073 750
rect 23103 720 27729 750
rect 27759 720 27769 750
rect 6311 710 27769 720
rect 7847 645 31897 655
rect 7847 615 7857 645
rect 7887 615 21153 645
rect 21183 615 31857 645
rect 31887 615 31897 645
rect 7847 605 31897 615
rect 13559 540 30361 550
rect 13559 510 13569 540
rect 13599 510 20481 540
rect 20511 510 30321 540
rect 30351 510 30361 540
rect 13559 500 30361 510
use idx_bias  BIAS
timestamp 1797455539
transform 1 0 288 0 1 0
box 0 -126 1296 1974
use idx_efbuf  EF1
timestamp 1797455539
transform 1 0 16080 0 1 0
box 0 -126 2160 1974
use idx_efbuf  EF2
timestamp 1797455539
transform 1 0 18240 0 1 0
box 0 -126 2160 1974
use idx_latch_rd  MA
timestamp 1797455810
transform -1 0 8832 0 1 0
box 0 -126 7248 1974
use idx_latch_rd  MB
timestamp 1797455810
transform -1 0 16080 0 1 0
box 0 -126 7248 1974
use idx_latch_rd  SA
timestamp 1797455810
transform 1 0 20400 0 1 0
box 0 -126 7248 1974
use idx_latch_rd  SB
timestamp 1797455810
transform 1 0 27648 0 1 0
box 0 -126 7248 1974
use idx_tap  TL
timestamp 1797455539
transform 1 0 0 0 1 0
box 0 -126 288 1974
use idx_tap  TR
timestamp 1797455539
transform 1 0 34896 0 1 0
box 0 -126 288 1974
<< labels >>
rlabel metal1 0 1722 35184 1974 0 VCC
port 1 nsew power default
rlabel metal1 0 -126 35184 126 0 VEE
port 2 nsew ground default
rlabel metal3 0 294 35184 378 0 BIAS
port 3 nsew power default
rlabel metal2 4203 379 4245 1764 0 CK
port 4 nsew signal default
rlabel metal2 2667 379 2709 1764 0 CKN
port 5 nsew signal default
rlabel metal2 16998 703 17082 1764 0 OUTP
port 6 nsew signal default
rlabel metal2 17238 703 17322 1764 0 OUTN
port 7 nsew signal default
rlabel metal2 19158 703 19242 1764 0 OUT2P
port 8 nsew signal default
rlabel metal2 19398 703 19482 1764 0 OUT2N
port 9 nsew signal default
<< properties >>
string FIXED_BBOX 0 0 35184 1848
string LEFclass BLOCK
string LEFsite IdivexSite
string LEFsymmetry X
<< end >>
