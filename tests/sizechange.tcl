# A size change that fails, run as a user would, in a scratch copy of the
# tree (build/tests/sizechange/tree: the tracked files with their times, a
# git repository of their own, and this build's cell folders):
#   tclsh tests/sizechange.tcl lvs
#       idx_latch's generator draws its load length 1.30 um of its own
#       while tcl/sizes.tcl (and so the schematic) says otherwise; `make
#       views` must fail in LVS, print the mismatch line naming the cell,
#       the device, the parameter, both values and tcl/sizes.tcl, rebuild
#       no other cell than idx_latch and the cell placing it, and leave
#       `git status` clean: no tracked file written by a failing run.
#   tclsh tests/sizechange.tcl rerun
#       every target of `make` marked current (make -t), then one size
#       changed in tcl/sizes.tcl and the cells' size lists and schematics
#       remade: `make -n` must then list every step, view, measurement and
#       table that reads the size (and what uses those) and nothing else:
#       idx_latch rl_l (the library's latch) and idx_pair_sp gap (a rival's
#       leaf cell).
#   tclsh tests/sizechange.tcl rerundamage
#       the same with a Makefile whose layouts all depend on tcl/sizes.tcl:
#       the rerun check must fail
#   tclsh tests/sizechange.tcl readguard
#       a step reading a size its cell's list (build/CELL/sizes.txt) does
#       not hold must stop; reading listed sizes passes
#   tclsh tests/sizechange.tcl untracked
#       a view the build needs but git does not track (a device cell of
#       idx_rload taken out of the index): magcheck must fail naming it.
# Exit 0 only if the damage was caught.
source [file join [file dirname [info script]] .. tcl flow.tcl]

proc git {dir args} { return [exec git -C $dir {*}$args] }

# scratch NAME -> a copy of the tree: every tracked file (as in the work
# tree, times kept so make sees this build as current), committed in a
# repository of its own, with build/tech and the cells' build folders.
proc scratch {name} {
    set d [idx::bdir tests sizechange $name]
    file delete -force $d
    file mkdir $d
    set files [split [string trim [git $idx::root ls-files]] \n]
    set here [pwd]
    cd $idx::root
    exec tar -cf - {*}$files | tar -xpf - -C $d
    # the cells' build folders and the tech (not their measurement folders)
    set dirs [list build/tech]
    foreach c [glob -nocomplain -directory [file join $idx::root cells] -tails *] {
        if {[file isdirectory [file join build $c]]} { lappend dirs build/$c }
    }
    exec tar -cf - --exclude=div --exclude=see --exclude=bench --exclude=drc --exclude=lvs {*}$dirs | tar -xpf - -C $d
    cd $here
    git $d init -q
    git $d add -A
    git $d -c user.name=idivex -c user.email=idivex@localhost commit -q -m scratch
    return $d
}

proc sizechange_lvs {} {
    set d [scratch lvs]
    set lay [file join $d cells idx_latch layout.tcl]
    set txt [idx::slurp $lay]
    if {![regsub -line {^set rll \[idx::s idx_latch rl_l\]$} $txt {set rll 1.30} txt]} {
        idx::die "sizechange lvs: cells/idx_latch/layout.tcl has no line 'set rll \[idx::s idx_latch rl_l\]' to damage"
    }
    if {[idx::s idx_latch rl_l] == 1.30} { idx::die "sizechange lvs: tcl/sizes.tcl already says 1.30 um: pick another length" }
    # a generator edit of the user's own (not committed: git status shows
    # it; the check below is that the run adds nothing to it)
    idx::spit $lay $txt
    set before [git $d status --porcelain]
    set log [file join [file dirname $d] lvs.log]
    set rc [make_in $d $log -j2 views]
    set out [idx::slurp $log]
    set after [git $d status --porcelain]
    set bad {}
    if {!$rc} { lappend bad "make views passed" }
    set want [format {lvs idx_latch: idx_latch RL[1-4] \(rppd\) l: layout 1.3 um, schematic %s um; the schematic's value is tcl/sizes.tcl idx_latch rl_l} [format %g [idx::s idx_latch rl_l]]]
    if {![regexp -line $want $out]} { lappend bad "no line '$want' in $log" }
    if {$after ne $before} { lappend bad "git status changed: [join [lsort [split $after \n]] {, }] (before: $before)" }
    # only idx_latch and idx_div2 (which places it) may have rerun a step
    set others {}
    foreach {- step cell} [regexp -all -inline -line {^tclsh tcl/flow.tcl (layout|gds|drc|ext|lvs|lef|bench) (\S+)} $out] {
        if {$cell ni {idx_latch idx_div2}} { lappend others "$step $cell" }
    }
    if {[llength $others]} { lappend bad "steps of cells that do not read the size ran: [join $others {, }]" }
    if {[llength $bad]} { idx::die "sizechange lvs: NOT caught: [join $bad {; }]" }
    idx::say "sizechange lvs: caught (make views failed in LVS naming idx_latch rl_l; git status as before the run; only idx_latch and idx_div2 rebuilt)"
}

# make_in DIR LOG ARGS: make in a scratch tree, on its own (not as a part
# of the make that runs this test); returns its exit code
proc make_in {d log args} {
    return [catch {exec env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL IDX_JOBS=2 make -C $d --no-print-directory {*}$args >& $log}]
}

# the recipes `make -n` lists after CELL's NAME becomes VALUE
proc rerun_after {d cell name value} {
    set cells [lsort [glob -directory [file join $d cells] -tails *]]
    # every target current: the folders make -t touches stamps in first
    foreach c $cells { foreach s {div see} { file mkdir [file join $d build $c $s] } }
    foreach s {sens sg13g2_dfrbp_1} { file mkdir [file join $d build $s] }
    set log [file join [file dirname $d] [file tail $d].log]
    if {[make_in $d $log -t build-all]} { idx::die "sizechange rerun: make -t build-all failed (see $log)" }
    set f [file join $d tcl sizes.tcl]
    set txt [idx::slurp $f]
    set old [idx::s $cell $name]
    set re [format {^(\s+%s\s+\{.*\m%s\s+)%s([\s\}])} $cell $name [string map {. \\.} $old]]
    if {![regsub -line $re $txt "\\1$value\\2" txt]} {
        idx::die "sizechange rerun: no '$name $old' on the $cell line of tcl/sizes.tcl"
    }
    set targets {}
    foreach c $cells { lappend targets build/$c/sizes.txt build/$c/$c.sch.spice }
    set was [lmap t $targets {file mtime [file join $d $t]}]
    after 1100
    idx::spit $f $txt
    if {[make_in $d $log {*}$targets]} { idx::die "sizechange rerun: remaking the size lists failed (see $log)" }
    # make -n cannot see that a recipe left its file alone (a list whose
    # text did not change): those are named to it as old (-o), as a real
    # run finds them after rerunning their recipes
    set old {}
    foreach t $targets w $was { if {[file mtime [file join $d $t]] == $w} { lappend old -o $t } }
    make_in $d $log -n {*}$old build-all
    return [idx::slurp $log]
}

# check_rerun OUT MUST MAYNOT: every pattern of MUST matches a line of OUT
# (make -n's recipes), none of MAYNOT does; returns the failures
proc check_rerun {out must maynot} {
    set bad {}
    foreach p $must { if {![regexp -line $p $out]} { lappend bad "does not rerun /$p/" } }
    foreach l [split $out \n] {
        foreach p $maynot { if {[regexp $p $l]} { lappend bad "reruns '$l'"; break } }
    }
    return $bad
}

proc sizechange_rerun {{damage 0}} {
    set bad {}
    set steps {(layout|gds|drc|ext|lvs|lef|bench|store)}
    # the library's latch: the latch, the divider placing it, the Liberty,
    # the divider's measurements, critical charges and curves
    set d [scratch [expr {$damage ? "rerun_damage" : "rerun_latch"}]]
    if {$damage} {
        # the damaged copy: every layout depends on the whole sizes file
        set mk [file join $d Makefile]
        set txt [idx::slurp $mk]
        if {![regsub -line {^(LIBTCL := .*)$} $txt {\1 tcl/sizes.tcl} txt]} { idx::die "sizechange rerundamage: no LIBTCL line in the Makefile" }
        idx::spit $mk $txt
    }
    set out [rerun_after $d idx_latch rl_l 1.30]
    set must {}
    foreach c {idx_latch idx_div2} { foreach st {layout gds drc ext lvs lef bench store} { lappend must "^tclsh tcl/flow.tcl $st $c\\M" } }
    lappend must {^tclsh tcl/liberty.tcl typ} {^tclsh tcl/liberty.tcl slow} {^tclsh tcl/verilog.tcl} \
        {^tclsh tcl/divider.tcl toggle idx_div2 typ ext} {^tclsh tcl/divider.tcl figures idx_div2 slow sch} \
        {^tclsh tcl/divider.tcl attr idx_div2 idx_latch} {^tclsh tcl/see.tcl all idx_div2} \
        {^tclsh tcl/compare.tcl qcrit idx_div2 } {^tclsh tcl/sens.tcl run idx_div2 } {^tclsh tcl/divtable.tcl}
    set maynot [list "^tclsh tcl/flow.tcl $steps (?!idx_latch\\M|idx_div2\\M)\\S+" \
        {^tclsh tcl/divider.tcl (toggle|figures) idx_div2_\S+} {^tclsh tcl/compare.tcl qcrit idx_div2_\S+} \
        {^tclsh tcl/sens.tcl run idx_div2_row} {^tclsh tcl/dfrbp.tcl}]
    foreach b [check_rerun $out $must $maynot] { lappend bad "idx_latch rl_l: $b" }
    if {$damage} { return $bad }
    # a rival's leaf cell: its row, latch and divider and their measurements,
    # never the library's views
    set out [rerun_after [scratch rerun_sp] idx_pair_sp gap 4.2]
    set must {}
    foreach c {idx_pair_sp idx_latch_sp idx_div2_sp} { foreach st {layout gds drc ext lvs lef bench store} { lappend must "^tclsh tcl/flow.tcl $st $c\\M" } }
    lappend must {^tclsh tcl/divider.tcl toggle idx_div2_sp typ ext} {^tclsh tcl/compare.tcl qcrit idx_div2_sp } {^tclsh tcl/compare.tcl table}
    set maynot [list "^tclsh tcl/flow.tcl $steps (?!idx_pair_sp\\M|idx_latch_sp\\M|idx_div2_sp\\M)\\S+" \
        {^tclsh tcl/liberty.tcl} {^tclsh tcl/verilog.tcl} {^tclsh tcl/see.tcl} {^tclsh tcl/sens.tcl run} \
        {^tclsh tcl/divider.tcl \S+ idx_div2(_row|_cs|_rd)? } {^tclsh tcl/compare.tcl qcrit idx_div2(_row|_cs|_rd)? }]
    foreach b [check_rerun $out $must $maynot] { lappend bad "idx_pair_sp gap: $b" }
    if {[llength $bad]} { idx::die "sizechange rerun: FAIL: [join $bad {; }]" }
    idx::say "sizechange rerun: PASS (a latch size reruns idx_latch, idx_div2, the Liberty and idx_div2's measurements only; a rival leaf size its own row, latch and divider only)"
}

# rerundamage: a copy of the Makefile whose layouts all depend on
# tcl/sizes.tcl (as before each cell had its own size list) must fail the
# rerun check, naming a cell that does not read the size
proc sizechange_rerundamage {} {
    set bad [sizechange_rerun 1]
    if {[lsearch -glob $bad "*reruns 'tclsh tcl/flow.tcl layout idx_tap *"] >= 0} {
        idx::say "sizechange rerundamage: caught ([llength $bad] steps that do not read idx_latch rl_l rerun, idx_tap's layout among them)"
        return
    }
    idx::die "sizechange rerundamage: NOT caught: [expr {[llength $bad] ? [join $bad {; }] : "the rerun check passed"}]"
}

# readguard: a step that reads a size its cell's list does not hold (so
# make would not rerun it when that size changes) must stop; one that reads
# only listed sizes passes. idx_ef's layout reads idx_latch rl_w (listed),
# not idx_latch rl_l.
proc sizechange_readguard {} {
    set bad {}
    foreach {read want} {{{idx_latch rl_w} {idx_ef rs_l}} pass {{idx_latch rl_w} {idx_latch rl_l}} fail} {
        set script "set ::idx_library 1\nsource [list [file join $idx::root tcl flow.tcl]]\nidx::sch::check_read idx_ef [list $read] layout\nputs read-ok\n"
        set rc [catch {exec tclsh << $script 2>@1} out]
        set got [expr {$rc ? "fail" : "pass"}]
        if {$got ne $want} { lappend bad "reading [join [lmap p $read {join $p}] {, }]: $got ($out)" }
        if {$want eq "fail" && ![string match "*idx_latch rl_l*" $out]} { lappend bad "the refusal does not name idx_latch rl_l ($out)" }
    }
    if {[llength $bad]} { idx::die "sizechange readguard: FAIL: [join $bad {; }]" }
    idx::say "sizechange readguard: caught (idx_ef reading idx_latch rl_l, not in build/idx_ef/sizes.txt, stops the step; reading only listed sizes passes)"
}

proc sizechange_untracked {} {
    set d [scratch untracked]
    set m [lindex [lsort [glob -directory [file join $d cells idx_rload mag] *rppd*.mag]] 0]
    set rel [string range $m [string length $d/] end]
    git $d rm -q --cached $rel
    git $d -c user.name=idivex -c user.email=idivex@localhost commit -q -m untrack
    set rc [catch {exec tclsh [file join $d tcl flow.tcl] magcheck idx_rload 2>@1} out]
    if {$rc && [string match "*$rel*not tracked by git*" $out]} {
        idx::say "sizechange untracked: caught ($out)"
        return
    }
    idx::die "sizechange untracked: NOT caught: magcheck gave: $out"
}

lassign $argv what
if {[info procs sizechange_$what] eq ""} { idx::die "usage: tclsh tests/sizechange.tcl lvs|rerun|rerundamage|readguard|untracked (got '$what')" }
sizechange_$what
