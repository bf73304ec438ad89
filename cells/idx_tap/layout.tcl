# Tap cell: ties the p-substrate to VEE under the VEE rail. Placed at each
# row end and at most tap_max apart (tcl/pitch.tcl).
set w [idx::p tap_w]
idx::lay::begin idx_tap $w
idx::lay::subtap 0.36 [expr {$w - 0.36}]
