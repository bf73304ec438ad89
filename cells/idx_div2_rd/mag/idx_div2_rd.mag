magic
tech ihp-sg13g2
timestamp 1797423820
<< checkpaint >>
rect -1000 -1126 35416 2974
<< metal1 >>
rect 0 1722 34416 1974
rect 0 -126 34416 126
<< metal2 >>
rect 2667 1737 2709 1764
rect 2667 1707 2673 1737
rect 2703 1707 2709 1737
rect 2667 379 2709 1707
rect 4203 1233 4245 1764
rect 9723 1737 9765 1743
rect 9723 1707 9729 1737
rect 9759 1707 9765 1737
rect 9723 1701 9765 1707
rect 4395 1611 4437 1617
rect 4395 1581 4401 1611
rect 4431 1581 4437 1611
rect 4395 1575 4437 1581
rect 7851 1485 7893 1491
rect 7851 1455 7857 1485
rect 7887 1455 7893 1485
rect 7851 1449 7893 1455
rect 14907 1485 14949 1491
rect 14907 1455 14913 1485
rect 14943 1455 14949 1485
rect 14907 1449 14949 1455
rect 15579 1485 15621 1491
rect 15579 1455 15585 1485
rect 15615 1455 15621 1485
rect 15579 1449 15621 1455
rect 11451 1359 11493 1365
rect 11451 1329 11457 1359
rect 11487 1329 11493 1359
rect 11451 1323 11493 1329
rect 15963 1359 16005 1365
rect 15963 1329 15969 1359
rect 15999 1329 16005 1359
rect 15963 1323 16005 1329
rect 4203 1203 4209 1233
rect 4239 1203 4245 1233
rect 4203 379 4245 1203
rect 5931 1233 5973 1239
rect 5931 1203 5937 1233
rect 5967 1203 5973 1233
rect 5931 1197 5973 1203
rect 6123 1233 6165 1239
rect 6123 1203 6129 1233
rect 6159 1203 6165 1233
rect 6123 1197 6165 1203
rect 7659 1233 7701 1239
rect 7659 1203 7665 1233
rect 7695 1203 7701 1233
rect 7659 1197 7701 1203
rect 8523 1233 8565 1239
rect 8523 1203 8529 1233
rect 8559 1203 8565 1233
rect 8523 1197 8565 1203
rect 11259 1233 11301 1239
rect 11259 1203 11265 1233
rect 11295 1203 11301 1233
rect 11259 1197 11301 1203
rect 12987 1233 13029 1239
rect 12987 1203 12993 1233
rect 13023 1203 13029 1233
rect 12987 1197 13029 1203
rect 13179 1233 13221 1239
rect 13179 1203 13185 1233
rect 13215 1203 13221 1233
rect 13179 1197 13221 1203
rect 14715 1233 14757 1239
rect 14715 1203 14721 1233
rect 14751 1203 14757 1233
rect 14715 1197 14757 1203
rect 16614 703 16698 1764
rect 16854 703 16938 1764
rect 17547 1485 17589 1491
rect 17547 1455 17553 1485
rect 17583 1455 17589 1485
rect 17547 1449 17589 1455
rect 18123 1233 18165 1239
rect 18123 1203 18129 1233
rect 18159 1203 18165 1233
rect 18123 1197 18165 1203
rect 18774 703 18858 1764
rect 19014 703 19098 1764
rect 29547 1737 29589 1743
rect 29547 1707 29553 1737
rect 29583 1707 29589 1737
rect 29547 1701 29589 1707
rect 24411 1611 24453 1617
rect 24411 1581 24417 1611
rect 24447 1581 24453 1611
rect 24411 1575 24453 1581
rect 31467 1611 31509 1617
rect 31467 1581 31473 1611
rect 31503 1581 31509 1611
rect 31467 1575 31509 1581
rect 19707 1485 19749 1491
rect 19707 1455 19713 1485
rect 19743 1455 19749 1485
rect 19707 1449 19749 1455
rect 20955 1485 20997 1491
rect 20955 1455 20961 1485
rect 20991 1455 20997 1485
rect 20955 1449 20997 1455
rect 25947 1359 25989 1365
rect 25947 1329 25953 1359
rect 25983 1329 25989 1359
rect 25947 1323 25989 1329
rect 33003 1359 33045 1365
rect 33003 1329 33009 1359
rect 33039 1329 33045 1359
rect 33003 1323 33045 1329
rect 20091 1233 20133 1239
rect 20091 1203 20097 1233
rect 20127 1203 20133 1233
rect 20091 1197 20133 1203
rect 20763 1233 20805 1239
rect 20763 1203 20769 1233
rect 20799 1203 20805 1233
rect 20763 1197 20805 1203
rect 22491 1233 22533 1239
rect 22491 1203 22497 1233
rect 22527 1203 22533 1233
rect 22491 1197 22533 1203
rect 22683 1233 22725 1239
rect 22683 1203 22689 1233
rect 22719 1203 22725 1233
rect 22683 1197 22725 1203
rect 24219 1233 24261 1239
rect 24219 1203 24225 1233
rect 24255 1203 24261 1233
rect 24219 1197 24261 1203
rect 27147 1233 27189 1239
rect 27147 1203 27153 1233
rect 27183 1203 27189 1233
rect 27147 1197 27189 1203
rect 27819 1233 27861 1239
rect 27819 1203 27825 1233
rect 27855 1203 27861 1233
rect 27819 1197 27861 1203
rect 28011 1233 28053 1239
rect 28011 1203 28017 1233
rect 28047 1203 28053 1233
rect 28011 1197 28053 1203
rect 29739 1233 29781 1239
rect 29739 1203 29745 1233
rect 29775 1203 29781 1233
rect 29739 1197 29781 1203
rect 31275 1233 31317 1239
rect 31275 1203 31281 1233
rect 31311 1203 31317 1233
rect 31275 1197 31317 1203
<< via2 >>
rect 2673 1707 2703 1737
rect 9729 1707 9759 1737
rect 4401 1581 4431 1611
rect 7857 1455 7887 1485
rect 14913 1455 14943 1485
rect 15585 1455 15615 1485
rect 11457 1329 11487 1359
rect 15969 1329 15999 1359
rect 4209 1203 4239 1233
rect 5937 1203 5967 1233
rect 6129 1203 6159 1233
rect 7665 1203 7695 1233
rect 8529 1203 8559 1233
rect 11265 1203 11295 1233
rect 12993 1203 13023 1233
rect 13185 1203 13215 1233
rect 14721 1203 14751 1233
rect 17553 1455 17583 1485
rect 18129 1203 18159 1233
rect 29553 1707 29583 1737
rect 24417 1581 24447 1611
rect 31473 1581 31503 1611
rect 19713 1455 19743 1485
rect 20961 1455 20991 1485
rect 25953 1329 25983 1359
rect 33009 1329 33039 1359
rect 20097 1203 20127 1233
rect 20769 1203 20799 1233
rect 22497 1203 22527 1233
rect 22689 1203 22719 1233
rect 24225 1203 24255 1233
rect 27153 1203 27183 1233
rect 27825 1203 27855 1233
rect 28017 1203 28047 1233
rect 29745 1203 29775 1233
rect 31281 1203 31311 1233
<< metal3 >>
rect 2667 1737 2709 1743
rect 2667 1707 2673 1737
rect 2703 1707 2709 1737
rect 2667 1701 2709 1707
rect 9723 1737 9765 1743
rect 9723 1707 9729 1737
rect 9759 1707 9765 1737
rect 9723 1701 9765 1707
rect 29547 1737 29589 1743
rect 29547 1707 29553 1737
rect 29583 1707 29589 1737
rect 29547 1701 29589 1707
rect 4395 1611 4437 1617
rect 4395 1581 4401 1611
rect 4431 1581 4437 1611
rect 4395 1575 4437 1581
rect 24411 1611 24453 1617
rect 24411 1581 24417 1611
rect 24447 1581 24453 1611
rect 24411 1575 24453 1581
rect 31467 1611 31509 1617
rect 31467 1581 31473 1611
rect 31503 1581 31509 1611
rect 31467 1575 31509 1581
rect 7851 1485 7893 1491
rect 7851 1455 7857 1485
rect 7887 1455 7893 1485
rect 7851 1449 7893 1455
rect 14907 1485 14949 1491
rect 14907 1455 14913 1485
rect 14943 1455 14949 1485
rect 14907 1449 14949 1455
rect 15579 1485 15621 1491
rect 15579 1455 15585 1485
rect 15615 1455 15621 1485
rect 15579 1449 15621 1455
rect 17547 1485 17589 1491
rect 17547 1455 17553 1485
rect 17583 1455 17589 1485
rect 17547 1449 17589 1455
rect 19707 1485 19749 1491
rect 19707 1455 19713 1485
rect 19743 1455 19749 1485
rect 19707 1449 19749 1455
rect 20955 1485 20997 1491
rect 20955 1455 20961 1485
rect 20991 1455 20997 1485
rect 20955 1449 20997 1455
rect 11451 1359 11493 1365
rect 11451 1329 11457 1359
rect 11487 1329 11493 1359
rect 11451 1323 11493 1329
rect 15963 1359 16005 1365
rect 15963 1329 15969 1359
rect 15999 1329 16005 1359
rect 15963 1323 16005 1329
rect 25947 1359 25989 1365
rect 25947 1329 25953 1359
rect 25983 1329 25989 1359
rect 25947 1323 25989 1329
rect 33003 1359 33045 1365
rect 33003 1329 33009 1359
rect 33039 1329 33045 1359
rect 33003 1323 33045 1329
rect 4203 1233 4245 1239
rect 4203 1203 4209 1233
rect 4239 1203 4245 1233
rect 4203 1197 4245 1203
rect 5931 1233 5973 1239
rect 5931 1203 5937 1233
rect 5967 1203 5973 1233
rect 5931 1197 5973 1203
rect 6123 1233 6165 1239
rect 6123 1203 6129 1233
rect 6159 1203 6165 1233
rect 6123 1197 6165 1203
rect 7659 1233 7701 1239
rect 7659 1203 7665 1233
rect 7695 1203 7701 1233
rect 7659 1197 7701 1203
rect 8523 1233 8565 1239
rect 8523 1203 8529 1233
rect 8559 1203 8565 1233
rect 8523 1197 8565 1203
rect 11259 1233 11301 1239
rect 11259 1203 11265 1233
rect 11295 1203 11301 1233
rect 11259 1197 11301 1203
rect 12987 1233 13029 1239
rect 12987 1203 12993 1233
rect 13023 1203 13029 1233
rect 12987 1197 13029 1203
rect 13179 1233 13221 1239
rect 13179 1203 13185 1233
rect 13215 1203 13221 1233
rect 13179 1197 13221 1203
rect 14715 1233 14757 1239
rect 14715 1203 14721 1233
rect 14751 1203 14757 1233
rect 14715 1197 14757 1203
rect 18123 1233 18165 1239
rect 18123 1203 18129 1233
rect 18159 1203 18165 1233
rect 18123 1197 18165 1203
rect 20091 1233 20133 1239
rect 20091 1203 20097 1233
rect 20127 1203 20133 1233
rect 20091 1197 20133 1203
rect 20763 1233 20805 1239
rect 20763 1203 20769 1233
rect 20799 1203 20805 1233
rect 20763 1197 20805 1203
rect 22491 1233 22533 1239
rect 22491 1203 22497 1233
rect 22527 1203 22533 1233
rect 22491 1197 22533 1203
rect 22683 1233 22725 1239
rect 22683 1203 22689 1233
rect 22719 1203 22725 1233
rect 22683 1197 22725 1203
rect 24219 1233 24261 1239
rect 24219 1203 24225 1233
rect 24255 1203 24261 1233
rect 24219 1197 24261 1203
rect 27147 1233 27189 1239
rect 27147 1203 27153 1233
rect 27183 1203 27189 1233
rect 27147 1197 27189 1203
rect 27819 1233 27861 1239
rect 27819 1203 27825 1233
rect 27855 1203 27861 1233
rect 27819 1197 27861 1203
rect 28011 1233 28053 1239
rect 28011 1203 28017 1233
rect 28047 1203 28053 1233
rect 28011 1197 28053 1203
rect 29739 1233 29781 1239
rect 29739 1203 29745 1233
rect 29775 1203 29781 1233
rect 29739 1197 29781 1203
rect 31275 1233 31317 1239
rect 31275 1203 31281 1233
rect 31311 1203 31317 1233
rect 31275 1197 31317 1203
rect 0 294 34416 378
<< via3 >>
rect 2673 1707 2703 1737
rect 9729 1707 9759 1737
rect 29553 1707 29583 1737
rect 4401 1581 4431 1611
rect 24417 1581 24447 1611
rect 31473 1581 31503 1611
rect 7857 1455 7887 1485
rect 14913 1455 14943 1485
rect 15585 1455 15615 1485
rect 17553 1455 17583 1485
rect 19713 1455 19743 1485
rect 20961 1455 20991 1485
rect 11457 1329 11487 1359
rect 15969 1329 15999 1359
rect 25953 1329 25983 1359
rect 33009 1329 33039 1359
rect 4209 1203 4239 1233
rect 5937 1203 5967 1233
rect 6129 1203 6159 1233
rect 7665 1203 7695 1233
rect 8529 1203 8559 1233
rect 11265 1203 11295 1233
rect 12993 1203 13023 1233
rect 13185 1203 13215 1233
rect 14721 1203 14751 1233
rect 18129 1203 18159 1233
rect 20097 1203 20127 1233
rect 20769 1203 20799 1233
rect 22497 1203 22527 1233
rect 22689 1203 22719 1233
rect 24225 1203 24255 1233
rect 27153 1203 27183 1233
rect 27825 1203 27855 1233
rect 28017 1203 28047 1233
rect 29745 1203 29775 1233
rect 31281 1203 31311 1233
<< metal4 >>
rect 2663 1737 2713 1747
rect 2663 1707 2673 1737
rect 2703 1707 2713 1737
rect 2663 1695 2713 1707
rect 2663 1665 2673 1695
rect 2703 1665 2713 1695
rect 2663 1655 2713 1665
rect 9719 1737 9769 1747
rect 9719 1707 9729 1737
rect 9759 1707 9769 1737
rect 9719 1695 9769 1707
rect 29543 1737 29593 1747
rect 29543 1707 29553 1737
rect 29583 1707 29593 1737
rect 9719 1665 9729 1695
rect 9759 1665 9769 1695
rect 9719 1655 9769 1665
rect 24407 1695 24457 1705
rect 24407 1665 24417 1695
rect 24447 1665 24457 1695
rect 4391 1611 4441 1621
rect 4391 1560 4401 1611
rect 4431 1560 4441 1611
rect 24407 1611 24457 1665
rect 4391 1550 4441 1560
rect 14903 1590 14953 1600
rect 14903 1560 14913 1590
rect 14943 1560 14953 1590
rect 7847 1485 7897 1495
rect 7847 1455 7857 1485
rect 7887 1455 7897 1485
rect 7847 1445 7897 1455
rect 11447 1485 11497 1495
rect 11447 1455 11457 1485
rect 11487 1455 11497 1485
rect 5927 1380 5977 1390
rect 5927 1350 5937 1380
rect 5967 1350 5977 1380
rect 4199 1233 4249 1243
rect 4199 1203 4209 1233
rect 4239 1203 4249 1233
rect 4199 1170 4249 1203
rect 5927 1233 5977 1350
rect 11447 1359 11497 1455
rect 14903 1485 14953 1560
rect 19703 1590 19753 1600
rect 19703 1560 19713 1590
rect 19743 1560 19753 1590
rect 24407 1581 24417 1611
rect 24447 1581 24457 1611
rect 24407 1571 24457 1581
rect 29543 1590 29593 1707
rect 14903 1455 14913 1485
rect 14943 1455 14953 1485
rect 14903 1445 14953 1455
rect 15575 1485 15625 1495
rect 15575 1455 15585 1485
rect 15615 1455 15625 1485
rect 11447 1329 11457 1359
rect 11487 1329 11497 1359
rect 15575 1380 15625 1455
rect 17543 1485 17593 1495
rect 17543 1455 17553 1485
rect 17583 1455 17593 1485
rect 17543 1445 17593 1455
rect 19703 1485 19753 1560
rect 29543 1560 29553 1590
rect 29583 1560 29593 1590
rect 31463 1695 31513 1705
rect 31463 1665 31473 1695
rect 31503 1665 31513 1695
rect 31463 1611 31513 1665
rect 31463 1581 31473 1611
rect 31503 1581 31513 1611
rect 31463 1571 31513 1581
rect 29543 1550 29593 1560
rect 19703 1455 19713 1485
rect 19743 1455 19753 1485
rect 19703 1445 19753 1455
rect 20951 1485 21001 1495
rect 20951 1455 20961 1485
rect 20991 1455 21001 1485
rect 15575 1350 15585 1380
rect 15615 1350 15625 1380
rect 15575 1340 15625 1350
rect 15959 1380 16009 1390
rect 11447 1319 11497 1329
rect 15959 1329 15969 1380
rect 15999 1329 16009 1380
rect 20951 1380 21001 1455
rect 20951 1350 20961 1380
rect 20991 1350 21001 1380
rect 20951 1340 21001 1350
rect 22487 1485 22537 1495
rect 22487 1455 22497 1485
rect 22527 1455 22537 1485
rect 15959 1319 16009 1329
rect 8519 1275 8569 1285
rect 8519 1245 8529 1275
rect 8559 1245 8569 1275
rect 5927 1203 5937 1233
rect 5967 1203 5977 1233
rect 5927 1193 5977 1203
rect 6119 1233 6169 1243
rect 6119 1203 6129 1233
rect 6159 1203 6169 1233
rect 4199 1140 4209 1170
rect 4239 1140 4249 1170
rect 4199 1130 4249 1140
rect 6119 750 6169 1203
rect 6119 720 6129 750
rect 6159 720 6169 750
rect 6119 710 6169 720
rect 7655 1233 7705 1243
rect 7655 1203 7665 1233
rect 7695 1203 7705 1233
rect 7655 645 7705 1203
rect 8519 1233 8569 1245
rect 12983 1275 13033 1285
rect 12983 1245 12993 1275
rect 13023 1245 13033 1275
rect 8519 1203 8529 1233
rect 8559 1203 8569 1233
rect 8519 1193 8569 1203
rect 11255 1233 11305 1243
rect 11255 1203 11265 1233
rect 11295 1203 11305 1233
rect 11255 1170 11305 1203
rect 12983 1233 13033 1245
rect 18119 1275 18169 1285
rect 18119 1245 18129 1275
rect 18159 1245 18169 1275
rect 12983 1203 12993 1233
rect 13023 1203 13033 1233
rect 12983 1193 13033 1203
rect 13175 1233 13225 1243
rect 13175 1203 13185 1233
rect 13215 1203 13225 1233
rect 11255 1140 11265 1170
rect 11295 1140 11305 1170
rect 11255 1130 11305 1140
rect 7655 615 7665 645
rect 7695 615 7705 645
rect 7655 605 7705 615
rect 13175 540 13225 1203
rect 14711 1233 14761 1243
rect 14711 1203 14721 1233
rect 14751 1203 14761 1233
rect 14711 855 14761 1203
rect 18119 1233 18169 1245
rect 18119 1203 18129 1233
rect 18159 1203 18169 1233
rect 18119 1193 18169 1203
rect 20087 1233 20137 1243
rect 20087 1203 20097 1233
rect 20127 1203 20137 1233
rect 14711 825 14721 855
rect 14751 825 14761 855
rect 14711 815 14761 825
rect 13175 510 13185 540
rect 13215 510 13225 540
rect 13175 500 13225 510
rect 20087 540 20137 1203
rect 20759 1233 20809 1243
rect 20759 1203 20769 1233
rect 20799 1203 20809 1233
rect 20759 645 20809 1203
rect 22487 1233 22537 1455
rect 25943 1359 25993 1369
rect 25943 1329 25953 1359
rect 25983 1329 25993 1359
rect 22487 1203 22497 1233
rect 22527 1203 22537 1233
rect 22487 1193 22537 1203
rect 22679 1233 22729 1243
rect 22679 1203 22689 1233
rect 22719 1203 22729 1233
rect 22679 750 22729 1203
rect 24215 1233 24265 1243
rect 24215 1203 24225 1233
rect 24255 1203 24265 1233
rect 24215 855 24265 1203
rect 25943 1170 25993 1329
rect 32999 1359 33049 1369
rect 32999 1329 33009 1359
rect 33039 1329 33049 1359
rect 28007 1275 28057 1285
rect 28007 1245 28017 1275
rect 28047 1245 28057 1275
rect 25943 1140 25953 1170
rect 25983 1140 25993 1170
rect 25943 1130 25993 1140
rect 27143 1233 27193 1243
rect 27143 1203 27153 1233
rect 27183 1203 27193 1233
rect 24215 825 24225 855
rect 24255 825 24265 855
rect 24215 815 24265 825
rect 22679 720 22689 750
rect 22719 720 22729 750
rect 22679 710 22729 720
rect 27143 750 27193 1203
rect 27815 1233 27865 1243
rect 27815 1203 27825 1233
rect 27855 1203 27865 1233
rect 27815 855 27865 1203
rect 28007 1233 28057 1245
rect 28007 1203 28017 1233
rect 28047 1203 28057 1233
rect 28007 1193 28057 1203
rect 29735 1233 29785 1243
rect 29735 1203 29745 1233
rect 29775 1203 29785 1233
rect 27815 825 27825 855
rect 27855 825 27865 855
rect 27815 815 27865 825
rect 27143 720 27153 750
rect 27183 720 27193 750
rect 27143 710 27193 720
rect 20759 615 20769 645
rect 20799 615 20809 645
rect 20759 605 20809 615
rect 20087 510 20097 540
rect 20127 510 20137 540
rect 20087 500 20137 510
rect 29735 540 29785 1203
rect 31271 1233 31321 1243
rect 31271 1203 31281 1233
rect 31311 1203 31321 1233
rect 31271 645 31321 1203
rect 32999 1170 33049 1329
rect 32999 1140 33009 1170
rect 33039 1140 33049 1170
rect 32999 1130 33049 1140
rect 31271 615 31281 645
rect 31311 615 31321 645
rect 31271 605 31321 615
rect 29735 510 29745 540
rect 29775 510 29785 540
rect 29735 500 29785 510
<< via4 >>
rect 2673 1665 2703 1695
rect 9729 1665 9759 1695
rect 24417 1665 24447 1695
rect 4401 1581 4431 1590
rect 4401 1560 4431 1581
rect 14913 1560 14943 1590
rect 7857 1455 7887 1485
rect 11457 1455 11487 1485
rect 5937 1350 5967 1380
rect 19713 1560 19743 1590
rect 17553 1455 17583 1485
rect 29553 1560 29583 1590
rect 31473 1665 31503 1695
rect 15585 1350 15615 1380
rect 15969 1359 15999 1380
rect 15969 1350 15999 1359
rect 20961 1350 20991 1380
rect 22497 1455 22527 1485
rect 8529 1245 8559 1275
rect 4209 1140 4239 1170
rect 6129 720 6159 750
rect 12993 1245 13023 1275
rect 18129 1245 18159 1275
rect 11265 1140 11295 1170
rect 7665 615 7695 645
rect 14721 825 14751 855
rect 13185 510 13215 540
rect 28017 1245 28047 1275
rect 25953 1140 25983 1170
rect 24225 825 24255 855
rect 22689 720 22719 750
rect 27825 825 27855 855
rect 27153 720 27183 750
rect 20769 615 20799 645
rect 20097 510 20127 540
rect 33009 1140 33039 1170
rect 31281 615 31311 645
rect 29745 510 29775 540
<< metal5 >>
rect 2663 1695 31513 1705
rect 2663 1665 2673 1695
rect 2703 1665 9729 1695
rect 9759 1665 24417 1695
rect 24447 1665 31473 1695
rect 31503 1665 31513 1695
rect 2663 1655 31513 1665
rect 4391 1590 29593 1600
rect 4391 1560 4401 1590
rect 4431 1560 14913 1590
rect 14943 1560 19713 1590
rect 19743 1560 29553 1590
rect 29583 1560 29593 1590
rect 4391 1550 29593 1560
rect 7847 1485 22537 1495
rect 7847 1455 7857 1485
rect 7887 1455 11457 1485
rect 11487 1455 17553 1485
rect 17583 1455 22497 1485
rect 22527 1455 22537 1485
rect 7847 1445 22537 1455
rect 5927 1380 21001 1390
rect 5927 1350 5937 1380
rect 5967 1350 15585 1380
rect 15615 1350 15969 1380
rect 15999 1350 20961 1380
rect 20991 1350 21001 1380
rect 5927 1340 21001 1350
rect 8519 1275 28057 1285
rect 8519 1245 8529 1275
rect 8559 1245 12993 1275
rect 13023 1245 18129 1275
rect 18159 1245 28017 1275
rect 28047 1245 28057 1275
rect 8519 1235 28057 1245
rect 4199 1170 33049 1180
rect 4199 1140 4209 1170
rect 4239 1140 11265 1170
rect 11295 1140 25953 1170
rect 25983 1140 33009 1170
rect 33039 1140 33049 1170
rect 4199 1130 33049 1140
rect 14711 855 27865 865
rect 14711 825 14721 855
rect 14751 825 24225 855
rect 24255 825 27825 855
rect 27855 825 27865 855
rect 14711 815 27865 825
rect 6119 750 27193 760
rect 6119 720 6129 750
rect 6159 720 22689 750
rect 22719 720 27153 750
rect 27183 720 27193 750
rect 6119 710 27193 720
rect 7655 645 31321 655
rect 7655 615 7665 645
rect 7695 615 20769 645
rect 20799 615 31281 645
rect 31311 615 31321 645
rect 7655 605 31321 615
rect 13175 540 29785 550
rect 13175 510 13185 540
rect 13215 510 20097 540
rect 20127 510 29745 540
rect 29775 510 29785 540
rect 13175 500 29785 510
use idx_bias  BIAS
timestamp 1797423719
transform 1 0 288 0 1 0
box 0 -126 1296 1974
use idx_efbuf  EF1
timestamp 1797423719
transform 1 0 15696 0 1 0
box 0 -126 2160 1974
use idx_efbuf  EF2
timestamp 1797423719
transform 1 0 17856 0 1 0
box 0 -126 2160 1974
use idx_latch_rd  MA
timestamp 1797423799
transform -1 0 8640 0 1 0
box 0 -126 7056 1974
use idx_latch_rd  MB
timestamp 1797423799
transform -1 0 15696 0 1 0
box 0 -126 7056 1974
use idx_latch_rd  SA
timestamp 1797423799
transform 1 0 20016 0 1 0
box 0 -126 7056 1974
use idx_latch_rd  SB
timestamp 1797423799
transform 1 0 27072 0 1 0
box 0 -126 7056 1974
use idx_tap  TL
timestamp 1797423719
transform 1 0 0 0 1 0
box 0 -126 288 1974
use idx_tap  TR
timestamp 1797423719
transform 1 0 34128 0 1 0
box 0 -126 288 1974
<< labels >>
rlabel metal1 0 1722 34416 1974 0 VCC
port 1 nsew power default
rlabel metal1 0 -126 34416 126 0 VEE
port 2 nsew ground default
rlabel metal3 0 294 34416 378 0 BIAS
port 3 nsew power default
rlabel metal2 4203 379 4245 1764 0 CK
port 4 nsew signal default
rlabel metal2 2667 379 2709 1764 0 CKN
port 5 nsew signal default
rlabel metal2 16614 703 16698 1764 0 OUTP
port 6 nsew signal default
rlabel metal2 16854 703 16938 1764 0 OUTN
port 7 nsew signal default
rlabel metal2 18774 703 18858 1764 0 OUT2P
port 8 nsew signal default
rlabel metal2 19014 703 19098 1764 0 OUT2N
port 9 nsew signal default
<< properties >>
string FIXED_BBOX 0 0 34416 1848
string LEFclass BLOCK
string LEFsite IdivexSite
string LEFsymmetry X
<< end >>
