# Spaced rival (issue 8): the storage pair idx_pair_sp inside idx_div2_sp's
# GDS must hold its two npn13G2 guard rings at least gap um apart
# (tcl/sizes.tcl idx_pair_sp gap), measured on the GDS; the divider must
# hold two of them (master and slave).
#   tclsh tests/spacing.tcl           the check
#   tclsh tests/spacing.tcl --damage  the same check on idx_div2_row with its
#                                     plain idx_pair must fail
source [file join [file dirname [info script]] .. tcl flow.tcl]
set damage [expr {[lindex $argv 0] eq "--damage"}]
lassign [expr {$damage ? {idx_div2_row idx_pair} : {idx_div2_sp idx_pair_sp}}] top cell
set gds [file join [idx::bdir $top] $top.gds]
if {![file exists $gds]} { idx::die "spacing: $gds missing (build $top first)" }
set log [file join [idx::bdir tests] spacing_$top.log]
if {[idx::run $log [idx::python] [file join $idx::root tests cases spacing.py] $gds $top $cell]} {
    idx::die "spacing: measurement failed (see $log)"
}
set r [string trim [idx::slurp $log]]
set want [idx::s idx_pair_sp gap]
set ok [expr {[dict get $r clearance] >= $want - 0.005 && [dict get $r n] == 2}]
set what "$top: $cell ring clearance [dict get $r clearance] um (centres [dict get $r centre] um), [dict get $r n] in the divider; want >= $want um and 2"
if {$damage} {
    if {$ok} { idx::die "spacing --damage: NOT caught: $what" }
    idx::say "spacing --damage: caught ($what)"
} else {
    if {!$ok} { idx::die "spacing: FAIL: $what" }
    idx::say "spacing: PASS ($what)"
}
