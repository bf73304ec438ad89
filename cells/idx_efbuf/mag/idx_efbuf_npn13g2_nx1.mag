magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797443306
<< checkpaint >>
rect -2630 -2626 2630 2716
<< pwell >>
rect -630 526 630 716
rect -630 -526 -440 526
rect 440 -526 630 526
rect -630 -626 630 -526
<< psubdiff >>
rect -630 616 630 716
rect -630 -526 -530 616
rect 530 -526 630 616
rect -630 -626 630 -526
<< metal1 >>
rect -185 202 185 250
rect -195 -252 195 -204
<< metal2 >>
rect -185 -157 185 154
use idx_efbuf_npn13g2_base  npn13g2_base_0
timestamp 0
transform 1 0 0 0 1 0
box -211 -494 211 460
<< labels >>
rlabel metal2 -149 -157 149 154 0 E
port 1 nsew
rlabel metal1 -185 202 185 250 0 C
port 2 nsew
rlabel metal1 -195 -252 195 -204 0 B
port 3 nsew
rlabel comment s 0 -2 0 -2 0 E
rlabel comment s 0 226 0 226 0 C
rlabel comment s 0 -228 0 -228 0 B
rlabel comment s 0 -460 0 -460 0 Ae=1*1*0.07*0.90
<< properties >>
string gencell npn13g2
string library sg13g2
string parameters w 0.07 l 0.9 area 0.063 peri 1.94 class bjt lmin 0.9 lmax 0.9 nx 1 nxmax 10 compatible {npn13g2 npn13g2l npn13g2v} elc 1 erc 1 etc 1 ebc 1 doports 1
<< end >>
