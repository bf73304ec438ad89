magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797443306
<< checkpaint >>
rect -2815 -2626 2815 2716
<< pwell >>
rect -815 526 815 716
rect -815 -526 -625 526
rect 625 -526 815 526
rect -815 -626 815 -526
<< psubdiff >>
rect -815 616 815 716
rect -815 -526 -715 616
rect 715 -526 815 616
rect -815 -626 815 -526
<< metal1 >>
rect -370 204 370 292
rect -380 -252 380 -204
<< metal2 >>
rect -370 -157 370 154
use idx_latch_npn13g2_base  npn13g2_base_0
timestamp 0
transform 1 0 -185 0 1 0
box -211 -494 211 460
use idx_latch_npn13g2_base  npn13g2_base_1
timestamp 0
transform 1 0 185 0 1 0
box -211 -494 211 460
<< labels >>
rlabel metal2 -334 -157 334 154 0 E
port 1 nsew
rlabel metal1 -370 204 370 292 0 C
port 2 nsew
rlabel metal1 -380 -252 380 -204 0 B
port 3 nsew
rlabel comment s 0 -2 0 -2 0 E
rlabel comment s 0 248 0 248 0 C
rlabel comment s 0 -228 0 -228 0 B
rlabel comment s 0 -460 0 -460 0 Ae=2*1*0.07*0.90
<< properties >>
string gencell npn13g2
string library sg13g2
string parameters w 0.07 l 0.9 area 0.063 peri 1.94 class bjt lmin 0.9 lmax 0.9 nx 2 nxmax 10 compatible {npn13g2 npn13g2l npn13g2v} elc 1 erc 1 etc 1 ebc 1 doports 1
<< end >>
