# CML latch of the current-sharing rival (the second paper's Fig. 3/4):
# every transistor element of idx_latch split into two sub-transistors on
# separate current paths. Path 1 (pass, storage, clock pairs, tail) on the
# left, path 2 mirrored on the right; each keeps its own tail node T, pass
# emitters SP and storage emitters SS; both share the load (two idx_rload,
# one at each end, in parallel: 100 ohm for the 3 mA of two paths, so the
# swing stays 300 mV) and the storage bases, on the Q/QN tracks. Each
# path has its own bleed (idx_bleed, SPn to SSn) between its storage and
# clock pairs, as in idx::lay::row_latch. The two
# paths' inputs are joined on Metal2 lanes under the devices (nested:
# D outermost and lowest). Pins: D DN CK CKN Q QN, VCC VEE BIAS.
if {[idx::s idx_latch_cs paths] != 2} { error "cells/idx_latch_cs: the layout routes 2 paths" }
set P [idx::lay::rowcell idx_latch_cs {
    idx_rload RL1 0  idx_pair PASS1 0  idx_pair STORE1 0  idx_bleed BLEED1 0  idx_pair CLK1 0  idx_tail TAIL1 0
    idx_tail TAIL2 1  idx_pair CLK2 1  idx_bleed BLEED2 1  idx_pair STORE2 1  idx_pair PASS2 1  idx_rload RL2 1
} {
    T1   0 {CLK1 E  TAIL1 T}
    T2   0 {CLK2 E  TAIL2 T}
    Q    1 {RL1 OP  PASS1 C2  STORE1 C2  STORE1 B1  RL2 OP  PASS2 C2  STORE2 C2  STORE2 B1}
    SP1  2 {PASS1 E  BLEED1 A  CLK1 C1}
    SP2  2 {PASS2 E  BLEED2 A  CLK2 C1}
    QN   3 {RL1 ON  PASS1 C1  STORE1 C1  STORE1 B2  RL2 ON  PASS2 C1  STORE2 C1  STORE2 B2}
    SS1  4 {STORE1 E  BLEED1 B  CLK1 C2}
    SS2  4 {STORE2 E  BLEED2 B  CLK2 C2}
} {D PASS1 B1  DN PASS1 B2  CK CLK1 B1  CKN CLK1 B2  Q RL1 OP  QN RL1 ON}]
# input lanes: Metal2 (base currents only, 0.38 um: under the 0.39 um of
# rule M2.e) at 0.63 um pitch below the tail's base wiring; each stub drops
# to its lane
foreach {pin y} {B1@PASS 0.52  B2@PASS 1.15  B1@CLK 1.78  B2@CLK 2.41} {
    lassign [split $pin @] pn c
    set xs {}
    foreach inst [list ${c}1 ${c}2] {
        set x [idx::lay::xof [dict get $P $inst] $pn]
        lassign [dict get $P $inst pins $pn] - yb - -
        idx::lay::rect metal2 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$yb + 0.1}]
        lappend xs $x
    }
    idx::lay::rect metal2 [expr {[lindex $xs 0] - 0.19}] [expr {$y - 0.19}] [expr {[lindex $xs 1] + 0.19}] [expr {$y + 0.19}]
}
