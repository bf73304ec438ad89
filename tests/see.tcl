# The charge-injection bench's proofs (tcl/see.tcl).
#   tclsh tests/see.tcl bad     bad input: one line naming the value, exit 1,
#                               no strike netlist written
#   tclsh tests/see.tcl proofs  zero charge on every core HBT is ok at every
#                               strike time; one HBT's critical charge, and
#                               ten times it is an error
source [file join [file dirname [info script]] .. tcl flow.tcl]
set cell idx_div2
set see [file join $idx::root tcl see.tcl]
set tclsh [info nameofexecutable]
switch -- [lindex $argv 0] {
    bad {
        set cases {
            {run M/NOPE -q 1e-15}        {no HBT named 'M/NOPE' in idx_div2.rc.spice}
            {run M/SQ1 -q -5e-15}   {-q -5e-15 out of range (charge in coulomb, 0..}
            {run M/SQ1 -q 1e-15 -t 1} {-t 1 out of range}
            {qcrit M/SQ1 -fclk 80e9} {-fclk 80e9 out of range (10e9..50e9)}
            {qcrit M/SQ1 -mode x}   {-mode x unknown (allowed: four, c)}
        }
        set bad 0
        set d [idx::bdir $cell see]
        foreach {args want} $cases {
            set before [lsort [glob -nocomplain -directory $d *.spice]]
            set rc [catch {exec $tclsh $see [lindex $args 0] $cell {*}[lrange $args 1 end] 2>@1} out]
            regsub {\n?child process exited abnormally$} $out {} out
            set ok [expr {$rc != 0 && [llength [split [string trim $out] \n]] == 1 && [string first $want $out] >= 0}]
            if {[lsort [glob -nocomplain -directory $d *.spice]] ne $before} { set ok 0; append out " (a netlist was written)" }
            puts [format "%-4s %-34s -> %s" [expr {$ok ? "ok" : "FAIL"}] $args [string trim $out]]
            if {!$ok} { incr bad }
        }
        if {$bad} { idx::die "see bad input: FAIL: $bad of [expr {[llength $cases] / 2}] cases" }
        idx::say "see bad input: PASS ([expr {[llength $cases] / 2}] cases)"
    }
    proofs {
        if {[catch {exec $tclsh $see proofs $cell M/SQ1 >@ stdout 2>@ stderr}]} { idx::die "see proofs: FAIL" }
        idx::say "see proofs: PASS"
    }
    default { idx::die "usage: tclsh tests/see.tcl bad|proofs" }
}
