# Damaged copies that the checks must catch (make test):
#   tclsh tests/damage.tcl drc   a Metal1 spacing cut below rule M1.b in a copy
#                                of idx_rload's GDS: run_drc.py must report M1.b
#   tclsh tests/damage.tcl lvs   the only contact of node OP (the polycont of
#                                R1's lower head) erased in a copy of idx_rload:
#                                netgen and KLayout LVS must both fail
#   tclsh tests/damage.tcl swap  idx_latch with the D and CK pins swapped
#   tclsh tests/damage.tcl cut   idx_latch with its SP Metal3 cut
#                                (both: netgen and KLayout LVS must fail)
#   tclsh tests/damage.tcl control  an undamaged latch copy must pass
#   tclsh tests/damage.tcl cspaths  idx_latch_cs with its two tail nodes joined
#                                (netgen and KLayout LVS must fail)
#   tclsh tests/damage.tcl rdcouple idx_latch_rd with its storage-base pins
#                                XB1/XB2 swapped (netgen and KLayout LVS must fail)
#   tclsh tests/damage.tcl crosscut the divider with the storage pairs'
#                                cross-couple cut: LVS fails, no division
#   tclsh tests/damage.tcl dupcell idx_latch_rd's leaf folders each with an
#                                emitter cell named plain npn13g2_base: the
#                                Magic step must stop on "Duplicate cell"
#   tclsh tests/damage.tcl icmax the latch bench on a copy of idx_latch's
#                                extracted netlist with its tail rsil shortened
#                                to 7 um: the tail-current check against the
#                                npn13G2 ICMAX (3.5 mA) must fail
# Exit 0 only if the damage was caught.
source [file join [file dirname [info script]] .. tcl flow.tcl]

proc damage_drc {} {
    set src [file join [idx::bdir idx_rload] idx_rload.gds]
    set d [idx::bdir damage_drc]
    set gds [file join $d idx_rload.gds]
    set log [file join $d damage.log]
    set ybot [expr {[idx::p row_h] - [idx::p rail_w] / 2.0}]
    if {[idx::run $log [idx::python] [file join $idx::root tests cases damage_m1_space.py] $src $gds $ybot]} {
        idx::die "damage drc: could not make the damaged copy (see $log)"
    }
    lassign [idx::klayout_drc $gds idx_rload [file join $d drc] [file join $d drc.log]] n rules
    if {$n > 0 && "M1.b" in $rules} {
        idx::say "damage drc: caught (run_drc.py: $n items, rules $rules)"
        return
    }
    idx::die "damage drc: NOT caught: run_drc.py gave $n items ($rules) on a copy with a 0.10 um Metal1 gap"
}

proc damage_lvs {} {
    set d [idx::bdir damage_lvs]
    set m [idx::bdir damage_lvs mag]
    foreach f [glob -nocomplain -directory $m *.mag] { file delete $f }
    foreach f [glob -directory [idx::bdir idx_rload mag] *.mag] { file copy -force $f $m }
    set dev idx_rload_[idx::devname rppd [list w [idx::s idx_rload rl_w] l [idx::s idx_rload rl_l]]]
    # erase the lower head's contact row of the resistor cell (R1 and R2 share
    # the cell, so both outputs lose their only contact)
    idx::magic damage_lvs [file join $d cut.log] [format {
        if {[catch {
            load %s
            select top cell
            set bb [box values]
            box values [lindex $bb 0] [lindex $bb 1] [lindex $bb 2] 0
            erase polycont
            save %s
        } err]} { puts "IDX-ERR $err" } else { puts IDX-OK }
    } $dev $dev]
    idx::write_gds damage_lvs $m idx_rload $d
    idx::extract damage_lvs $m idx_rload $d
    set s [idx::schematic idx_rload]
    set n [idx::netgen_lvs $d/idx_rload.lvs.spice $s idx_rload $d/lvs_netgen.txt]
    set k [idx::klayout_lvs $d/idx_rload.gds idx_rload $s $d/lvs $d/lvs_klayout.log]
    set r [idx::lvs_rc idx_rload $d $s]
    if {$n eq "FAIL" && $k eq "FAIL" && $r eq "FAIL"} {
        idx::say "damage lvs: caught (netgen $n, KLayout $k, RC netlist shorted $r)"
        return
    }
    idx::die "damage lvs: NOT caught: netgen $n, KLayout $k, RC netlist shorted $r on a copy with the OP contact removed"
}

# copy_latch NAME: a copy of idx_latch's .mag in build/NAME/mag that still
# finds its leaf cells; returns the folder.
proc copy_latch {name} {
    dict set idx::copy_of $name idx_latch
    set m [idx::bdir $name mag]
    foreach f [glob -nocomplain -directory $m *.mag] { file delete $f }
    # the latch and the device cells it draws itself
    foreach f [glob -directory [idx::bdir idx_latch mag] *.mag] { file copy -force $f $m }
    return $m
}

# lvs_of NAME MAGDIR WHAT [WANT] [TOP]: GDS, extraction and the three LVS
# of a damaged copy of TOP (idx_latch unless named); every verdict must be
# WANT.
# verdicts NAME MAGDIR TOP -> {netgen KLayout RC}: GDS, extraction and the
# three LVS of a copy of TOP (the RC netlist's with its resistors shorted).
proc verdicts {name m top} {
    set d [idx::bdir $name]
    idx::write_gds $name $m $top $d
    idx::extract $name $m $top $d
    set s [idx::schematic $top]
    set n [idx::netgen_lvs $d/$top.lvs.spice $s $top $d/lvs_netgen.txt]
    set k [idx::klayout_lvs $d/$top.gds $top $s $d/lvs $d/lvs_klayout.log]
    return [list $n $k [idx::lvs_rc $top $d $s]]
}

proc lvs_of {name m what {want FAIL} {top idx_latch}} {
    lassign [verdicts $name $m $top] n k r
    if {$n eq $want && $k eq $want && $r eq $want} {
        idx::say "damage $name: [expr {$want eq "FAIL" ? "caught" : "control passes"}] (netgen $n, KLayout $k, RC netlist shorted $r)"
        return
    }
    idx::die "damage $name: netgen $n, KLayout $k, RC netlist shorted $r on a $top with $what (wanted $want)"
}

# swap_labels FILE A B: the pin labels A and B of a .mag trade places.
proc swap_labels {f a b} {
    set txt [idx::slurp $f]
    set n [regsub -all -line "^(rlabel \\S+ \[-0-9 \]+ 0) $a\$" $txt {\1 IDX_TMP} txt]
    incr n [regsub -all -line "^(rlabel \\S+ \[-0-9 \]+ 0) $b\$" $txt "\\1 $a" txt]
    regsub -all -line {^(rlabel \S+ [-0-9 ]+ 0) IDX_TMP$} $txt "\\1 $b" txt
    if {$n != 2} { idx::die "damage: expected one $a and one $b label in [file tail $f], found $n" }
    idx::spit $f $txt
}

# the data and clock inputs swapped: the pin labels D and CK trade places
proc damage_swap {} {
    set m [copy_latch damage_swap]
    swap_labels [file join $m idx_latch.mag] D CK
    lvs_of damage_swap $m "D and CK swapped"
}

# latch_ox K: the x of the emitter of the latch's K-th upper npn13G2 (0 PQ1,
# 1 SQ1, 2 SQ2, 3 PQ2), as cells/idx_latch/layout.tcl places them: rings
# 0.24 um apart (its g) from x = 1.44 (its e0).
proc latch_ox {k} {
    set wq [expr {6.30 + 1.85 * ([idx::s idx_latch nx] - 1)}]
    return [expr {1.44 + $k * ($wq + 0.24) + $wq / 2.0}]
}

# an inner node cut: the Metal4 of SP (pass-pair emitters to the clock
# pair), which runs below the emitters at y = 5.50, broken over the middle
# gap: PQ1's emitter is cut off
proc damage_cut {} {
    set m [copy_latch damage_cut]
    set y 5.50
    set x [expr {([latch_ox 1] + [latch_ox 2]) / 2.0}]
    idx::magic damage_cut [file join [idx::bdir damage_cut] cut.log] [string cat [idx::magic_paths damage_cut] [format {
        if {[catch {
            load idx_latch
            box values %.3fum %.3fum %.3fum %.3fum
            erase metal4
            save idx_latch
        } err]} { puts "IDX-ERR $err" } else { puts IDX-OK }
    } [expr {$x - 0.5}] [expr {$y - 0.9}] [expr {$x + 0.5}] [expr {$y + 0.9}]]]
    lvs_of damage_cut $m "the SP track cut"
}

# cut_stops NAME MAGDIR TOP WHAT: a cut copy of divider TOP must fail
# netgen and KLayout LVS and the RC netlist's, and its RC-extracted netlist must stop dividing
# at 2 GHz (typ; a square clock, tcl/divider.tcl) where the intact divider
# divides. 10 output cycles are enough to tell (2 settling, 5 counted); a
# cut copy may oscillate near 30 GHz, which is slow to simulate for long.
proc cut_stops {name m top what} {
    set d [idx::bdir $name]
    lassign [verdicts $name $m $top] n k r
    source [file join $idx::root tcl divider.tcl]
    set runs {}
    foreach v [list $d/$top.rc.spice ext] tag {cut intact} {
        # a square clock (a 2 GHz sine's slow crossings let the intact
        # divider's output glitch) whose inputs start at the common mode:
        # the cut copy finds no operating point with CK starting low or
        # high (ngspice stops at the initial timepoint); tran_run's kick
        # sets the master's state
        lappend runs [idx::div::tran_run $d div_$tag typ $v $top 2e9 -ck square -phase 0 -ncyc 10]
    }
    idx::spice_par $d $runs
    # read from half a period on, 2 settling cycles, 5 counted
    set from [expr {0.5 / 2e9}]
    foreach tag {cut intact} {
        set s {}
        foreach {t vd vo} [idx::div::tran_data $d div_$tag] { if {$t >= $from} { lappend s $t $vd $vo } }
        set S($tag) $s
    }
    lassign [idx::div::divides $S(cut) 2e9 "" 2 5] cut why
    lassign [idx::div::divides $S(intact) 2e9 "" 2 5] intact
    if {$n eq "FAIL" && $k eq "FAIL" && $r eq "FAIL" && !$cut && $intact} {
        idx::say "$name: caught (netgen $n, KLayout $k, RC netlist shorted $r; $what: $why; intact divides)"
        return
    }
    idx::die "$name: NOT caught: netgen $n, KLayout $k, RC netlist shorted $r, cut copy divides=$cut, intact divides=$intact"
}

# crosscut: the divider with both latches' storage-pair cross-couple cut
# (the via1 under each storage base erased in a copy of idx_latch): netgen and KLayout LVS must fail, and the extracted
# copy must stop dividing at 2 GHz, where the intact divider divides.
proc damage_crosscut {} {
    set name damage_crosscut
    dict set idx::copy_of $name idx_div2
    set d [idx::bdir $name]
    set m [idx::bdir $name mag]
    foreach f [glob -nocomplain -directory $m *.mag] { file delete $f }
    file copy -force [file join [idx::bdir idx_div2 mag] idx_div2.mag] $m
    file copy -force [file join [idx::bdir idx_latch mag] idx_latch.mag] $m
    # the via1 beside each storage device's emitter that takes its base
    # (strip at y = 7.33 - 1.14) to the other side's output: SQ1's right of
    # its emitter, SQ2's left, anywhere in the 1.44..1.92 um band the layout
    # uses for base vias (no other via1 lies there)
    set cuts {}
    foreach k {1 2} sgn {1 -1} {
        set x0 [expr {[latch_ox $k] + $sgn * 1.30}]
        set x1 [expr {[latch_ox $k] + $sgn * 2.30}]
        append cuts [format "box values %.3fum %.3fum %.3fum %.3fum\nerase via1\n" [expr {min($x0, $x1)}] 5.89 [expr {max($x0, $x1)}] 6.49]
    }
    idx::magic $name [file join $d cut.log] [string cat [idx::magic_paths $name] "
        if {\[catch {
            load idx_latch
            $cuts
            save idx_latch
        } err\]} { puts \"IDX-ERR \$err\" } else { puts IDX-OK }
    "]
    cut_stops $name $m idx_div2 "extracted copy stops dividing at 2 GHz"
}

# control: an undamaged copy through the same steps must pass, so a caught
# damage is the damage and not the copying
proc damage_control {} {
    lvs_of damage_control [copy_latch damage_control] "no damage" PASS
}

# paint_copy NAME CELL LAYER BOXES WHAT: a copy of CELL's .mag with LAYER
# painted on each box {x1 y1 x2 y2} (um); netgen and KLayout LVS must both
# fail.
proc paint_copy {name cell layer boxes what} {
    dict set idx::copy_of $name $cell
    set d [idx::bdir $name]
    set m [idx::bdir $name mag]
    foreach f [glob -nocomplain -directory $m *.mag] { file delete $f }
    file copy -force [file join [idx::bdir $cell mag] $cell.mag] $m
    set paint ""
    foreach b $boxes { append paint [format "box values %.3fum %.3fum %.3fum %.3fum\npaint %s\n" {*}$b $layer] }
    idx::magic $name [file join $d paint.log] [string cat [idx::magic_paths $name] "
        if {\[catch {
            load $cell
            $paint
            save $cell
        } err\]} { puts \"IDX-ERR \$err\" } else { puts IDX-OK }
    "]
    lvs_of $name $m $what FAIL $cell
}

# leaf geometry for the damaged copies
proc leafw {cell} {
    set ::idx_root $idx::root
    if {[info procs idx::lay::leaf] eq ""} { source [file join $idx::root tcl layout.tcl] }
    return [dict get [idx::lay::leaf $cell] width]
}

# cspaths: the current-sharing latch with its two paths' tail nodes T1 and
# T2 joined (a Metal3 bridge on track 0 over both tail cells, which stand
# side by side after path 1's load, three pairs and bleed): the paths are
# no longer separate.
proc damage_cspaths {} {
    set x0 [expr {[leafw idx_rload] + 3 * [leafw idx_pair] + [leafw idx_bleed]}]
    set x1 [expr {$x0 + 2 * [leafw idx_tail]}]
    set y [lindex [idx::p trk_y] 0]
    set w [expr {[idx::p trk_w] / 2.0}]
    paint_copy damage_cspaths idx_latch_cs metal3 [list [list $x0 [expr {$y - $w}] $x1 [expr {$y + $w}]]] "T1 and T2 joined"
}

# rdcouple: a unit of the redundant decoupled latch with its storage-base
# pins XB1 and XB2 traded (the labels swapped in a copy): the other unit's
# Q would drive the wrong storage transistor, and LVS must say so.
proc damage_rdcouple {} {
    set name damage_rdcouple
    dict set idx::copy_of $name idx_latch_rd
    set m [idx::bdir $name mag]
    foreach f [glob -nocomplain -directory $m *.mag] { file delete $f }
    set f [file join $m idx_latch_rd.mag]
    file copy -force [file join [idx::bdir idx_latch_rd mag] idx_latch_rd.mag] $f
    swap_labels $f XB1 XB2
    lvs_of $name $m "XB1 and XB2 swapped" FAIL idx_latch_rd
}

# rdcut: the redundant divider with one master unit's decoupling cut: the
# Metal4 risers and vias that bring the other unit's outputs (MQA, MQNA) to
# unit MB's storage bases XB1/XB2 erased in a copy of idx_div2_rd (the
# routes are in the divider's own cell; the units are untouched). MB's
# storage pair then floats, so MB cannot hold its state: netgen and KLayout
# LVS must fail, and the extracted copy must stop dividing at 2 GHz (OUTP/
# OUTN come from MB's Q), where the intact divider divides. The test
# asserts the division, not a critical charge: a unit that cannot hold has
# no critical charge to measure.
proc damage_rdcut {} {
    set name damage_rdcut
    set top idx_div2_rd
    dict set idx::copy_of $name $top
    set d [idx::bdir $name]
    set m [idx::bdir $name mag]
    foreach f [glob -nocomplain -directory $m *.mag] { file delete $f }
    set f [file join $m $top.mag]
    file copy -force [file join [idx::bdir $top mag] $top.mag] $f
    # MB's transform and its XB1/XB2 stubs, read from the .mag files
    set txt [idx::slurp $f]
    if {![regexp {use idx_latch_rd\s+MB\n[^\n]*\ntransform (-?\d+) 0 (-?\d+) } $txt -> a c]} { idx::die "damage rdcut: no unit MB in $top.mag" }
    set cuts ""
    foreach pin {XB1 XB2} {
        if {![regexp -line "^rlabel metal2 (\\d+) \\d+ (\\d+) \\d+ 0 $pin\$" [idx::slurp [file join [idx::bdir idx_latch_rd mag] idx_latch_rd.mag]] -> x1 x2]} {
            idx::die "damage rdcut: no $pin stub in idx_latch_rd.mag"
        }
        set x [expr {($a * ($x1 + $x2) / 2.0 + $c) / 100.0}]
        append cuts [format "box values %.3fum 0um %.3fum %.3fum\nerase metal4\nerase via4\nerase via3\n" [expr {$x - 0.4}] [expr {$x + 0.4}] [idx::p row_h]]
    }
    idx::magic $name [file join $d cut.log] [string cat [idx::magic_paths $name] "
        if {\[catch {
            load $top
            $cuts
            save $top
        } err\]} { puts \"IDX-ERR \$err\" } else { puts IDX-OK }
    "]
    cut_stops $name $m $top "extracted copy with MB's storage bases cut stops dividing at 2 GHz"
}

# icmax: the latch bench's DC part on a damaged copy of the extracted
# netlist (the tail rsil shorter: more current); its ICMAX line must fail
proc damage_icmax {} {
    set d [idx::bdir damage_icmax]
    set src [idx::slurp [file join [idx::bdir idx_latch] idx_latch.rc.spice]]
    set n [regsub -all -line {^(X\S+ \S+ \S+ \S+ rsil) l=\S+ } $src {\1 l=7u } bad]
    if {$n != 1} { idx::die "damage icmax: expected one rsil in idx_latch.rc.spice, found $n" }
    set nl [file join $d idx_latch.rc.spice]
    idx::spit $nl $bad
    # the bench reads the latch through idx::dut: point it at the copy
    rename idx::dut idx::dut_intact
    proc idx::dut {cell view} [string map [list @NL@ $nl] {
        if {$cell eq "idx_latch" && $view eq "ext"} { return ".include @NL@" }
        return [idx::dut_intact $cell $view]
    }]
    set ::idx::benchlog {}
    set ::idx::benchfail 0
    namespace eval :: [list source [file join $idx::root cells idx_latch bench.tcl]]
    idx::bench::run idx_latch [idx::bdir damage_icmax bench]
    set hit [lsearch -all -inline -regexp $::idx::benchlog {ICMAX.*FAIL$}]
    idx::spit [file join $d bench.txt] "[join $::idx::benchlog \n]\n"
    if {[llength $hit]} {
        idx::say "damage icmax: caught ([string trim [regsub -all {\s+} [lindex $hit 0] { }]])"
        return
    }
    idx::die "damage icmax: NOT caught: no ICMAX check failed with a 7 um tail rsil (build/damage_icmax/bench.txt)"
}

# dupcell: Magic must never be left to decide whether two files of one
# cell name are one cell (idx::mag_base). Copies of idx_latch_rd's leaf
# folders with each emitter cell named plain npn13g2_base, as the flow once
# wrote them, under a GIT_DIR that leads nowhere (so Magic's git check cannot
# call them equivalent, as it did at random): the GDS step must stop on
# Magic's "Duplicate cell" line. Control: the flow's own folders under the
# same condition write the GDS.
proc damage_dupcell {} {
    set name damage_dupcell
    set d [idx::bdir $name]
    set ::env(GIT_DIR) [file join $d no-git]
    rename idx::die idx::die_exit
    proc idx::die {msg} { error $msg }
    foreach how {control damaged} {
        set paths ""
        foreach c [idx::all_uses idx_latch_rd] {
            set m [idx::bdir $c mag]
            if {$how eq "damaged"} {
                set src $m
                set m [file join $d $c]
                file delete -force $m
                file mkdir $m
                foreach f [glob -directory $src *.mag] {
                    set t [string map [list ${c}_npn13g2_base npn13g2_base] [file tail $f]]
                    idx::spit [file join $m $t] [string map [list ${c}_npn13g2_base npn13g2_base] [idx::slurp $f]]
                }
            }
            append paths "addpath [list $m]\n"
        }
        set rc [catch {
            idx::magic $name [file join $d $how.log] [string cat $paths "addpath [list [idx::bdir idx_latch_rd mag]]\n" {
                if {[catch { load idx_latch_rd; gds write dupcell.gds } err]} { puts "IDX-ERR $err" } else { puts IDX-OK }
            }]
        } err]
        set R($how) [expr {$rc ? $err : "GDS written"}]
    }
    rename idx::die {}
    rename idx::die_exit idx::die
    if {[string match "*Duplicate cell in*" $R(damaged)] && $R(control) eq "GDS written"} {
        idx::say "damage dupcell: caught ([lindex [split $R(damaged) \n] 0]); control: $R(control)"
        return
    }
    idx::die "damage dupcell: NOT caught: damaged copy: $R(damaged); control: $R(control)"
}

switch -- [lindex $argv 0] {
    dupcell { damage_dupcell }
    icmax { damage_icmax }
    rdcut { damage_rdcut }
    cspaths { damage_cspaths }
    rdcouple { damage_rdcouple }
    control { damage_control }
    crosscut { damage_crosscut }
    drc { damage_drc }
    lvs { damage_lvs }
    swap { damage_swap }
    cut { damage_cut }
    default { idx::die "usage: tclsh tests/damage.tcl drc|lvs|swap|cut|control" }
}
