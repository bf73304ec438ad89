# Static divide-by-2 in two rows that share the VEE rail: the slave
# idx_latch in the upper row, the master idx_latch turned about the VEE
# rail under it (upside down and mirrored), their quads one over the other.
# Each latch's data pins (D DN Q QN) run down from its devices to the VEE
# side (cells/idx_latch), so the four cross nets are short runs across the
# shared rail: the slave's output back inverted to the master's input
# (SQ -> M DN, SQN -> M D) and the master's output to the slave's input
# (MQ -> S D, MQN -> S DN). One idx_ef follower at the outer end of each
# master output net (MQ -> OUTP in the upper row, MQN -> OUTN in the lower),
# the idx_bias reference beside the upper follower, taps at the row ends.
# The master is transparent while CK > CKN, the slave while CKN > CK.
# Pins: CK CKN (the master's clock stubs), OUTP OUTN (the followers'
# outputs), VCC (both outer rails), VEE (the middle rail), BIAS (both
# bias tracks).
set h  [idx::p row_h]
set tv [idx::p track_v]
# rows: {cell inst mirror flip ...} left to right; the lower row (master)
# is turned (mirror and flip), the upper row (slave) is not. The slave
# stands dx to the right of where its quad lies exactly under the master's:
# each of its pins then comes down 0.96 um beside the master pin at the
# same place in the other latch (they pass each other on Metal2).
set dx 0.96
set lower {idx_tap TL 0 1  idx_latch M 1 1  idx_ef EN 1 1}
set upper {idx_tap TU 0 0  idx_bias BIAS 0 0  idx_ef EP 0 0  idx_latch S 0 0  idx_tap TUR 0 0}
proc row_w {row} {
    set w 0
    foreach {cell inst mir flip} $row { set w [expr {$w + [dict get [idx::lay::leaf $cell] width]}] }
    return $w
}
# the upper row's width sets the block's; the lower row is filled out
set cw [row_w $upper]
set fill [expr {round(($cw - [row_w $lower] - [idx::p tap_w]) / $tv)}]
foreach {cell n} {idx_fill_4 4 idx_fill_1 1} {
    for {set k 0} {$fill >= $n} {incr k} { lappend lower $cell F${n}_$k 1 1; incr fill -$n }
}
lappend lower idx_tap TLR 0 1
idx::lay::begin idx_div2 $cw
foreach row [list $lower $upper] y [list 0 $h] {
    set x 0
    foreach {cell inst mir flip} $row {
        set P($inst) [idx::lay::place $cell $inst $x $mir $flip $y]
        set x [expr {$x + [dict get $P($inst) width]}]
    }
}
# the quads must lie one over the other as drawn (dx apart)
if {abs([idx::lay::xof $P(S) D] - [idx::lay::xof $P(M) DN] - $dx) > 1e-6} {
    error "idx_div2: slave D at [idx::lay::xof $P(S) D], master DN at [idx::lay::xof $P(M) DN]: not $dx apart"
}

# The cross nets on Metal4/Metal5 tracks along the VEE rail, 0.3 um wide
# (base currents only): each net on its own height, so no via stack of one
# lands on another's track; the two nets of a pair that run side by side
# (MQ with SQ, MQN with SQN) on different metals 1.2 um apart. A net with
# more pins above the rail runs above it. Each pin's Metal2 stub is carried
# on to the track (across the rail where the pin is on the other side) and
# takes a via stack there, each via a 2 x 2 array (stacks of single cuts,
# 27 ohm each, were most of a cross net's resistance).
set y0 $h
set nets [list \
    MQ  metal4 [expr {$y0 + 0.90}] {M Q   S D   EP IN} \
    SQ  metal5 [expr {$y0 + 2.10}] {S Q   M DN} \
    MQN metal4 [expr {$y0 - 0.90}] {M QN  S DN  EN IN} \
    SQN metal5 [expr {$y0 - 2.10}] {S QN  M D} \
]
set tw 0.30
foreach {net layer yt stubs} $nets {
    set xs {}
    foreach {inst pin} $stubs {
        lassign [dict get $P($inst) pins $pin] x1 p1 x2 p2
        set x [expr {($x1 + $x2) / 2.0}]
        # the stub on to the track (Metal2, its own width)
        idx::lay::rect metal2 $x1 [expr {min($p1, $yt - 0.21)}] $x2 [expr {max($p2, $yt + 0.21)}]
        foreach v [expr {$layer eq "metal5" ? {via2 via3 via4} : {via2 via3}}] {
            idx::lay::via $v [expr {$x - 0.31}] [expr {$yt - 0.31}] [expr {$x + 0.31}] [expr {$yt + 0.31}]
        }
        lappend xs $x
    }
    set xs [lsort -real $xs]
    idx::lay::rect $layer [expr {[lindex $xs 0] - $tw / 2}] [expr {$yt - $tw / 2}] [expr {[lindex $xs end] + $tw / 2}] [expr {$yt + $tw / 2}]
}

# The clocks (a clock source drives them; their coupling to the cross nets
# and their resistance to the slave's clock pair matter here): Metal3 along
# the two upper pin-band tracks of each row, a Metal4 riser at the right end
# (over the lower row's fill and the slave's tail) between the rows, a 2 x 2
# via array at each hop (single cuts put 36 of 65 ohm before the slave's
# clock bases; wider wires, a pin-band track, bought nothing measurable).
# CK: the master's CK and the slave's CKN; CKN: the master's CKN and the
# slave's CK.
set band [idx::p trk_y]
set xr [expr {$cw - [idx::p tap_w] - 12 * $tv}]
set cw3 [expr {[idx::p rt_w] / 2.0}]
foreach net {CK CKN} k {4 3} pm {CK CKN} ps {CKN CK} xv [list $xr [expr {$xr + 3 * $tv}]] {
    set ylo [expr {$h - [lindex $band $k]}]
    set yhi [expr {$h + [lindex $band $k]}]
    foreach inst {M S} pin [list $pm $ps] yc [list $ylo $yhi] {
        set x [idx::lay::xof $P($inst) $pin]
        idx::lay::tap_stub_at $x $yc
        idx::lay::rect metal3 [expr {min($x, $xv) - 0.37}] [expr {$yc - $cw3}] [expr {max($x, $xv) + 0.37}] [expr {$yc + $cw3}]
        idx::lay::via via3 [expr {$xv - 0.31}] [expr {$yc - 0.31}] [expr {$xv + 0.31}] [expr {$yc + 0.31}]
    }
    idx::lay::rect metal4 [expr {$xv - $cw3}] [expr {$ylo - $cw3}] [expr {$xv + $cw3}] [expr {$yhi + $cw3}]
}

# BIAS: the reference drives the upper row's track; a Metal4 strap in the
# left taps joins the lower row's (base currents only)
set xb [expr {[idx::p tap_w] - 0.60}]
foreach y [list [expr {$h - [idx::p bias_y]}] [expr {$h + [idx::p bias_y]}]] {
    idx::lay::via via3 [expr {$xb - 0.15}] [expr {$y - 0.15}] [expr {$xb + 0.15}] [expr {$y + 0.15}]
}
idx::lay::rect metal4 [expr {$xb - 0.25}] [expr {$h - [idx::p bias_y] - 0.25}] [expr {$xb + 0.25}] [expr {$h + [idx::p bias_y] + 0.25}]

# VCC: the two outer rails joined by a Metal2 strap in each end's taps,
# across the VEE rail (Metal1) and the bias tracks (Metal3), via1 arrays
# onto the rails: one VCC net inside the block (both rails are its pin,
# each feeding its own row). Each strap is 1.4 um (2.8 mA at jwire), 5.6 mA
# for the two; the lower row draws 4.5 mA at typ, 3.0 V (its latch's tail
# 2.59 mA and its follower's 1.90 mA, the benches' figures).
set ws 1.40
foreach xc [list 1.00 [expr {$cw - 1.00}]] {
    idx::lay::rect metal2 [expr {$xc - $ws / 2}] [expr {-0.60}] [expr {$xc + $ws / 2}] [expr {2 * $h + 0.60}]
    foreach y [list 0 [expr {2 * $h}]] {
        idx::lay::via via1 [expr {$xc - 0.55}] [expr {$y - 0.55}] [expr {$xc + 0.55}] [expr {$y + 0.55}]
    }
}

# the divider's own pins on the leaf stubs
foreach {name inst pin} {CK M CK  CKN M CKN  OUTP EP OUT  OUTN EN OUT} {
    lassign [dict get $P($inst) pins $pin] x1 y1 x2 y2
    idx::lay::pin $name metal2 $x1 $y1 $x2 $y2
}
