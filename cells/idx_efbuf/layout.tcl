# Emitter-follower output buffer: two npn13G2 followers (Nx from
# tcl/sizes.tcl), bases INP/INN, collectors on the VCC rail, emitters
# OUTP/OUTN, each pulled down to VEE by an rppd resistor (rs_w x rs_l) as its
# current sink. Order from the left: Q1, R1, R2, Q2; pins INP (beside Q1's
# emitter, on its outer side), OUTP (over R1), OUTN (over R2), INN (beside
# Q2's emitter, on its outer side).
set nx [idx::s idx_efbuf nx]
set rw [idx::s idx_efbuf rs_w]
set rl [idx::s idx_efbuf rs_l]
set tv [idx::p track_v]
set g  1.44
set wq [expr {6.30 + 1.85 * ($nx - 1)}]
set snap [list apply {{tv x} {expr {$tv * round($x / $tv)}}} $tv]
# 1.0 from each ring to its resistor, 1.2 between the resistors
set xr1 [expr {$g + $wq + 1.0}]
set xr2 [expr {$xr1 + $rw + 1.2}]
set xq2 [expr {$xr2 + $rw + 1.0}]
set cw [expr {$tv * ceil(($xq2 + $wq + $g) / $tv)}]
idx::lay::begin idx_efbuf $cw
idx::lay::subtap 0.36 [expr {$cw - 0.36}]
set q1 [idx::lay::npn Q1 $g 4.20 $nx]
set q2 [idx::lay::npn Q2 $xq2 4.20 $nx]
# inputs 1.44..1.92 beside each follower's emitter, outside its emitter
# strip's side that runs to the output
idx::lay::follower $q1 $xr1 $rw $rl R1 OUTP INP [{*}$snap [expr {[dict get $q1 ox] - 1.68}]] up
idx::lay::follower $q2 $xr2 $rw $rl R2 OUTN INN [{*}$snap [expr {[dict get $q2 ox] + 1.68}]] up
