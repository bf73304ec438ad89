# One Liberty arc per logic cell re-simulated on the RC-extracted netlist
# at 20 ps input transition and 20 fF load (the tables' middle point), a
# fresh ngspice run of tcl/liberty.tcl's own deck: idx_latch CK->Q rise,
# idx_efbuf INP->OUTP rise, idx_ef IN->OUT rise (its pair's OUTP side),
# idx_div2 CK->OUTP rise; each must land within
# 10 % of the committed table value at typ and slow.
#   tclsh tests/libcheck.tcl            check lib/idivex_{typ,slow}_3p00V_27C.lib
#   tclsh tests/libcheck.tcl --damage   a copy of the typ file with that delay
#                                       halved must fail the same check
source [file join [file dirname [info script]] .. tcl liberty.tcl]

# table_value LIBTEXT CELL PIN RELATED: the cell_rise middle entry of
# that arc
proc table_value {txt cell pin rel} {
    set re [format {cell \(%s\).*?pin \(%s\) \{.*?related_pin : "%s";.*?cell_rise \(\S+\) \{\s*values \(([^)]*)\)} $cell $pin $rel]
    if {![regexp $re $txt -> v]} { idx::die "libcheck: no $cell $pin cell_rise table related to $rel" }
    set rows [regexp -all -inline {"[^"]*"} $v]
    return [string trim [lindex [split [string trim [lindex $rows 1] \"] ,] 1]]
}

# the arcs: cell pin related, the deck, and the delay from its results
set arcs {
    idx_latch Q CK   {idx::lib::latch_deck idx_latch $corner 20 20} {expr {[dict get $m q_tr] * 1e12 - 600}}
    idx_efbuf OUTP INP {idx::lib::efbuf_deck idx_efbuf 20 20} {expr {[dict get $m outp_tr] * 1e12 - 200}}
    idx_ef OUT IN {idx::lib::efbuf_deck idx_ef 20 20} {expr {[dict get $m outp_tr] * 1e12 - 200}}
    idx_div2 OUTP CK {idx::lib::div_deck idx_div2 20 20} {lindex [idx::lib::div_delay [dict get $m outp_tr]] 0}
}

# check CORNER TEXT DIR [CELL]: the decks run in build/libcheck/DIR (the
# damaged copy's own, as make runs both checks at once)
proc check {corner txt dir {only ""}} {
    global arcs
    set d [idx::bdir libcheck $dir]
    set runs {}; set sel {}
    foreach {cell pin rel deck get} $arcs {
        if {$only ne "" && $cell ne $only} continue
        lappend runs [list ${cell}_20_20 $corner [eval $deck]]
        lappend sel $cell $pin $rel $get
    }
    set ok 1
    foreach m [idx::spice_par $d $runs] {cell pin rel get} $sel {
        set t [table_value $txt $cell $pin $rel]
        set s [eval $get]
        set good [expr {abs($s - $t) <= 0.1 * abs($s)}]
        if {!$good} { set ok 0 }
        idx::say [format "libcheck %s: %s %s->%s rise, 20 ps / 20 fF: table %.3f ps, re-simulated %.3f ps (RC-extracted): %s" \
            $corner $cell $rel $pin $t $s [expr {$good ? "within 10 %" : "OFF by more than 10 %"}]]
    }
    return $ok
}

if {[lindex $argv 0] eq "--damage"} {
    set txt [idx::slurp [file join $idx::root lib idivex_typ_3p00V_27C.lib]]
    set t [table_value $txt idx_latch Q CK]
    set half [format %.3f [expr {$t / 2.0}]]
    # halve the first occurrence of that exact figure inside the latch's Q arc
    set i [string first "pin (Q)" $txt [string first "cell (idx_latch)" $txt]]
    set j [string first $t $txt $i]
    set txt [string replace $txt $j [expr {$j + [string length $t] - 1}] $half]
    if {[check typ $txt damage idx_latch]} { idx::die "libcheck --damage: NOT caught: a halved delay ($t -> $half ps) passed" }
    idx::say "libcheck --damage: caught ($t ps halved to $half ps)"
    exit 0
}
set bad 0
foreach corner {typ slow} {
    if {![check $corner [idx::slurp [file join $idx::root lib idivex_${corner}_3p00V_27C.lib]] $corner]} { incr bad }
}
if {$bad} { idx::die "libcheck: FAIL ($bad corners off)" }
idx::say "libcheck: PASS"
