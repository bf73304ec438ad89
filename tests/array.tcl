# Abutment: tapless cells between tap cells, a normal and a flipped row,
# every row cell abutted left and right; run_drc.py --no_density must give 0.
source [file join [file dirname [info script]] .. tcl flow.tcl]
set cells [lrange $argv 0 end]
if {![llength $cells]} { set cells {idx_rload idx_fill_1 idx_tail idx_pair idx_fill_4 idx_efbuf idx_bias idx_latch idx_rload} }
set d [idx::bdir array]
set g {}
foreach c [concat idx_tap $cells idx_tap] {
    set f [file join [idx::bdir $c] $c.gds]
    if {![file exists $f]} { idx::die "array: $f missing (build $c first)" }
    lappend g $f
}
set row0 [join $g ,]
set row1 [join [lreverse $g] ,]
set log [file join $d array.log]
if {[idx::run $log [idx::python] [file join $idx::root tests cases array.py] $d/idx_array.gds [idx::p row_h] $row0 $row1]} {
    idx::die "array: could not assemble the array (see $log)"
}
lassign [idx::klayout_drc $d/idx_array.gds idx_array $d/drc $d/drc.log] n rules
if {$n != 0} { idx::die "array: FAIL: run_drc.py --no_density gave $n items ($rules) on build/array/idx_array.gds" }
idx::say "array: PASS ([llength $g] cells per row, 2 rows, run_drc.py 0 items)"
