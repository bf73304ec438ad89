# Bleed resistor of a latch row: one rppd (rb_w x rb_l, tcl/sizes.tcl)
# between the pass pair's emitters SP (pin A) and the storage pair's SS
# (pin B). While the clock holds one pair off, its emitter node would float
# up on leakage until the off clock transistor's VCE nears BVCEO; the bleed
# keeps about 40 uA in the off pair, so its emitter stays about 0.1 V above
# the active one (tcl/sizes.tcl says more).
# The rppd stands in the middle of the cell, in the pin band; its heads go
# out sideways on Metal1 to one via1 each (it carries about 45 uA) and up
# base-current stubs (stub_w_base) on either side of its body.
# Width: 4 tracks, the least for two stubs on the 0.48 grid. Full-width
# stubs stand >= 1.44 um apart (tcl/pitch.tcl); these base-width ones
# 0.96 um apart and 0.48 um from the edges keep 0.38 um of Metal2 to the
# 2 x 2 via2 pad (0.74 um, idx::lay::tap_stub) a row cell drops on the
# other stub, and 0.27 um to the cell edge.
set w  [idx::s idx_bleed rb_w]
set l  [idx::s idx_bleed rb_l]
set tv [idx::p track_v]
set xa $tv
set xb [expr {3 * $tv}]
set cw [expr {4 * $tv}]
set sw [expr {[idx::p stub_w_base] / 2.0}]
if {$w > $xb - $xa - 2 * $sw - 0.02} {
    error "$idx::sizes_src: idx_bleed rb_w=$w um does not fit between the pin stubs (allowed up to [format %.2f [expr {$xb - $xa - 2 * $sw - 0.02}]] um)"
}
idx::lay::begin idx_bleed $cw
idx::lay::subtap 0.36 [expr {$cw - 0.36}]
# lower head at the foot of the pin band, so the A stub is no longer than
# any other; the upper head (0.43 um of poly beyond the body) then stays
# clear of the VCC rail for rb_l up to 5.1 um
set y0 [idx::p band_y0]
set vccb [expr {[idx::p row_h] - [idx::p rail_w] / 2.0}]
lassign [idx::lay::dev rppd R1 [expr {$cw / 2.0 - $w / 2.0}] $y0 [list w $w l $l guard 0 bar 1 vias 0]] r0 s0 r1 s1
if {$s1 + 0.06 > $vccb - 0.18} {
    error "$idx::sizes_src: idx_bleed rb_l=$l um reaches the VCC rail (the rppd ends at [format %.2f $s1] um, the rail starts at $vccb um)"
}
# lower head: Metal1 left to a via1 under the A stub
set ya [expr {$s0 + 0.15}]
idx::lay::rect metal1 [expr {$xa - $sw}] [expr {$ya - 0.21}] $r1 [expr {$ya + 0.21}]
idx::lay::via via1 [expr {$xa - 0.15}] [expr {$ya - 0.15}] [expr {$xa + 0.15}] [expr {$ya + 0.15}]
idx::lay::stub A $xa [expr {$ya - 0.21}] signal [idx::p stub_w_base]
# upper head: Metal1 right to a via1 under the B stub
set yb [expr {$s1 - 0.15}]
idx::lay::rect metal1 $r0 [expr {$yb - 0.21}] [expr {$xb + $sw}] [expr {$yb + 0.21}]
idx::lay::via via1 [expr {$xb - 0.15}] [expr {$yb - 0.15}] [expr {$xb + 0.15}] [expr {$yb + 0.15}]
idx::lay::stub B $xb [expr {$yb - 0.21}] signal [idx::p stub_w_base]
