# Bias reference: a diode-connected npn13G2 with the same Nx and the same
# rsil emitter resistor as cells/idx_tail, fed from VCC through an rppd
# resistor (rb_w x rb_l from tcl/sizes.tcl). Its base/collector node is the
# bias track BIAS. Order from the left: RB (rppd), Q1, RE (rsil).
# Coordinates in um from the lower left (VEE edge).
set nx  [idx::s idx_tail nx]
set rew [idx::s idx_tail re_w]
set el  [idx::s idx_tail re_l]
set bw  [idx::s idx_bias rb_w]
set bl  [idx::s idx_bias rb_l]
set tv  [idx::p track_v]
set vccb [expr {[idx::p row_h] - [idx::p rail_w] / 2.0}]
set xb 0.48
set qx [expr {$xb + $bw + 1.0}]
set rx [expr {$qx + 6.30 + 1.85 * ($nx - 1) + 1.0}]
set cw [expr {$tv * ceil(($rx + $rew + 0.9) / $tv)}]
idx::lay::begin idx_bias $cw
idx::lay::subtap 0.36 [expr {$cw - 0.36}]
set q [idx::lay::npn Q1 $qx 4.20 $nx]
dict with q {}

# emitter degeneration as in idx_tail: rsil standing to the right, lower
# head on VEE, upper head by via1 and Metal2 to the emitter strip
lassign [idx::lay::dev rsil RE $rx 1.35 [list w $rew l $el guard 0 bar 1 vias 0]] r0 s0 r1 s1
idx::lay::rect metal1 $r0 0 $r1 [expr {$s0 + 0.30}]
set cx [expr {($r0 + $r1) / 2.0}]
# (the full 1.5 mA: a 2 x 2 via1 block, 0.4 mA a cut; Metal2 >= 0.75 wide)
idx::lay::rect metal1 $r0 [expr {$s1 - 0.30}] $r1 [expr {$s1 + 0.60}]
idx::lay::via via1 [expr {$cx - 0.35}] [expr {$s1 - 0.20}] [expr {$cx + 0.35}] [expr {$s1 + 0.50}]
idx::lay::rect metal2 [expr {$cx - 0.41}] [expr {$oy - 0.40}] [expr {$cx + 0.41}] [expr {$s1 + 0.56}]
idx::lay::rect metal2 [expr {$ox + 0.5}] [expr {$oy - 0.40}] [expr {$cx + 0.41}] [expr {$oy + 0.40}]

# feed resistor standing on the left: upper head straight up to the VCC
# rail, lower head by a via1 row onto the Metal2 of the diode node
lassign [idx::lay::dev rppd RB $xb 1.80 [list w $bw l $bl guard 0 bar 1 vias 0]] p0 t0 p1 t1
idx::lay::rect metal1 $p0 [expr {$t1 - 0.30}] $p1 [expr {$vccb + 0.20}]
idx::lay::rect metal1 $p0 1.50 $p1 [expr {$t0 + 0.30}]
idx::lay::via via1 [expr {$p0 + 0.10}] 1.62 [expr {$p1 - 0.10}] [expr {$t0 + 0.18}]
set px [expr {($p0 + $p1) / 2.0}]

# diode node on Metal2 (1.5 mA: >= 0.75 um wide): up over the feed
# resistor, across above the ring to the collector, which rises on a wide
# Metal1 strip to a via1 block above the ring
set yc [expr {$y1 + 0.60}]
idx::lay::rect metal1 [expr {$ox - 0.80}] [expr {$csy - 0.08}] [expr {$ox + 0.80}] [expr {$yc + 0.40}]
idx::lay::via via1 [expr {$ox - 0.70}] [expr {$yc - 0.34}] [expr {$ox + 0.70}] [expr {$yc + 0.34}]
idx::lay::rect metal2 [expr {$px - 0.50}] 1.56 [expr {$px + 0.50}] [expr {$yc + 0.40}]
idx::lay::rect metal2 [expr {$px - 0.50}] [expr {$yc - 0.40}] [expr {$ox + 0.80}] [expr {$yc + 0.40}]

# base strip down to the bias track: via1 onto the node's Metal2 and via2
# up to the Metal3 track beside it (Magic does not stack them), as idx_tail
idx::lay::base_to_bias $q [expr {$px - 0.50}]
