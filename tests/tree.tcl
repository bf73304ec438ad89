# make test writes no file of the tree: the state of the work tree (git
# status with untracked files, and the diff of tracked files) before the
# checks must equal the state after them.
#   tclsh tests/tree.tcl snap FILE          the state now, into FILE
#   tclsh tests/tree.tcl check BEFORE AFTER fails naming what changed
#   tclsh tests/tree.tcl damage             in a scratch repository: a
#       tracked file rewritten, a new untracked file and a staged file
#       must each be caught between two snaps; no change must pass
source [file join [file dirname [info script]] .. tcl flow.tcl]

# state DIR -> the work tree's state as text
proc state {dir} {
    if {[catch {exec git -C $dir status --porcelain -uall} st] || [catch {exec git -C $dir diff HEAD} df]} {
        idx::die "tree: $dir is not a git work tree (git status: $st)"
    }
    return "$st\n$df\n"
}

# differ A B -> "" when equal, else the lines of the status that differ
proc differ {a b} {
    if {$a eq $b} { return "" }
    set out {}
    foreach l [split $b \n] { if {$l ni [split $a \n] && [regexp {^[ MADRCU?!]{2} } $l]} { lappend out $l } }
    foreach l [split $a \n] { if {$l ni [split $b \n] && [regexp {^[ MADRCU?!]{2} } $l]} { lappend out "gone: $l" } }
    if {![llength $out]} { lappend out "the diff of a changed file changed again" }
    return [join $out "; "]
}

proc tree_damage {} {
    set d [idx::bdir tests tree_damage]
    file delete -force $d
    file mkdir $d
    exec git -C $d init -q
    idx::spit [file join $d a.txt] "a\n"
    exec git -C $d add a.txt
    exec git -C $d -c user.name=idivex -c user.email=idivex@localhost commit -q -m a
    set bad 0
    foreach {what act} {
        "no change"              {}
        "a tracked file rewritten" {idx::spit [file join $d a.txt] "b\n"}
        "a new untracked file"   {idx::spit [file join $d new.txt] "n\n"}
        "a file staged"          {idx::spit [file join $d s.txt] "s\n"; exec git -C $d add s.txt}
    } {
        exec git -C $d reset -q --hard
        exec git -C $d clean -q -fd
        set s0 [state $d]
        eval $act
        set why [differ $s0 [state $d]]
        set caught [expr {$why ne ""}]
        if {$caught != ($what ne "no change")} { incr bad; idx::say "tree damage: $what: [expr {$caught ? "refused ($why)" : "NOT caught"}]: FAIL" } else {
            idx::say "tree damage: $what: [expr {$caught ? "caught ($why)" : "passes"}]"
        }
    }
    if {$bad} { idx::die "tree damage: FAIL ($bad cases)" }
}

lassign $argv what a b
switch -- $what {
    snap   { idx::spit $a [state $idx::root] }
    check  {
        set why [differ [idx::slurp $a] [idx::slurp $b]]
        if {$why ne ""} { idx::die "tree: FAIL: make test changed the tree: $why" }
        idx::say "tree: PASS (git status and diff as before make test)"
    }
    damage { tree_damage }
    default { idx::die "usage: tclsh tests/tree.tcl snap FILE | check BEFORE AFTER | damage" }
}
