# CML latch (the first paper's master stage, Fig. 8), drawn for speed at a
# 2.6 mA tail (idx_latch sizes; near the npn13G2 peak-fT current, under its
# ICMAX at every corner). Every device is drawn here, one row of rings
# 0.24 um apart: pass PQ1, storage SQ1, storage SQ2, pass PQ2 (the quad; in
# the divider the master's lies over the slave's), clock pair CQ1 CQ2, tail
# TQ with its rsil RE. TQ has nx_tail emitters: at the idx_bias reference's
# emitter current density and with about its rsil drop, the tail follows
# the reference in proportion.
# Q and QN: each output has its two collectors, and each collector its own
# rppd load (two in parallel = the load; rl_w is each one's width) straight
# above it on a short Metal1 leg, wide enough for a whole tail current
# (1 mA/um) up to the link and for half of it above. A Metal2 link joins
# the two legs: it carries at most half the tail current. So no wide bar runs along the quad and the
# fast nodes stay small.
# The cross-couple: SQ1's base up beside its emitter on Metal2 into the Q
# link; SQ2's base across it on Metal3 and over to SQ1's leg (QN). Every
# base leaves its strip sideways, so no wire detours below the ring.
# Data pins on the VEE side: D and DN are the pass bases' stubs, Q and QN
# the cross-couple wires, each run down from the base strip to 0.30 um
# above the VEE edge. The divider (cells/idx_div2) puts the slave over a
# master turned about the shared VEE rail, so these four meet the other
# latch's across that rail: short cross nets, no stub up through the band.
# SP (pass emitters to CQ1) on Metal4 below the emitters, SS (storage
# emitters to CQ2) on Metal5 at emitter height, T (clock emitters to TQ) on
# Metal2/Metal3 (2 mA/um), via arrays of 3 x 3 cuts (0.4 mA a cut).
# The bleed RBL (rppd, SP to SS; tcl/sizes.tcl says why) lies across
# above the clock pair, each head on a Metal1 riser from a clock
# collector's leg (CQ1: SP, CQ2: SS): no via, a few um of wire.
# Transparent while CK is high, holding while CK is low.
# Pins (Metal2 stubs): CK CKN through the pin band; D DN Q QN from the
# base strips down to the VEE side (above); VCC VEE BIAS.
set tv  [idx::p track_v]
set nx  [idx::s idx_latch nx]
set rlw [idx::s idx_latch rl_w]
set rll [idx::s idx_latch rl_l]
set rew [idx::s idx_latch re_w]
set rel [idx::s idx_latch re_l]
set nxt [idx::s idx_latch nx_tail]
set wq  [expr {6.30 + 1.85 * ($nx - 1)}]
set wqt [expr {6.30 + 1.85 * ($nxt - 1)}]
# rings 0.24 um apart (their pSD merge; pSD.b forbids 0.02..0.31 of
# space), the first 1.44 from the edge; pins snap to the 0.48 grid
set pq  [expr {$wq + 0.24}]
set e0  1.44
set snap [list apply {{tv x} {expr {$tv * round($x / $tv)}}} $tv]
set names {PQ1 SQ1 SQ2 PQ2 CQ1 CQ2 TQ}
set rx  [expr {$e0 + 6 * $pq + $wqt + 1.0}]
set cw  [expr {$tv * ceil(($rx + $rew + 0.9) / $tv - 1e-9)}]
idx::lay::begin idx_latch $cw
idx::lay::subtap 0.36 [expr {$cw - 0.36}]
foreach n $names k {0 1 2 3 4 5 6} {
    set Q($n) [idx::lay::npn $n [expr {$e0 + $k * $pq}] 4.20 [expr {$n eq "TQ" ? $nxt : $nx}]]
    set X($n) [dict get $Q($n) ox]
}
set oy  [dict get $Q(PQ1) oy]
# collector legs start 0.08 below the strip centre: 0.28 above the
# emitter Metal1 (M1.b)
set cy  [dict get $Q(PQ1) csy]
# widths: a whole tail current on Metal1 / Metal2-5; half of it on Metal2
# (tcl/pitch.tcl: rail_jmax is Metal1's limit, jwire Metal2-5's), rounded up
# to 0.1 um; a 3 x 3 via array carries 9 x 0.4 mA
set it [idx::s idx_latch itail]
if {$it > 9 * 0.4} { error "tcl/sizes.tcl: idx_latch itail=$it mA over the 3.6 mA of a 3 x 3 via array (allowed up to 3.6)" }
set up {apply {{x} {expr {ceil($x * 10 - 1e-9) / 10.0}}}}
set w1 [{*}$up [expr {$it / [idx::p rail_jmax]}]]
set w2 [{*}$up [expr {$it / [idx::p jwire]}]]
set wl [{*}$up [expr {$it / 2 / [idx::p jwire]}]]
# a via array for a whole tail current (3 x 3 cuts) centred on x y
proc lat_via9 {v x y} { idx::lay::via $v [expr {$x - 0.525}] [expr {$y - 0.525}] [expr {$x + 0.525}] [expr {$y + 0.525}] }
proc lat_via4 {v x y} { idx::lay::via $v [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}] }
set vccb [expr {[idx::p row_h] - [idx::p rail_w] / 2.0}]

# loads: one rppd over each quad collector on its Metal1 leg; upper head
# on Metal1 up to the VCC rail. The rppd's poly starts at yr, 0.91 um above
# the npn13G2 TRANS (up to 10.21): the kit's keep-out is 0.90 (npnG2.d1),
# so the legs (most of each output's capacitance) are as short as it allows
set yr 11.12
set yl 9.08
foreach n {PQ1 SQ1 SQ2 PQ2} r {RL1 RL2 RL3 RL4} dx {0.3 -0.3 0.3 -0.3} {
    set x $X($n)
    # the leg: a whole tail current up to the link (its wide part shifted
    # away from the base wire beside it: less coupling from Q to QN and to
    # the data pins), half of it above
    idx::lay::rect metal1 [expr {$x + $dx - $w1 / 2}] [expr {$cy - 0.08}] [expr {$x + $dx + $w1 / 2}] [expr {$yl + $wl / 2}]
    idx::lay::rect metal1 [expr {$x - $w2 / 2}] [expr {$cy - 0.08}] [expr {$x + $w2 / 2}] [expr {$yr + 0.38}]
    lassign [idx::lay::dev rppd $r [expr {$x - $rlw / 2.0}] $yr [list w $rlw l $rll guard 0 bar 1 vias 0]] r0 s0 r1 s1
    idx::lay::rect metal1 $r0 [expr {$s1 - 0.30}] $r1 [expr {$vccb + 0.20}]
    # the link's via1 (half a tail current: 2 x 2 cuts)
    lat_via4 via1 $x $yl
}
# the links: QN PQ1-SQ1, Q SQ2-PQ2 (drawn on to SQ1's base below)
idx::lay::rect metal2 [expr {$X(PQ1) - 0.37}] [expr {$yl - $wl / 2}] [expr {$X(SQ1) + 0.37}] [expr {$yl + $wl / 2}]
idx::lay::rect metal2 [expr {$X(SQ2) - 0.37}] [expr {$yl - $wl / 2}] [expr {$X(PQ2) + 0.37}] [expr {$yl + $wl / 2}]

# bases: the base strip's Metal1 out sideways to a via1 at XS beside the
# emitter (no detour below the ring)
proc lat_base {q xs} {
    set ox [dict get $q ox]
    set y [dict get $q bsy]
    idx::lay::rect metal1 [expr {min($ox, $xs) - 0.12}] [expr {$y - 0.12}] [expr {max($ox, $xs) + 0.12}] [expr {$y + 0.12}]
    idx::lay::via via1 [expr {$xs - 0.15}] [expr {$y - 0.15}] [expr {$xs + 0.15}] [expr {$y + 0.15}]
}
set wb  [idx::p stub_w_base]
set ybs [dict get $Q(PQ1) bsy]
# data pins run down from the base strips to ylo (the VEE side), the clock
# pins up through the pin band
set ylo 0.30
proc lat_pin {name x y0 y1 w} { idx::lay::pin $name metal2 [expr {$x - $w / 2.0}] $y0 [expr {$x + $w / 2.0}] $y1 }
# base stubs 1.44..1.92 beside the emitter (its Metal2 strip is 1.85 wide);
# the pass bases' on the quad's inner side, towards the cross-couple
# wires that carry Q and QN down (the divider's runs between them stay
# short)
set xd  [{*}$snap [expr {$X(PQ1) + 1.68}]]
set xdn [{*}$snap [expr {$X(PQ2) - 1.68}]]
set xck [{*}$snap [expr {$X(CQ1) - 1.68}]]
set xckn [{*}$snap [expr {$X(CQ2) + 1.68}]]
foreach n {PQ1 PQ2 CQ1 CQ2} pn {D DN CK CKN} xs [list $xd $xdn $xck $xckn] {
    lat_base $Q($n) $xs
    if {$pn in {D DN}} {
        lat_pin $pn $xs $ylo [expr {$ybs + 0.21}] $wb
    } else {
        idx::lay::stub $pn $xs [expr {$ybs - 0.21}] signal $wb
    }
}
# The cross-couple carries base current only (0.3 um wires), 1.92 um
# beside the emitters (the outer edge of the base-stub band, away from the
# legs): the coupling between Q and QN counts twice.
# SQ1 (base on Q): up beside its emitter into the Q link, and down to
# the VEE side as the Q pin
set xgl [expr {$X(SQ1) + 1.92}]
lat_base $Q(SQ1) $xgl
idx::lay::wire metal2 0.30 $xgl $ybs $xgl $yl $X(SQ2) $yl
lat_pin Q $xgl $ylo $ybs 0.30
# SQ2 (base on QN): down to the VEE side as the QN pin; Metal3 up beside
# its emitter past the Q link (via1 and via2 apart: Magic does not stack
# them), Metal2 above the Q link over to SQ1's leg. Each hop a 2 x 2 array
# (three single cuts made this bridge 30 ohm against Q's 5); the wires stay
# 0.30 um (base current; their metal is 3 ohm of it).
set yq 11.10
set yx $yq
set xgr [expr {$X(SQ2) - 1.92}]
set yv2 [expr {$ybs + 0.80}]
lat_base $Q(SQ2) $xgr
lat_pin QN $xgr $ylo $ybs 0.30
idx::lay::wire metal2 0.42 $xgr $ybs $xgr $yv2
foreach y [list $yv2 $yx] { lat_via4 via2 $xgr $y }
idx::lay::wire metal3 0.30 $xgr $yv2 $xgr $yx
idx::lay::wire metal2 0.30 $xgr $yx [{*}$snap $X(SQ1)] $yx

# SQ2's base joins SQ1's leg (QN), under the load's head
lat_via4 via1 [{*}$snap $X(SQ1)] $yq

# emitters of the quad: a 3 x 3 via2 array onto Metal3 pads
foreach n {PQ1 SQ1 SQ2 PQ2} { lat_via9 via2 $X($n) $oy }
# SP: pass emitters down to Metal4 at ysp, east to CQ1, up to its collector
set ysp 5.50
set yc  9.95
foreach n {PQ1 PQ2} {
    idx::lay::wire metal3 $w2 $X($n) $oy $X($n) $ysp
    lat_via9 via3 $X($n) $ysp
}
idx::lay::wire metal4 $w2 $X(PQ1) $ysp $X(CQ1) $ysp $X(CQ1) $yc
# SS: storage emitters up to Metal5 at emitter height, east to CQ2, up to
# its collector
foreach n {SQ1 SQ2} { lat_via9 via3 $X($n) $oy; lat_via9 via4 $X($n) $oy }
idx::lay::wire metal5 $w2 $X(SQ1) $oy $X(CQ2) $oy $X(CQ2) $yc
# clock-pair and tail collectors: a short leg, via1 low, via2.. high (Magic
# does not stack via1 and via2)
set yv1 9.00
foreach n {CQ1 CQ2 TQ} top {metal4 metal5 metal3} {
    set x $X($n)
    idx::lay::rect metal1 [expr {$x - $w1 / 2}] [expr {$cy - 0.08}] [expr {$x + $w1 / 2}] [expr {$yv1 + 0.60}]
    lat_via9 via1 $x $yv1
    idx::lay::rect metal2 [expr {$x - $w2 / 2}] [expr {$yv1 - 0.60}] [expr {$x + $w2 / 2}] [expr {$yc + 0.60}]
    lat_via9 via2 $x $yc
    if {$top ne "metal3"} { lat_via9 via3 $x $yc }
    if {$top eq "metal5"} { lat_via9 via4 $x $yc }
}
# bleed: the rppd turned to lie along the row above the clock pair, its
# heads over the two collector legs. Its SalBlock and EXTBlock reach 0.20
# below the poly, its pSD 0.18: the poly at 11.64 keeps them 0.33 above
# the guard rings' pSD (11.11; EXTB.c and pSD.b want 0.31), the SalBlock
# 1.23 and the poly 1.43 from TRANS (npnG2.d1/d2: 0.90). The left head is
# SP (CQ1's collector), the right SS (CQ2's); a 0.30 um Metal1 riser
# (45 uA) from each leg, nothing on Metal2-5.
set rbw [idx::s idx_bleed rb_w]
set rbll [idx::s idx_bleed rb_l]
set ybl 11.64
idx::lay::dev rppd RBL 0 $ybl [list w $rbw l $rbll guard 0 bar 1 vias 0]
magic::select cell RBL
magic::clockwise 90
set xbl [expr {($X(CQ1) + $X(CQ2)) / 2.0}]
lassign [magic::box values] b0 c0 b1 c1
magic::move to [idx::lay::um [expr {$xbl - ($b1 - $b0) / 2.0}]] [idx::lay::um $ybl]
lassign [magic::box values] b0 c0 b1 c1
magic::select clear
foreach n {CQ1 CQ2} xh [list [expr {$b0 + 0.15}] [expr {$b1 - 0.15}]] {
    # the head (0.30 um of Metal1 at the resistor's end) must lie on the leg
    if {abs($xh - $X($n)) > $w1 / 2 - 0.15} {
        error "cells/idx_latch: bleed head at x=$xh misses $n's collector leg (idx_bleed rb_l too long for the clock pair's pitch)"
    }
    idx::lay::rect metal1 [expr {$xh - 0.15}] [expr {$yv1 + 0.50}] [expr {$xh + 0.15}] $c1
}
# T: clock emitters joined on Metal2, up to Metal3 at CQ2, east to TQ's
# collector
idx::lay::rect metal2 $X(CQ1) [expr {$oy - $w2 / 2}] $X(CQ2) [expr {$oy + $w2 / 2}]
lat_via9 via2 $X(CQ2) $oy
idx::lay::wire metal3 $w2 $X(CQ2) $oy $X(TQ) $oy $X(TQ) $yc

# tail: rsil standing right of TQ, lower head on VEE, upper head by a via1
# array and Metal2 to TQ's emitter
set tq $Q(TQ)
lassign [idx::lay::dev rsil RE $rx 1.35 [list w $rew l $rel guard 0 bar 1 vias 0]] r0 s0 r1 s1
idx::lay::rect metal1 $r0 0 $r1 [expr {$s0 + 0.30}]
set cx [expr {($r0 + $r1) / 2.0}]
idx::lay::rect metal1 $r0 [expr {$s1 - 0.30}] $r1 [expr {$s1 + 1.20}]
lat_via9 via1 $cx [expr {$s1 + 0.55}]
idx::lay::rect metal2 [expr {$cx - $w2 / 2}] [expr {min($oy - $w2 / 2, $s1 - 0.10)}] [expr {$cx + $w2 / 2}] [expr {max($oy + $w2 / 2, $s1 + 1.20)}]
idx::lay::rect metal2 [expr {$X(TQ) + 0.5}] [expr {$oy - $w2 / 2}] [expr {$cx + $w2 / 2}] [expr {$oy + $w2 / 2}]
# TQ's base to the bias track
idx::lay::base_to_bias $tq
