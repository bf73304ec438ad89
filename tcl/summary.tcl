# The block `make` and `make test` end with: what ran, what passed, what
# failed (cell and step), the time and the not-yet-met count.
#   tclsh tcl/summary.tcl make START RC LOG
#       after `make`: START the run's start (seconds), RC make's exit
#       code, LOG its output. Ran = the stamps (build/**/*.ok) and views
#       written since START; failed = the targets make reports as failed,
#       with the lines of the steps that said why.
#   tclsh tcl/summary.tcl test START STAMP...
#       after `make test`: one line per check (PASS if its stamp exists),
#       the block, then "N passed, N failed" as the last line.
set ::idx_library 1
source [file join [file dirname [info script]] notyetmet.tcl]

# name STAMP -> "CELL STEP" for build/CELL/STEP.ok ("tests xor" for
# build/tests/xor.ok), else the path in build/
proc name {s} {
    set n [string map [list [file join $idx::root build]/ "" build/ "" .ok ""] $s]
    if {[regexp {^([^/]+)/(.+)$} $n -> c st]} { return [list $c $st] }
    return $n
}

# since START -> the stamps under build/ and the views written since START
proc since {start} {
    set l {}
    set dirs [list [file join $idx::root build]]
    while {[llength $dirs]} {
        set dirs [lassign $dirs d]
        foreach f [glob -nocomplain -directory $d *] {
            if {[file isdirectory $f]} {
                # run folders hold no stamps; a scratch tree (tests/sizechange.tcl)
                # has stamps of its own
                if {[file tail $f] ni {mag ext drc lvs bench spot spot_damage} && ![file exists [file join $f .git]]} { lappend dirs $f }
            } elseif {[string match *.ok $f] && [file mtime $f] >= $start} { lappend l [name $f] }
        }
    }
    foreach f [concat [glob -nocomplain [file join $idx::root lib *.lib]] [list [file join $idx::root verilog idivex.v]]] {
        if {[file exists $f] && [file mtime $f] >= $start} { lappend l [string range $f [string length $idx::root/] end] }
    }
    return [lsort $l]
}

# group NAMES -> "idx_latch (layout gds ...), ..." (steps of a cell on one line)
proc group {names} {
    set by [dict create]
    foreach n $names {
        if {[llength $n] == 2} { dict lappend by [lindex $n 0] [lindex $n 1] } else { dict lappend by $n {} }
    }
    set out {}
    dict for {c st} $by {
        set st [lsearch -all -inline -not $st {}]
        lappend out [expr {[llength $st] ? "$c ([join $st { }])" : $c}]
    }
    return [join $out ", "]
}

proc nym_count {} {
    if {[catch {lindex [idx::nym::file_ids [idx::nym::path]] 1} ids]} { return "? (NOT_YET_MET.md unreadable)" }
    return "[llength $ids] rows (NOT_YET_MET.md)"
}

proc block {what start ran failed why} {
    puts "==== $what: summary"
    puts "time:    [expr {[clock seconds] - $start}] s"
    puts "ran:     [llength $ran] steps passed[expr {[llength $ran] ? ": [group $ran]" : ""}]"
    if {[llength $failed]} {
        puts "failed:  [llength $failed]: [group $failed]"
        foreach w $why { puts "         $w" }
    } else {
        puts "failed:  none"
    }
}

lassign $argv mode start
switch -- $mode {
    make {
        lassign $argv - - rc log
        set txt [expr {[file exists $log] ? [idx::slurp $log] : ""}]
        set failed {}
        foreach {- t} [regexp -all -inline -line {^make(?:\[\d+\])?: \*\*\* \[[^\]:]*:\d+: ([^\]]+)\] Error} $txt] { lappend failed [name $t] }
        # the steps' own verdicts: one line each, naming cell, step and why
        set why [lsort -unique [regexp -all -inline -line {^(?:\S+ \S+: FAIL.*|lvs \S+: \S+ \S+ \(\S+\) \S+: layout .*)$} $txt]]
        if {$rc != 0 && ![llength $failed]} { lappend failed "make (exit $rc; see build/make.log)" }
        block make $start [since $start] [lsort -unique $failed] $why
        puts "not yet met: [nym_count]"
        puts "make: [expr {$rc == 0 ? "PASS" : "FAIL"}] (full output: build/make.log)"
        exit [expr {$rc != 0}]
    }
    test {
        set stamps [lrange $argv 2 end]
        set pass 0; set fail 0; set failed {}
        foreach s $stamps {
            set n [string map {build/ "" .ok ""} $s]
            if {[file exists $s]} { incr pass; puts "PASS $n" } else { incr fail; puts "FAIL $n"; lappend failed [name $s] }
        }
        set log [file join $idx::root build tests make.log]
        set why [expr {[file exists $log] ? [lsort -unique [regexp -all -inline -line {^(?:\S+ \S+: FAIL.*|\S+ \S+: NOT caught.*)$} [idx::slurp $log]]] : {}}]
        block "make test" $start [since $start] $failed $why
        set nf [file join $idx::root build tests notyetmet.txt]
        puts [expr {[file exists $nf] ? [string trim [idx::slurp $nf]] : "not yet met: [nym_count]"}]
        puts "$pass passed, $fail failed"
        exit [expr {$fail > 0}]
    }
    default { idx::die "usage: tclsh tcl/summary.tcl make START RC LOG | test START STAMP..." }
}
