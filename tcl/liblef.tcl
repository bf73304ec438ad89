# tclsh tcl/liblef.tcl CELL...: the library LEF lef/idivex.lef: the site
# (tcl/pitch.tcl) and every cell's MACRO from lef/CELL.lef, the divider as a
# CLASS BLOCK macro. `make` writes it; make test checks it equals a rewrite.
#   tclsh tcl/liblef.tcl --check CELL...   exit 1 if lef/idivex.lef differs
source [file join [file dirname [info script]] flow.tcl]
set check [expr {[lindex $argv 0] eq "--check"}]
if {$check} { set argv [lrange $argv 1 end] }
set txt "VERSION 5.7 ;\n  DIVIDERCHAR \"/\" ;\n  BUSBITCHARS \"\[\]\" ;\n"
append txt "SITE [idx::p site]\n  CLASS CORE ;\n  SYMMETRY X ;\n  SIZE [format %.3f [idx::p track_v]] BY [format %.3f [idx::p row_h]] ;\nEND [idx::p site]\n"
foreach c $argv {
    set f [file join $idx::root lef $c.lef]
    if {![file exists $f]} { idx::die "liblef: lef/$c.lef missing (run make)" }
    if {![regexp {(?s)(MACRO .*?END \S+)\s*END LIBRARY} [idx::slurp $f] -> m]} { idx::die "liblef: lef/$c.lef has no MACRO" }
    append txt "$m\n"
}
append txt "END LIBRARY\n"
set out [file join $idx::root lef idivex.lef]
if {$check} {
    if {![file exists $out] || [idx::slurp $out] ne $txt} { idx::die "liblef: FAIL: lef/idivex.lef is not what the cells' LEFs make (run make)" }
    idx::say "liblef: PASS (lef/idivex.lef: site and [llength $argv] macros)"
} else {
    idx::spit $out $txt
    puts "lef/idivex.lef: site [idx::p site] and [llength $argv] macros"
}
