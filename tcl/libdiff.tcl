# Every figure of two Liberty files of the Idivex library side by side.
#   tclsh tcl/libdiff.tcl A.lib B.lib     the largest difference of each kind
#                                         and the ten largest entries
# idx::libdiff::figures FILE reads a file into a dict: key -> value, where a
# key names the figure ("idx_latch Q CK rising_edge cell_rise [2,3]" = the
# table entry at index_1 #2, index_2 #3; "idx_latch D capacitance";
# "idx_div2 cell_leakage_power"; "voltage_map VBIAS"). tests/libeq.tcl
# uses it to name what differs between a committed and a regenerated file.

if {[info procs ::idx::step_bench] eq ""} { source [file join [file dirname [info script]] flow.tcl] }

namespace eval idx::libdiff {}

proc idx::libdiff::figures {f} {
    if {![file exists $f]} { idx::die "libdiff: $f missing" }
    set out [dict create]
    set cell ""; set pin ""; set rel ""; set type ""
    set want ""; set rows {}
    foreach line [split [idx::slurp $f] \n] {
        if {[regexp {^\s*cell \((\S+)\)} $line -> cell]} { set pin ""; continue }
        if {[regexp {^\s*pin \((\S+)\)} $line -> pin]} { set rel ""; set type ""; continue }
        if {[regexp {^\s*timing \(\)} $line]} { set rel ""; set type ""; continue }
        if {[regexp {related_pin : "(\S+)"} $line -> rel]} continue
        if {[regexp {timing_type : (\S+);} $line -> type]} continue
        if {[regexp {^\s*voltage_map \((\S+), ([-0-9.eE+]+)\)} $line -> n v]} { dict set out "voltage_map $n" $v; continue }
        if {[regexp {^\s*(capacitance|cell_leakage_power|area) : ([-0-9.eE+]+);} $line -> k v]} {
            dict set out [string trim "$cell $pin $k"] $v
            continue
        }
        if {[regexp {^\s*(cell_rise|cell_fall|rise_transition|fall_transition|rise_constraint|fall_constraint) \(} $line -> want]} {
            set rows {}; continue
        }
        if {$want ne "" && [regexp {"([^"]*)"} $line]} {
            foreach {- r} [regexp -all -inline {"([^"]*)"} $line] { lappend rows [lmap x [split $r ,] {string trim $x}] }
            if {[string match {*);*} $line]} {
                set i 0
                foreach r $rows {
                    incr i; set j 0
                    foreach x $r { incr j; dict set out "$cell $pin $rel [expr {$type eq "" ? "combinational" : $type}] $want \[$i,$j\]" $x }
                }
                set want ""
            }
        }
    }
    return $out
}

# kind KEY: delay, transition, constraint, capacitance, power, other
proc idx::libdiff::kind {k} {
    switch -glob -- $k {
        "* cell_rise *" - "* cell_fall *" { return delay }
        "* rise_transition *" - "* fall_transition *" { return transition }
        "* rise_constraint *" - "* fall_constraint *" { return constraint }
        "* capacitance" { return capacitance }
        "* cell_leakage_power" { return power }
        default { return other }
    }
}

# compare A B -> list of {key a b reldiff absdiff}, every key of either file
# (a missing figure: value "-", difference 1e9)
proc idx::libdiff::compare {fa fb} {
    set A [figures $fa]; set B [figures $fb]
    set out {}
    foreach k [lsort -unique [concat [dict keys $A] [dict keys $B]]] {
        if {![dict exists $A $k] || ![dict exists $B $k]} {
            lappend out [list $k [expr {[dict exists $A $k] ? [dict get $A $k] : "-"}] [expr {[dict exists $B $k] ? [dict get $B $k] : "-"}] 1e9 1e9]
            continue
        }
        set a [dict get $A $k]; set b [dict get $B $k]
        set ad [expr {abs($b - $a)}]
        set rd [expr {$ad == 0 ? 0.0 : $ad / max(abs($a), abs($b))}]
        lappend out [list $k $a $b $rd $ad]
    }
    return $out
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    lassign $argv fa fb
    if {$fb eq ""} { idx::die "usage: tclsh tcl/libdiff.tcl A.lib B.lib" }
    set d [idx::libdiff::compare $fa $fb]
    set worst [dict create]
    foreach e $d {
        lassign $e k a b rd ad
        set kd [idx::libdiff::kind $k]
        if {![dict exists $worst $kd] || $rd > [lindex [dict get $worst $kd] 3]} { dict set worst $kd $e }
    }
    puts "figures compared: [llength $d] ([file tail $fa] -> [file tail $fb])"
    foreach kd {delay transition constraint capacitance power other} {
        if {![dict exists $worst $kd]} continue
        lassign [dict get $worst $kd] k a b rd ad
        puts [format "largest %-11s difference: %6.3f %% (%.3f), %s: %s -> %s" $kd [expr {$rd * 100}] $ad $k $a $b]
    }
    puts "ten largest relative differences:"
    foreach e [lrange [lsort -real -decreasing -index 3 $d] 0 9] {
        lassign $e k a b rd ad
        puts [format "  %6.3f %%  %-60s %s -> %s" [expr {$rd * 100}] $k $a $b]
    }
}
