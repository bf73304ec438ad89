# One emitter follower: the divider's output buffer, one cell per output
# so that each sits at the end of the cross net it follows (cells/idx_div2).
# npn13G2 (Nx from tcl/sizes.tcl), collector on the VCC rail, emitter OUT
# pulled down to VEE by an rppd sink (rs_w x rs_l, left of the device);
# the input IN beside the emitter on the device's right, a base-current
# stub down to the VEE side (idx::lay::follower).
set nx [idx::s idx_ef nx]
set rw [idx::s idx_ef rs_w]
set rl [idx::s idx_ef rs_l]
set tv [idx::p track_v]
set wq [expr {6.30 + 1.85 * ($nx - 1)}]
set snap [list apply {{tv x} {expr {$tv * round($x / $tv)}}} $tv]
# Width: the ring 1.44 um from the right edge, the sink 1.0 um left of the
# ring and at least 0.6 um from the left edge (half the 1.2 um between the
# sinks of idx_efbuf); and room for the supply current within the row's
# budget (tcl/pitch.tcl jrow_max): the sink draws up to isink (its
# current at typ, 3.0 V, is the bench's isupply_typ, which tests/pitch.tcl
# holds to jrow_max).
set isink 2.0
set cw [expr {$tv * ceil(max(0.6 + $rw + 1.0 + $wq + 1.44, $isink / [idx::p jrow_max]) / $tv - 1e-9)}]
set xq [expr {$cw - 1.44 - $wq}]
set xr [expr {$xq - 1.0 - $rw}]
idx::lay::begin idx_ef $cw
idx::lay::subtap 0.36 [expr {$cw - 0.36}]
set q [idx::lay::npn Q1 $xq 4.20 $nx]
idx::lay::follower $q $xr $rw $rl R1 OUT IN [{*}$snap [expr {[dict get $q ox] + 1.68}]] down
