magic
tech ihp-sg13g2
timestamp 1797400140
<< checkpaint >>
rect -1000 -1126 2296 2974
<< psubdiff >>
rect 36 66 1260 78
rect 36 31 48 66
rect 1248 31 1260 66
rect 36 19 1260 31
<< psubdiffcont >>
rect 357 530 389 1031
rect 937 530 969 1031
rect 48 31 1248 66
<< metal1 >>
rect 0 1722 1296 1974
rect 48 1256 248 1722
rect 583 1185 743 1191
rect 583 1117 593 1185
rect 733 1117 743 1185
rect 352 1031 394 1036
rect 352 530 357 1031
rect 389 530 394 1031
rect 583 838 743 1117
rect 932 1031 974 1036
rect 48 198 248 210
rect 48 162 58 198
rect 238 162 248 198
rect 48 150 248 162
rect 352 126 394 530
rect 633 367 693 623
rect 932 530 937 1031
rect 969 530 974 1031
rect 1078 755 1178 765
rect 1078 685 1093 755
rect 1163 685 1178 755
rect 1078 675 1178 685
rect 632 361 694 367
rect 632 311 638 361
rect 688 311 694 361
rect 632 305 694 311
rect 932 126 974 530
rect 1078 126 1178 165
rect 0 66 1296 126
rect 0 31 48 66
rect 1248 31 1296 66
rect 0 -126 1296 31
<< via1 >>
rect 593 1117 733 1185
rect 58 162 238 198
rect 1093 685 1163 755
rect 638 311 688 361
<< metal2 >>
rect 98 1185 743 1191
rect 98 1117 593 1185
rect 733 1117 743 1185
rect 98 1111 743 1117
rect 98 367 198 1111
rect 713 755 1169 773
rect 713 693 1093 755
rect 1087 685 1093 693
rect 1163 685 1169 755
rect 1087 679 1169 685
rect 98 361 789 367
rect 98 311 638 361
rect 688 311 733 361
rect 783 311 789 361
rect 98 305 789 311
rect 98 204 198 305
rect 52 198 244 204
rect 52 162 58 198
rect 238 162 244 198
rect 52 156 244 162
<< via2 >>
rect 733 311 783 361
<< metal3 >>
rect 0 361 1296 378
rect 0 311 733 361
rect 783 311 1296 361
rect 0 294 1296 311
use idx_bias_npn13g2_nx1  Q1
timestamp 0
transform 1 0 663 0 1 733
box -315 -313 315 358
use idx_bias_rppd_w2_l10p2  RB
timestamp 0
transform 1 0 148 0 1 733
box -100 -553 100 553
use idx_bias_rsil_w1_l5  RE
timestamp 0
transform 1 0 1128 0 1 420
box -50 -285 50 285
<< labels >>
rlabel metal1 0 1722 1296 1974 0 VCC
port 1 nsew power default
rlabel metal1 0 -126 1296 126 0 VEE
port 2 nsew ground default
rlabel metal3 0 294 1296 378 0 BIAS
port 3 nsew power default
<< properties >>
string FIXED_BBOX 0 0 1296 1848
string LEFclass CORE
string LEFsite IdivexSite
string LEFsymmetry X
<< end >>
