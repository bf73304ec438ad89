# CML latch (the first paper's master stage, Fig. 8), drawn for a small
# output capacitance. The tail source (idx_tail, mirrored, at the right end),
# the clock pair (idx_pair: CK, SP collector, T, SS collector, CKN), right of
# the four upper npn13G2 drawn here, nested: pass PQ1 (C = QN),
# storage SQ1 (C = QN, B = Q), storage SQ2 (C = Q, B = QN), pass PQ2
# (C = Q), each load rppd standing over the gap between its two collectors.
# Q and QN are each one Metal1 bar over the two collectors it joins, the
# load's lower head on it: the DC path (load, bar, collector) has no via
# and no Metal2/3. Everything else on Q/QN carries a base current only and
# is a 0.42 um Metal2 line: the cross-coupled bases, the Q and QN pin stubs.
# SP and SS (a whole tail current) run on 0.84 um Metal3/Metal4 with 2 x 2
# via arrays: SS below the devices, SP above them. The upper rings stand
# 0.24 um apart (Magic DRC and run_drc.py pass; their VEE straps are 0.32 um
# apart), which leaves 1.64 um outside TRANS in each gap for the stubs.
# Transparent while CK is high, holding while CK is low.
# Pins: D DN CK CKN Q QN (Metal2 stubs in the pin band), VCC VEE BIAS.
set tv [idx::p track_v]
set snap [list apply {{tv x} {expr {$tv * round($x / $tv)}}} $tv]
# g: the gap between the rings of the upper devices (tests/damage.tcl
# latch_ox places them the same way); e0: the quad's left
# margin (the D stub, 0.96 from the edge, clear of PQ1's ring)
set g  0.24
set e0 1.44
set wq [expr {6.30 + 1.85 * ([idx::s idx_pair nx] - 1)}]
set rlw [idx::s idx_rload rl_w]
set rll [idx::s idx_rload rl_l]

# the drawn quad from the left edge (its load ends face a neighbour: the
# divider puts its buffer there), then the clock pair and the tail source
set wt [dict get [idx::lay::leaf idx_tail] width]
set wp [dict get [idx::lay::leaf idx_pair] width]
set p0 $e0
set xd 0.96
set xdn [{*}$snap [expr {$p0 + 4 * $wq + 3 * $g + 0.96}]]
set x0 [expr {$tv * ceil(($xdn + 0.96) / $tv - 1e-9)}]
set cw [expr {$x0 + $wp + $wt}]
idx::lay::begin idx_latch $cw
set P(CLK) [idx::lay::place idx_pair CLK $x0]
set P(TAIL) [idx::lay::place idx_tail TAIL [expr {$x0 + $wp}] 1]
idx::lay::subtap 0.36 [expr {$x0 - 0.36}]

# the four upper devices
foreach inst {PQ1 SQ1 SQ2 PQ2} k {0 1 2 3} {
    set Q($inst) [idx::lay::npn $inst [expr {$p0 + $k * ($wq + $g)}] 4.20 [idx::s idx_pair nx]]
    set X($inst) [dict get $Q($inst) ox]
}
set oy [dict get $Q(PQ1) oy]
# gap centres between the rings
set gc1 [expr {($X(PQ1) + $X(SQ1)) / 2.0}]
set gc2 [expr {($X(SQ1) + $X(SQ2)) / 2.0}]
set gc3 [expr {($X(SQ2) + $X(PQ2)) / 2.0}]

# Q / QN: collectors up on 1.6 um Metal1 into one bar over the ring tops
set ybar0 10.62
set ybar1 12.22
set xq  [expr {$gc2 - 0.40}]
set xqn [{*}$snap $gc1]
set xb  [expr {$gc2 + 0.40}]
foreach inst {PQ1 SQ1 SQ2 PQ2} {
    idx::lay::rect metal1 [expr {$X($inst) - 0.80}] [expr {[dict get $Q($inst) csy] - 0.08}] [expr {$X($inst) + 0.80}] $ybar1
}
idx::lay::rect metal1 [expr {$X(PQ1) - 0.80}] $ybar0 [expr {$X(SQ1) + 0.80}] $ybar1
idx::lay::rect metal1 [expr {$xq - 0.35}] $ybar0 [expr {$X(PQ2) + 0.80}] $ybar1

# loads: rppd over each collector gap, lower head on the bar, upper head
# on Metal1 up to the VCC rail
set vccb [expr {[idx::p row_h] - [idx::p rail_w] / 2.0}]
foreach gc [list $gc1 $gc3] inst {RL2 RL1} {
    lassign [idx::lay::dev rppd $inst [expr {$gc - $rlw / 2.0}] [expr {$ybar1 - 0.30}] [list w $rlw l $rll guard 0 bar 1 vias 0]] r0 s0 r1 s1
    idx::lay::rect metal1 $r0 [expr {$s1 - 0.30}] $r1 [expr {$vccb + 0.20}]
}

# bases: pass pair to the D / DN stubs at the quad's ends; the storage
# pair crossed: SQ1's base up the Q stub (x = xq, it joins the Q bar),
# SQ2's base up a line at xb, then on Metal3 over to the QN stub
idx::lay::base_out $Q(PQ1) $xd
idx::lay::base_out $Q(PQ2) $xdn
idx::lay::base_out $Q(SQ1) $xq
idx::lay::base_out $Q(SQ2) $xb
set wb [idx::p stub_w_base]
idx::lay::stub D  $xd 3.79 signal $wb
idx::lay::stub DN $xdn 3.79 signal $wb
# (pins in the schematic's order: D DN CK CKN Q QN)
foreach {name pin} {CK B1 CKN B2} {
    lassign [dict get $P(CLK) pins $pin] a b c d
    idx::lay::pin $name metal2 $a $b $c $d
}
idx::lay::stub Q  $xq 3.79 signal $wb
idx::lay::stub QN $xqn $ybar0 signal $wb
set yj 12.65
idx::lay::wire metal2 0.30 $xb 3.85 $xb $yj
foreach x [list $xq $xqn] {
    idx::lay::via via1 [expr {$x - 0.15}] 11.27 [expr {$x + 0.15}] 11.57
}
foreach x [list $xb $xqn] {
    idx::lay::via via2 [expr {$x - 0.10}] [expr {$yj - 0.10}] [expr {$x + 0.10}] [expr {$yj + 0.10}]
}
idx::lay::wire metal3 0.32 $xqn $yj $xb $yj

# SS: storage emitters joined on Metal3, down the middle gap, east below
# the devices on Metal4 (Metal3 there would run beside the bias track) to the clock pair's SS collector stub
set w3 [idx::p trk_w]
set ylow 4.45
set ycs 11.55
idx::lay::emitter_up $Q(SQ1)
idx::lay::emitter_up $Q(SQ2)
set xss [idx::lay::xof $P(CLK) C2]
set xsp [idx::lay::xof $P(CLK) C1]
idx::lay::wire metal3 $w3 $X(SQ1) $oy $X(SQ2) $oy $gc2 $oy $gc2 $ylow
idx::lay::wire metal4 $w3 $gc2 $ylow $xss $ylow
idx::lay::wire metal3 $w3 $xss $ylow $xss $ycs
foreach x [list $gc2 $xss] {
    idx::lay::via via3 [expr {$x - 0.31}] [expr {$ylow - 0.31}] [expr {$x + 0.31}] [expr {$ylow + 0.31}]
}
idx::lay::tap_stub_at $xss $ycs

# SP: pass emitters up over their own collectors, joined above the rings,
# east to the clock pair's SP collector stub
idx::lay::emitter_up $Q(PQ1)
idx::lay::emitter_up $Q(PQ2)
set ysp 11.40
idx::lay::wire metal3 $w3 $X(PQ1) $oy $X(PQ1) $ysp $xsp $ysp
idx::lay::wire metal3 $w3 $X(PQ2) $oy $X(PQ2) $ysp
idx::lay::tap_stub_at $xsp $ycs

# T: clock pair emitters to the tail source on a pin-band track
set xs [lsort -real [list [idx::lay::xof $P(CLK) E] [idx::lay::xof $P(TAIL) T]]]
idx::lay::track 1 [expr {[lindex $xs 0] - 0.21}] [expr {[lindex $xs end] + 0.21}]
foreach xv $xs { idx::lay::tap_stub 1 $xv }
