# Divider measurements on ngspice, for the divide-by-2 cells (idx_div2 and
# its hardened rivals): division check, maximum toggle rate by bisection
# with its steady-state and no-hole proofs, self-oscillation, delay, power,
# and the VCE check of every npn13G2 (static logic states and transients).
#   tclsh tcl/divider.tcl toggle CELL CORNER VIEW [LO HI]  (VIEW: ext, sch or kpex; GHz)
#   tclsh tcl/divider.tcl vcecheck CELL [CK_OFF]
#   tclsh tcl/divider.tcl figures CELL CORNER VIEW
#   tclsh tcl/divider.tcl attr CELL GROUP [SCALE] [CORNER]  (where the time goes)
#   tclsh tcl/divider.tcl steady CELL CORNER VIEW  (the too-short-window damage case)
#   tclsh tcl/divider.tcl vcedamage CELL  (VCE just over and just under the limit)
# Results land in build/CELL/div/*.result as "key value" lines.
#
# Stimulus: CK/CKN a sine (or, where a bench says so, a square with
# ck_edge ps linear edges), common mode VCC - ck_off (tcl/sizes.tcl, per
# divider), ck_amp V on each input (tcl/pitch.tcl); 20 fF on OUTP and OUTN.
# Start: CK at its lowest (the master holding) while a short current kick
# (kick) sets the master's state, so the divider starts in a logic state,
# not from the balanced (metastable) point from which it needs 10 or more
# output cycles to build up.
# Criterion for dividing fin ("divides"): after `settle` output cycles,
# `cycles` output periods, each within 10 % of 2/fin, OUTP swinging at
# least minswing V in each, and the output edges locked to the clock: their
# times against a grid of 2/fin wander by less than `lock` of a period over
# the window (a divider running free near 2/fin is not dividing).

if {[info procs ::idx::step_bench] eq ""} { source [file join [file dirname [info script]] flow.tcl] }
namespace eval idx::div {
    variable ports {VCC VEE BIAS CK CKN OUTP OUTN}
    variable settle 4
    # the steady-state proof's settling window (output cycles)
    variable settle_proof 20
    variable cycles 30
    variable minswing 0.2
    variable lock 0.1
    # frequencies under a measured maximum checked for a hole
    variable ngrid 8
    # output cycles read for the VCE peaks (after the settling ones): the
    # peaks repeat every cycle
    variable vce_cycles 8
    # bench nets of the divider ports
    variable nets {VCC vcc VEE 0 BIAS bias CK ck CKN ckn OUTP outp OUTN outn}
}

# cellports CELL: the divider's ports from its schematic's .subckt line:
# VCC VEE BIAS CK CKN OUTP OUTN, then any further outputs (a rival's second
# output pair).
proc idx::div::cellports {cell} {
    variable ports
    set txt [idx::slurp [idx::schematic $cell]]
    if {![regexp -line -nocase "^\\.subckt\\s+$cell\\s+(.*)\$" $txt -> p]} { return $ports }
    return [regexp -all -inline {\S+} $p]
}

# xline CELL: the bench's instance line of the divider (its ports on the
# bench nets: vcc, 0, bias, ck, ckn, outp, outn) and 20 fF on each further
# output, as on OUTP/OUTN.
proc idx::div::xline {cell} {
    variable ports
    set extra [lrange [cellports $cell] [llength $ports] end]
    set l "X1 vcc 0 bias ck ckn outp outn[join [lmap p $extra {string cat " " [string tolower $p]}] {}] $cell"
    foreach p $extra { append l "\nC[string tolower $p] [string tolower $p] 0 20f" }
    return $l
}

# source CELL VIEW -> the netlist file of VIEW: ext (RC-extracted), sch (the
# hand-written schematic), kpex (klayout-pex's, make kpex) or the path of a
# netlist (a damaged copy's).
proc idx::div::source_of {cell view} {
    if {[file exists $view]} { return [file normalize $view] }
    switch -- $view {
        ext { set f [file join [idx::bdir $cell] $cell.rc.spice] }
        sch { set f [idx::schematic $cell] }
        kpex { set f [file join [idx::bdir $cell] $cell.kpex.spice] }
        default { idx::die "divider: view=$view unknown (allowed: ext, sch, kpex or a netlist file)" }
    }
    if {![file exists $f]} { idx::die "divider $cell: $f missing: run 'make [expr {$view eq "kpex" ? "kpex" : "build/$cell/ext.ok"}]'" }
    return $f
}

# netlist CELL VIEW -> {flat-file elements}: the netlist flattened (every
# node one name, so a deck can name any node: x1.NAME), rewritten only when
# its text changes.
namespace eval idx::div { variable flats [dict create] }
proc idx::div::netlist {cell view} {
    variable flats
    set src [source_of $cell $view]
    set key "$cell $src [file mtime $src]"
    if {[dict exists $flats $key]} { return [dict get $flats $key] }
    # a copy's flat netlist lands beside it (its own run folder)
    if {$view in {ext sch kpex}} {
        set flat [file join [idx::bdir $cell div] $cell.$view.flat.spice]
    } else {
        set flat [file rootname $src].flat.spice
    }
    set els [idx::flatten $src $cell]
    set tmp $flat.tmp[pid]
    idx::write_flat $els $tmp $cell [cellports $cell]
    set txt [idx::slurp $tmp]
    file delete $tmp
    if {![file exists $flat] || [idx::slurp $flat] ne $txt} { idx::spit $flat $txt }
    dict set flats $key [list $flat $els]
    return [list $flat $els]
}

# vnode CELL NODE: the deck's name of a node of the flat netlist.
proc idx::div::vnode {cell n} {
    variable nets
    if {[dict exists $nets $n]} {
        set b [dict get $nets $n]
        return [expr {$b eq "0" ? "0" : "v($b)"}]
    }
    if {$n in [cellports $cell]} { return "v([string tolower $n])" }
    return "v(x1.[string tolower [string map {/ _ # _h} $n]])"
}

# short NAME: a device's instance path without the device cell's own
# levels and the X of each level (XM/XCQ1/Xnpn13g2_base_0/X0 -> M/CQ1), as
# tcl/see.tcl names the HBTs.
proc idx::div::short {name} {
    set p {}
    foreach c [split $name /] {
        if {[regexp {^[Xx]?(npn13g2|0$)} $c]} break
        lappend p [regsub {^[Xx]} $c ""]
    }
    return [join $p /]
}

# netof CELL ELEMENTS -> dict node -> net: in the RC netlist a device's
# terminal is its own node on its net's resistor network, so what it
# connects to is read from the net (the nodes its resistors join, named
# by the cell's port among them, else the first name); in a schematic
# every node is its net.
namespace eval idx::div { variable netofs [dict create] }
proc idx::div::netof {cell els} {
    variable netofs
    set key [list $cell [string length $els] [lindex $els 0] [lindex $els end]]
    if {[dict exists $netofs $key]} { return [dict get $netofs $key] }
    set d [dict create ports [cellports $cell] devs {} rs {} cs {}]
    foreach e $els {
        lassign $e name type nodes
        if {$type eq "R"} { dict lappend d rs [list {*}[lrange $nodes 0 1] 0] } else { dict lappend d devs [list $name $type $nodes {}] }
    }
    set m [idx::rcx::nets $d]
    dict set netofs $key $m
    return $m
}

# npns ELEMENTS -> {name c b e} of every npn13G2 (flat node names).
proc idx::div::npns {els} {
    set out {}
    foreach e $els {
        lassign $e name type nodes
        if {$type eq "npn13G2"} { lappend out [list $name {*}[lrange $nodes 0 2]] }
    }
    return $out
}

# kick CELL ELEMENTS WAY DUR: the current pulse that sets the divider's
# state (WAY 1: OUTP ends high, 0: low): 1 mA for DUR seconds pulling down
# the base of the follower that drives OUTN (WAY 1) or OUTP (WAY 0), a
# master output, while the clock holds the master (CK low). ngspice's
# operating point does not find a logic state (from a .nodeset its Newton
# iteration fails and gmin stepping lands on the balanced point), so the
# state is set as a divider sets it: the holding master regenerates the
# kick to full swing.
proc idx::div::kick {cell els way dur} {
    set b [dict create]
    set net [netof $cell $els]
    foreach x [npns $els] {
        set en [dict get $net [lindex $x 3]]
        if {$en in {OUTP OUTN}} { dict set b $en [lindex $x 2] }
    }
    if {[dict size $b] != 2} { idx::die "divider $cell: no follower found on OUTP and OUTN (the state is set on their bases)" }
    set n [vnode $cell [dict get $b [expr {$way ? "OUTN" : "OUTP"}]]]
    return "IKICK [string range $n 2 end-1] 0 PWL(0 0 0.5p 1m [expr {$dur - 0.5e-12}] 1m $dur 0)"
}

# ckdrive CELL VCC FIN TSTOP [SHAPE] [AMP] [PHASE] [CKOFF]: the CK/CKN
# sources at the clock levels of CELL (ck_off below VCC, ck_amp; AMP and
# CKOFF override them). SHAPE sine: CK = CM + AMP sin(2 pi FIN t + PHASE),
# CKN its complement; PHASE 270 (default) starts CK at its lowest (the
# master holding), so CK rises through CKN at 1/4 of a period and then
# every 1/FIN. SHAPE square: the same crossings, ck_edge ps linear edges
# centred on them (PHASE 90 or 270: CK starts high or low; 0: both inputs
# start at the common mode and CK first rises from there, a balanced start
# that lets a damaged copy find its operating point).
proc idx::div::ckdrive {cell vcc fin tstop {shape sine} {amp ""} {phase 270} {ckoff ""}} {
    if {$amp eq ""} { set amp [idx::p ck_amp] }
    if {$ckoff eq ""} { set ckoff [idx::ck_off $cell] }
    set vcm [expr {$vcc - $ckoff}]
    if {$shape eq "sine"} {
        return "VCK ck 0 SIN($vcm $amp $fin 0 0 $phase)\nVCKN ckn 0 SIN($vcm $amp $fin 0 0 [expr {($phase + 180) % 360}])"
    }
    if {$shape ne "square"} { idx::die "divider: clock shape '$shape' unknown (allowed: sine, square)" }
    if {$phase ni {0 90 270}} { idx::die "divider: a square clock starts high (phase 90), low (270) or balanced (0), not $phase" }
    set per [expr {1.0 / $fin}]
    set r [expr {[idx::p ck_edge] * 1e-12}]
    set hi [expr {$vcm + $amp}]; set lo [expr {$vcm - $amp}]
    set v [expr {$phase == 90 ? $hi : $lo}]
    set v0 [expr {$phase == 0 ? $vcm : $v}]
    set a [list 0 $v0]; set b [list 0 [expr {2 * $vcm - $v0}]]
    # CK crosses the common mode at 1/4 of a period and every half period on
    for {set t [expr {$per / 4}]} {$t < $tstop} {set t [expr {$t + $per / 2}]} {
        set w [expr {$v == $hi ? $lo : $hi}]
        lappend a [expr {$t - $r / 2}] $v0 [expr {$t + $r / 2}] $w
        lappend b [expr {$t - $r / 2}] [expr {2 * $vcm - $v0}] [expr {$t + $r / 2}] [expr {2 * $vcm - $w}]
        set v $w
        set v0 $w
    }
    return "VCK ck 0 PWL([join $a])\nVCKN ckn 0 PWL([join $b])"
}

# topts ARGS -> the options of a transient (see tran_run) with defaults.
proc idx::div::topts {argl} {
    set o [dict create vcc "" ck sine amp "" ckoff "" phase 270 ncyc "" start logic vce 0 tmax "" rshunt 1e9]
    foreach {k v} $argl {
        set k [string range $k 1 end]
        if {![dict exists $o $k]} { idx::die "divider: transient option -$k unknown (allowed: -[join [dict keys $o] { -}])" }
        dict set o $k $v
    }
    return $o
}

# tran_run DIR NAME CORNER VIEW CELL FIN [-vcc V] [-ck sine|square|dc]
#   [-amp A] [-ckoff C] [-phase P] [-ncyc N] [-start logic|balanced] [-vce 1]
#   [-tmax S] [-rshunt R]:
# the deck of one transient (for idx::spice_par); its samples are read by
# tran_data. -ck dc: both clock inputs at the common mode after a small
# kick (the divider oscillates by itself). -start logic (default): the
# clock starts low and a kick sets the master's state in the first
# quarter period (at most 30 ps); balanced: no kick (the divider starts at
# its metastable point; the damage case of the steady-state proof).
# -phase: CK's starting phase (ckdrive; 0 starts both inputs at the common
# mode: a damaged copy, tests/damage.tcl, finds its operating point only so).
# -vce 1: the largest terminal VCE of every npn13G2 after the settling
# cycles, measured as vmaxI (I: the npns order).
proc idx::div::tran_run {dir name corner view cell fin args} {
    variable settle; variable cycles
    set o [topts $args]
    dict with o {}
    if {$ncyc eq ""} { set ncyc [expr {$settle + $cycles + 2}] }
    if {$vcc eq ""} { set vcc [idx::p vcc] }
    if {$ckoff eq ""} { set ckoff [idx::ck_off $cell] }
    lassign [netlist $cell $view] flat els
    set vcm [expr {$vcc - $ckoff}]
    set ns ""
    if {$ck eq "dc"} {
        set tstop 2.5e-9
        set drive "VCK ck 0 PWL(0 [expr {$vcm + 0.05}] 5p $vcm)\nVCKN ckn 0 $vcm"
    } else {
        set tstop [expr {2.0 * $ncyc / $fin}]
        set drive [ckdrive $cell $vcc $fin $tstop $ck $amp $phase $ckoff]
        if {$start eq "logic"} { set ns [kick $cell $els 1 [expr {min(30e-12, 0.25 / $fin)}]] }
    }
    # 100 steps an input period, kept within 0.2..2 ps (1 ps for the VCE
    # peaks, which last about 10 ps; 5 ps at low frequencies left a cut
    # copy of the divider with no next time step in ngspice)
    if {$tmax eq ""} {
        set tmax [expr {max(0.2e-12, min($vce ? 1e-12 : 2e-12, 1.0 / $fin / 100))}]
    }
    set meas {}
    if {$vce} {
        set from [expr {2.0 * $settle / $fin}]
        set i 0
        foreach d [npns $els] {
            lassign $d name0 c b e
            lappend meas "let vce$i = [vnode $cell $c] - [vnode $cell $e]" "meas tran vmax$i max vce$i from=$from"
            incr i
        }
    }
    set data [file join $dir $name.dat]
    file delete $data
    return [list $name $corner ".include $flat
[xline $cell]
V1 vcc 0 $vcc
$drive
CP outp 0 20f
CN outn 0 20f
$ns
.option rshunt=$rshunt
.control
tran $tmax $tstop 0 $tmax
let vd = v(outp) - v(outn)
wrdata $name.dat vd v(outp)
[join $meas \n]
.endc
"]
}

proc idx::div::tran_data {dir name} {
    set s {}
    foreach {t vd - vo} [regexp -all -inline {\S+} [idx::slurp [file join $dir $name.dat]]] { lappend s $t $vd $vo }
    return $s
}

# tran: one transient, run now; returns its samples.
proc idx::div::tran {dir name corner view cell fin args} {
    idx::spice_par $dir [list [tran_run $dir $name $corner $view $cell $fin {*}$args]]
    return [tran_data $dir $name]
}

# analyse SAMPLES: rising crossings of vd and, per output cycle, the period
# and OUTP's swing. Returns {periods swings crossings}.
proc idx::div::analyse {s} {
    set cross {}
    set pv ""; set pt ""
    foreach {t vd vo} $s {
        if {$pv ne "" && $pv < 0 && $vd >= 0} {
            lappend cross [expr {$pt + ($t - $pt) * (0 - $pv) / ($vd - $pv)}]
        }
        set pv $vd; set pt $t
    }
    set periods {}; set swings {}
    for {set i 1} {$i < [llength $cross]} {incr i} {
        set a [lindex $cross [expr {$i - 1}]]; set b [lindex $cross $i]
        lappend periods [expr {$b - $a}]
        set lo 1e9; set hi -1e9
        foreach {t vd vo} $s {
            if {$t < $a} continue
            if {$t > $b} break
            if {$vo < $lo} { set lo $vo }
            if {$vo > $hi} { set hi $vo }
        }
        lappend swings [expr {$hi - $lo}]
    }
    return [list $periods $swings $cross]
}

# divides S FIN [MINSWING] [SETTLE] [CYCLES] -> {ok why}: the criterion above.
proc idx::div::divides {s fin {minswing ""} {settle ""} {cycles ""}} {
    variable lock
    if {$minswing eq ""} { set minswing $::idx::div::minswing }
    if {$settle eq ""} { set settle $::idx::div::settle }
    if {$cycles eq ""} { set cycles $::idx::div::cycles }
    lassign [analyse $s] periods swings cross
    set want [expr {2.0 / $fin}]
    if {[llength $periods] < $settle + $cycles} {
        return [list 0 "[llength $periods] output periods, want [expr {$settle + $cycles}]"]
    }
    set last [expr {$settle + $cycles - 1}]
    foreach p [lrange $periods $settle $last] w [lrange $swings $settle $last] {
        if {abs($p - $want) > 0.1 * $want} { return [list 0 [format "period %.2f ps, want %.2f" [expr {$p * 1e12}] [expr {$want * 1e12}]]] }
        if {$w < $minswing} { return [list 0 [format "swing %.3f V < %.2f" $w $minswing]] }
    }
    # locked: edge k of the window against the grid c0 + k 2/fin
    set c0 [lindex $cross $settle]
    set lo 1e9; set hi -1e9
    for {set k 0} {$k <= $cycles} {incr k} {
        set d [expr {[lindex $cross [expr {$settle + $k}]] - $c0 - $k * $want}]
        set lo [expr {min($lo, $d)}]; set hi [expr {max($hi, $d)}]
    }
    if {$hi - $lo > $lock * $want} {
        return [list 0 [format "output edges drift %.0f %% of a period against the clock (not locked)" [expr {100 * ($hi - $lo) / $want}]]]
    }
    return [list 1 "$cycles periods within 10 %, locked, swing >= $minswing V"]
}

# bisect LABEL LO HI STEP TEST: the highest frequency (GHz) in LO..HI for
# which {*}TEST F_HZ returns {ok why}, to STEP GHz; prints progress.
proc idx::div::bisect {label lo hi res test} {
    set t0 [clock milliseconds]
    lassign [{*}$test [expr {$lo * 1e9}]] ok why
    if {!$ok} { idx::die "$label: fails even at $lo GHz ($why)" }
    set n 0; set total [expr {int(ceil(log(($hi - $lo) / $res) / log(2)))}]
    while {$hi - $lo > $res + 1e-9} {
        set f [expr {round(($lo + $hi) / 2.0 / $res) * $res}]
        incr n
        lassign [{*}$test [expr {$f * 1e9}]] ok why
        idx::say [format "%s: step %d of about %d, %g GHz %s (%s), %.0f s" $label $n $total $f \
            [expr {$ok ? "passes" : "fails"}] $why [expr {([clock milliseconds] - $t0) / 1000.0}]]
        if {$ok} { set lo $f } else { set hi $f }
    }
    return $lo
}

# toggle CELL CORNER VIEW [LO HI]: the highest fin (GHz) that divides, by
# bisection between LO and HI (default 10 and 200 GHz) to 1 GHz, then made
# the steady-state maximum with no hole under it (proofs). Writes
# toggle_CORNER_VIEW.result and the proofs' record toggle_CORNER_VIEW.txt.
proc idx::div::toggle {cell corner view {lo 10} {hi 200}} {
    set d [idx::bdir $cell div]
    set f [bisect "toggle $cell $corner $view" $lo $hi 1 [list apply {{d cell corner view f} {
        idx::div::divides [idx::div::tran $d tg_${corner}_${view} $corner $view $cell $f] $f
    }} $d $cell $corner $view]]
    lassign [proofs $cell $corner $view $f 1 $lo] f pr
    idx::spit [file join $d toggle_${corner}_${view}.txt] "[join $pr \n]\n"
    idx::spit [file join $d toggle_${corner}_${view}.result] "fmax_${corner}_${view} [format %.0f $f]\n"
    return $f
}

# proofs CELL CORNER VIEW F RES LO [TAG] [EXTRA]: a maximum F (GHz, to
# RES) read in the steady state and with no hole under it. (1) The
# settling window is long enough: with settle_proof settling cycles, F
# divides and F + RES does not; where they disagree with the bisection's
# verdicts, F moves by RES until they hold (the steady-state maximum; each
# move recorded). (2) Every one of ngrid frequencies from LO to F divides.
# Dies naming what fails; returns {F lines-of-its-record}.
proc idx::div::proofs {cell corner view f res lo {tag toggle} {extra {}}} {
    variable settle_proof; variable cycles; variable ngrid
    set d [idx::bdir $cell div]
    set long [expr {$settle_proof + $cycles + 2}]
    # the runs' names: VIEW, or a netlist file's name
    set view_t [expr {[file exists $view] ? [file rootname [file tail $view]] : $view}]
    set lines {}
    set f0 $f
    for {set k 0} {$k < 6} {incr k} {
        set runs {}
        set fs [list [expr {$f * 1e9}] [expr {($f + $res) * 1e9}]]
        foreach fv $fs t {at over} {
            lappend runs [tran_run $d pf_${tag}_${corner}_${view_t}_$t $corner $view $cell $fv -ncyc $long {*}$extra]
        }
        idx::spice_par $d $runs
        set v {}
        foreach fv $fs t {at over} {
            lassign [divides [tran_data $d pf_${tag}_${corner}_${view_t}_$t] $fv "" $settle_proof] ok why
            lappend lines [format "steady state: %g GHz with %d settling cycles: %s (%s)" [expr {$fv / 1e9}] $settle_proof [expr {$ok ? "divides" : "fails"}] $why]
            lappend v $ok
        }
        lassign $v okf oko
        if {$okf && !$oko} break
        set f [expr {$okf ? $f + $res : $f - $res}]
        lappend lines "the maximum moves to $f GHz"
    }
    if {$k == 6} { idx::die "$tag $cell $corner $view: no steady-state maximum within 6 steps of $f0 GHz: [join $lines {; }]" }
    set grid {}
    for {set i 0} {$i < $ngrid} {incr i} { lappend grid [expr {$lo + ($f - $lo) * $i / double($ngrid)}] }
    set runs {}
    set i 0
    foreach g $grid { lappend runs [tran_run $d pf_${tag}_${corner}_${view_t}_g$i $corner $view $cell [expr {$g * 1e9}] {*}$extra]; incr i }
    idx::spice_par $d $runs
    set bad {}
    set i 0
    foreach g $grid {
        lassign [divides [tran_data $d pf_${tag}_${corner}_${view_t}_g$i] [expr {$g * 1e9}]] ok why
        lappend lines [format "grid under the maximum: %.2f GHz: %s (%s)" $g [expr {$ok ? "divides" : "fails"}] $why]
        if {!$ok} { lappend bad [lindex $lines end] }
        incr i
    }
    if {[llength $bad]} {
        idx::die "$tag $cell $corner $view: a hole under the maximum $f GHz: [join $bad {; }]"
    }
    idx::say "$tag $cell $corner $view: $f GHz in the steady state ($settle_proof settling cycles: $f divides, [expr {$f + $res}] does not[expr {$f != $f0 ? "; the bisection read $f0" : ""}]), no hole in $ngrid frequencies from $lo GHz"
    return [list $f $lines]
}

# scaled VALUE K: a SPICE capacitance value times K ("1.5f" x 0.4 -> 0.6f).
proc idx::div::scaled {v k} {
    if {$k == 0} { return 0 }
    if {![regexp -nocase {^([-+0-9.e]+)([a-z]*)$} $v -> num unit]} { idx::die "attr: capacitance '$v' not understood" }
    return [format %.6g%s [expr {$num * $k}] $unit]
}

# owners CELL -> dict instance -> cell of the top instances of CELL (its
# hierarchical LVS netlist's X lines).
proc idx::div::owners {cell} {
    set of [dict create]
    set cur ""
    foreach l [idx::spice_lines [file join [idx::bdir $cell] $cell.lvs.spice]] {
        if {[regexp -nocase {^\.subckt\s+(\S+)} $l -> cur]} continue
        if {$cur eq $cell && [regexp {^X(\S+)\s.*\s(\S+)$} $l -> inst sub]} { dict set of $inst $sub }
    }
    return $of
}

# owner CELL OF A B -> the cell a capacitor between nodes A and B belongs to
# (attr below says how).
proc idx::div::owner {cell of a b} {
    set o {}
    foreach n [list $a $b] {
        if {$n in {VCC VEE 0}} continue
        set i [lindex [split $n /] 0]
        lappend o [expr {[string first / $n] > 0 && [dict exists $of $i] ? [dict get $of $i] : $cell}]
    }
    set o [lsort -unique $o]
    return [expr {[llength $o] == 1 ? [lindex $o 0] : $cell}]
}

# attr CELL GROUP [SCALE] [CORNER]: where the time goes. The maximum toggle
# rate (the RC-extracted netlist, CORNER typ unless named) with the
# capacitors of one group of cells scaled by SCALE (0 unless named):
# GROUP is a cell of the divider's hierarchy or "cells" (every capacitor);
# GROUP rshort: the resistors shorted instead, every capacitor kept.
# The RC netlist is flat: a capacitor belongs to the cell whose instance
# names its node (M/Q.n4: the latch M; a node of no instance: CELL itself,
# the routing between its cells); one between two cells' nodes, or a node
# and a supply, to the node's cell, between two cells to CELL. Writes
# attr_GROUP.result (fmax_attr_GROUP), or with SCALE or CORNER named
# attr_GROUP_SCALE_CORNER.result.
proc idx::div::attr {cell group {scale ""} {corner ""}} {
    set named [expr {$scale ne "" || $corner ne ""}]
    if {$scale eq ""} { set scale 0 }
    if {$corner eq ""} { set corner typ }
    set tag [expr {$named ? "${group}_${scale}_$corner" : $group}]
    if {![string is double -strict $scale] || $scale < 0 || $scale > 1} {
        idx::die "attr $cell: scale=$scale out of range (allowed 0..1)"
    }
    if {$corner ni {typ slow fast}} { idx::die "attr $cell: corner=$corner unknown (allowed: typ slow fast)" }
    set d [idx::bdir $cell div]
    set mine [concat $cell [idx::all_uses $cell]]
    if {$group in {cells rshort}} {
        set zero {}
    } elseif {$group in $mine} {
        set zero [list $group]
    } else {
        idx::die "attr $cell: group '$group' unknown (allowed: cells rshort [join $mine])"
    }
    set nl [file join $d attr_$tag.spice]
    set src [file join [idx::bdir $cell] $cell.rc.spice]
    if {$group eq "rshort"} {
        # the resistors shorted, every capacitor kept
        set rc [idx::rcx::netlist $src $cell]
        idx::rcx::emit [idx::rcx::shorted $rc] $cell $nl "$cell.rc.spice, resistors shorted"
        set what "[llength [dict get $rc rs]] resistors shorted"
    } else {
        set out {}
        set n 0
        set of [owners $cell]
        foreach line [split [idx::slurp $src] \n] {
            if {[regexp {^(C\S*\s+(\S+)\s+(\S+))\s+(\S+)$} $line -> head a b v] && ($group eq "cells" || [owner $cell $of $a $b] in $zero)} {
                set line "$head [scaled $v $scale]"
                incr n
            }
            lappend out $line
        }
        idx::spit $nl.tmp "[join $out \n]\n"
        file rename -force $nl.tmp $nl
        set what "$n capacitors x $scale"
    }
    set f [bisect "attr $cell $group ($what, $corner)" 10 200 1 [list apply {{d cell nl tag corner f} {
        idx::div::divides [idx::div::tran $d at_$tag $corner $nl $cell $f] $f
    }} $d $cell $nl $tag $corner]]
    lassign [proofs $cell $corner $nl $f 1 10 attr_$tag] f pr
    idx::spit [file join $d attr_$tag.txt] "[join $pr \n]\n"
    idx::spit [file join $d attr_$tag.result] "fmax_attr_$tag [format %.0f $f]\n"
    return $f
}

# selfosc: output frequency (GHz) with no clock swing.
proc idx::div::selfosc {cell corner view} {
    set d [idx::bdir $cell div]
    lassign [analyse [tran $d so_${corner}_${view} $corner $view $cell 40e9 -ck dc]] periods
    set p [lrange $periods end-9 end]
    if {[llength $p] < 5} { return 0 }
    set sum 0; foreach x $p { set sum [expr {$sum + $x}] }
    return [expr {[llength $p] / $sum / 1e9}]
}

# figures CELL CORNER VIEW: swing, delay, supply current and power at 20 GHz
# (sine at the nominal levels, logic start, read over the last 10 input
# periods of 20), and the self-oscillation frequency.
proc idx::div::figures {cell corner view} {
    set d [idx::bdir $cell div]
    set v [idx::p vcc]
    lassign [netlist $cell $view] flat els
    set m [idx::spice $d fig_${corner}_${view} $corner ".include $flat
[xline $cell]
V1 vcc 0 $v
[ckdrive $cell $v 20e9 1e-9]
CP outp 0 20f
CN outn 0 20f
[kick $cell $els 1 12.5e-12]
.option rshunt=1e9
.control
tran 0.25p 1n
let vd = v(outp) - v(outn)
let dck = v(ck) - v(ckn)
meas tran ohi max v(outp) from=500p to=1n
meas tran olo min v(outp) from=500p to=1n
meas tran isup avg i(v1) from=500p to=1n
meas tran tck when dck=0 rise=12
meas tran tout when vd=0 cross=1 from=\$&tck
let tcq = (tout - tck) * 1e12
let pwr = -isup * $v * 1000
let swing = ohi - olo
echo tcq = \$&tcq
echo pwr = \$&pwr
echo swing = \$&swing
.endc
"]
    foreach k {tcq pwr swing} { if {![dict exists $m $k]} { idx::die "figures $cell $corner $view: no $k measured (see build/$cell/div/fig_${corner}_${view}.log)" } }
    set so [selfosc $cell $corner $view]
    set r [dict create swing_${corner}_$view [format %.3f [dict get $m swing]] \
              tcq_${corner}_$view [format %.1f [dict get $m tcq]] \
              power_${corner}_$view [format %.2f [dict get $m pwr]] \
              fself_${corner}_$view [format %.1f $so]]
    idx::spit [file join $d figures_${corner}_${view}.result] "[join [lmap {k val} $r {string cat $k " " $val}] \n]\n"
    return $r
}

# ---------------------------------------------------------------- VCE

# The nine supply and device points of the VCE check.
proc idx::div::vce_points {} {
    set p {}
    foreach corner {typ slow fast} {
        foreach k {-1 0 1} { lappend p $corner [format %.2f [expr {[idx::p vcc] * (1 + $k * [idx::p vtol])}]] }
    }
    return $p
}

# holding_outputs CELL ELEMENTS HIGH -> {b1 b2}: two nodes that are the
# outputs of the latch that holds while the clock input HIGH (CK or CKN)
# is high: the bases of a pair whose emitters the clock transistors on
# HIGH feed (the transparent latch's pass pair, or the holding latch's own
# storage pair: both are driven by the holding latch's outputs).
proc idx::div::holding_outputs {cell els high} {
    set net [netof $cell $els]
    set fed {}
    foreach x [npns $els] { if {[dict get $net [lindex $x 2]] eq $high} { lappend fed [dict get $net [lindex $x 1]] } }
    foreach x [npns $els] {
        lassign $x n c b e
        if {[dict get $net $e] ni $fed} continue
        foreach y [npns $els] {
            if {[dict get $net [lindex $y 3]] eq [dict get $net $e] && [dict get $net [lindex $y 2]] ne [dict get $net $b]} { return [list $b [lindex $y 2]] }
        }
    }
    idx::die "divider $cell: no pair fed by a clock transistor on $high (the static states are set on its bases)"
}

# static_run DIR NAME CORNER CELL VIEW VCC CKOFF CK WAY: one static logic
# state at the held clock levels (CK high or low), found as a DC sweep: a
# DC current (4 mA down to 0 in 16 steps; from 1 mA, Newton found the
# balanced branch in some states) pulls one output of the holding latch
# down (WAY selects which: holding_outputs); each point starts from
# the one before, so the state it forces is kept when the current is 0.
# The last point is the state. ngspice's operating point alone lands on
# the balanced (metastable) point, from a .nodeset too; a transient holds
# the state but reaches DC only after about 100 ns (the emitter node of the
# pair that is off floats up as its current falls to leakage).
proc idx::div::static_run {dir name corner cell view vcc ckoff ck way} {
    lassign [netlist $cell $view] flat els
    set a [idx::p ck_amp]
    set cm [expr {$vcc - $ckoff}]
    set s [expr {$ck eq "high" ? 1 : -1}]
    set kn [vnode $cell [lindex [holding_outputs $cell $els [expr {$ck eq "high" ? "CK" : "CKN"}]] [expr {$way ? 0 : 1}]]]
    set echo {}
    set i 0
    foreach x [npns $els] {
        lassign $x n c b e
        lappend echo "let vv$i = [vnode $cell $c] - [vnode $cell $e]" "let vce$i = vv$i\[n\]" "echo vce$i = \$&vce$i"
        incr i
    }
    return [list $name $corner ".include $flat
[xline $cell]
V1 vcc 0 $vcc
VCK ck 0 [expr {$cm + $s * $a}]
VCKN ckn 0 [expr {$cm - $s * $a}]
CP outp 0 20f
CN outn 0 20f
IKICK [string range $kn 2 end-1] 0 4m
.option rshunt=1e12
.control
dc ikick 4m 0 -0.25m
let vdd = v(outp) - v(outn)
let n = length(vdd) - 1
let vd = vdd\[n\]
echo vd = \$&vd
[join $echo \n]
.endc
"]
}

# vcecheck CELL [CKOFF] [TAG]: every npn13G2's terminal VCE = V(C) - V(E)
# on the RC-extracted netlist, at the nine points (VCC 2.7/3.0/3.3 V x
# typ/slow/fast):
#   static: the DC state in every logic state, the clock held high and held
#   low (the common mode +- ck_amp), the divider's state set both ways
#   (static_run); the two ways must come out as opposite logic states (not
#   the balanced, metastable point);
#   transient: dividing a sine clock at vce_fin and at the divider's
#   vce_fhi (GHz), the largest VCE of each device after the settling
#   cycles; each run must divide.
# Limit: bvceo - vce_margin (tcl/pitch.tcl). ngspice's own SOA warnings are
# not used: they come only in a transient and at the model's vce_max
# (1.6 V). CKOFF overrides the divider's ck_off (the damage cases). Writes
# vcecheck[_TAG].txt and .result; returns {ok worst device where lines}.
proc idx::div::vcecheck {cell {ckoff ""} {tag ""} {view ext}} {
    variable settle; variable vce_cycles
    if {$ckoff eq ""} { set ckoff [idx::ck_off $cell] }
    set sfx [expr {$tag eq "" ? "" : "_$tag"}]
    set d [idx::bdir $cell div vce$sfx]
    set limit [expr {[idx::p bvceo] - [idx::p vce_margin]}]
    lassign [netlist $cell $view] flat els
    set devs [npns $els]
    set a [idx::p ck_amp]
    set runs {}; set what {}
    foreach {corner vcc} [vce_points] {
        foreach ck {high low} {
            foreach way {1 0} {
                set name st_${corner}_${vcc}_${ck}_$way
                lappend runs [static_run $d $name $corner $cell $view $vcc $ckoff $ck $way]
                lappend what [list $name static "$corner VCC=$vcc CK $ck"]
            }
        }
        foreach f [list [idx::p vce_fin] [idx::s $cell vce_fhi]] {
            set name tr_${corner}_${vcc}_$f
            lappend runs [tran_run $d $name $corner $view $cell [expr {$f * 1e9}] -vcc $vcc -ckoff $ckoff -vce 1 -rshunt 1e12 -ncyc [expr {$settle + $vce_cycles + 2}]]
            lappend what [list $name tran "$corner VCC=$vcc sine $f GHz" $f]
        }
    }
    set res [idx::spice_par $d $runs "vcecheck $cell[expr {$tag eq "" ? "" : " ($tag)"}]"]
    set worst [dict create]
    set fails {}
    set prev ""
    foreach w $what m $res {
        lassign $w name kind where f
        if {$kind eq "static"} {
            # both ways of one clock state: opposite logic states
            set vd [dict get $m vd]
            append where ", OUTP [expr {$vd > 0 ? "high" : "low"}]"
            if {abs($vd) < 0.1} { lappend fails "$where: no logic state (OUTP - OUTN = [format %.3f $vd] V, the balanced point)" }
            if {$prev ne "" && [lindex $prev 0] eq [regsub {, OUTP.*} $where ""] && $vd * [lindex $prev 1] > 0} {
                lappend fails "$where: both ways gave one state"
            }
            set prev [list [regsub {, OUTP.*} $where ""] $vd]
        } else {
            lassign [divides [tran_data $d $name] [expr {$f * 1e9}] "" $settle $vce_cycles] ok why
            if {!$ok} { lappend fails "$where: does not divide ($why)" }
        }
        set i 0
        foreach x $devs {
            set key [expr {$kind eq "static" ? "vce$i" : "vmax$i"}]
            if {![dict exists $m $key]} { idx::die "vcecheck $cell: $where: no $key measured (see [file join $d $name.log])" }
            set v [dict get $m $key]
            set dev [short [lindex $x 0]]
            if {![dict exists $worst $dev $kind] || $v > [lindex [dict get $worst $dev $kind] 0]} {
                dict set worst $dev $kind [list $v $where]
            }
            incr i
        }
    }
    set lines [list [format "%-16s %-8s %-40s %-8s %s" device static where transient where]]
    set top {"" -1 ""}
    set devl {}
    dict for {dev w} $worst {
        lassign [dict get $w static] vs ws
        lassign [dict get $w tran] vt wt
        lappend devl "$dev $vs $vt"
        foreach {v wh} [list $vs $ws $vt $wt] {
            if {$v > [lindex $top 1]} { set top [list $dev $v $wh] }
            if {$v > $limit} { lappend fails [format "%s: VCE %.3f V at %s, limit %.3f V" $dev $v $wh $limit] }
        }
        lappend lines [format "%-16s %-8.3f %-40s %-8.3f %s" $dev $vs $ws $vt $wt]
    }
    lassign $top wn wv wh
    lappend lines [format "worst: %s, VCE %.3f V at %s; limit %.3f V (BVCEO %.2f V - margin %.2f V): %.3f V below it" \
        $wn $wv $wh $limit [idx::p bvceo] [idx::p vce_margin] [expr {$limit - $wv}]]
    lappend lines "clock common mode VCC - $ckoff V, amplitude $a V on each input"
    foreach l $fails { lappend lines "FAIL $l" }
    set bd [idx::bdir $cell div]
    idx::spit [file join $bd vcecheck$sfx.txt] "[join $lines \n]\n"
    idx::spit [file join $bd vcecheck$sfx.devs] "[join $devl \n]\n"
    idx::spit [file join $bd vcecheck$sfx.result] "vce_worst[string map {- _} $sfx] [format %.3f $wv]\nvce_worst_dev$sfx [list $wn]\nvce_worst_at$sfx [list $wh]\n"
    idx::say [lindex $lines end-[expr {[llength $fails] + 1}]]
    return [list [expr {![llength $fails]}] $wv $wn $wh $fails]
}

# clockpair_worst CELL: the largest VCE, in the last vcecheck, of a device
# whose base is a clock input (the clock pairs).
proc idx::div::clockpair_worst {cell} {
    lassign [netlist $cell ext] flat els
    set cp {}
    set net [netof $cell $els]
    foreach x [npns $els] { if {[dict get $net [lindex $x 2]] in {CK CKN}} { lappend cp [short [lindex $x 0]] } }
    set w -1
    set f [file join [idx::bdir $cell div] vcecheck.devs]
    if {![file exists $f]} { idx::die "vcedamage $cell: $f missing (run the bench first)" }
    foreach l [split [string trim [idx::slurp $f]] \n] {
        if {[lindex $l 0] in $cp} { set w [expr {max($w, [lindex $l 1], [lindex $l 2])}] }
    }
    if {$w < 0} { idx::die "vcedamage $cell: no clock-pair device in $f" }
    return $w
}

# vcedamage CELL: the gate's cases on each side of its limit. The clock
# common mode is lowered so that the clock pair's worst VCE (which moves
# one for one with it) lands 10 mV over the limit, then 10 mV under it:
# the first must fail with its worst VCE within 30 mV over the limit (just
# past it, not far), the second must pass.
proc idx::div::vcedamage {cell} {
    set limit [expr {[idx::p bvceo] - [idx::p vce_margin]}]
    set w [clockpair_worst $cell]
    set off [idx::ck_off $cell]
    set bad 0
    foreach sgn {1 -1} tag {over under} {
        set ck [format %.4f [expr {$off + $limit - $w + $sgn * 0.010}]]
        lassign [vcecheck $cell $ck $tag] ok wv wn wh fails
        set just [expr {$wv > $limit && $wv <= $limit + 0.03}]
        if {$tag eq "over" && !$ok && $just && [llength $fails] && [string match "*VCE*" [join $fails]]} {
            idx::say [format "vcedamage %s: clock common mode VCC - %s V: caught, %s VCE %.3f V (limit %.3f)" $cell $ck $wn $wv $limit]
        } elseif {$tag eq "under" && $ok} {
            idx::say [format "vcedamage %s: clock common mode VCC - %s V: passes, worst %.3f V (limit %.3f)" $cell $ck $wv $limit]
        } else {
            incr bad
            idx::say [format "vcedamage %s: clock common mode VCC - %s V (%s the limit): NOT as required: ok=%d, worst %s %.3f V; %s" $cell $ck $tag $ok $wn $wv [join $fails {; }]]
        }
    }
    if {$bad} { idx::die "vcedamage $cell: FAIL" }
}

# steady CELL CORNER VIEW: the damage case of the steady-state proof. At
# the measured maximum, the divider started at its balanced point and read
# with no settling cycles must fail where it divides with settle_proof
# settling cycles (from the same start): the proof's comparison of the
# two windows is what tells a figure read before the steady state.
proc idx::div::steady {cell corner view} {
    variable settle_proof; variable cycles
    set d [idx::bdir $cell div]
    set r [string trim [idx::slurp [file join $d toggle_${corner}_${view}.result]]]
    set f [expr {[dict get $r fmax_${corner}_$view] * 1e9}]
    set long [expr {$settle_proof + $cycles + 2}]
    idx::spice_par $d [list [tran_run $d st_${corner}_${view} $corner $view $cell $f -ncyc $long -start balanced]]
    set s [tran_data $d st_${corner}_${view}]
    lassign [divides $s $f "" 0] short whys
    lassign [divides $s $f "" $settle_proof] long whyl
    if {!$short && $long} {
        idx::say "steady $cell $corner $view: caught: balanced start at [expr {$f / 1e9}] GHz fails with no settling cycles ($whys), divides with $settle_proof ($whyl)"
        return
    }
    idx::die "steady $cell $corner $view: NOT caught: no settling window gives [expr {$short ? "divides" : "fails"}] ($whys), $settle_proof cycles give [expr {$long ? "divides" : "fails"}] ($whyl)"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    lassign $argv what cell corner view lo hi
    idx::kit
    idx::cdir $cell
    switch -- $what {
        toggle    { idx::div::toggle $cell $corner $view {*}[expr {$lo ne "" ? [list $lo $hi] : {}}] }
        vcecheck  { lassign [idx::div::vcecheck $cell $corner] ok; if {!$ok} { idx::die "vcecheck $cell: FAIL (build/$cell/div/vcecheck.txt)" } }
        vcedamage { idx::div::vcedamage $cell }
        steady    { idx::div::steady $cell $corner $view }
        figures   { puts [idx::div::figures $cell $corner $view] }
        attr      { idx::div::attr $cell $corner $view $lo }
        default   { idx::die "usage: tclsh tcl/divider.tcl toggle|figures|steady CELL CORNER VIEW | vcecheck CELL [CK_OFF] | vcedamage CELL | attr CELL GROUP [SCALE] [CORNER]" }
    }
}
