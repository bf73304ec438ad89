magic
tech ihp-sg13g2
timestamp 1797492096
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
rect 6731 3601 6805 3607
rect 6731 3539 6737 3601
rect 6799 3539 6805 3601
rect 6731 3533 6805 3539
rect 5771 3475 5845 3481
rect 5771 3413 5777 3475
rect 5839 3413 5845 3475
rect 5771 3407 5845 3413
rect 2571 1975 2613 2488
rect 3371 2089 3445 2095
rect 3371 2027 3377 2089
rect 3439 2027 3445 2089
rect 3371 2021 3445 2027
rect 2555 1969 2629 1975
rect 2555 1907 2561 1969
rect 2623 1907 2629 1969
rect 2555 1901 2629 1907
rect 2571 1878 2613 1901
rect 1755 289 1797 1250
rect 1739 283 1813 289
rect 1739 221 1745 283
rect 1807 221 1813 283
rect 1739 215 1813 221
rect 1755 84 1797 215
rect 2715 163 2757 1250
rect 3387 1208 3429 2021
rect 3483 1975 3525 2488
rect 4170 2095 4200 2467
rect 4148 2089 4222 2095
rect 4148 2027 4154 2089
rect 4216 2027 4222 2089
rect 4148 2021 4222 2027
rect 3467 1969 3541 1975
rect 3467 1907 3473 1969
rect 3535 1907 3541 1969
rect 3467 1901 3541 1907
rect 3483 1878 3525 1901
rect 4170 1878 4200 2021
rect 4322 1969 4396 1975
rect 4322 1907 4328 1969
rect 4390 1907 4396 1969
rect 4322 1901 4396 1907
rect 4074 1795 4104 1818
rect 4052 1789 4126 1795
rect 4052 1727 4058 1789
rect 4120 1727 4126 1789
rect 4052 1721 4126 1727
rect 4074 1229 4104 1721
rect 4344 1229 4374 1901
rect 4440 1675 4470 2467
rect 5019 1675 5061 1818
rect 5115 1795 5157 2488
rect 5931 1795 5973 1818
rect 5099 1789 5173 1795
rect 5099 1727 5105 1789
rect 5167 1727 5173 1789
rect 5099 1721 5173 1727
rect 5915 1789 5989 1795
rect 5915 1727 5921 1789
rect 5983 1727 5989 1789
rect 5915 1721 5989 1727
rect 4418 1669 4492 1675
rect 4418 1607 4424 1669
rect 4486 1607 4492 1669
rect 4418 1601 4492 1607
rect 5003 1669 5077 1675
rect 5003 1607 5009 1669
rect 5071 1607 5077 1669
rect 5003 1601 5077 1607
rect 5019 1208 5061 1601
rect 5931 1208 5973 1721
rect 2699 157 2773 163
rect 2699 95 2705 157
rect 2767 95 2773 157
rect 2699 89 2773 95
rect 2715 84 2757 89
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
rect 6737 3539 6799 3601
rect 5777 3413 5839 3475
rect 3377 2027 3439 2089
rect 2561 1907 2623 1969
rect 1745 221 1807 283
rect 4154 2027 4216 2089
rect 3473 1907 3535 1969
rect 4328 1907 4390 1969
rect 4058 1727 4120 1789
rect 5105 1727 5167 1789
rect 5921 1727 5983 1789
rect 4424 1607 4486 1669
rect 5009 1607 5071 1669
rect 2705 95 2767 157
<< metal3 >>
rect 6731 3601 6805 3607
rect 6731 3539 6737 3601
rect 6799 3595 6805 3601
rect 7643 3601 7717 3607
rect 7643 3595 7649 3601
rect 6799 3545 7649 3595
rect 6799 3539 6805 3545
rect 6731 3533 6805 3539
rect 7643 3539 7649 3545
rect 7711 3539 7717 3601
rect 7643 3533 7717 3539
rect 5771 3475 5845 3481
rect 5771 3413 5777 3475
rect 5839 3469 5845 3475
rect 7787 3475 7861 3481
rect 7787 3469 7793 3475
rect 5839 3419 7793 3469
rect 5839 3413 5845 3419
rect 5771 3407 5845 3413
rect 7787 3413 7793 3419
rect 7855 3413 7861 3475
rect 7787 3407 7861 3413
rect 0 2199 8544 2226
rect 0 2169 213 2199
rect 243 2169 8544 2199
rect 0 2142 8544 2169
rect 3371 2089 3445 2095
rect 3371 2027 3377 2089
rect 3439 2027 3445 2089
rect 3371 2021 3445 2027
rect 4148 2089 4222 2095
rect 4148 2027 4154 2089
rect 4216 2027 4222 2089
rect 4148 2021 4222 2027
rect 2555 1969 2629 1975
rect 2555 1907 2561 1969
rect 2623 1907 2629 1969
rect 2555 1901 2629 1907
rect 3467 1969 3541 1975
rect 3467 1907 3473 1969
rect 3535 1907 3541 1969
rect 3467 1901 3541 1907
rect 4322 1969 4396 1975
rect 4322 1907 4328 1969
rect 4390 1907 4396 1969
rect 4322 1901 4396 1907
rect 4052 1789 4126 1795
rect 4052 1727 4058 1789
rect 4120 1727 4126 1789
rect 4052 1721 4126 1727
rect 5099 1789 5173 1795
rect 5099 1727 5105 1789
rect 5167 1727 5173 1789
rect 5099 1721 5173 1727
rect 5915 1789 5989 1795
rect 5915 1727 5921 1789
rect 5983 1727 5989 1789
rect 5915 1721 5989 1727
rect 4418 1669 4492 1675
rect 4418 1607 4424 1669
rect 4486 1607 4492 1669
rect 4418 1601 4492 1607
rect 5003 1669 5077 1675
rect 5003 1607 5009 1669
rect 5071 1607 5077 1669
rect 5003 1601 5077 1607
rect 0 1527 8544 1554
rect 0 1497 213 1527
rect 243 1497 8544 1527
rect 0 1470 8544 1497
rect 1739 283 1813 289
rect 1739 221 1745 283
rect 1807 277 1813 283
rect 7787 283 7861 289
rect 7787 277 7793 283
rect 1807 227 7793 277
rect 1807 221 1813 227
rect 1739 215 1813 221
rect 7787 221 7793 227
rect 7855 221 7861 283
rect 7787 215 7861 221
rect 2699 157 2773 163
rect 2699 95 2705 157
rect 2767 151 2773 157
rect 7643 157 7717 163
rect 7643 151 7649 157
rect 2767 101 7649 151
rect 2767 95 2773 101
rect 2699 89 2773 95
rect 7643 95 7649 101
rect 7711 95 7717 157
rect 7643 89 7717 95
<< via3 >>
rect 7649 3539 7711 3601
rect 7793 3413 7855 3475
rect 213 2169 243 2199
rect 3377 2027 3439 2089
rect 4154 2027 4216 2089
rect 2561 1907 2623 1969
rect 3473 1907 3535 1969
rect 4328 1907 4390 1969
rect 4058 1727 4120 1789
rect 5105 1727 5167 1789
rect 5921 1727 5983 1789
rect 4424 1607 4486 1669
rect 5009 1607 5071 1669
rect 213 1497 243 1527
rect 7793 221 7855 283
rect 7649 95 7711 157
<< metal4 >>
rect 7643 3601 7717 3607
rect 7643 3539 7649 3601
rect 7711 3539 7717 3601
rect 7643 3533 7717 3539
rect 203 2199 253 2209
rect 203 2169 213 2199
rect 243 2169 253 2199
rect 203 1527 253 2169
rect 3371 2089 3445 2095
rect 3371 2027 3377 2089
rect 3439 2027 3445 2089
rect 3371 2021 3445 2027
rect 4148 2089 4222 2095
rect 4148 2027 4154 2089
rect 4216 2027 4222 2089
rect 4148 2021 4222 2027
rect 2555 1969 2629 1975
rect 2555 1907 2561 1969
rect 2623 1953 2629 1969
rect 3467 1969 3541 1975
rect 3467 1953 3473 1969
rect 2623 1923 3473 1953
rect 2623 1907 2629 1923
rect 2555 1901 2629 1907
rect 3467 1907 3473 1923
rect 3535 1953 3541 1969
rect 4322 1969 4396 1975
rect 4322 1953 4328 1969
rect 3535 1923 4328 1953
rect 3535 1907 3541 1923
rect 3467 1901 3541 1907
rect 4322 1907 4328 1923
rect 4390 1907 4396 1969
rect 4322 1901 4396 1907
rect 4052 1789 4126 1795
rect 4052 1727 4058 1789
rect 4120 1773 4126 1789
rect 5099 1789 5173 1795
rect 5099 1773 5105 1789
rect 4120 1743 5105 1773
rect 4120 1727 4126 1743
rect 4052 1721 4126 1727
rect 5099 1727 5105 1743
rect 5167 1773 5173 1789
rect 5915 1789 5989 1795
rect 5915 1773 5921 1789
rect 5167 1743 5921 1773
rect 5167 1727 5173 1743
rect 5099 1721 5173 1727
rect 5915 1727 5921 1743
rect 5983 1727 5989 1789
rect 5915 1721 5989 1727
rect 4418 1669 4492 1675
rect 4418 1607 4424 1669
rect 4486 1607 4492 1669
rect 4418 1601 4492 1607
rect 5003 1669 5077 1675
rect 5003 1607 5009 1669
rect 5071 1607 5077 1669
rect 5003 1601 5077 1607
rect 203 1497 213 1527
rect 243 1497 253 1527
rect 203 1487 253 1497
rect 7655 163 7705 3533
rect 7787 3475 7861 3481
rect 7787 3413 7793 3475
rect 7855 3413 7861 3475
rect 7787 3407 7861 3413
rect 7799 289 7849 3407
rect 7787 283 7861 289
rect 7787 221 7793 283
rect 7855 221 7861 283
rect 7787 215 7861 221
rect 7643 157 7717 163
rect 7643 95 7649 157
rect 7711 95 7717 157
rect 7643 89 7717 95
<< via4 >>
rect 3377 2027 3439 2089
rect 4154 2027 4216 2089
rect 4424 1607 4486 1669
rect 5009 1607 5071 1669
<< metal5 >>
rect 3371 2089 3445 2095
rect 3371 2027 3377 2089
rect 3439 2073 3445 2089
rect 4148 2089 4222 2095
rect 4148 2073 4154 2089
rect 3439 2043 4154 2073
rect 3439 2027 3445 2043
rect 3371 2021 3445 2027
rect 4148 2027 4154 2043
rect 4216 2027 4222 2089
rect 4148 2021 4222 2027
rect 4418 1669 4492 1675
rect 4418 1607 4424 1669
rect 4486 1653 4492 1669
rect 5003 1669 5077 1675
rect 5003 1653 5009 1669
rect 4486 1623 5009 1653
rect 4486 1607 4492 1623
rect 4418 1601 4492 1607
rect 5003 1607 5009 1623
rect 5071 1607 5077 1669
rect 5003 1601 5077 1607
use idx_bias  BIAS
timestamp 1797490729
transform 1 0 288 0 1 1848
box 0 -126 1296 1974
use idx_ef  EN
timestamp 1797490730
transform -1 0 6960 0 -1 1848
box 0 -126 1296 1974
use idx_ef  EP
timestamp 1797490730
transform 1 0 1584 0 1 1848
box 0 -126 1296 1974
use idx_fill_1  F1_0
timestamp 1797490729
transform -1 0 8160 0 -1 1848
box 0 -126 48 1974
use idx_fill_1  F1_1
timestamp 1797490729
transform -1 0 8208 0 -1 1848
box 0 -126 48 1974
use idx_fill_1  F1_2
timestamp 1797490729
transform -1 0 8256 0 -1 1848
box 0 -126 48 1974
use idx_fill_4  F4_0
timestamp 1797490730
transform -1 0 7152 0 -1 1848
box 0 -126 192 1974
use idx_fill_4  F4_1
timestamp 1797490730
transform -1 0 7344 0 -1 1848
box 0 -126 192 1974
use idx_fill_4  F4_2
timestamp 1797490730
transform -1 0 7536 0 -1 1848
box 0 -126 192 1974
use idx_fill_4  F4_3
timestamp 1797490730
transform -1 0 7728 0 -1 1848
box 0 -126 192 1974
use idx_fill_4  F4_4
timestamp 1797490730
transform -1 0 7920 0 -1 1848
box 0 -126 192 1974
use idx_fill_4  F4_5
timestamp 1797490730
transform -1 0 8112 0 -1 1848
box 0 -126 192 1974
use idx_latch  M
timestamp 1797492095
transform -1 0 5664 0 -1 1848
box 0 -126 5376 1974
use idx_latch  S
timestamp 1797492095
transform 1 0 2880 0 1 1848
box 0 -126 5376 1974
use idx_tap  TLR
timestamp 1797490729
transform 1 0 8256 0 -1 1848
box 0 -126 288 1974
use idx_tap  TL
timestamp 1797490729
transform 1 0 0 0 -1 1848
box 0 -126 288 1974
use idx_tap  TU
timestamp 1797490729
transform 1 0 0 0 1 1848
box 0 -126 288 1974
use idx_tap  TUR
timestamp 1797490729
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
