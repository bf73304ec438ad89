magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797423719
<< checkpaint >>
rect -2000 -2252 12464 5948
<< psubdiff >>
rect 72 132 10392 156
rect 72 62 96 132
rect 10368 62 10392 132
rect 72 38 10392 62
<< psubdiffcont >>
rect 306 1060 370 2062
rect 1466 1060 1530 2062
rect 1614 1060 1678 2062
rect 2774 1060 2838 2062
rect 2922 1060 2986 2062
rect 4082 1060 4146 2062
rect 4230 1060 4294 2062
rect 5390 1060 5454 2062
rect 5538 1060 5602 2062
rect 6698 1060 6762 2062
rect 6846 1060 6910 2062
rect 8006 1060 8070 2062
rect 8154 1060 8218 2062
rect 9314 1060 9378 2062
rect 96 62 10368 132
<< metal1 >>
rect 0 3444 10464 3948
rect 793 2744 1043 3444
rect 2101 2744 2351 3444
rect 3409 2744 3659 3444
rect 4717 2744 4967 3444
rect 296 2062 380 2072
rect 296 1060 306 2062
rect 370 1060 380 2062
rect 788 1886 1048 2460
rect 2096 2290 2356 2460
rect 2096 2230 2178 2290
rect 2238 2230 2356 2290
rect 2096 2090 2356 2230
rect 1456 2062 1540 2072
rect 658 1878 1178 1886
rect 658 1754 856 1878
rect 980 1754 1178 1878
rect 658 1676 1178 1754
rect 534 1268 618 1280
rect 534 1208 546 1268
rect 606 1262 618 1268
rect 606 1214 942 1262
rect 606 1208 618 1214
rect 534 1196 618 1208
rect 296 252 380 1060
rect 1456 1060 1466 2062
rect 1530 1060 1540 2062
rect 1456 252 1540 1060
rect 1604 2062 1688 2072
rect 1604 1060 1614 2062
rect 1678 1060 1688 2062
rect 2096 2030 2276 2090
rect 2336 2030 2356 2090
rect 3404 2290 3664 2460
rect 3404 2230 3522 2290
rect 3582 2230 3664 2290
rect 2096 1886 2356 2030
rect 2764 2062 2848 2072
rect 1966 1878 2486 1886
rect 1966 1754 2164 1878
rect 2288 1754 2486 1878
rect 1966 1676 2486 1754
rect 2520 1268 2604 1280
rect 2520 1262 2532 1268
rect 2202 1214 2532 1262
rect 2520 1208 2532 1214
rect 2592 1208 2604 1268
rect 2520 1196 2604 1208
rect 1604 252 1688 1060
rect 2764 1060 2774 2062
rect 2838 1060 2848 2062
rect 2764 252 2848 1060
rect 2912 2062 2996 2072
rect 2912 1060 2922 2062
rect 2986 1060 2996 2062
rect 3404 1886 3664 2230
rect 4072 2062 4156 2072
rect 3274 1878 3794 1886
rect 3274 1754 3472 1878
rect 3596 1754 3794 1878
rect 3274 1676 3794 1754
rect 3156 1268 3240 1280
rect 3156 1208 3168 1268
rect 3228 1262 3240 1268
rect 3228 1214 3558 1262
rect 3228 1208 3240 1214
rect 3156 1196 3240 1208
rect 2912 252 2996 1060
rect 4072 1060 4082 2062
rect 4146 1060 4156 2062
rect 4072 252 4156 1060
rect 4220 2062 4304 2072
rect 4220 1060 4230 2062
rect 4294 1060 4304 2062
rect 4712 1886 4972 2460
rect 5380 2062 5464 2072
rect 4582 1878 5102 1886
rect 4582 1754 4780 1878
rect 4904 1754 5102 1878
rect 4582 1676 5102 1754
rect 5142 1268 5226 1280
rect 5142 1262 5154 1268
rect 4818 1214 5154 1262
rect 5142 1208 5154 1214
rect 5214 1208 5226 1268
rect 5142 1196 5226 1208
rect 4220 252 4304 1060
rect 5380 1060 5390 2062
rect 5454 1060 5464 2062
rect 5380 252 5464 1060
rect 5528 2062 5612 2072
rect 5528 1060 5538 2062
rect 5602 1060 5612 2062
rect 6688 2062 6772 2072
rect 5890 1905 6410 1920
rect 5890 1695 6045 1905
rect 6255 1695 6410 1905
rect 5890 1676 6410 1695
rect 5814 1268 5898 1280
rect 5814 1208 5826 1268
rect 5886 1262 5898 1268
rect 5886 1214 6174 1262
rect 5886 1208 5898 1214
rect 5814 1196 5898 1208
rect 5528 252 5612 1060
rect 6688 1060 6698 2062
rect 6762 1060 6772 2062
rect 6688 252 6772 1060
rect 6836 2062 6920 2072
rect 6836 1060 6846 2062
rect 6910 1060 6920 2062
rect 7996 2062 8080 2072
rect 7198 1905 7718 1920
rect 7198 1695 7353 1905
rect 7563 1695 7718 1905
rect 7198 1676 7718 1695
rect 7734 1268 7818 1280
rect 7734 1262 7746 1268
rect 7434 1214 7746 1262
rect 7734 1208 7746 1214
rect 7806 1208 7818 1268
rect 7734 1196 7818 1208
rect 6836 252 6920 1060
rect 7996 1060 8006 2062
rect 8070 1060 8080 2062
rect 7996 252 8080 1060
rect 8144 2062 8228 2072
rect 8144 1060 8154 2062
rect 8218 1060 8228 2062
rect 9304 2062 9388 2072
rect 8506 1905 9026 1920
rect 8506 1695 8661 1905
rect 8871 1695 9026 1905
rect 8506 1676 9026 1695
rect 8144 252 8228 1060
rect 8706 734 8826 1246
rect 9304 1060 9314 2062
rect 9378 1060 9388 2062
rect 9596 1625 10196 1650
rect 9596 1415 9791 1625
rect 10001 1415 10196 1625
rect 9596 1350 10196 1415
rect 8704 722 8828 734
rect 8704 622 8716 722
rect 8816 622 8828 722
rect 8704 610 8828 622
rect 9304 252 9388 1060
rect 9596 252 10196 330
rect 0 132 10464 252
rect 0 62 96 132
rect 10368 62 10464 132
rect 0 -252 10464 62
<< via1 >>
rect 2178 2230 2238 2290
rect 856 1754 980 1878
rect 546 1208 606 1268
rect 2276 2030 2336 2090
rect 3522 2230 3582 2290
rect 2164 1754 2288 1878
rect 2532 1208 2592 1268
rect 3472 1754 3596 1878
rect 3168 1208 3228 1268
rect 4780 1754 4904 1878
rect 5154 1208 5214 1268
rect 6045 1695 6255 1905
rect 5826 1208 5886 1268
rect 7353 1695 7563 1905
rect 7746 1208 7806 1268
rect 8661 1695 8871 1905
rect 9791 1415 10001 1625
rect 8716 622 8816 722
<< metal2 >>
rect 534 1268 618 3024
rect 2166 2290 2250 3024
rect 2166 2230 2178 2290
rect 2238 2230 2250 2290
rect 2166 2218 2250 2230
rect 3510 2290 3594 3024
rect 3510 2230 3522 2290
rect 3582 2230 3594 2290
rect 3510 2218 3594 2230
rect 2264 2090 2348 2102
rect 3166 2090 3230 2092
rect 2264 2030 2276 2090
rect 2336 2080 3230 2090
rect 2336 2040 3178 2080
rect 3218 2040 3230 2080
rect 2336 2030 3230 2040
rect 2264 2018 2348 2030
rect 3166 2028 3230 2030
rect 844 1886 992 1890
rect 2152 1886 2300 1890
rect 3460 1886 3608 1890
rect 4768 1886 4916 1890
rect 844 1878 2300 1886
rect 844 1754 856 1878
rect 980 1754 2164 1878
rect 2288 1754 2300 1878
rect 844 1746 2300 1754
rect 844 1742 992 1746
rect 2152 1742 2300 1746
rect 2532 1878 4916 1886
rect 2532 1754 3472 1878
rect 3596 1754 4780 1878
rect 4904 1754 4916 1878
rect 2532 1746 4916 1754
rect 801 1571 1035 1583
rect 801 1361 813 1571
rect 1023 1361 1035 1571
rect 801 1349 1035 1361
rect 2109 1571 2343 1583
rect 2109 1361 2121 1571
rect 2331 1361 2343 1571
rect 2109 1349 2343 1361
rect 2532 1280 2592 1746
rect 3460 1742 3608 1746
rect 4768 1742 4916 1746
rect 3417 1571 3651 1583
rect 3166 1378 3230 1390
rect 3166 1338 3178 1378
rect 3218 1338 3230 1378
rect 3417 1361 3429 1571
rect 3639 1361 3651 1571
rect 3417 1349 3651 1361
rect 4725 1571 4959 1583
rect 4725 1361 4737 1571
rect 4947 1361 4959 1571
rect 4725 1349 4959 1361
rect 3166 1326 3230 1338
rect 3168 1280 3228 1326
rect 534 1208 546 1268
rect 606 1208 618 1268
rect 534 1196 618 1208
rect 2520 1268 2604 1280
rect 2520 1208 2532 1268
rect 2592 1208 2604 1268
rect 2520 1196 2604 1208
rect 3156 1268 3240 1280
rect 3156 1208 3168 1268
rect 3228 1208 3240 1268
rect 3156 1196 3240 1208
rect 5142 1268 5226 3024
rect 5142 1208 5154 1268
rect 5214 1208 5226 1268
rect 5142 1196 5226 1208
rect 5814 1268 5898 3528
rect 6020 2095 6280 2110
rect 6020 1695 6045 2095
rect 6255 1695 6280 2095
rect 6020 1680 6280 1695
rect 7328 2095 7588 2110
rect 7328 1695 7353 2095
rect 7563 1695 7588 2095
rect 7328 1680 7588 1695
rect 6150 1583 7458 1596
rect 6150 1571 7575 1583
rect 6150 1361 7353 1571
rect 7563 1361 7575 1571
rect 6150 1349 7575 1361
rect 6150 1336 7458 1349
rect 5814 1208 5826 1268
rect 5886 1208 5898 1268
rect 5814 1196 5898 1208
rect 7734 1268 7818 3528
rect 8636 2095 8896 2110
rect 8636 1695 8661 2095
rect 8871 1695 8896 2095
rect 8636 1680 8896 1695
rect 9766 1625 10026 1650
rect 9766 1596 9791 1625
rect 8866 1415 9791 1596
rect 10001 1415 10026 1625
rect 8866 1336 10026 1415
rect 7734 1208 7746 1268
rect 7806 1208 7818 1268
rect 7734 1196 7818 1208
rect 8704 722 9018 734
rect 8704 622 8716 722
rect 8816 622 8906 722
rect 9006 622 9018 722
rect 8704 610 9018 622
<< via2 >>
rect 3178 2040 3218 2080
rect 813 1361 1023 1571
rect 2121 1361 2331 1571
rect 3178 1338 3218 1378
rect 3429 1361 3639 1571
rect 4737 1361 4947 1571
rect 6045 1905 6255 2095
rect 6045 1885 6255 1905
rect 7353 1905 7563 2095
rect 7353 1885 7563 1905
rect 7353 1361 7563 1571
rect 8661 1905 8871 2095
rect 8661 1885 8871 1905
rect 8906 622 9006 722
<< metal3 >>
rect 6033 2095 6267 2107
rect 3166 2080 3230 2092
rect 3166 2040 3178 2080
rect 3218 2040 3230 2080
rect 3166 2028 3230 2040
rect 788 1571 1048 1596
rect 788 1361 813 1571
rect 1023 1361 1048 1571
rect 788 1205 1048 1361
rect 2109 1571 2343 1583
rect 2109 1361 2121 1571
rect 2331 1361 2343 1571
rect 3168 1390 3228 2028
rect 6033 1885 6045 2095
rect 6255 1885 6267 2095
rect 6033 1873 6267 1885
rect 7341 2095 7575 2107
rect 7341 1885 7353 2095
rect 7563 1885 7575 2095
rect 7341 1873 7575 1885
rect 8636 2095 8896 2120
rect 8636 1885 8661 2095
rect 8871 1885 8896 2095
rect 8636 1596 8896 1885
rect 3417 1571 3651 1583
rect 2109 1349 2343 1361
rect 3166 1378 3230 1390
rect 3166 1338 3178 1378
rect 3218 1338 3230 1378
rect 3417 1361 3429 1571
rect 3639 1361 3651 1571
rect 3417 1349 3651 1361
rect 4712 1571 4972 1596
rect 4712 1361 4737 1571
rect 4947 1361 4972 1571
rect 3166 1326 3230 1338
rect 788 995 813 1205
rect 1023 995 1048 1205
rect 788 970 1048 995
rect 4712 1205 4972 1361
rect 7328 1571 8896 1596
rect 7328 1361 7353 1571
rect 7563 1361 8896 1571
rect 7328 1336 8896 1361
rect 4712 995 4737 1205
rect 4947 995 4972 1205
rect 4712 970 4972 995
rect 0 722 10464 756
rect 0 622 8906 722
rect 9006 622 10464 722
rect 0 588 10464 622
<< via3 >>
rect 2121 1361 2331 1571
rect 6045 1885 6255 2095
rect 7353 1885 7563 2095
rect 3429 1361 3639 1571
rect 813 995 1023 1205
rect 4737 995 4947 1205
<< metal4 >>
rect 6020 2095 6280 2120
rect 6020 1885 6045 2095
rect 6255 1885 6280 2095
rect 2109 1571 2343 1583
rect 2109 1361 2121 1571
rect 2331 1361 2343 1571
rect 2109 1349 2343 1361
rect 3417 1571 3651 1583
rect 3417 1361 3429 1571
rect 3639 1361 3651 1571
rect 3417 1349 3651 1361
rect 6020 1230 6280 1885
rect 7341 2095 7575 2107
rect 7341 1885 7353 2095
rect 7563 1885 7575 2095
rect 7341 1873 7575 1885
rect 788 1205 6280 1230
rect 788 995 813 1205
rect 1023 995 4737 1205
rect 4947 995 6280 1205
rect 788 970 6280 995
<< via4 >>
rect 2121 1361 2331 1571
rect 3429 1361 3639 1571
rect 7353 1885 7563 2095
<< metal5 >>
rect 7328 2095 7588 2120
rect 7328 1885 7353 2095
rect 7563 1885 7588 2095
rect 7328 1596 7588 1885
rect 2096 1571 7588 1596
rect 2096 1361 2121 1571
rect 2331 1361 3429 1571
rect 3639 1361 7588 1571
rect 2096 1336 7588 1361
use idx_latch_npn13g2_nx1  CQ1
timestamp 0
transform 1 0 6150 0 1 1466
box -630 -626 630 716
use idx_latch_npn13g2_nx1  CQ2
timestamp 0
transform 1 0 7458 0 1 1466
box -630 -626 630 716
use idx_latch_npn13g2_nx1  PQ1
timestamp 0
transform 1 0 918 0 1 1466
box -630 -626 630 716
use idx_latch_npn13g2_nx1  PQ2
timestamp 0
transform 1 0 4842 0 1 1466
box -630 -626 630 716
use idx_latch_rsil_w3_l5  RE
timestamp 0
transform 1 0 9896 0 1 840
box -300 -570 300 570
use idx_latch_rppd_w1p25_l1p24  RL1
timestamp 0
transform 1 0 918 0 1 2594
box -125 -210 125 210
use idx_latch_rppd_w1p25_l1p24  RL2
timestamp 0
transform 1 0 2226 0 1 2594
box -125 -210 125 210
use idx_latch_rppd_w1p25_l1p24  RL3
timestamp 0
transform 1 0 3534 0 1 2594
box -125 -210 125 210
use idx_latch_rppd_w1p25_l1p24  RL4
timestamp 0
transform 1 0 4842 0 1 2594
box -125 -210 125 210
use idx_latch_npn13g2_nx1  SQ1
timestamp 0
transform 1 0 2226 0 1 1466
box -630 -626 630 716
use idx_latch_npn13g2_nx1  SQ2
timestamp 0
transform 1 0 3534 0 1 1466
box -630 -626 630 716
use idx_latch_npn13g2_nx1  TQ
timestamp 0
transform 1 0 8766 0 1 1466
box -630 -626 630 716
<< labels >>
rlabel metal1 0 3444 10464 3948 0 VCC
port 1 nsew power default
rlabel metal1 0 -252 10464 252 0 VEE
port 2 nsew ground default
rlabel metal3 0 588 10464 756 0 BIAS
port 3 nsew power default
rlabel metal2 534 1196 618 3024 0 D
port 4 nsew signal default
rlabel metal2 5142 1196 5226 3024 0 DN
port 5 nsew signal default
rlabel metal2 5814 1196 5898 3528 0 CK
port 6 nsew signal default
rlabel metal2 7734 1196 7818 3528 0 CKN
port 7 nsew signal default
rlabel metal2 3510 2218 3594 3024 0 Q
port 8 nsew signal default
rlabel metal2 2166 2218 2250 3024 0 QN
port 9 nsew signal default
<< properties >>
string FIXED_BBOX 0 0 10464 3696
string LEFclass CORE
string LEFsite IdivexSite
string LEFsymmetry X
<< end >>
