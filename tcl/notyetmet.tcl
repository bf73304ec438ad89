# The not-yet-met file (NOT_YET_MET.md at the repository root): ONE list of
#  - every figure the library states as a target (tcl/pitch.tcl) that this
#    build's measurements miss (an id fig.NAME.CORNER each), and
#  - every id of the user's brief (../shared/brief/items.tsv) that is not
#    yet built and proven by the checks of `make test`.
# tests/brief.tsv maps each brief id to the checks that prove it, by the
# names `make test` prints (a pattern such as */drc stands for every check
# it matches), or to "-" with what is missing and the issue that will
# build it. An id with checks is proven only when every one of them passed
# in this run; an id with "-" is a row of the file.
#   tclsh tcl/notyetmet.tcl write     rewrite the rows (make)
#   tclsh tcl/notyetmet.tcl check [-map F] [-nym F] [-fail CHECK] STAMP...
#       the end of make test: STAMP... are make test's checks (build/X.ok,
#       X passed if it exists); fails when a brief id has neither all its
#       checks passing nor a row, a mapped check is not one of make test's
#       or did not pass, a row names an id that neither the brief nor the
#       figure list holds, a row stands for an id whose checks all passed
#       (stale), or the file is not the list this build gives. Prints and
#       writes build/tests/notyetmet.txt: "not yet met: N rows; K of M
#       brief items built and proven".
#   tclsh tcl/notyetmet.tcl damage STAMP...
#       doctored copies (the map without an id, the file without a brief
#       row, a row with a made-up id, a map line naming a check make test
#       does not run, a stale row, a mapped check that failed) must each be
#       refused for its own reason; the undamaged copies pass
source [file join [file dirname [info script]] sens.tcl]
if {[info procs ::idx::see::converge] eq ""} { source [file join [file dirname [info script]] see.tcl] }
namespace eval idx::nym {}

proc idx::nym::path {} { return [::file join $idx::root NOT_YET_MET.md] }
proc idx::nym::mapfile {} { return [::file join $idx::root tests brief.tsv] }
proc idx::nym::brieffile {} { return [::file normalize [::file join $idx::root .. shared brief items.tsv]] }

# brief -> ordered dict id -> {kind what}, from ../shared/brief/items.tsv
proc idx::nym::brief {} {
    set f [brieffile]
    if {![::file exists $f]} { idx::die "notyetmet: ../shared/brief/items.tsv missing (the shared folder must sit beside the checkout)" }
    set out [dict create]
    foreach line [lrange [split [string trim [idx::slurp $f]] \n] 1 end] {
        lassign [split $line \t] id kind what
        if {$id ne ""} { dict set out $id [list $kind $what] }
    }
    return $out
}

# map FILE -> ordered dict id -> {line checks note owner}; checks is "-"
# or a list of check names or patterns. A malformed line is one clear error.
proc idx::nym::map {{f ""}} {
    if {$f eq ""} { set f [mapfile] }
    set name [string map [list $idx::root/ ""] $f]
    if {![::file exists $f]} { idx::die "notyetmet: $name missing (the map from each brief id to its checks)" }
    set lines [split [string trimright [idx::slurp $f] \n] \n]
    set head "id\tchecks\thow the checks prove it, or what is missing\towner"
    if {[lindex $lines 0] ne $head} { idx::die "notyetmet: $name line 1 must be the header '[string map {\t " | "} $head]'" }
    set out [dict create]
    set n 1
    foreach line [lrange $lines 1 end] {
        incr n
        set fl [split $line \t]
        if {[llength $fl] != 4} { idx::die "notyetmet: $name line $n has [llength $fl] tab-separated fields (allowed: 4: id, checks, how or what is missing, owner)" }
        lassign $fl id checks note owner
        if {[dict exists $out $id]} { idx::die "notyetmet: $name line $n: id $id appears twice" }
        if {$checks eq "-" && ![regexp {^issue [0-9]+$} $owner]} { idx::die "notyetmet: $name line $n: $id has no check, so its owner must be 'issue N' (the issue that will build it), not '$owner'" }
        if {$checks ne "-" && $owner ne "-"} { idx::die "notyetmet: $name line $n: $id names checks, so its owner must be '-', not '$owner'" }
        dict set out $id [list $n $checks $note $owner]
    }
    return $out
}

# fmax_limits CORNER: what holds idx_div2's maximum toggle rate under its
# target (reports/divider.md measures it part by part: tcl/divider.tcl attr)
proc idx::nym::fmax_limits {corner} {
    return "open: the wiring the layout adds, its resistance and its capacitance (reports/divider.md, where the time goes: the rate with each part removed); no issue cuts it further yet"
}

# figures -> the figure rows this build measures: {id figure target
# measured corner owner}; ids -> every figure id the list can hold.
proc idx::nym::figure_ids {} {
    set ids {}
    foreach c {typ slow} { lappend ids fig.fsine_lo.$c }
    foreach c [dict keys [idx::p target_fmax]] { lappend ids fig.fmax.$c }
    lappend ids fig.qsettle.see fig.qsettle.compare fig.compared
    return $ids
}
proc idx::nym::figures {} {
    set rows {}
    # idx_div2 divides a sine of the nominal amplitude down to
    # target_fsine_lo: the committed curve's low end (reports/sens.md,
    # written by make sens; make test's sens spot check reruns it)
    set t [idx::p target_fsine_lo]
    foreach corner {typ slow} {
        set c [idx::sens::committed idx_div2 $corner]
        if {[dict get $c flo] > $t} {
            lappend rows [list fig.fsine_lo.$corner "idx_div2 divides a sine clock of the nominal amplitude ([expr {round(2000 * [idx::p ck_amp])}] mV differential peak) down to the input frequency" \
                "<= $t GHz" "[dict get $c flo] GHz (lowest that divides)" "$corner, RC-extracted (\`make sens\`; make test: \`tclsh tcl/sens.tcl spot\`)" \
                "issue 30: a slow sine crossing leaves both latches transparent long enough for the loop to race; a clock input stage with gain or hysteresis is not built yet"]
        }
    }
    # idx_div2's maximum toggle rate
    dict for {corner t} [idx::p target_fmax] {
        set f [file join [idx::bdir idx_div2 div] toggle_${corner}_ext.result]
        if {![file exists $f]} { idx::die "notyetmet: build/idx_div2/div/toggle_${corner}_ext.result missing (run make build/idx_div2/div/toggle_${corner}_ext.ok)" }
        set v [dict get [string trim [idx::slurp $f]] fmax_${corner}_ext]
        if {$v < $t} {
            lappend rows [list fig.fmax.$corner "idx_div2 maximum toggle rate (steady state, sine of the nominal amplitude)" ">= $t GHz" "$v GHz" \
                "$corner, RC-extracted (\`make build/idx_div2/div/toggle_${corner}_ext.ok\`)" [fmax_limits $corner]]
        }
    }
    # critical charges the time-step gate could not settle: the committed
    # tables list them (tcl/see.tcl converge under -unsettled report)
    foreach {id rep how} {fig.qsettle.see see_idx_div2.md {make see} fig.qsettle.compare compare.md {make compare}} {
        set f [::file join $idx::root reports $rep]
        if {![::file exists $f]} continue
        if {[regexp -line {^Not settled in the time step \([^)]*\): (.*)\.$} [idx::slurp $f] -> what]} {
            lappend rows [list $id "critical charges of reports/$rep settled in the time step" \
                "halving the step moves each under [format %g [expr {$::idx::see::dqmax * 100}]] %, within $::idx::see::nhalf halvings" \
                "not settled: $what" "typ, RC-extracted (\`$how\`)" \
                "open (no issue yet): each halving of the maximum step gives another charge; the figure is printed at the finest step"]
        }
    }
    # a rival the comparison could not strike (reports/compare.md)
    set f [::file join $idx::root reports compare.md]
    if {[::file exists $f]} {
        set not {}
        foreach {- c why} [regexp -all -inline -line {^Not compared \((\S+), [^)]*\): (.*)\.$} [idx::slurp $f]] { lappend not "$c ($why)" }
        if {[llength $not]} {
            lappend rows [list fig.compared "every rival divider's critical charges in the comparison (reports/compare.md)" "every divider compared" \
                "not compared: [join $not {; }]" "typ, RC-extracted (\`make compare\`)" \
                "issue 25 (the rivals' open work): in the RC-extracted layout its strike-free output misses the 0.1 V decision margin at a sample (the measured column), so no strike can be classed"]
        }
    }
    return $rows
}

# items MAP -> the brief rows: {id kind what missing owner} for every
# brief id whose map line names no check, in the brief's order.
proc idx::nym::items {m} {
    set rows {}
    dict for {id b} [brief] {
        if {![dict exists $m $id]} continue
        lassign [dict get $m $id] - checks note owner
        if {$checks eq "-"} { lappend rows [list $id {*}$b $note $owner] }
    }
    return $rows
}

proc idx::nym::cells {s} { return [string map {| /} $s] }

proc idx::nym::table {figs items} {
    set t [list "Figures missed (targets of tcl/pitch.tcl):" "" \
        "| id | figure | target | measured | corner and netlist | owner |" "|---|---|---|---|---|---|"]
    foreach r $figs { lappend t "| [join [lmap x $r {cells $x}] { | }] |" }
    if {![llength $figs]} { lappend t "| (none) | | | | | |" }
    lappend t "" "Brief items not yet built and proven by a check of \`make test\` (../shared/brief/items.tsv; tests/brief.tsv maps every id to its checks):" "" \
        "| id | kind | the brief asks | what is missing | owner |" "|---|---|---|---|---|"
    foreach r $items { lappend t "| [join [lmap x $r {cells $x}] { | }] |" }
    if {![llength $items]} { lappend t "| (none) | | | | |" }
    return [join $t \n]
}

# rows FILE -> the ids of the rows between the markers, in order
proc idx::nym::file_ids {f} {
    if {![::file exists $f]} { idx::die "notyetmet: NOT_YET_MET.md missing at the repository root (run make)" }
    if {![regexp {<!-- nym:begin -->\n(.*)\n<!-- nym:end -->} [idx::slurp $f] -> have]} {
        idx::die "notyetmet: [::file tail $f] has no list between its nym markers"
    }
    set ids {}
    foreach line [split $have \n] {
        if {![regexp {^\| ([^|]*?) \|} $line -> id]} continue
        if {$id in {id (none)} || [string match ---* $id]} continue
        lappend ids $id
    }
    return [list $have $ids]
}

proc idx::nym::write {} {
    set m [map]
    set figs [figures]
    set items [items $m]
    set txt "# Not yet met\n\nOne list: every figure the library states as a target that its\nmeasurements miss, and every item of the user's brief that is not yet\nbuilt and proven by a check of `make test`. `make` writes it from the\nresults and tests/brief.tsv; `make test` fails when it is not the list\nthe build and the checks give, and CI prints it with its count on every\nrun. It is empty only when every figure is met and every item proven; no\nrelease is cut while a row stands.\n\n<!-- nym:begin -->\n[table $figs $items]\n<!-- nym:end -->\n"
    idx::spit [path] $txt
    idx::say "NOT_YET_MET.md: [llength $figs] figure rows, [llength $items] brief rows"
}

# states STAMPS [FAIL] -> dict: each check of make test by the name the
# summary prints -> 1 if it passed (its stamp exists; FAIL: names taken as
# failed, for the damaged copies)
proc idx::nym::states {stamps {fail {}}} {
    set state [dict create]
    foreach s $stamps {
        set n [string map [list [::file join $idx::root build]/ "" build/ "" .ok ""] $s]
        dict set state $n [expr {[::file exists $s] && $n ni $fail}]
    }
    return $state
}

# failed CHECKS STATE -> the checks of a map line that did not pass, and
# every pattern that matches no check of make test
proc idx::nym::failed {checks state} {
    set out {}
    foreach p $checks {
        set hits [lsearch -all -inline -glob [dict keys $state] $p]
        if {![llength $hits]} { lappend out $p }
        foreach h $hits { if {![dict get $state $h]} { lappend out $h } }
    }
    return $out
}

# check OPTS STAMPS: see the head of this file.
proc idx::nym::check {args} {
    set o [dict create -map [mapfile] -nym [path] -fail {} -count 1]
    while {[string match -* [lindex $args 0]]} {
        set k [lindex $args 0]
        if {$k ni {-map -nym -fail -count}} { idx::die "notyetmet check: option $k unknown (allowed: -map -nym -fail -count)" }
        dict set o $k [lindex $args 1]
        set args [lrange $args 2 end]
    }
    # make test's checks by the names it prints, and whether each passed
    set state [states $args [dict get $o -fail]]
    if {![dict size $state]} { idx::die "notyetmet check: no checks given (usage: tclsh tcl/notyetmet.tcl check STAMP...)" }
    set b [brief]
    set m [map [dict get $o -map]]
    set mname [string map [list $idx::root/ ""] [dict get $o -map]]
    lassign [file_ids [dict get $o -nym]] have rowids
    set bad {}
    # every brief id has a line in the map, and the map holds no other id
    foreach id [dict keys $b] {
        if {![dict exists $m $id]} { lappend bad "$mname: brief id $id has no line (every id of ../shared/brief/items.tsv needs its checks, or '-' and a row)" }
    }
    dict for {id v} $m {
        if {![dict exists $b $id]} { lappend bad "$mname line [lindex $v 0]: id $id is not in ../shared/brief/items.tsv" }
    }
    # the rows name brief or figure ids, once each
    set seen {}
    foreach id $rowids {
        if {$id in $seen} { lappend bad "NOT_YET_MET.md: id $id has two rows" }
        lappend seen $id
        if {![dict exists $b $id] && $id ni [figure_ids]} { lappend bad "NOT_YET_MET.md: a row names id $id, which neither the brief (../shared/brief/items.tsv) nor the figure list holds" }
    }
    # each brief id: all its checks passed in this run, or it is a row
    set proven 0
    dict for {id v} $m {
        if {![dict exists $b $id]} continue
        lassign $v line checks
        set row [expr {$id in $rowids}]
        if {$checks eq "-"} {
            if {!$row} { lappend bad "$id is neither proven (its line in $mname names no check) nor a row of NOT_YET_MET.md" }
            continue
        }
        set failed [failed $checks $state]
        foreach p $failed {
            if {![dict exists $state $p]} { lappend bad "$mname line $line: $id names check '$p', which make test does not run" }
        }
        if {$row && ![llength $failed]} { lappend bad "NOT_YET_MET.md: the row of $id is stale: all its checks passed in this run ([join $checks { }])" }
        if {!$row && [llength $failed]} {
            foreach h $failed { if {[dict exists $state $h]} { lappend bad "$id: check $h did not pass in this run, and $id has no row in NOT_YET_MET.md" } }
        }
        if {!$row && ![llength $failed]} { incr proven }
    }
    # and the file is the list this build and the map give, text for text
    set want [table [figures] [items $m]]
    if {$have ne $want} { lappend bad "NOT_YET_MET.md is not the list this build and $mname give (run make); it should read:\n$want" }
    set line "not yet met: [llength $rowids] rows; $proven of [dict size $b] brief items built and proven"
    puts $line
    if {[dict get $o -count]} { idx::spit [::file join [idx::bdir tests] notyetmet.txt] "$line\n" }
    if {[llength $bad]} { idx::die "notyetmet: FAIL:\n[join $bad \n]" }
    idx::say "notyetmet: PASS: every brief id proven by its checks in this run or a row, every row current"
}

# damage STAMPS: the doctored copies, each refused for its own reason;
# the undamaged copies through the same steps pass.
proc idx::nym::damage {args} {
    set d [idx::bdir tests nym]
    set m [map]
    set mtxt [idx::slurp [mapfile]]
    set ntxt [idx::slurp [path]]
    set state [states $args]
    # the first proven id (checks named, all passed) and the first row
    set pid ""; set item ""
    dict for {id v} $m {
        lassign $v - checks
        if {$checks eq "-"} { if {$item eq ""} { set item $id }; continue }
        if {$pid eq "" && ![llength [failed $checks $state]]} { set pid $id }
    }
    if {$pid eq "" || $item eq ""} { idx::die "notyetmet damage: the map needs a proven id and an id with a row (proven: '$pid', row: '$item')" }
    lassign [dict get $m $pid] pline pchecks
    set fcheck [lindex [lsearch -all -inline -glob [dict keys $state] [lindex $pchecks 0]] 0]
    set lines [split $mtxt \n]
    set i [expr {$pline - 1}]
    set nosuch [lreplace $lines $i $i [join [lreplace [split [lindex $lines $i] \t] 1 1 "$pchecks tests/nosuch"] \t]]
    set end "\n<!-- nym:end -->"
    # tag, map text, NOT_YET_MET.md text, extra options, the reason wanted
    set cases [list \
        control $mtxt $ntxt {} "" \
        noid [join [lreplace $lines $i $i] \n] $ntxt {} "brief id $pid has no line" \
        norow $mtxt [regsub -line "^\\| [string map {. \\.} $item] \\|.*\n" $ntxt {}] {} "$item is neither proven" \
        madeup $mtxt [string map [list $end "\n| brief.madeup | row | an item the brief does not hold | all of it | issue 1 |$end"] $ntxt] {} \
            "names id brief.madeup, which neither" \
        nosuch [join $nosuch \n] $ntxt {} "names check 'tests/nosuch', which make test does not run" \
        stale $mtxt [string map [list $end "\n| $pid | row | - | - | issue 1 |$end"] $ntxt] {} "the row of $pid is stale" \
        failed $mtxt $ntxt [list -fail $fcheck] "$pid: check $fcheck did not pass in this run"]
    set bad 0
    foreach {tag mt nt opts want} $cases {
        if {$tag ni {control noid nosuch failed} && $nt eq $ntxt} { idx::die "notyetmet damage: the $tag copy of NOT_YET_MET.md could not be made" }
        set mf [::file join $d brief_$tag.tsv]
        set nf [::file join $d NOT_YET_MET_$tag.md]
        idx::spit $mf $mt
        idx::spit $nf $nt
        set rc [catch {exec tclsh [info script] check -map $mf -nym $nf -count 0 {*}$opts {*}$args 2>@1} out]
        if {$tag eq "control"} {
            if {$rc} { idx::say "notyetmet damage: the undamaged copies FAIL:\n$out"; incr bad } else { idx::say "notyetmet damage: the undamaged copies pass" }
        } elseif {$rc && [string first $want $out] >= 0} {
            idx::say "notyetmet damage: $tag: refused ($want ...)"
        } else {
            idx::say "notyetmet damage: $tag: NOT refused for its reason (want '$want'):\n$out"; incr bad
        }
    }
    if {$bad} { idx::die "notyetmet damage: FAIL ($bad cases)" }
}

if {[info exists argv0] && [::file normalize $argv0] eq [::file normalize [info script]]} {
    switch -- [lindex $argv 0] {
        write  { idx::nym::write }
        check  { idx::nym::check {*}[lrange $argv 1 end] }
        damage { idx::nym::damage {*}[lrange $argv 1 end] }
        default { idx::die "usage: tclsh tcl/notyetmet.tcl write | check [-map F] [-nym F] [-fail CHECK] STAMP... | damage STAMP..." }
    }
}
