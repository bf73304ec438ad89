magic
tech ihp-sg13g2
timestamp 1797438628
<< checkpaint >>
rect -1000 -1126 9544 4822
<< metal1 >>
rect 0 3751 8544 3822
rect 0 3641 45 3751
rect 155 3641 8389 3751
rect 8499 3641 8544 3751
rect 0 3570 8544 3641
rect 0 1722 8544 1974
rect 0 55 8544 126
rect 0 -55 45 55
rect 155 -55 8389 55
rect 8499 -55 8544 55
rect 0 -126 8544 -55
<< via1 >>
rect 45 3641 155 3751
rect 8389 3641 8499 3751
rect 45 -55 155 55
rect 8389 -55 8499 55
<< metal2 >>
rect 39 3756 161 3757
rect 8383 3756 8505 3757
rect 30 3751 170 3756
rect 30 3641 45 3751
rect 155 3641 170 3751
rect 30 55 170 3641
rect 8374 3751 8514 3756
rect 8374 3641 8389 3751
rect 8499 3641 8514 3751
rect 1878 2551 1962 3612
rect 6747 3585 6789 3591
rect 6747 3555 6753 3585
rect 6783 3555 6789 3585
rect 6747 3549 6789 3555
rect 5787 3459 5829 3465
rect 5787 3429 5793 3459
rect 5823 3429 5829 3459
rect 5787 3423 5829 3429
rect 2571 1953 2613 2488
rect 2571 1923 2577 1953
rect 2607 1923 2613 1953
rect 2571 1878 2613 1923
rect 3387 2073 3429 2079
rect 3387 2043 3393 2073
rect 3423 2043 3429 2073
rect 1755 267 1797 1250
rect 1755 237 1761 267
rect 1791 237 1797 267
rect 1755 84 1797 237
rect 2715 141 2757 1250
rect 3387 1208 3429 2043
rect 3483 1953 3525 2488
rect 4170 2079 4200 2467
rect 4164 2073 4206 2079
rect 4164 2043 4170 2073
rect 4200 2043 4206 2073
rect 4164 2037 4206 2043
rect 3483 1923 3489 1953
rect 3519 1923 3525 1953
rect 3483 1878 3525 1923
rect 4170 1878 4200 2037
rect 4338 1953 4380 1959
rect 4338 1923 4344 1953
rect 4374 1923 4380 1953
rect 4338 1917 4380 1923
rect 4074 1779 4104 1818
rect 4068 1773 4110 1779
rect 4068 1743 4074 1773
rect 4104 1743 4110 1773
rect 4068 1737 4110 1743
rect 4074 1229 4104 1737
rect 4344 1229 4374 1917
rect 4440 1659 4470 2467
rect 4434 1653 4476 1659
rect 4434 1623 4440 1653
rect 4470 1623 4476 1653
rect 4434 1617 4476 1623
rect 5019 1653 5061 1818
rect 5115 1773 5157 2488
rect 5115 1743 5121 1773
rect 5151 1743 5157 1773
rect 5115 1737 5157 1743
rect 5931 1773 5973 1818
rect 5931 1743 5937 1773
rect 5967 1743 5973 1773
rect 5019 1623 5025 1653
rect 5055 1623 5061 1653
rect 5019 1208 5061 1623
rect 5931 1208 5973 1743
rect 2715 111 2721 141
rect 2751 111 2757 141
rect 2715 84 2757 111
rect 6582 84 6666 1145
rect 30 -55 45 55
rect 155 -55 170 55
rect 30 -60 170 -55
rect 8374 55 8514 3641
rect 8374 -55 8389 55
rect 8499 -55 8514 55
rect 8374 -60 8514 -55
rect 39 -61 161 -60
rect 8383 -61 8505 -60
<< via2 >>
rect 6753 3555 6783 3585
rect 5793 3429 5823 3459
rect 2577 1923 2607 1953
rect 3393 2043 3423 2073
rect 1761 237 1791 267
rect 4170 2043 4200 2073
rect 3489 1923 3519 1953
rect 4344 1923 4374 1953
rect 4074 1743 4104 1773
rect 4440 1623 4470 1653
rect 5121 1743 5151 1773
rect 5937 1743 5967 1773
rect 5025 1623 5055 1653
rect 2721 111 2751 141
<< metal3 >>
rect 6747 3585 7701 3595
rect 6747 3555 6753 3585
rect 6783 3555 7665 3585
rect 7695 3555 7701 3585
rect 6747 3545 7701 3555
rect 5787 3459 7845 3469
rect 5787 3429 5793 3459
rect 5823 3429 7809 3459
rect 7839 3429 7845 3459
rect 5787 3419 7845 3429
rect 0 2199 8544 2226
rect 0 2169 213 2199
rect 243 2169 8544 2199
rect 0 2142 8544 2169
rect 3387 2073 3429 2079
rect 3387 2043 3393 2073
rect 3423 2043 3429 2073
rect 3387 2037 3429 2043
rect 4164 2073 4206 2079
rect 4164 2043 4170 2073
rect 4200 2043 4206 2073
rect 4164 2037 4206 2043
rect 2571 1953 2613 1959
rect 2571 1923 2577 1953
rect 2607 1923 2613 1953
rect 2571 1917 2613 1923
rect 3483 1953 3525 1959
rect 3483 1923 3489 1953
rect 3519 1923 3525 1953
rect 3483 1917 3525 1923
rect 4338 1953 4380 1959
rect 4338 1923 4344 1953
rect 4374 1923 4380 1953
rect 4338 1917 4380 1923
rect 4068 1773 4110 1779
rect 4068 1743 4074 1773
rect 4104 1743 4110 1773
rect 4068 1737 4110 1743
rect 5115 1773 5157 1779
rect 5115 1743 5121 1773
rect 5151 1743 5157 1773
rect 5115 1737 5157 1743
rect 5931 1773 5973 1779
rect 5931 1743 5937 1773
rect 5967 1743 5973 1773
rect 5931 1737 5973 1743
rect 4434 1653 4476 1659
rect 4434 1623 4440 1653
rect 4470 1623 4476 1653
rect 4434 1617 4476 1623
rect 5019 1653 5061 1659
rect 5019 1623 5025 1653
rect 5055 1623 5061 1653
rect 5019 1617 5061 1623
rect 0 1527 8544 1554
rect 0 1497 213 1527
rect 243 1497 8544 1527
rect 0 1470 8544 1497
rect 1755 267 7845 277
rect 1755 237 1761 267
rect 1791 237 7809 267
rect 7839 237 7845 267
rect 1755 227 7845 237
rect 2715 141 7701 151
rect 2715 111 2721 141
rect 2751 111 7665 141
rect 7695 111 7701 141
rect 2715 101 7701 111
<< via3 >>
rect 7665 3555 7695 3585
rect 7809 3429 7839 3459
rect 213 2169 243 2199
rect 3393 2043 3423 2073
rect 4170 2043 4200 2073
rect 2577 1923 2607 1953
rect 3489 1923 3519 1953
rect 4344 1923 4374 1953
rect 4074 1743 4104 1773
rect 5121 1743 5151 1773
rect 5937 1743 5967 1773
rect 4440 1623 4470 1653
rect 5025 1623 5055 1653
rect 213 1497 243 1527
rect 7809 237 7839 267
rect 7665 111 7695 141
<< metal4 >>
rect 7655 3585 7705 3595
rect 7655 3555 7665 3585
rect 7695 3555 7705 3585
rect 203 2199 253 2209
rect 203 2169 213 2199
rect 243 2169 253 2199
rect 203 1527 253 2169
rect 3387 2073 3429 2079
rect 3387 2043 3393 2073
rect 3423 2043 3429 2073
rect 3387 2037 3429 2043
rect 4164 2073 4206 2079
rect 4164 2043 4170 2073
rect 4200 2043 4206 2073
rect 4164 2037 4206 2043
rect 2571 1953 2613 1959
rect 3483 1953 3525 1959
rect 4338 1953 4380 1959
rect 2571 1923 2577 1953
rect 2607 1923 3489 1953
rect 3519 1923 4344 1953
rect 4374 1923 4380 1953
rect 2571 1917 2613 1923
rect 3483 1917 3525 1923
rect 4338 1917 4380 1923
rect 4068 1773 4110 1779
rect 5115 1773 5157 1779
rect 5931 1773 5973 1779
rect 4068 1743 4074 1773
rect 4104 1743 5121 1773
rect 5151 1743 5937 1773
rect 5967 1743 5973 1773
rect 4068 1737 4110 1743
rect 5115 1737 5157 1743
rect 5931 1737 5973 1743
rect 4434 1653 4476 1659
rect 4434 1623 4440 1653
rect 4470 1623 4476 1653
rect 4434 1617 4476 1623
rect 5019 1653 5061 1659
rect 5019 1623 5025 1653
rect 5055 1623 5061 1653
rect 5019 1617 5061 1623
rect 203 1497 213 1527
rect 243 1497 253 1527
rect 203 1487 253 1497
rect 7655 141 7705 3555
rect 7799 3459 7849 3469
rect 7799 3429 7809 3459
rect 7839 3429 7849 3459
rect 7799 267 7849 3429
rect 7799 237 7809 267
rect 7839 237 7849 267
rect 7799 227 7849 237
rect 7655 111 7665 141
rect 7695 111 7705 141
rect 7655 101 7705 111
<< via4 >>
rect 3393 2043 3423 2073
rect 4170 2043 4200 2073
rect 4440 1623 4470 1653
rect 5025 1623 5055 1653
<< metal5 >>
rect 3387 2073 3429 2079
rect 4164 2073 4206 2079
rect 3387 2043 3393 2073
rect 3423 2043 4170 2073
rect 4200 2043 4206 2073
rect 3387 2037 3429 2043
rect 4164 2037 4206 2043
rect 4434 1653 4476 1659
rect 5019 1653 5061 1659
rect 4434 1623 4440 1653
rect 4470 1623 5025 1653
rect 5055 1623 5061 1653
rect 4434 1617 4476 1623
rect 5019 1617 5061 1623
use idx_bias  BIAS
timestamp 1797438139
transform 1 0 288 0 1 1848
box 0 -126 1296 1974
use idx_ef  EN
timestamp 1797438609
transform -1 0 6960 0 -1 1848
box 0 -126 1296 1974
use idx_ef  EP
timestamp 1797438609
transform 1 0 1584 0 1 1848
box 0 -126 1296 1974
use idx_fill_1  F1_0
timestamp 1797438139
transform -1 0 8160 0 -1 1848
box 0 -126 48 1974
use idx_fill_1  F1_1
timestamp 1797438139
transform -1 0 8208 0 -1 1848
box 0 -126 48 1974
use idx_fill_1  F1_2
timestamp 1797438139
transform -1 0 8256 0 -1 1848
box 0 -126 48 1974
use idx_fill_4  F4_0
timestamp 1797438139
transform -1 0 7152 0 -1 1848
box 0 -126 192 1974
use idx_fill_4  F4_1
timestamp 1797438139
transform -1 0 7344 0 -1 1848
box 0 -126 192 1974
use idx_fill_4  F4_2
timestamp 1797438139
transform -1 0 7536 0 -1 1848
box 0 -126 192 1974
use idx_fill_4  F4_3
timestamp 1797438139
transform -1 0 7728 0 -1 1848
box 0 -126 192 1974
use idx_fill_4  F4_4
timestamp 1797438139
transform -1 0 7920 0 -1 1848
box 0 -126 192 1974
use idx_fill_4  F4_5
timestamp 1797438139
transform -1 0 8112 0 -1 1848
box 0 -126 192 1974
use idx_latch  M
timestamp 1797438447
transform -1 0 5664 0 -1 1848
box 0 -126 5376 1974
use idx_latch  S
timestamp 1797438447
transform 1 0 2880 0 1 1848
box 0 -126 5376 1974
use idx_tap  TLR
timestamp 1797438139
transform 1 0 8256 0 -1 1848
box 0 -126 288 1974
use idx_tap  TL
timestamp 1797438139
transform 1 0 0 0 -1 1848
box 0 -126 288 1974
use idx_tap  TU
timestamp 1797438139
transform 1 0 0 0 1 1848
box 0 -126 288 1974
use idx_tap  TUR
timestamp 1797438139
transform 1 0 8256 0 1 1848
box 0 -126 288 1974
<< labels >>
rlabel metal1 0 -126 8544 126 0 VCC
port 1 nsew power default
rlabel metal1 0 1722 8544 1974 0 VEE
port 2 nsew ground default
rlabel metal1 0 3570 8544 3822 0 VCC
port 1 nsew power default
rlabel metal3 0 1470 8544 1554 0 BIAS
port 3 nsew power default
rlabel metal3 0 2142 8544 2226 0 BIAS
port 3 nsew power default
rlabel metal2 2715 84 2757 1250 0 CK
port 4 nsew signal default
rlabel metal2 1755 84 1797 1250 0 CKN
port 5 nsew signal default
rlabel metal2 1878 2551 1962 3612 0 OUTP
port 6 nsew signal default
rlabel metal2 6582 84 6666 1145 0 OUTN
port 7 nsew signal default
<< properties >>
string FIXED_BBOX 0 0 8544 3696
string LEFclass BLOCK
string LEFsite IdivexSite
string LEFsymmetry X
<< end >>
