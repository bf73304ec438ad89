# CML latch (the first paper's master stage, Fig. 8): rppd load pair, pass
# pair (D/DN), cross-coupled storage pair, clock pair (CK/CKN) and tail
# source, abutted left to right; the five inner nets run on the Metal3 pin-
# band tracks. Transparent while CK is high, holding while CK is low.
# Pins: D DN CK CKN (pair stubs), Q QN (load stubs), VCC VEE BIAS.
set row {idx_rload RL idx_pair PASS idx_pair STORE idx_pair CLK idx_tail TAIL}
set cw 0
foreach {cell inst} $row { set cw [expr {$cw + [dict get [idx::lay::leaf $cell] width]}] }
idx::lay::begin idx_latch $cw
set x 0
foreach {cell inst} $row {
    set P($inst) [idx::lay::place $cell $inst $x]
    set x [expr {$x + [dict get $P($inst) width]}]
}

# net -> track and the placed stubs on it
# (Q and QN are kept two tracks apart: their coupling counts twice in a
# differential swing)
set nets {
    T    0 {CLK E  TAIL T}
    Q    1 {RL OP  PASS C2  STORE C2  STORE B1}
    SP   2 {PASS E  CLK C1}
    QN   3 {RL ON  PASS C1  STORE C1  STORE B2}
    SS   4 {STORE E  CLK C2}
}
foreach {net k stubs} $nets {
    set xs {}
    foreach {inst pin} $stubs { lappend xs [idx::lay::xof $P($inst) $pin] }
    set xs [lsort -real $xs]
    idx::lay::track $k [expr {[lindex $xs 0] - 0.21}] [expr {[lindex $xs end] + 0.21}]
    foreach xv $xs { idx::lay::tap_stub $k $xv }
}

# the latch's own pins on the leaf stubs
foreach {name inst pin} {D PASS B1  DN PASS B2  CK CLK B1  CKN CLK B2  Q RL OP  QN RL ON} {
    lassign [dict get $P($inst) pins $pin] x1 y1 x2 y2
    idx::lay::pin $name metal2 $x1 $y1 $x2 $y2
}
