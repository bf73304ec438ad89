# Differential pair: two npn13G2 (Nx from tcl/sizes.tcl) with joined
# emitters E. The latch uses it three times: pass pair, cross-coupled storage
# pair and clock pair. Pins are Metal2 stubs in the pin band: B1 C1 E C2 B2.
set nx [idx::s idx_pair nx]
set tv [idx::p track_v]
set g  1.44
set wq [expr {6.30 + 1.85 * ($nx - 1)}]
set cw [expr {$tv * ceil((3 * $g + 2 * $wq) / $tv)}]
idx::lay::begin idx_pair $cw
idx::lay::subtap 0.36 [expr {$cw - 0.36}]
set q1 [idx::lay::npn Q1 $g 4.20 $nx]
set q2 [idx::lay::npn Q2 [expr {2 * $g + $wq}] 4.20 $nx]
set oy [dict get $q1 oy]
set snap [list apply {{tv x} {expr {$tv * round($x / $tv)}}} $tv]

# joined emitters: one Metal2 bar (0.8 um: the whole tail current) through
# both emitter strips, and the E stub in the middle gap
set xm [{*}$snap [expr {([dict get $q1 x1] + [dict get $q2 x0]) / 2.0}]]
idx::lay::rect metal2 [dict get $q1 ox] [expr {$oy - 0.40}] [dict get $q2 ox] [expr {$oy + 0.40}]
idx::lay::stub E $xm [expr {$oy - 0.40}]

# collectors straight up to their stubs
idx::lay::collector_stub C1 $q1 [{*}$snap [dict get $q1 ox]]
idx::lay::collector_stub C2 $q2 [{*}$snap [dict get $q2 ox]]

# bases: Metal1 down from the base strip past the ring, via1, Metal2 out to
# the outer gap, and up the gap to the stub
set yb 4.00
# base stubs 0.96 from the cell edges (0.84 wide, M2 spacing to a neighbour)
foreach q [list $q1 $q2] name {B1 B2} xs [list 0.96 [expr {$cw - 0.96}]] {
    set ox [dict get $q ox]
    idx::lay::rect metal1 [expr {$ox - 0.30}] [expr {$yb - 0.25}] [expr {$ox + 0.30}] [expr {[dict get $q bsy] + 0.08}]
    idx::lay::via via1 [expr {$ox - 0.15}] [expr {$yb - 0.15}] [expr {$ox + 0.15}] [expr {$yb + 0.15}]
    idx::lay::rect metal2 [expr {min($ox, $xs) - 0.21}] [expr {$yb - 0.21}] [expr {max($ox, $xs) + 0.21}] [expr {$yb + 0.21}]
    idx::lay::stub $name $xs [expr {$yb - 0.21}] signal [idx::p stub_w_base]
}
