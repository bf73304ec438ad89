# One emitter follower: the divider's output buffer, one cell per output
# so that each sits at the end of the cross net it follows (cells/idx_div2).
# npn13G2 (Nx from tcl/sizes.tcl), collector C through an rppd collector
# resistor RC (rc_w x rc_l, about 50 ohm) to the VCC rail, emitter OUT
# pulled down to VEE by an rppd sink (rs_w x rs_l, left of the device);
# the input IN beside the emitter on the device's right, a base-current
# stub down to the VEE side (idx::lay::follower).
# RC: with its input low the follower sees VCE = latch swing + VBE, 1.34 V
# at VCC + 10 % (slow, 0.41 V swing) with the collector on VCC, against
# BVCEO 1.4 V min (the project keeps 1.35 V); RC drops about 0.1 V. It
# stands above the device on a short Metal1 leg, as idx_latch's loads do.
set nx [idx::s idx_ef nx]
set rw [idx::s idx_ef rs_w]
set rl [idx::s idx_ef rs_l]
set rcw [idx::s idx_ef rc_w]
set rcl [idx::s idx_ef rc_l]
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
idx::lay::follower $q $xr $rw $rl R1 OUT IN [{*}$snap [expr {[dict get $q ox] + 1.68}]] down none

# Collector resistor. icmax: the follower's current at the fast corner,
# VCC + 10 % (2.58 mA, kit models; 1.90 mA at typ, 3.0 V). The leg takes it
# on Metal1 (rail_jmax, 1 mA/um); in the rppd it may not run denser than in
# idx_latch's rppd loads (half its tail current in each, itail / 2 / rl_w).
set icmax 2.6
set jr [expr {[idx::s idx_latch itail] / 2.0 / [idx::s idx_latch rl_w]}]
if {$icmax / $rcw > $jr + 1e-9} {
    error "$idx::sizes_src: idx_ef rc_w=$rcw um carries [format %.2f [expr {$icmax / $rcw}]] mA/um at $icmax mA (allowed rc_w >= [format %.2f [expr {$icmax / $jr}]] um: idx_latch's rppd loads carry [format %.2f $jr] mA/um)"
}
set up {apply {{x} {expr {ceil($x * 10 - 1e-9) / 10.0}}}}
set wc [{*}$up [expr {$icmax / [idx::p rail_jmax]}]]
set ox [dict get $q ox]
# the rppd's poly 0.91 um above the npn13G2 TRANS (up to 10.21; npnG2.d1
# keeps GatPoly/SalBlock 0.90 away), centred over the collector; the leg
# from the collector strip into its lower head (as idx_latch's loads)
set yr 11.12
lassign [idx::lay::dev rppd RC [expr {$ox - $rcw / 2.0}] $yr [list w $rcw l $rcl guard 0 bar 1 vias 0]] r0 s0 r1 s1
idx::lay::rect metal1 [expr {$ox - $wc / 2}] [expr {[dict get $q csy] - 0.08}] [expr {$ox + $wc / 2}] [expr {$yr + 0.38}]
# upper head: Metal1 its whole width up into the VCC rail
set vccb [expr {[idx::p row_h] - [idx::p rail_w] / 2.0}]
idx::lay::rect metal1 $r0 [expr {$s1 - 0.30}] $r1 [expr {$vccb + 0.20}]
