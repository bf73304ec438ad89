# One Liberty arc re-simulated on the RC-extracted netlist: idx_latch CK->Q
# rise at 20 ps input transition and 20 fF load (the tables' middle point),
# a fresh ngspice run of tcl/liberty.tcl's own deck, must land within 10 %
# of the committed table value at typ and slow.
#   tclsh tests/libcheck.tcl            check lib/idivex_{typ,slow}_3p00V_27C.lib
#   tclsh tests/libcheck.tcl --damage   a copy of the typ file with that delay
#                                       halved must fail the same check
source [file join [file dirname [info script]] .. tcl liberty.tcl]

# table_value LIBTEXT: the idx_latch pin Q, related CK, cell_rise middle entry
proc table_value {txt} {
    if {![regexp {cell \(idx_latch\).*?pin \(Q\) \{.*?related_pin : "CK";.*?cell_rise \(\S+\) \{\s*values \(([^)]*)\)} $txt -> v]} {
        idx::die "libcheck: no idx_latch Q cell_rise table related to CK"
    }
    set rows [regexp -all -inline {"[^"]*"} $v]
    return [lindex [split [string trim [lindex $rows 1] \"] ,] 1]
}

proc simulate {corner} {
    set d [idx::bdir libcheck $corner]
    set m [lindex [idx::spice_par $d [list [list lat_20_20 $corner [idx::lib::latch_deck idx_latch $corner 20 20]]]] 0]
    return [expr {[dict get $m q_tr] * 1e12 - 600}]
}

proc check {corner txt} {
    set t [string trim [table_value $txt]]
    set s [simulate $corner]
    set ok [expr {abs($s - $t) <= 0.1 * abs($s)}]
    idx::say [format "libcheck %s: CK->Q rise, 20 ps / 20 fF: table %.3f ps, re-simulated %.3f ps (RC-extracted): %s" \
        $corner $t $s [expr {$ok ? "within 10 %" : "OFF by more than 10 %"}]]
    return $ok
}

if {[lindex $argv 0] eq "--damage"} {
    set txt [idx::slurp [file join $idx::root lib idivex_typ_3p00V_27C.lib]]
    set t [string trim [table_value $txt]]
    set half [format %.3f [expr {$t / 2.0}]]
    # halve the first occurrence of that exact figure inside the latch's Q arc
    set i [string first "pin (Q)" $txt [string first "cell (idx_latch)" $txt]]
    set j [string first $t $txt $i]
    set txt [string replace $txt $j [expr {$j + [string length $t] - 1}] $half]
    if {[check typ $txt]} { idx::die "libcheck --damage: NOT caught: a halved delay ($t -> $half ps) passed" }
    idx::say "libcheck --damage: caught ($t ps halved to $half ps)"
    exit 0
}
set bad 0
foreach corner {typ slow} {
    if {![check $corner [idx::slurp [file join $idx::root lib idivex_${corner}_3p00V_27C.lib]]]} { incr bad }
}
if {$bad} { idx::die "libcheck: FAIL ($bad corners off)" }
idx::say "libcheck: PASS"
