# The charge-injection bench's proofs (tcl/see.tcl).
#   tclsh tests/see.tcl bad     bad input: one line naming the value, exit 1,
#                               no strike netlist written
#   tclsh tests/see.tcl proofs  zero charge on every core HBT is ok at every
#                               strike time; one HBT's critical charge, and
#                               ten times it is an error
#   tclsh tests/see.tcl gate    the time-step gate (tcl/see.tcl converge) on
#                               made-up readings, no ngspice: a move of 2.9 %
#                               between a step and its half passes, 3.1 %
#                               fails when no halving is left and is run at
#                               half the step when one is; a charge that
#                               moves 3.1 % at every halving stops the run
#                               with one line giving it at each step, or
#                               under -unsettled report (make see, make
#                               compare) is kept at its finest step,
#                               marked as not settled with that line's
#                               charges
#   tclsh tests/see.tcl gatereal the gate on ngspice runs: M/TQ struck at the
#                               CK rising edge alone, charges from 1 pC,
#                               one halving allowed: its critical charge
#                               moves by far more than 3 % from 2 to 1 ps
#                               (a measured case) and the run must stop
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
            {qcrit M/SQ1 -halve 7}  {-halve 7 out of range (time-step halvings the gate may take, 0..6; 0: no gate)}
            {qcrit M/SQ1 -unsettled maybe}  {-unsettled maybe unknown (allowed: stop, report)}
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
    gate {
        # CASE HALVINGS MOVES WANT: the moves of the made-up brackets at each
        # halving; WANT: "step S" (passes, figures at S ps) or the failing
        # line's charges at each step
        # (report: make see and make compare's mode, where the figure is
        # kept at its finest step, marked as not settled)
        set cases {
            edge29 1 {0.029}             {step 2}
            edge31 1 {0.031}             {1000.0 fC at 2 ps, 1025.9 fC at 1 ps}
            refine 2 {0.031 0.005}       {step 1}
            drift  3 {0.031 0.031 0.031} {1000.0 fC at 2 ps, 1025.9 fC at 1 ps, 1052.4 fC at 0.5 ps, 1079.6 fC at 0.25 ps}
            report 2 {0.031 0.031}       {report 0.5 {1000.0 fC at 2 ps, 1025.9 fC at 1 ps, 1052.4 fC at 0.5 ps}}
        }
        set bad 0
        foreach {name nh moves want} $cases {
            set mode [expr {[string match report* $want] ? "report" : "stop"}]
            set rc [catch {exec $tclsh [info script] gatecase $nh $moves $mode 2>@1} out]
            regsub {\n?child process exited abnormally$} $out {} out
            set out [string trim $out]
            if {[string match report* $want]} {
                set ok [expr {$rc == 0 && [lindex [split $out \n] end] eq "unsettled: M/SQ1 at [lindex $want 1] ps ([lindex $want 2])"}]
            } elseif {[string match step* $want]} {
                set ok [expr {$rc == 0 && $out eq "settled: M/SQ1 at [lindex $want 1] ps"}]
            } else {
                set ok [expr {$rc != 0 && [llength [split $out \n]] == 1 && [string match "see $cell: critical charge not settled in the time step within $nh halving*M/SQ1 error $want" $out]}]
            }
            puts [format "%-4s %-7s moves %-18s -> %s" [expr {$ok ? "ok" : "FAIL"}] $name [join [lmap m $moves { format %.1f%% [expr {$m * 100}] }] /] $out]
            if {!$ok} { incr bad }
        }
        if {$bad} { idx::die "see time-step gate: FAIL: $bad of [expr {[llength $cases] / 4}] cases" }
        idx::say "see time-step gate: PASS ([expr {[llength $cases] / 4}] made-up cases)"
    }
    gatecase {
        # one made-up target: its bracket at 2 ps is (1000 / 1.005, 1000] fC
        # (a 0.5 % bisection); each halving moves it so that the farthest
        # ends of the two brackets are MOVE apart
        lassign [lrange $argv 1 end] nh moves mode
        source $see
        set seq [list [list [expr {1000e-15 / 1.005}] 1000e-15]]
        foreach m $moves {
            set h [expr {[lindex $seq end 1] * (1 + $m) / 1.005}]
            lappend seq [list [expr {$h / 1.005}] $h]
        }
        set ::seq $seq
        proc idx::see::qcrit {cell o targets kinds} {
            set k [expr {int(round(log($::idx::see::tmax / [dict get $o tmax]) / log(2)))}]
            lassign [lindex $::seq $k] lo hi
            set out [dict create]
            foreach {tag -} $targets { dict set out $tag error [list $hi 0 [list [list $lo $hi]] [list $lo $hi]] }
            return [list $out 1 0]
        }
        proc idx::say {msg} {}
        lassign [idx::see::converge $cell [idx::see::opts [list -halve $nh -unsettled $mode]] {M.SQ1 {M/SQ1 1.0}} error] r
        if {[dict exists $r M.SQ1 unsettled]} {
            puts "unsettled: M/SQ1 at [idx::see::ps [dict get $r M.SQ1 step]] ps ([join [lmap x [dict get $r M.SQ1 unsettled] { format "%s fC at %s ps" [idx::see::fc [lindex $x 1]] [idx::see::ps [lindex $x 0]] }] {, }])"
        } else {
            puts "settled: M/SQ1 at [idx::see::ps [dict get $r M.SQ1 step]] ps"
        }
    }
    gatereal {
        # M/TQ at the strike time of the CK rising edge, charges from 1 pC:
        # measured 3.7 pC at 2 ps, 5.2 pC at 1 ps (at 2 ps the large pulse
        # is integrated wrongly: errors where 0.5 and 0.25 ps agree on none).
        # Should a new netlist settle it, this fails and says so: the twin
        # must then be another strike that does not settle.
        file mkdir [file join $idx::root build tests]
        set log [file join $idx::root build tests see_gatereal.log]
        set rc [catch {exec $tclsh [info script] gaterealcase > $log} out]
        regsub {\n?child process exited abnormally$} $out {} out
        set out [string trim $out]
        if {$rc == 0} { set out "the case settled within one halving ([lindex [split [string trim [idx::slurp $log]] \n] end]): not a case that fails; choose another" }
        set ok [expr {$rc != 0 && [llength [split $out \n]] == 1 && [regexp "^see $cell: critical charge not settled in the time step within 1 halving .*: M/TQ error \\S+ fC at 2 ps, \\S+ fC at 1 ps\$" $out]}]
        puts "[expr {$ok ? "ok" : "FAIL"}]   M/TQ at the CK rising edge, one halving -> $out"
        if {!$ok} { idx::die "see time-step gate on ngspice runs: FAIL (a case that does not settle in one halving must stop the run with one line; runs in build/tests/see_gatereal.log)" }
        idx::say "see time-step gate on ngspice runs: PASS"
    }
    gaterealcase {
        source $see
        idx::kit
        set idx::see::ntimes 1
        set idx::see::qmin 1e-12
        lassign [idx::see::converge $cell [idx::see::opts {-halve 1}] {M.TQ {M/TQ 1.0}} error] r
        puts "settled: M/TQ [idx::see::fc [lindex [dict get $r M.TQ error] 0]] fC at [idx::see::ps [dict get $r M.TQ step]] ps"
    }
    default { idx::die "usage: tclsh tests/see.tcl bad|proofs|gate|gatereal" }
}
