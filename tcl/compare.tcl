# The rivals compared: reports/compare.md (and the block between the compare
# markers in README.md), from the extracted layouts' measurements.
#   tclsh tcl/compare.tcl qcrit CELL   critical charge of every core HBT, struck
#                                      alone and with charge sharing (build/CELL/see/)
#   tclsh tcl/compare.tcl table        the table, from the result files
# Charge sharing: a strike at an HBT's centre deposits on every HBT the
# weight of a Gaussian fall-off with distance (tcl/see.tcl idx::see::share):
# the first paper's Equation (2) width (1.97 um, our reading of its unit)
# and, as the stated alternative, 10 um, the second paper's default charge-
# track depth (it simulates 50-100 um of substrate to hold what is collected),
# taken as the lateral reach of the substrate charge.
source [file join [file dirname [info script]] see.tcl]

namespace eval idx::cmp {
    variable cells {idx_div2 idx_div2_row idx_div2_sp idx_div2_cs idx_div2_rd}
    variable what {
        idx_div2    "plain (the first paper's unhardened master stage), its latch drawn compact for speed at @IT@ mA tails (the others: @IT0@ mA)"
        idx_div2_row "plain, built from leaf-cell rows as the rivals are"
        idx_div2_sp "plain from leaf-cell rows, storage pair spaced apart"
        idx_div2_cs "current sharing (the second paper's Fig. 3/4)"
        idx_div2_rd "redundant, decoupled (the first paper's Fig. 10/12)"
    }
    variable reaches {1.97 10}
}

# storage CELL -> {distance HBT1 HBT2}: the closest cross-coupled pair (each
# one's base on the other's collector) of the master latch, measured
# between emitter centres in the layout (master: M/.., or MA/.. and MB/..
# in the redundant divider, whose cross-coupled pairs span its two units).
# pairs CELL -> the cross-coupled HBT pairs {a b ...} (each one's base on
# the other's collector): the storage pairs of every latch.
proc idx::cmp::pairs {cell} {
    # collector and base nets (in the RC netlist a terminal is its own
    # node on its net's network: the net decides)
    set d [idx::rcx::netlist [file join [idx::bdir $cell] $cell.rc.spice] $cell]
    set m [idx::rcx::nets $d]
    set h [dict create]
    foreach x [dict get $d devs] {
        lassign $x name model nodes
        if {$model ne "npn13G2"} continue
        dict set h [idx::div::short $name] [lmap n [lrange $nodes 0 1] { dict get $m $n }]
    }
    set out {}
    dict for {a na} $h {
        dict for {b nb} $h {
            if {[string compare $a $b] >= 0} continue
            if {[lindex $na 0] eq [lindex $nb 1] && [lindex $nb 0] eq [lindex $na 1]} { lappend out $a $b }
        }
    }
    return $out
}

proc idx::cmp::storage {cell} {
    set c [idx::see::centres $cell]
    set best ""
    foreach {a b} [pairs $cell] {
            if {![string match M* $a] || ![string match M* $b]} continue
            if 1 {
                lassign [dict get $c $a] xa ya
                lassign [dict get $c $b] xb yb
                set d [expr {hypot($xa - $xb, $ya - $yb)}]
                if {$best eq "" || $d < [lindex $best 0]} { set best [list $d $a $b] }
            }
    }
    if {$best eq ""} { idx::die "compare $cell: no cross-coupled storage pair found under M/" }
    return $best
}

# qcrit CELL: every core HBT struck alone, and struck at its centre with
# sharing at each reach, each through the time-step gate (tcl/see.tcl
# converge); results in build/CELL/see/compare_typ.txt: per HBT its charge
# alone and at each reach, then the maximum time step (ps) of each
proc idx::cmp::qcrit {cell} {
    variable reaches
    set o [idx::see::opts {}]
    set devs [idx::see::core $cell]
    set stor [lsort -unique [pairs $cell]]
    set targets {}
    foreach dv $devs {
        lappend targets [string map {/ .} $dv] [list $dv 1.0]
        # sharing: struck at a storage HBT, where the spacing acts
        if {$dv ni $stor} continue
        foreach r $reaches {
            set sh [idx::see::share $cell $dv $r]
            # no neighbour within reach: the same strike as alone
            if {[llength $sh] > 2} { lappend targets [string map {/ .} $dv]@$r $sh }
        }
    }
    idx::say "compare $cell: [llength $devs] core HBTs, [expr {[llength $targets] / 2}] strikes"
    # a figure the gate could not settle is reported at its finest step,
    # marked (its step followed by *), and listed with its charge at each
    # step in compare_unsettled.txt (NOT_YET_MET.md holds it)
    dict set o unsettled report
    # a divider whose strike-free output does not clear the decision margin
    # at every sample has no critical charge to find: it is reported as not
    # compared, with the reason (compare_noref.txt; NOT_YET_MET.md)
    set nr [file join [idx::bdir $cell see] compare_noref.txt]
    set idx::see::norefstop 0
    if {[catch {idx::see::converge $cell $o $targets error} res opt]} {
        if {[dict get $opt -errorcode] ne {IDX NOREF}} { return -options $opt $res }
        idx::say "compare $cell: not compared: $res"
        idx::spit $nr "$res\n"
        idx::spit [file join [idx::bdir $cell see] compare_unsettled.txt] ""
        idx::spit [file join [idx::bdir $cell see] compare_typ.txt] ""
        idx::spit [file join [idx::bdir $cell see] compare_typ.result] "runs 0\nseconds 0\n"
        return
    }
    file delete $nr
    lassign $res r n el
    set lines {}; set open {}
    set stp [list apply {{r k} {
        set s [idx::see::ps [dict get $r $k step]]
        expr {[dict exists $r $k unsettled] ? "$s*" : $s}
    }}]
    foreach dv $devs {
        set t [string map {/ .} $dv]
        set l [list $dv [idx::see::fc [lindex [dict get $r $t error] 0]]]
        set st [list [{*}$stp $r $t]]
        foreach rr $reaches {
            if {$dv ni $stor} { lappend l ""; lappend st ""; continue }
            set k [expr {[dict exists $r $t@$rr] ? "$t@$rr" : $t}]
            lappend l [idx::see::fc [lindex [dict get $r $k error] 0]]
            lappend st [{*}$stp $r $k]
        }
        lappend lines [concat $l $st]
    }
    dict for {k v} $r {
        if {![dict exists $v unsettled]} continue
        lassign [split $k @] h w
        lappend open "[string map {. /} $h][expr {$w eq "" ? "" : " (shared, w = $w um)"}] ([join [lmap x [dict get $v unsettled] { format "%s fC at %s ps" [idx::see::fc [lindex $x 1]] [idx::see::ps [lindex $x 0]] }] {, }])"
    }
    idx::spit [file join [idx::bdir $cell see] compare_unsettled.txt] [expr {[llength $open] ? "[join $open \n]\n" : ""}]
    idx::spit [file join [idx::bdir $cell see] compare_typ.txt] "[join $lines \n]\n"
    idx::spit [file join [idx::bdir $cell see] compare_typ.result] "runs $n\nseconds [format %.0f $el]\n"
}

proc idx::cmp::res {dir} { idx::dir_results $dir }

# stepped Q STEP: a critical charge as the table prints it: with the step
# it was taken at where that is finer than the default, and "not settled"
# where no halving settled it (STEP ends in *)
proc idx::cmp::stepped {q st} {
    set s0 [idx::see::ps $::idx::see::tmax]
    if {[string index $st end] eq "*"} { return "$q (not settled at [string range $st 0 end-1] ps)" }
    if {$st eq "" || $st eq $s0} { return $q }
    return "$q ($st ps step)"
}

# num "<1" / ">10000" / "12.3" -> a number for the minimum (bounds as is)
proc idx::cmp::num {v} { string trim $v "<>" }

# checks -> the README's rivals block: every divider's size, its bench
# verdicts (division of a sine at vce_fin and 20 GHz and of a square at
# 2 GHz, typ and slow, RC-extracted), the worst terminal VCE (static and
# dividing, tcl/divider.tcl vcecheck) and the maximum toggle rates, from
# the result files.
proc idx::cmp::checks {} {
    variable cells
    set md {}
    set fl [idx::p vce_fin]
    lappend md "| cell | area (um2) | clock common mode | divides a sine at $fl and 20 GHz and a square ([idx::p ck_edge] ps edges) at 2 GHz, typ and slow | worst terminal VCE, V (static and dividing, VCC 2.7-3.3 V, typ/slow/fast; limit [format %.2f [expr {[idx::p bvceo] - [idx::p vce_margin]}]]) | max toggle typ (GHz) | max toggle slow (GHz) |"
    lappend md "|---|---|---|---|---|---|---|"
    foreach cell $cells {
        set d [res [idx::bdir $cell div]]
        lassign [idx::size $cell] w h
        set bt [file join [idx::bdir $cell] bench.txt]
        set b [expr {[file exists $bt] ? [idx::slurp $bt] : ""}]
        set nd [regexp -all -line {^divides at .* ext\s+1 .* ok$} $b]
        set div [expr {$nd == 6 ? "yes" : "NO ($nd of 6)"}]
        set v [expr {[dict exists $d vce_worst] ? "[dict get $d vce_worst] ([dict get $d vce_worst_dev], [dict get $d vce_worst_at])" : "-"}]
        set ft [expr {[dict exists $d fmax_typ_ext] ? [dict get $d fmax_typ_ext] : "-"}]
        set fs [expr {[dict exists $d fmax_slow_ext] ? [dict get $d fmax_slow_ext] : "-"}]
        lappend md [format "| %s | %.2f (%.2f x %.2f) | VCC - %s V | %s | %s | %s | %s |" $cell [expr {$w * $h}] $w $h [idx::ck_off $cell] $div $v $ft $fs]
    }
    return "[join $md \n]\n"
}

proc idx::cmp::table {} {
    variable cells; variable what; variable reaches
    set rows {}; set norefs {}
    foreach cell $cells {
        set d [res [idx::bdir $cell div]]
        lassign [idx::size $cell] w h
        set area [expr {$w * $h}]
        set f [file join [idx::bdir $cell see] compare_typ.txt]
        if {![file exists $f]} { idx::die "compare: $f missing (run make compare)" }
        set nr [file join [idx::bdir $cell see] compare_noref.txt]
        if {[file exists $nr]} {
            # not compared: its figures but the critical charges
            lassign [storage $cell] sd
            lappend norefs [list $cell $area [expr {[dict exists $d power_typ_ext] ? [dict get $d power_typ_ext] : "-"}] \
                [expr {[dict exists $d fmax_typ_ext] ? [dict get $d fmax_typ_ext] : "-"}] \
                [expr {[dict exists $d fmax_slow_ext] ? [dict get $d fmax_slow_ext] : "-"}] $sd [string trim [idx::slurp $nr]]]
            continue
        }
        set per {}
        foreach l [split [string trim [idx::slurp $f]] \n] { lappend per $l }
        set worst [lindex [lsort -real -index 1 [lmap l $per { list [lindex $l 0] [num [lindex $l 1]] [lindex $l 1] [lindex $l 4] }]] 0]
        # the cell's worst with sharing at reach k: every HBT's shared
        # strike where there is one (the storage pairs), else its strike
        # alone
        set ws {}
        foreach k {2 3} {
            lappend ws [lindex [lsort -real [lmap l $per { num [expr {[lindex $l $k] eq "" ? [lindex $l 1] : [lindex $l $k]}] }]] 0]
        }
        lassign [storage $cell] sd s1 s2
        set p [expr {[dict exists $d power_typ_ext] ? [dict get $d power_typ_ext] : "-"}]
        lappend rows [list $cell $area $p \
            [expr {[dict exists $d fmax_typ_ext] ? [dict get $d fmax_typ_ext] : "-"}] \
            [expr {[dict exists $d fmax_slow_ext] ? [dict get $d fmax_slow_ext] : "-"}] \
            [lindex $worst 0] [stepped [lindex $worst 2] [lindex $worst 3]] [lindex $worst 1] $ws $sd $per]
    }
    set md {}
    lappend md "| divider | topology | area (um2) | power typ (mW) | supply current (mA) | max toggle typ / slow (GHz) | storage pair spacing (um) | worst HBT | Qcrit worst HBT (fC) | area per fC (um2/fC) | Qcrit worst, sharing w = [join $reaches { / }] um (fC) | area per fC, sharing w = [join $reaches { / }] um |"
    lappend md "|---|---|---|---|---|---|---|---|---|---|---|---|"
    foreach r $rows {
        lassign $r cell area p ft fs wd wq wqn ws sd
        set apf [expr {$wqn > 0 ? [format %.1f [expr {$area / $wqn}]] : "-"}]
        set i [expr {$p ne "-" ? [format %.2f [expr {$p / [idx::p vcc]}]] : "-"}]
        lappend md "| $cell | [string map [list @IT@ [idx::s idx_latch itail] @IT0@ [idx::s idx_tail itail]] [dict get $what $cell]] | [format %.0f $area] | $p | $i | $ft / $fs | [format %.2f $sd] | $wd | $wq | $apf | [join [lmap x $ws {format %.1f $x}] { / }] | [join [lmap x $ws {format %.1f [expr {$area / $x}]}] { / }] |"
    }
    foreach r $norefs {
        lassign $r cell area p ft fs sd
        set i [expr {$p ne "-" ? [format %.2f [expr {$p / [idx::p vcc]}]] : "-"}]
        lappend md "| $cell | [string map [list @IT@ [idx::s idx_latch itail] @IT0@ [idx::s idx_tail itail]] [dict get $what $cell]] | [format %.0f $area] | $p | $i | $ft / $fs | [format %.2f $sd] | not compared | - | - | - | - |"
    }
    foreach r $norefs {
        lappend md "" "Not compared ([lindex $r 0], below and in the rankings; NOT_YET_MET.md holds it): [string map {"see " ""} [lindex $r 6]]."
    }
    # rankings by area per fC: struck alone, with each sharing reach, and
    # like for like (the cells built from leaf-cell rows only)
    set models [list "struck alone" {lindex $r 7}]
    foreach rr $reaches k {0 1} { lappend models "sharing w = $rr um" "lindex \$r 8 $k" }
    set lines {}
    set winners {}
    foreach {label get} $models {
        foreach subset {all rows} {
            set rk [lsort -real -index 1 [lmap r $rows {
                if {$subset eq "rows" && [lindex $r 0] eq "idx_div2"} continue
                set q [eval $get]
                list [lindex $r 0] [expr {$q > 0 ? [lindex $r 1] / $q : 1e99}]
            }]]
            if {$subset eq "rows"} { lappend winners [lindex $rk 0 0] }
            lappend lines [format "- %s, %s: %s" $label [expr {$subset eq "all" ? "all [llength $rows] compared" : "like for like (leaf-cell rows, [idx::s idx_tail itail] mA tails; idx_div2 left out)"}] \
                [join [lmap x $rk { format "%s %.1f" [lindex $x 0] [lindex $x 1] }] " < "]]
        }
    }
    # the headline ranks like for like: idx_div2's latch runs larger tails
    # (sized for speed), and a tail's current raises every critical charge
    set apf [lmap r $rows { lassign $r cell area - - - - - wqn; list $cell [expr {$wqn > 0 ? $area / $wqn : 1e99}] }]
    set ranked [lsort -real -index 1 [lsearch -all -inline -not -index 0 $apf idx_div2]]
    lassign [lindex $ranked 0] win wv
    lassign [lindex $ranked 1] sec sv
    lappend md "" [format "Least area per femtocoulomb like for like (leaf-cell rows, [idx::s idx_tail itail] mA tails; struck alone): **%s**, %.1f um2/fC, %.0f %% less than the next, %s (%.1f um2/fC)." $win $wv [expr {(1 - $wv / $sv) * 100}] $sec $sv]
    set d2 [lsearch -inline -index 0 $apf idx_div2]
    if {$d2 ne ""} {
        lappend md "" [format "idx_div2 (the same circuit, its latch drawn compact for speed at %s mA tails): %.1f um2/fC; not ranked with the others, since the higher current raises every critical charge." [idx::s idx_latch itail] [lindex $d2 1]]
    }
    lappend md "" "Area per fC (um2/fC) ranked, least first:" "" {*}$lines ""
    lappend md [expr {[llength [lsort -unique $winners]] == 1 ? "The like-for-like winner is the same under all three strike models." : "The like-for-like winner changes with the strike model: [join [lsort -unique $winners] {, }]."}]
    # each against the plain divider of the same construction
    set base [lsearch -inline -index 0 $rows idx_div2_row]
    if {$base ne ""} {
        lassign $base - ba bp - - - - bq
        lappend md "" "Against idx_div2_row (the plain circuit, same leaf-cell construction), struck alone:" ""
        foreach r $rows {
            lassign $r cell area p - - - - wqn
            if {$cell eq "idx_div2_row"} continue
            lappend md [format "- %s: area x %.2f, power x %.2f, worst-HBT critical charge x %.2f, area per fC x %.2f" $cell [expr {$area / $ba}] [expr {$p / $bp}] [expr {$wqn / $bq}] [expr {($area / $wqn) / ($ba / $bq)}]]
        }
    }
    # a figure taken at a finer step than the default says so
    set s0 [idx::see::ps $::idx::see::tmax]
    set at [list apply {{l k s0} { idx::cmp::stepped [lindex $l [expr {$k + 1}]] [lindex $l [expr {$k + 4}]] }}]
    lappend md "" "Critical charge per HBT, struck alone (fC):" ""
    foreach r $rows {
        lassign $r cell - - - - - - - - - per
        lappend md "- $cell: [join [lmap l $per { format "%s %s" [lindex $l 0] [{*}$at $l 0 $s0] }] {; }]"
    }
    lappend md "" "With charge sharing, a strike at a storage-pair HBT (fC; w = [join $reaches { / }] um):" ""
    foreach r $rows {
        lassign $r cell - - - - - - - - - per
        lappend md "- $cell: [join [lmap l $per { if {[lindex $l 2] eq ""} continue; format "%s %s / %s" [lindex $l 0] [{*}$at $l 1 $s0] [{*}$at $l 2 $s0] }] {; }]"
    }
    set finer 0
    foreach r $rows { foreach l [lindex $r 10] { foreach st [lrange $l 4 end] { if {$st ne "" && $st ne $s0} { set finer 1 } } } }
    lappend md "" "Time step: each critical charge above was found again at half its maximum time step and moved by under [format %g [expr {$::idx::see::dqmax * 100}]] % (tcl/see.tcl converge, up to $::idx::see::nhalf halvings); [expr {$finer ? "the figures marked with a step needed a finer one than $s0 ps" : "all at $s0 ps"}]."
    # the figures no halving settled: at their finest step, each listed
    set open {}
    foreach cell $cells {
        set f [file join [idx::bdir $cell see] compare_unsettled.txt]
        if {[file exists $f]} { foreach l [split [string trim [idx::slurp $f]] \n] { if {$l ne ""} { lappend open "$cell $l" } } }
    }
    if {[llength $open]} {
        lappend md "" "Not settled in the time step (each halving still moves it by 3 % or more; NOT_YET_MET.md holds them): [join $open {; }]."
    }
    return [join $md \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    idx::kit
    switch -- [lindex $argv 0] {
        qcrit { idx::cdir [lindex $argv 1]; idx::cmp::qcrit [lindex $argv 1] }
        table {
            set t [idx::cmp::table]
            set head "# The rivals compared\n\nWritten by `make compare` (tcl/compare.tcl) from the Magic RC-extracted layouts: typ corner (hbt_typ/res_typ/cap_typ), VCC 3.0 V, 20 fF on each output. Area from the LEF; power at a 20 GHz sine clock of the nominal amplitude about each divider's clock common mode (tcl/divider.tcl figures); maximum toggle by bisection in the steady state (tcl/divider.tcl toggle, typ and slow, sine). Critical charge: tcl/see.tcl at a 20 GHz sine clock, the four-terminal strike, smallest collector charge giving an error, worst over eight strike times, [format %g [expr {$::idx::see::res * 100}]] %, each at a maximum time step whose halving moves it under [format %g [expr {$::idx::see::dqmax * 100}]] % or marked as not settled (reports/see_idx_div2.md states the classes, the search and the step). A redundant divider counts as in error only when both of its output pairs are. Storage pair spacing: emitter centre to emitter centre of the master's cross-coupled pair, measured in the layout by tcl/compare.tcl. Area per fC: area / worst-HBT critical charge.\n\n"
            idx::spit [file join $idx::root reports compare.md] "$head$t\n"
            idx::readme_block compare "$t\n"
            idx::readme_block rivals [idx::cmp::checks]
            puts "reports/compare.md written"
        }
        default { idx::die "usage: tclsh tcl/compare.tcl qcrit CELL | table" }
    }
}
