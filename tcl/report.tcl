# tclsh tcl/report.tcl CELL...: write reports/cells.md from the figures each
# step recorded in build/CELL/result.* (nothing here is typed by hand).
source [file join [file dirname [info script]] flow.tcl]

set rows {}
lappend rows "| cell | size (um) | area (um2) | Magic DRC | run_drc.py items | netgen LVS | KLayout LVS | bench figures (RC-extracted; V, mA, ohm, ps) |"
lappend rows "|---|---|---|---|---|---|---|---|"
foreach c $argv {
    set r [idx::results $c]
    set g {}
    foreach k {width height area drc_magic drc_klayout lvs_netgen lvs_klayout} {
        lappend g [expr {[dict exists $r $k] ? [dict get $r $k] : "-"}]
    }
    lassign $g w h a dm dk ln lk
    # the figures the bench returned (units: V, mA, ohm, ps), and the whole
    # list of checks in reports/bench/CELL.txt
    set figs {}
    foreach k {drc_magic drc_klayout lvs_netgen lvs_klayout width height area} { dict unset r $k }
    dict for {k v} $r { lappend figs "$k $v" }
    set bench [file join [idx::bdir $c] bench.txt]
    if {[file exists $bench]} {
        file mkdir [file join $idx::root reports bench]
        idx::spit [file join $idx::root reports bench $c.txt] [idx::slurp $bench]
    }
    set dc [expr {[llength $figs] ? [join $figs "; "] : "-"}]
    lappend rows "| $c | $w x $h | $a | $dm | $dk | $ln | $lk | $dc |"
}
# The pitch table (reports/pitch.md, README's pitch block): its rail-current
# check is a gate, so nothing is written when it fails.
source [file join $idx::root tcl pitch_table.tcl]
lassign [idx::pitch_table $argv] table ok
if {!$ok} { idx::die "report: the rail current exceeds its limit (build/CELL/result.*; nothing written)" }

set txt "# Cells\n\nWritten by `make` (tcl/report.tcl) from the last build. DRC: Magic full\
DRC count and the kit's run_drc.py --no_density items; LVS: netgen against the\
hand-written schematic and the kit's run_lvs.py (deep); EMPTY = no device on\
either side. Bench figures are ngspice on the Magic RC-extracted netlist; typ =\
hbt_typ/res_typ/cap_typ, slow = hbt_wcs/res_wcs/cap_wcs; a range a-b spans\
VCC 2.7..3.3 V; every check with its band is in reports/bench/CELL.txt.\
Cells without figures are tested inside the cells that use them.\n\n[join $rows \n]\n"
file mkdir [file join $idx::root reports]
idx::spit [file join $idx::root reports cells.md] $txt
puts "reports/cells.md: [llength $argv] cells"

idx::spit [file join $idx::root reports pitch.md] "# Row pitch\n\nFrom tcl/pitch.tcl; the measured figure from the last `make`.\n\n$table\n"
set readme [file join $idx::root README.md]
if {[file exists $readme]} {
    set txt [idx::slurp $readme]
    if {[regsub {<!-- pitch:begin -->.*<!-- pitch:end -->} $txt "<!-- pitch:begin -->\n$table\n<!-- pitch:end -->" txt]} {
        idx::spit $readme $txt
    }
}
