# Abutment: tapless cells between tap cells in three rows (normal, flipped,
# normal: rows sharing a VCC rail and rows sharing a VEE rail), every row
# cell abutted left and right; run_drc.py --no_density must give 0.
# Then the damaged copy: the same array with a substrate tie where the
# library drew it before (0.06 um inside the VEE edge) must be reported.
source [file join [file dirname [info script]] .. tcl flow.tcl]
set cells [lrange $argv 0 end]
if {![llength $cells]} { set cells {idx_rload idx_fill_1 idx_tail idx_pair idx_bleed idx_fill_4 idx_efbuf idx_ef idx_bias idx_bleed idx_latch idx_rload} }
set d [idx::bdir array]
set g {}
foreach c [concat idx_tap $cells idx_tap] {
    set f [file join [idx::bdir $c] $c.gds]
    if {![file exists $f]} { idx::die "array: $f missing (build $c first)" }
    lappend g $f
}
# row 1 reversed, so that other cells meet across both shared rails
set rows [list [join $g ,] [join [lreverse $g] ,] [join $g ,]]
foreach {kind flag} {good {} oldtie --oldtie} {
    set log [file join $d $kind.log]
    if {[idx::run $log [idx::python] [file join $idx::root tests cases array.py] $d/$kind.gds [idx::p row_h] {*}$flag {*}$rows]} {
        idx::die "array: could not assemble the $kind array (see $log)"
    }
    idx::say "array: $kind array assembled, run_drc.py ..."
    lassign [idx::klayout_drc $d/$kind.gds idx_array $d/drc_$kind $d/drc_$kind.log] n($kind) rules($kind)
}
if {$n(good) != 0} { idx::die "array: FAIL: run_drc.py --no_density gave $n(good) items ($rules(good)) on build/array/good.gds" }
if {$n(oldtie) == 0 || "pSD.b" ni $rules(oldtie)} {
    idx::die "array: FAIL: the damaged copy (old tie 0.06 um inside the shared VEE edge) was NOT caught: $n(oldtie) items ($rules(oldtie))"
}
idx::say "array: PASS ([llength $g] cells per row, 3 rows sharing VCC and VEE, run_drc.py 0 items; the old tie position caught: $n(oldtie) items, $rules(oldtie))"
