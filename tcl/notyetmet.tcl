# The not-yet-met file (NOT_YET_MET.md at the repository root): one row per
# figure the library states as a target (tcl/pitch.tcl) that this build's
# measurements miss, with the target, the measured value, the corner and
# netlist, and the issue that owns it.
#   tclsh tcl/notyetmet.tcl write   rewrite the rows from the results (make)
#   tclsh tcl/notyetmet.tcl check [FILE]  the committed rows (or FILE's) must
#                                   be the ones the results give (make test)
#   tclsh tcl/notyetmet.tcl damage  copies with a row dropped and with a row
#                                   added must each fail the check
source [file join [file dirname [info script]] flow.tcl]
namespace eval idx::nym {}

# rows -> the rows the results give, each a list of cells.
proc idx::nym::rows {} {
    set rows {}
    # idx_div2 divides a sine of the nominal amplitude down to target_fsine_lo
    set t [idx::p target_fsine_lo]
    foreach corner {typ slow} {
        set f [file join [idx::bdir sens] idx_div2_$corner.result]
        if {![file exists $f]} { idx::die "notyetmet: $f missing (run make sens)" }
        set r [string trim [idx::slurp $f]]
        if {[dict get $r flo] > $t} {
            lappend rows [list "idx_div2 divides a sine clock of the nominal amplitude ([expr {round(2000 * [idx::p ck_amp])}] mV differential peak) down to the input frequency" \
                "<= $t GHz" "[dict get $r flo] GHz (lowest that divides)" "$corner, RC-extracted (\`make sens\`)" \
                "issue 16: a slow sine crossing leaves both latches transparent long enough for the loop to race; a clock input stage with gain or hysteresis is not built yet"]
        }
    }
    # idx_div2's maximum toggle rate
    dict for {corner t} [idx::p target_fmax] {
        set f [file join [idx::bdir idx_div2 div] toggle_${corner}_ext.result]
        if {![file exists $f]} { idx::die "notyetmet: $f missing (run make build/idx_div2/div/toggle_${corner}_ext.ok)" }
        set v [dict get [string trim [idx::slurp $f]] fmax_${corner}_ext]
        if {$v < $t} {
            lappend rows [list "idx_div2 maximum toggle rate (steady state, sine of the nominal amplitude)" ">= $t GHz" "$v GHz" \
                "$corner, RC-extracted (\`make build/idx_div2/div/toggle_${corner}_ext.ok\`)" "issue 17: the RC netlist is being redone; the layout's own wiring costs most (README: where the time goes)"]
        }
    }
    return $rows
}

proc idx::nym::table {rows} {
    set t [list "| figure | target | measured | corner and netlist | owner |" "|---|---|---|---|---|"]
    foreach r $rows { lappend t "| [join $r { | }] |" }
    if {![llength $rows]} { lappend t "| (none) | | | | |" }
    return [join $t \n]
}

proc idx::nym::path {} { return [::file join $idx::root NOT_YET_MET.md] }

proc idx::nym::write {} {
    set txt "# Not yet met\n\nThe figures the library states as targets (tcl/pitch.tcl) that its\nmeasurements miss, one row each. `make` writes the rows from the results;\n`make test` fails when they differ from what a build measures, and CI\nprints this file on every run. No release is cut while a row stands.\n\n<!-- nym:begin -->\n[table [rows]]\n<!-- nym:end -->\n"
    idx::spit [path] $txt
    idx::say "NOT_YET_MET.md: [llength [rows]] rows"
}

proc idx::nym::check {{f ""}} {
    if {$f eq ""} { set f [path] }
    if {![::file exists $f]} { idx::die "notyetmet: NOT_YET_MET.md missing at the repository root (run make)" }
    if {![regexp {<!-- nym:begin -->\n(.*)\n<!-- nym:end -->} [idx::slurp $f] -> have]} {
        idx::die "notyetmet: NOT_YET_MET.md has no table between its nym markers"
    }
    set want [table [rows]]
    if {$have ne $want} {
        idx::die "notyetmet: [::file tail $f] does not hold the rows this build measures (run make); it should read:\n$want"
    }
    idx::say "notyetmet: NOT_YET_MET.md holds the [llength [rows]] rows this build measures"
}

# damage: the check on two doctored copies of the file (the table with its
# first row dropped, and with a made-up row added) must fail each time.
proc idx::nym::damage {} {
    set d [idx::bdir tests nym]
    set txt [idx::slurp [path]]
    set rows [rows]
    set fake [list "a figure no build measures" "1" "2" "typ" "none"]
    set bad 0
    foreach tag {dropped added} r [list [lrange $rows 1 end] [concat $rows [list $fake]]] {
        set f [::file join $d NOT_YET_MET_$tag.md]
        regsub {<!-- nym:begin -->\n.*\n<!-- nym:end -->} $txt "<!-- nym:begin -->\n[string map {\\ \\\\ & \\&} [table $r]]\n<!-- nym:end -->" t
        idx::spit $f $t
        if {[catch {exec tclsh [info script] check $f} out] == 0} {
            idx::say "notyetmet damage: a copy with a row $tag was NOT refused"; incr bad
        } else {
            idx::say "notyetmet damage: a copy with a row $tag is refused"
        }
    }
    if {$bad} { idx::die "notyetmet damage: FAIL" }
}

if {[info exists argv0] && [::file normalize $argv0] eq [::file normalize [info script]]} {
    switch -- [lindex $argv 0] {
        write  { idx::nym::write }
        check  { idx::nym::check [lindex $argv 1] }
        damage { idx::nym::damage }
        default { idx::die "usage: tclsh tcl/notyetmet.tcl write | check [FILE] | damage" }
    }
}
