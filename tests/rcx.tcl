# Checks of the RC-extracted netlists (build/CELL/CELL.rc.spice, written by
# tcl/rcx.tcl), each with a damaged twin that must fail:
#   tclsh tests/rcx.tcl pins CELL...     every net with terminals of two or
#       more devices has them on more than one node (the supplies, ideal,
#       aside); twin: idx_latch with every terminal put back on its net's
#       root node (the resistors dead ends, as Magic's own RC netlist)
#   tclsh tests/rcx.tcl ctotal CELL...   total capacitance within rc_ctol of
#       Magic's C-only run of the same layout (build/CELL/CELL.conly.spice);
#       twin: idx_latch with each net's capacitance counted twice (Magic's
#       own RC netlist keeps the lumped one beside its subnodes'), and the
#       limit's own cases just past it on each side
#   tclsh tests/rcx.tcl paths            the resistance of each rc_paths path
#       (tcl/pitch.tcl) in its range; twin: the root-pins netlist (no series
#       resistance) and each range's cases just past each end
#   tclsh tests/rcx.tcl ckq              idx_latch CK->Q (typ) on the RC
#       netlist at least rc_ckq_min % slower than on its resistors-shorted
#       twin; twin: the root-pins netlist, whose resistors change nothing
#   tclsh tests/rcx.tcl cut              a copy of idx_latch with one via1
#       cut for four on PQ2's collector leg: re-extracted, the Q pin to PQ2
#       collector resistance must rise, out of its stated range
# Each prints one line a case and exits non-zero on a failure.
set ::idx_library 1
source [file join [file dirname [info script]] .. tcl flow.tcl]
source [file join [file dirname [info script]] .. tcl divider.tcl]

namespace eval idx::rct {}

proc idx::rct::netlist {cell} {
    set f [file join [idx::bdir $cell] $cell.rc.spice]
    if {![file exists $f]} { idx::die "rcx: $f missing: run make build/$cell/ext.ok" }
    return $f
}

# rooted D -> D with every device terminal on its net's root node (the net
# named as idx::rcx::nets names it), resistors and capacitors kept: the
# shape of Magic's own RC netlist, resistors as dead ends
proc idx::rct::rooted {d} {
    set m [idx::rcx::nets $d]
    dict set d devs [lmap x [dict get $d devs] { lset x 2 [lmap n [lindex $x 2] { dict get $m $n }]; set x }]
    return $d
}

# device X -> the device a terminal belongs to: its path without the
# device cell's own levels (XM/XCQ1/Xnpn13g2_base_0/X0 -> M/CQ1)
proc idx::rct::device {name} { return [idx::div::short $name] }

# pins_bad D -> the nets whose device terminals (of two or more devices)
# all sit on one node
proc idx::rct::pins_bad {d} {
    set m [idx::rcx::nets $d]
    set devs [dict create]; set nodes [dict create]
    foreach x [dict get $d devs] {
        foreach n [lindex $x 2] {
            set net [dict get $m $n]
            if {$net in $::idx::rcx::supplies} continue
            dict lappend devs $net [device [lindex $x 0]]
            dict lappend nodes $net $n
        }
    }
    set bad {}
    dict for {net ds} $devs {
        if {[llength [lsort -unique $ds]] >= 2 && [llength [lsort -unique [dict get $nodes $net]]] < 2} { lappend bad $net }
    }
    return $bad
}

proc idx::rct::pins {cells} {
    set fail 0
    foreach cell $cells {
        set d [idx::rcx::netlist [netlist $cell] $cell]
        set bad [pins_bad $d]
        set nn [llength [lsort -unique [dict values [idx::rcx::nets $d]]]]
        if {[llength $bad]} {
            incr fail
            idx::say "rcx pins $cell: FAIL: every device terminal of [join $bad {, }] on one node"
        } else {
            idx::say "rcx pins $cell: PASS ($nn nets, [llength [dict get $d rs]] resistors; every net with two or more devices has them on more than one node)"
        }
    }
    if {$fail} { idx::die "rcx pins: $fail cells FAIL" }
}

proc idx::rct::pins_damage {} {
    set d [rooted [idx::rcx::netlist [netlist idx_latch] idx_latch]]
    set bad [pins_bad $d]
    if {![llength $bad]} { idx::die "rcx pins --damage: NOT caught: idx_latch with every terminal on its net's root passed" }
    idx::say "rcx pins --damage: caught: idx_latch with its terminals on the roots fails on [llength $bad] nets ([join $bad {, }])"
}

# ctotal: the capacitance of the RC netlist against the C-only run's
proc idx::rct::csum {d} {
    set s 0.0
    foreach c [dict get $d cs] { set s [expr {$s + [lindex $c 2]}] }
    return [expr {$s * 1e15}]
}
proc idx::rct::conly {cell} {
    set f [file join [idx::bdir $cell] $cell.conly.spice]
    if {![file exists $f]} { idx::die "rcx: $f missing: run make build/$cell/ext.ok" }
    set s 0.0
    foreach l [idx::spice_lines $f] {
        if {[regexp -nocase {^C\S*\s+\S+\s+\S+\s+(\S+)} $l -> v]} { set s [expr {$s + [idx::rcx::farads $v]}] }
    }
    return [expr {$s * 1e15}]
}
# cgate RC CONLY -> 1 when RC is within rc_ctol of CONLY
proc idx::rct::cgate {rc c0} {
    return [expr {abs($rc - $c0) <= [idx::p rc_ctol] * $c0}]
}
proc idx::rct::ctotal {cells} {
    set fail 0
    foreach cell $cells {
        set c [csum [idx::rcx::netlist [netlist $cell] $cell]]
        set c0 [conly $cell]
        set ok [cgate $c $c0]
        if {!$ok} { incr fail }
        idx::say [format "rcx ctotal %s: %s: %.3f fF on the RC netlist, %.3f fF C-only (%+.2f %%, limit %g %%)" $cell \
            [expr {$ok ? "PASS" : "FAIL"}] $c $c0 [expr {$c0 > 0 ? 100.0 * ($c - $c0) / $c0 : 0}] [expr {100 * [idx::p rc_ctol]}]]
    }
    if {$fail} { idx::die "rcx ctotal: $fail cells FAIL" }
}
proc idx::rct::ctotal_damage {} {
    set d [idx::rcx::netlist [netlist idx_latch] idx_latch]
    set c0 [conly idx_latch]
    # each net's capacitance again, lumped on its root (Magic's double count)
    set m [idx::rcx::nets $d]
    set cs [dict get $d cs]
    foreach c [dict get $d cs] { lassign $c a b f; lappend cs [list [dict get $m $a] [dict get $m $b] $f] }
    dict set d cs $cs
    set c [csum $d]
    if {[cgate $c $c0]} { idx::die "rcx ctotal --damage: NOT caught: idx_latch with its capacitance counted twice ($c fF against $c0) passed" }
    idx::say [format "rcx ctotal --damage: caught: capacitance counted twice, %.3f fF against %.3f fF C-only" $c $c0]
    set t [idx::p rc_ctol]
    foreach k {-1 1} {
        foreach {f want} [list [expr {1 + $k * ($t + 0.001)}] 0 [expr {1 + $k * ($t - 0.001)}] 1] {
            if {[cgate [expr {$c0 * $f}] $c0] != $want} { idx::die "rcx ctotal --damage: the limit misjudges a total [format %.3f $f] x the C-only one" }
        }
    }
    idx::say "rcx ctotal --damage: caught: totals [expr {100 * $t + 0.1}] % over and under the C-only one fail, [expr {100 * $t - 0.1}] % pass"
}

# paths: the stated resistances
proc idx::rct::path_ok {r lo hi} { expr {$r >= $lo && $r <= $hi} }
proc idx::rct::paths {{damage 0}} {
    set fail 0
    set nl [dict create]
    foreach {cell a b lo hi what} [idx::p rc_paths] {
        if {![dict exists $nl $cell]} { dict set nl $cell [idx::rcx::netlist [netlist $cell] $cell] }
        set d [dict get $nl $cell]
        if {[catch {idx::rcx::rpath $d $a $b} r]} { idx::die "rcx paths $cell: $what ($a to $b): $r" }
        if {$damage} {
            # the root-pins netlist: no resistance between pin and terminal
            set rr [idx::rcx::rpath [rooted $d] $a [dict get [idx::rcx::nets $d] $b]]
            if {[path_ok $rr $lo $hi]} { idx::die "rcx paths --damage: NOT caught: $cell $what with the terminals on the root ($rr ohm) passed" }
            foreach {v want} [list [expr {$lo * 0.99}] 0 $lo 1 $hi 1 [expr {$hi * 1.01}] 0] {
                if {[path_ok $v $lo $hi] != $want} { idx::die "rcx paths --damage: the range $lo..$hi misjudges $v ohm" }
            }
            idx::say [format "rcx paths --damage: caught: %s %s with the terminals on the root reads %.3g ohm (range %g..%g); 1 %% past either end fails" $cell $what $rr $lo $hi]
            continue
        }
        set ok [path_ok $r $lo $hi]
        if {!$ok} { incr fail }
        idx::say [format "rcx paths %s: %s: %s (%s to %s) %.2f ohm (range %g..%g)" $cell [expr {$ok ? "PASS" : "FAIL"}] $what $a $b $r $lo $hi]
    }
    if {$fail} { idx::die "rcx paths: $fail paths out of range" }
}

proc idx::rct::ckq {{damage 0}} {
    set dir [idx::bdir tests rcx [expr {$damage ? "ckq_damage" : "ckq"}]]
    set d [idx::rcx::netlist [netlist idx_latch] idx_latch]
    if {$damage} { set d [rooted $d] }
    lassign [idx::rcx::ckq $d $dir] t1 t2
    set pct [expr {100.0 * ($t1 - $t2) / $t2}]
    set ok [expr {$pct >= [idx::p rc_ckq_min]}]
    set line [format "idx_latch CK->Q typ %.3f ps on the RC netlist, %.3f ps with its resistors shorted (%+.1f %%, at least +%g %%)" $t1 $t2 $pct [idx::p rc_ckq_min]]
    if {$damage} {
        if {$ok} { idx::die "rcx ckq --damage: NOT caught: with the terminals on the roots, $line" }
        idx::say "rcx ckq --damage: caught: with the terminals on the roots, $line"
        return
    }
    if {!$ok} { idx::die "rcx ckq: FAIL: $line" }
    idx::say "rcx ckq: PASS: $line"
}

# cut: a copy of idx_latch whose via1 array on PQ2's collector leg (the Q
# output's 2 x 2 cuts to the Metal2 link: the rightmost 2 x 2 via1 of the
# four legs PQ1 SQ1 SQ2 PQ2) is shrunk to one cut, re-extracted: the
# resistance from the Q pin to PQ2's collector must rise, and out of its
# stated range.
proc idx::rct::cut {} {
    set name rcx_cut
    dict set idx::copy_of $name idx_latch
    set d [idx::bdir tests rcx cut]
    set m [idx::bdir $name mag]
    foreach f [glob -nocomplain -directory $m *.mag] { file delete $f }
    foreach f [glob -directory [idx::bdir idx_latch mag] *.mag] { file copy -force $f $m }
    # the rightmost 2 x 2 via1 array (0.62 um square) of idx_latch.mag
    set sec ""; set best ""
    foreach l [split [idx::slurp [file join $m idx_latch.mag]] \n] {
        if {[regexp {^<< (\S+) >>} $l -> sec]} continue
        if {$sec eq "via1" && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $l -> x0 y0 x1 y1]
            && $x1 - $x0 == 124 && $y1 - $y0 == 124 && ($best eq "" || $x0 > [lindex $best 0])} { set best [list $x0 $y0] }
    }
    if {$best eq ""} { idx::die "rcx cut: no 2 x 2 via1 array in idx_latch.mag (the layout changed: update tests/rcx.tcl cut)" }
    # .mag units of 5 nm: the array's square back to Metal1 and Metal2, one
    # 0.30 um via1 (the layout's single via) in its middle
    lassign [lmap v $best { expr {$v * 0.005} }] x0 y0
    idx::magic $name [file join $d cut.log] [string cat [idx::magic_paths $name] [format {
        if {[catch {
            load idx_latch
            box values %1$.3fum %2$.3fum %3$.3fum %4$.3fum
            erase via1
            paint metal1
            paint metal2
            box values %5$.3fum %6$.3fum %7$.3fum %8$.3fum
            paint via1
            save idx_latch
        } err]} { puts "IDX-ERR $err" } else { puts IDX-OK }
    } $x0 $y0 [expr {$x0 + 0.62}] [expr {$y0 + 0.62}] [expr {$x0 + 0.16}] [expr {$y0 + 0.16}] [expr {$x0 + 0.46}] [expr {$y0 + 0.46}]]]
    idx::extract $name $m idx_latch $d
    set cut [idx::rcx::rpath [idx::rcx::netlist [file join $d idx_latch.rc.spice] idx_latch] Q PQ2/C]
    set ok [idx::rcx::rpath [idx::rcx::netlist [netlist idx_latch] idx_latch] Q PQ2/C]
    foreach {cell a b lo hi what} [idx::p rc_paths] { if {$cell eq "idx_latch" && $a eq "Q" && $b eq "PQ2/C"} { set range [list $lo $hi] } }
    if {![info exists range]} { idx::die "rcx cut: tcl/pitch.tcl rc_paths states no idx_latch Q to PQ2/C range" }
    if {$cut <= $ok || [path_ok $cut {*}$range]} {
        idx::die [format "rcx cut: NOT caught: with one via1 cut for four on PQ2's leg, Q to PQ2/C reads %.2f ohm (intact %.2f, range %g..%g)" $cut $ok {*}$range]
    }
    idx::say [format "rcx cut: caught: with one via1 cut for four on PQ2's leg, Q to PQ2/C reads %.2f ohm against %.2f intact (range %g..%g)" $cut $ok {*}$range]
}

set args [lassign $argv what]
set dmg [expr {[lindex $args 0] eq "--damage"}]
switch -- $what {
    pins   { if {$dmg} { idx::rct::pins_damage } else { idx::rct::pins $args } }
    ctotal { if {$dmg} { idx::rct::ctotal_damage } else { idx::rct::ctotal $args } }
    paths  { idx::rct::paths $dmg }
    ckq    { idx::rct::ckq $dmg }
    cut    { idx::rct::cut }
    default { idx::die "usage: tclsh tests/rcx.tcl pins|ctotal CELL... | paths | ckq [--damage] | cut" }
}
