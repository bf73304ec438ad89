magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797443306
<< checkpaint >>
rect -2211 -1830 2211 2282
rect -2203 -2494 2203 -1830
<< pwell >>
rect -211 196 211 282
rect -211 170 -95 196
tri -95 170 -69 196 nw
tri 69 170 95 196 ne
rect 95 170 211 196
<< pbase >>
tri -95 170 -69 196 se
rect -69 170 69 196
tri 69 170 95 196 sw
tri -119 146 -95 170 se
rect -95 146 95 170
tri 95 146 119 170 sw
tri -203 -172 -119 -88 se
rect -119 -172 119 146
tri 119 -172 203 -88 sw
rect -203 -494 203 -172
<< ndiff >>
rect -185 242 185 256
rect -185 210 -165 242
rect 165 210 185 242
rect -185 196 185 210
<< pbasec >>
rect -152 -244 152 -212
<< nemitter >>
rect -185 90 185 196
rect -185 -90 -7 90
rect 7 -90 185 90
rect -185 -124 185 -90
tri -89 -166 -47 -124 ne
rect -47 -166 47 -124
tri 47 -166 89 -124 nw
<< gemitterc >>
rect -7 -90 7 90
<< ndiffc >>
rect -165 210 165 242
<< metal1 >>
rect -185 242 185 250
rect -185 210 -165 242
rect 165 210 185 242
rect -185 204 185 210
rect -70 141 70 154
rect -70 -145 -61 141
rect 61 -145 70 141
rect -70 -157 70 -145
rect -195 -252 195 -204
<< via1 >>
rect -61 -145 61 141
<< metal2 >>
rect -185 141 185 154
rect -185 -145 -61 141
rect 61 -145 185 141
rect -185 -157 185 -145
<< labels >>
rlabel comment s 0 460 0 460 0 npn13G2
<< end >>
