# No kit cell: no library cell may be a copy of a kit standard or IO cell.
#   tclsh tests/nokit.tcl CELL...     build/CELL/CELL.gds against every cell
#                                     of the kit's sg13g2_stdcell and sg13g2_io
#                                     GDS on Activ, GatPoly, Metal1 (XOR after
#                                     aligning the lower-left corners)
#   tclsh tests/nokit.tcl --selftest  plants a shifted copy of sg13g2_inv_1
#                                     under a new name in build/nokit/ and
#                                     asserts the check flags it
# The geometry is tests/cases/nokit.py (KLayout).
source [file join [file dirname [info script]] .. tcl flow.tcl]
set k [idx::kit]
set py [file join $idx::root tests cases nokit.py]
set d [idx::bdir nokit]

set kits {}
foreach lib {sg13g2_stdcell sg13g2_io} {
    set g [lsort [glob -nocomplain -directory [file join $k libs.ref $lib gds] *.gds]]
    if {![llength $g]} { idx::die "nokit: no GDS in \$PDK_ROOT/ihp-sg13g2/libs.ref/$lib/gds" }
    lappend kits {*}$g
}

# nokit LOG GDS...: run the check; return {rc output-lines}
proc nokit {log gdss} {
    global py kits
    set rc [idx::run $log [idx::python] $py check --kit {*}$kits --lib {*}$gdss]
    return [list $rc [split [string trim [idx::slurp $log]] \n]]
}

if {[lindex $argv 0] eq "--selftest"} {
    set planted idx_nokit_planted
    set g [file join $d $planted.gds]
    set stdgds [lindex $kits 0]
    if {[idx::run [file join $d copy.log] [idx::python] $py copy $stdgds sg13g2_inv_1 $planted $g 3.17 -5.29]} {
        idx::die "nokit selftest: could not write the planted copy: [idx::slurp [file join $d copy.log]]"
    }
    idx::say "nokit selftest: [string trim [idx::slurp [file join $d copy.log]]]"
    set lib [lrange $argv 1 end]
    set gdss [list $g]
    foreach c $lib { lappend gdss [file join $idx::root build $c $c.gds] }
    lassign [nokit [file join $d selftest.log] $gdss] rc lines
    foreach l $lines { if {[string match EQUAL* $l] || [string match STATS* $l]} { idx::say "nokit selftest: check said: $l" } }
    set hit [lsearch -all -inline -regexp $lines "^EQUAL $planted .* kit cell sg13g2_inv_1 "]
    if {$rc == 1 && [llength $hit] == 1} {
        idx::say "nokit selftest: PASS (the check failed, exit $rc, and named $planted = sg13g2_inv_1)"
        exit 0
    }
    idx::die "nokit selftest: FAIL: the planted copy of sg13g2_inv_1 was not flagged (exit $rc; see build/nokit/selftest.log)"
}

if {![llength $argv]} { idx::die "usage: tclsh tests/nokit.tcl CELL... | --selftest \[CELL...\]" }
set gdss {}
foreach c $argv {
    set g [file join $idx::root build $c $c.gds]
    if {![file exists $g]} { idx::die "nokit: build/$c/$c.gds missing (run make for $c)" }
    lappend gdss $g
}
lassign [nokit [file join $d nokit.log] $gdss] rc lines
foreach l $lines {
    if {[regexp {^(EQUAL|NOTE) (.*)$} $l -> w rest]} { idx::say "nokit: [expr {$w eq "EQUAL" ? "FAIL: " : ""}]$rest" }
}
set res [lsearch -inline -regexp $lines {^RESULT:}]
set stats [lsearch -inline -regexp $lines {^STATS}]
if {$rc == 0 && [string match "RESULT: PASS*" $res]} {
    idx::say "nokit: [string range $stats 6 end]"
    idx::say "nokit: PASS ([string range $res 13 end])"
    exit 0
}
if {$rc == 1} { idx::die "nokit: FAIL: [string range $res 13 end] (see build/nokit/nokit.log)" }
idx::die "nokit: the check did not run (exit $rc): [lindex $lines end] (see build/nokit/nokit.log)"
