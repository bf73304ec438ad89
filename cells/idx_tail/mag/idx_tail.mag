magic
tech ihp-sg13g2
timestamp 1797400140
<< checkpaint >>
rect -1000 -1126 2008 2974
<< psubdiff >>
rect 36 66 972 78
rect 36 31 48 66
rect 960 31 972 66
rect 36 19 972 31
<< psubdiffcont >>
rect 57 530 89 1031
rect 637 530 669 1031
rect 48 31 960 66
<< metal1 >>
rect 0 1722 1008 1974
rect 283 1202 443 1211
rect 283 1140 353 1202
rect 415 1140 443 1202
rect 52 1031 94 1036
rect 52 530 57 1031
rect 89 530 94 1031
rect 283 838 443 1140
rect 632 1031 674 1036
rect 52 126 94 530
rect 333 367 393 623
rect 632 530 637 1031
rect 669 530 674 1031
rect 778 777 878 795
rect 778 715 797 777
rect 859 715 878 777
rect 778 675 878 715
rect 332 361 394 367
rect 332 311 338 361
rect 388 311 394 361
rect 332 305 394 311
rect 632 126 674 530
rect 778 126 878 165
rect 0 66 1008 126
rect 0 31 48 66
rect 960 31 1008 66
rect 0 -126 1008 31
<< via1 >>
rect 353 1140 415 1202
rect 797 715 859 777
rect 338 311 388 361
<< metal2 >>
rect 342 1202 426 1764
rect 342 1140 353 1202
rect 415 1140 426 1202
rect 342 1100 426 1140
rect 783 777 873 783
rect 783 773 797 777
rect 413 715 797 773
rect 859 715 873 777
rect 413 693 873 715
rect 332 361 489 367
rect 332 311 338 361
rect 388 311 433 361
rect 483 311 489 361
rect 332 305 489 311
<< via2 >>
rect 433 311 483 361
<< metal3 >>
rect 0 361 1008 378
rect 0 311 433 361
rect 483 311 1008 361
rect 0 294 1008 311
use idx_tail_npn13g2_nx1  Q1
timestamp 0
transform 1 0 363 0 1 733
box -315 -313 315 358
use idx_tail_rsil_w1_l5  RE
timestamp 0
transform 1 0 828 0 1 420
box -50 -285 50 285
<< labels >>
rlabel metal1 0 1722 1008 1974 0 VCC
port 1 nsew power default
rlabel metal1 0 -126 1008 126 0 VEE
port 2 nsew ground default
rlabel metal3 0 294 1008 378 0 BIAS
port 3 nsew power default
rlabel metal2 342 1100 426 1764 0 T
port 4 nsew signal default
<< properties >>
string FIXED_BBOX 0 0 1008 1848
string LEFclass CORE
string LEFsite IdivexSite
string LEFsymmetry X
<< end >>
