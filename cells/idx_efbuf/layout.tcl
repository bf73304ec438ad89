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
set oy [dict get $q1 oy]
set vccb [expr {[idx::p row_h] - [idx::p rail_w] / 2.0}]
set ry 1.35
set yb 4.00
# inputs 1.44..1.92 beside each follower's emitter, outside its emitter
# strip's side that runs to the output
foreach q [list $q1 $q2] xr [list $xr1 $xr2] inst {R1 R2} out {OUTP OUTN} in {INP INN} \
        xi [list [{*}$snap [expr {[dict get $q1 ox] - 1.68}]] [{*}$snap [expr {[dict get $q2 ox] + 1.68}]]] {
    set ox [dict get $q ox]
    # collector: a wide Metal1 strip (1 mA/um: up to 1.2 mA at VCC + 10 %) straight up to the VCC rail
    idx::lay::rect metal1 [expr {$ox - 0.80}] [expr {[dict get $q csy] - 0.08}] [expr {$ox + 0.80}] [expr {$vccb + 0.20}]
    # sink resistor standing beside the follower: lower head on VEE
    lassign [idx::lay::dev rppd $inst $xr $ry [list w $rw l $rl guard 0 bar 1 vias 0]] r0 s0 r1 s1
    idx::lay::rect metal1 $r0 0 $r1 [expr {$s0 + 0.30}]
    # upper head: Metal1 beyond the resistor end, two rows of via1 (0.4 mA a
    # cut), Metal2
    set cx [expr {($r0 + $r1) / 2.0}]
    set xo [{*}$snap $cx]
    idx::lay::rect metal1 $r0 [expr {$s1 - 0.30}] $r1 [expr {$s1 + 0.80}]
    idx::lay::via via1 [expr {$r0 + 0.10}] [expr {$s1 - 0.10}] [expr {$r1 - 0.10}] [expr {$s1 + 0.70}]
    # emitter strip (Metal2) across to the output stub over the resistor
    idx::lay::rect metal2 [expr {min($ox, $xo) - 0.30}] [expr {$oy - 0.30}] [expr {max($ox, $xo) + 0.30}] [expr {$oy + 0.30}]
    idx::lay::stub $out $xo [expr {$oy - 0.30}]
    # base: the base strip's Metal1 out sideways to a via1 under the input
    # pin, which reaches the three lower pin-band tracks (less capacitance
    # on the fast node it loads)
    set by [dict get $q bsy]
    idx::lay::rect metal1 [expr {min($ox, $xi) - 0.12}] [expr {$by - 0.12}] [expr {max($ox, $xi) + 0.12}] [expr {$by + 0.12}]
    idx::lay::via via1 [expr {$xi - 0.15}] [expr {$by - 0.15}] [expr {$xi + 0.15}] [expr {$by + 0.15}]
    set w [expr {[idx::p stub_w_base] / 2.0}]
    idx::lay::pin $in metal2 [expr {$xi - $w}] [expr {$by - 0.21}] [expr {$xi + $w}] [expr {[lindex [idx::p trk_y] 2] + [idx::p trk_w] / 2.0}]
}
