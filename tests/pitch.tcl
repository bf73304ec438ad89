# The rail current at the stated strap pitch, with the cells' measured supply
# current, stays within the Metal1 limit; README.md shows the current table.
source [file join [file dirname [info script]] .. tcl flow.tcl]
source [file join $idx::root tcl pitch_table.tcl]
lassign [idx::pitch_table $argv] table ok
if {!$ok} { idx::die "pitch: FAIL: rail current over its limit or a cell over jrow_max:\n$table" }
set readme [idx::slurp [file join $idx::root README.md]]
if {[string first $table $readme] < 0} { idx::die "pitch: FAIL: README.md's pitch table is not the one tcl/pitch.tcl gives (run make)" }
idx::say "pitch: PASS"
