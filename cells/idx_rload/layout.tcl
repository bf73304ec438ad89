# rppd load pair: two equal load resistors from VCC to the outputs OP/ON of a
# CML stage. Sizes: tcl/sizes.tcl (rl_w, rl_l).
set w  [idx::s idx_rload rl_w]
set l  [idx::s idx_rload rl_l]
set cw [expr {[idx::p track_v] * ceil((2 * $w + 2.8) / [idx::p track_v])}]
idx::lay::begin idx_rload $cw
idx::lay::subtap 0.36 [expr {$cw - 0.36}]
set rp [list w $w l $l guard 0 bar 1 vias 0]
set ytop [expr {[idx::p row_h] - [idx::p rail_w] / 2 - 2.5}]
set y0   [expr {$ytop - ($l + 0.86)}]
set x1 [expr {$cw / 2 - 0.7 - $w}]
set x2 [expr {$cw / 2 + 0.7}]
foreach x [list $x1 $x2] inst {R1 R2} pin {OP ON} {
    lassign [idx::lay::dev rppd $inst $x $y0 $rp] bx0 by0 bx1 by1
    # top head to the VCC rail on Metal1
    idx::lay::rect metal1 [expr {$bx0 + 0.04}] [expr {$by1 - 0.30}] [expr {$bx1 - 0.04}] [expr {[idx::p row_h] - 0.2}]
    # bottom head down to the output pin
    idx::lay::pin $pin metal1 [expr {$bx0 + 0.04}] [expr {$by0 - 1.5}] [expr {$bx1 - 0.04}] [expr {$by0 + 0.30}]
}
