# rppd load pair: two equal load resistors hanging from the VCC rail to the
# outputs OP/ON (pin stubs left and right). Sizes: tcl/sizes.tcl (rl_w, rl_l).
set w  [idx::s idx_rload rl_w]
set l  [idx::s idx_rload rl_l]
set tv [idx::p track_v]
set x1 1.92
set x2 [expr {$x1 + $w + 0.80}]
set xs1 0.96
set xs2 [expr {$tv * ceil(($x2 + $w + 0.90) / $tv)}]
# stubs 0.96 from the cell edges: 0.84 wide, they keep M2 spacing to a neighbour
set cw [expr {$xs2 + 0.96}]
idx::lay::begin idx_rload $cw
idx::lay::subtap 0.36 [expr {$cw - 0.36}]
set rp [list w $w l $l guard 0 bar 1 vias 0]
set vccb [expr {[idx::p row_h] - [idx::p rail_w] / 2}]
set y0 [expr {$vccb - 0.30 - ($l + 0.86)}]
foreach x [list $x1 $x2] inst {R1 R2} pin {OP ON} xs [list $xs1 $xs2] {
    lassign [idx::lay::dev rppd $inst $x $y0 $rp] bx0 by0 bx1 by1
    # upper head to the VCC rail on Metal1
    idx::lay::rect metal1 $bx0 [expr {$by1 - 0.30}] $bx1 [expr {$vccb + 0.2}]
    # lower head out sideways on Metal1 to the output stub
    # (the head's Metal1 is 0.30 tall: widen it below the resistor to hold
    # a 2 x 2 via1 array for the load current)
    set yh [expr {$by0 - 0.25}]
    idx::lay::rect metal1 [expr {min($bx0, $xs - 0.42)}] [expr {$yh - 0.40}] [expr {max($bx1, $xs + 0.42)}] [expr {$by0 + 0.30}]
    idx::lay::via via1 [expr {$xs - 0.31}] [expr {$yh - 0.31}] [expr {$xs + 0.31}] [expr {$yh + 0.31}]
    idx::lay::stub $pin $xs $yh
}
