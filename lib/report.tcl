# tclsh lib/report.tcl CELL...: write reports/cells.md from the figures each
# step recorded in build/CELL/result.* (nothing here is typed by hand).
source [file join [file dirname [info script]] flow.tcl]

set rows {}
lappend rows "| cell | size (um) | area (um2) | Magic DRC | run_drc.py items | netgen LVS | KLayout LVS | DC test (RC-extracted) |"
lappend rows "|---|---|---|---|---|---|---|---|"
foreach c $argv {
    set r [idx::results $c]
    set g {}
    foreach k {width height area drc_magic drc_klayout lvs_netgen lvs_klayout} {
        lappend g [expr {[dict exists $r $k] ? [dict get $r $k] : "-"}]
    }
    lassign $g w h a dm dk ln lk
    set bench [file join [idx::bdir $c] bench.txt]
    set dc [expr {[file exists $bench] ? [join [lmap l [split [string trim [idx::slurp $bench]] \n] {
        regsub {\s+\(allowed.*$} [regsub -all {\s+} [string trim $l] " "] ""}] "; "] : "none (no device)"}]
    lappend rows "| $c | $w x $h | $a | $dm | $dk | $ln | $lk | $dc |"
}
set txt "# Cells\n\nWritten by `make` (lib/report.tcl) from the last build. DRC: Magic full\
DRC count and the kit's run_drc.py --no_density items; LVS: netgen against the\
hand-written schematic and the kit's run_lvs.py (deep); EMPTY = no device on\
either side. DC figures are ngspice on the Magic RC-extracted netlist; typ =\
hbt_typ/res_typ/cap_typ, slow = hbt_wcs/res_wcs/cap_wcs.\n\n[join $rows \n]\n"
file mkdir [file join $idx::root reports]
idx::spit [file join $idx::root reports cells.md] $txt
puts "reports/cells.md: [llength $argv] cells"
