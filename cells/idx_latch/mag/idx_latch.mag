magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797492095
<< checkpaint >>
rect -2000 -2252 12752 5948
<< psubdiff >>
rect 72 132 10680 156
rect 72 62 96 132
rect 10656 62 10680 132
rect 72 38 10680 62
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
rect 9684 1060 9748 2062
rect 96 62 10656 132
<< metal1 >>
rect 0 3444 10752 3948
rect 778 2584 1058 3444
rect 2086 2584 2366 3444
rect 3394 2584 3674 3444
rect 4702 2584 4982 3444
rect 9966 2925 10566 2950
rect 9966 2715 10161 2925
rect 10371 2715 10566 2925
rect 9966 2650 10566 2715
rect 296 2062 380 2072
rect 296 1060 306 2062
rect 370 1060 380 2062
rect 788 1886 1048 2300
rect 2096 2282 2356 2300
rect 2096 2158 2146 2282
rect 2270 2158 2356 2282
rect 1456 2062 1540 2072
rect 718 1878 1238 1886
rect 718 1754 856 1878
rect 980 1754 1238 1878
rect 718 1676 1238 1754
rect 1206 1268 1290 1280
rect 1206 1262 1218 1268
rect 894 1214 1218 1262
rect 1206 1208 1218 1214
rect 1278 1208 1290 1268
rect 1206 1196 1290 1208
rect 296 252 380 1060
rect 1456 1060 1466 2062
rect 1530 1060 1540 2062
rect 1456 252 1540 1060
rect 1604 2062 1688 2072
rect 1604 1060 1614 2062
rect 1678 1060 1688 2062
rect 2096 1886 2356 2158
rect 2764 2062 2848 2072
rect 1906 1878 2426 1886
rect 1906 1754 2164 1878
rect 2288 1754 2426 1878
rect 1906 1676 2426 1754
rect 2568 1268 2652 1280
rect 2568 1262 2580 1268
rect 2202 1214 2580 1262
rect 2568 1208 2580 1214
rect 2640 1208 2652 1268
rect 2568 1196 2652 1208
rect 1604 252 1688 1060
rect 2764 1060 2774 2062
rect 2838 1060 2848 2062
rect 2764 252 2848 1060
rect 2912 2062 2996 2072
rect 2912 1060 2922 2062
rect 2986 1060 2996 2062
rect 3404 1886 3664 2300
rect 4072 2062 4156 2072
rect 3334 1878 3854 1886
rect 3334 1754 3472 1878
rect 3596 1754 3854 1878
rect 3334 1676 3854 1754
rect 3108 1268 3192 1280
rect 3108 1208 3120 1268
rect 3180 1262 3192 1268
rect 3180 1214 3558 1262
rect 3180 1208 3192 1214
rect 3108 1196 3192 1208
rect 2912 252 2996 1060
rect 4072 1060 4082 2062
rect 4146 1060 4156 2062
rect 4072 252 4156 1060
rect 4220 2062 4304 2072
rect 4220 1060 4230 2062
rect 4294 1060 4304 2062
rect 4712 1886 4972 2300
rect 5380 2062 5464 2072
rect 4522 1878 5042 1886
rect 4522 1754 4780 1878
rect 4904 1754 5042 1878
rect 4522 1676 5042 1754
rect 4470 1268 4554 1280
rect 4470 1208 4482 1268
rect 4542 1262 4554 1268
rect 4542 1214 4866 1262
rect 4542 1208 4554 1214
rect 4470 1196 4554 1208
rect 4220 252 4304 1060
rect 5380 1060 5390 2062
rect 5454 1060 5464 2062
rect 5380 252 5464 1060
rect 5528 2062 5612 2072
rect 5528 1060 5538 2062
rect 5602 1060 5612 2062
rect 6238 1920 6298 2428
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
rect 7310 1920 7370 2428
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
rect 9674 2062 9758 2072
rect 8691 1905 9211 1920
rect 8691 1695 8846 1905
rect 9056 1695 9211 1905
rect 8691 1676 9211 1695
rect 8144 252 8228 1060
rect 8891 734 9011 1246
rect 9674 1060 9684 2062
rect 9748 1060 9758 2062
rect 8889 722 9013 734
rect 8889 622 8901 722
rect 9001 622 9013 722
rect 8889 610 9013 622
rect 9674 252 9758 1060
rect 9966 252 10566 330
rect 0 132 10752 252
rect 0 62 96 132
rect 10656 62 10752 132
rect 0 -252 10752 62
<< via1 >>
rect 10161 2715 10371 2925
rect 2146 2158 2270 2282
rect 856 1754 980 1878
rect 1218 1208 1278 1268
rect 2164 1754 2288 1878
rect 2580 1208 2640 1268
rect 3472 1754 3596 1878
rect 3120 1208 3180 1268
rect 4780 1754 4904 1878
rect 4482 1208 4542 1268
rect 6045 1695 6255 1905
rect 5826 1208 5886 1268
rect 7353 1695 7563 1905
rect 7746 1208 7806 1268
rect 8846 1695 9056 1905
rect 8901 622 9001 722
<< metal2 >>
rect 2134 2282 2282 2294
rect 2134 2158 2146 2282
rect 2270 2250 2282 2282
rect 3076 2282 3224 2294
rect 3076 2250 3088 2282
rect 2270 2190 3088 2250
rect 2270 2158 2282 2190
rect 2134 2146 2282 2158
rect 3076 2158 3088 2190
rect 3212 2158 3224 2282
rect 3076 2146 3224 2158
rect 844 1886 992 1890
rect 2152 1886 2300 1890
rect 844 1878 2300 1886
rect 844 1754 856 1878
rect 980 1754 2164 1878
rect 2288 1754 2300 1878
rect 3460 1886 3608 1890
rect 4768 1886 4916 1890
rect 3460 1878 4916 1886
rect 3460 1846 3472 1878
rect 844 1746 2300 1754
rect 844 1742 992 1746
rect 2152 1742 2300 1746
rect 2580 1786 3472 1846
rect 801 1571 1035 1583
rect 801 1361 813 1571
rect 1023 1361 1035 1571
rect 801 1349 1035 1361
rect 2109 1571 2343 1583
rect 2109 1361 2121 1571
rect 2331 1361 2343 1571
rect 2109 1349 2343 1361
rect 2580 1280 2640 1786
rect 3460 1754 3472 1786
rect 3596 1754 4780 1878
rect 4904 1754 4916 1878
rect 3460 1746 4916 1754
rect 3460 1742 3608 1746
rect 4768 1742 4916 1746
rect 3417 1571 3651 1583
rect 3076 1460 3224 1472
rect 3076 1336 3088 1460
rect 3212 1336 3224 1460
rect 3417 1361 3429 1571
rect 3639 1361 3651 1571
rect 3417 1349 3651 1361
rect 4725 1571 4959 1583
rect 4725 1361 4737 1571
rect 4947 1361 4959 1571
rect 4725 1349 4959 1361
rect 3076 1324 3224 1336
rect 1206 1268 1290 1280
rect 1206 1208 1218 1268
rect 1278 1208 1290 1268
rect 1206 60 1290 1208
rect 2568 1268 2652 1280
rect 2568 1208 2580 1268
rect 2640 1208 2652 1268
rect 2568 1196 2652 1208
rect 3108 1268 3192 1324
rect 3108 1208 3120 1268
rect 3180 1208 3192 1268
rect 3108 1196 3192 1208
rect 4470 1268 4554 1280
rect 4470 1208 4482 1268
rect 4542 1208 4554 1268
rect 2580 60 2640 1196
rect 3120 60 3180 1196
rect 4470 60 4554 1208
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
rect 10136 2925 10396 2950
rect 10136 2715 10161 2925
rect 10371 2715 10396 2925
rect 8821 2095 9081 2110
rect 8821 1695 8846 2095
rect 9056 1695 9081 2095
rect 8821 1680 9081 1695
rect 10136 1596 10396 2715
rect 9051 1336 10396 1596
rect 7734 1208 7746 1268
rect 7806 1208 7818 1268
rect 7734 1196 7818 1208
rect 8889 722 9203 734
rect 8889 622 8901 722
rect 9001 622 9091 722
rect 9191 622 9203 722
rect 8889 610 9203 622
<< via2 >>
rect 3088 2158 3212 2282
rect 813 1361 1023 1571
rect 2121 1361 2331 1571
rect 3088 1336 3212 1460
rect 3429 1361 3639 1571
rect 4737 1361 4947 1571
rect 6045 1905 6255 2095
rect 6045 1885 6255 1905
rect 7353 1905 7563 2095
rect 7353 1885 7563 1905
rect 7353 1361 7563 1571
rect 8846 1905 9056 2095
rect 8846 1885 9056 1905
rect 9091 622 9191 722
<< metal3 >>
rect 3076 2282 3224 2294
rect 3076 2158 3088 2282
rect 3212 2158 3224 2282
rect 3076 2146 3224 2158
rect 788 1571 1048 1596
rect 788 1361 813 1571
rect 1023 1361 1048 1571
rect 788 1205 1048 1361
rect 2109 1571 2343 1583
rect 2109 1361 2121 1571
rect 2331 1361 2343 1571
rect 3120 1472 3180 2146
rect 6033 2095 6267 2107
rect 6033 1885 6045 2095
rect 6255 1885 6267 2095
rect 6033 1873 6267 1885
rect 7341 2095 7575 2107
rect 7341 1885 7353 2095
rect 7563 1885 7575 2095
rect 7341 1873 7575 1885
rect 8821 2095 9081 2120
rect 8821 1885 8846 2095
rect 9056 1885 9081 2095
rect 8821 1596 9081 1885
rect 3417 1571 3651 1583
rect 2109 1349 2343 1361
rect 3076 1460 3224 1472
rect 3076 1336 3088 1460
rect 3212 1336 3224 1460
rect 3417 1361 3429 1571
rect 3639 1361 3651 1571
rect 3417 1349 3651 1361
rect 4712 1571 4972 1596
rect 4712 1361 4737 1571
rect 4947 1361 4972 1571
rect 3076 1324 3224 1336
rect 788 995 813 1205
rect 1023 995 1048 1205
rect 788 970 1048 995
rect 4712 1205 4972 1361
rect 7328 1571 9081 1596
rect 7328 1361 7353 1571
rect 7563 1361 9081 1571
rect 7328 1336 9081 1361
rect 4712 995 4737 1205
rect 4947 995 4972 1205
rect 4712 970 4972 995
rect 0 722 10752 756
rect 0 622 9091 722
rect 9191 622 10752 722
rect 0 588 10752 622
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
use idx_latch_rppd_w0p5_l4p8  RBL
timestamp 0
transform 0 1 6804 -1 0 2378
box -50 -566 50 566
use idx_latch_rsil_w3_l11p5  RE
timestamp 0
transform 1 0 10266 0 1 1490
box -300 -1220 300 1220
use idx_latch_rppd_w1p4_l1p24  RL1
timestamp 0
transform 1 0 918 0 1 2434
box -140 -210 140 210
use idx_latch_rppd_w1p4_l1p24  RL2
timestamp 0
transform 1 0 2226 0 1 2434
box -140 -210 140 210
use idx_latch_rppd_w1p4_l1p24  RL3
timestamp 0
transform 1 0 3534 0 1 2434
box -140 -210 140 210
use idx_latch_rppd_w1p4_l1p24  RL4
timestamp 0
transform 1 0 4842 0 1 2434
box -140 -210 140 210
use idx_latch_npn13g2_nx1  SQ1
timestamp 0
transform 1 0 2226 0 1 1466
box -630 -626 630 716
use idx_latch_npn13g2_nx1  SQ2
timestamp 0
transform 1 0 3534 0 1 1466
box -630 -626 630 716
use idx_latch_npn13g2_nx2  TQ
timestamp 0
transform 1 0 8951 0 1 1466
box -815 -626 815 716
<< labels >>
rlabel metal1 0 3444 10752 3948 0 VCC
port 1 nsew power default
rlabel metal1 0 -252 10752 252 0 VEE
port 2 nsew ground default
rlabel metal3 0 588 10752 756 0 BIAS
port 3 nsew power default
rlabel metal2 1206 60 1290 1280 0 D
port 4 nsew signal default
rlabel metal2 4470 60 4554 1280 0 DN
port 5 nsew signal default
rlabel metal2 5814 1196 5898 3528 0 CK
port 6 nsew signal default
rlabel metal2 7734 1196 7818 3528 0 CKN
port 7 nsew signal default
rlabel metal2 2580 60 2640 1238 0 Q
port 8 nsew signal default
rlabel metal2 3120 60 3180 1238 0 QN
port 9 nsew signal default
<< properties >>
string FIXED_BBOX 0 0 10752 3696
string LEFclass CORE
string LEFsite IdivexSite
string LEFsymmetry X
<< end >>
