# Divider measurements on ngspice, for the divide-by-2 cells (idx_div2 and
# its hardened rivals): division check, maximum toggle rate by bisection,
# self-oscillation, delay, power, and the operating-point VCE check.
#   tclsh tcl/divider.tcl toggle CELL CORNER VIEW [LO HI]  (VIEW: ext or sch; GHz)
#   tclsh tcl/divider.tcl opcheck CELL
#   tclsh tcl/divider.tcl figures CELL CORNER VIEW
#   tclsh tcl/divider.tcl attr CELL GROUP [SCALE] [CORNER]  (where the time goes)
# Results land in build/CELL/div/*.result as "key value" lines.
#
# Stimulus: CK/CKN sine (a square wave with 20 ps edges below 10 GHz), common mode VCC - 1.25 V (one VBE and 0.3 V below
# the latch outputs: with one VBE only, the tail npn13G2 sees 1.55 V VCE at
# VCC + 10 %, over BVCEO), 0.2 V amplitude each (0.8 V differential peak to peak); 20 fF
# on OUTP and OUTN. Pass criterion for a toggle rate fin: after 10 settling
# output cycles, 30 output periods each within 10 % of 2/fin, and every one
# of those cycles swings OUTP by at least 0.2 V (the stated swing is 0.3 V).

if {[info procs ::idx::step_bench] eq ""} { source [file join [file dirname [info script]] flow.tcl] }
namespace eval idx::div {
    variable ports {VCC VEE BIAS CK CKN OUTP OUTN}
    variable settle 10
    variable cycles 30
    variable minswing 0.2
    variable vcm_off 1.25
    variable amp 0.2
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

# dut CELL VIEW -> the netlist line to include; VIEW is ext, sch or the
# path of a netlist (a damaged copy's).
proc idx::div::dut {cell view} {
    if {[file exists $view]} { return ".include $view" }
    return [idx::dut $cell $view]
}

# ckdrive VCC FIN TSTOP: the CK/CKN sources, rising CK-CKN crossings at
# n/FIN. Below 10 GHz a square clock (20 ps edges): a slow sine crossing
# makes ngspice crawl through thousands of fine steps.
proc idx::div::ckdrive {vcc fin tstop} {
    variable vcm_off; variable amp
    set vcm [expr {$vcc - $vcm_off}]
    if {$fin >= 10e9} {
        return "VCK ck 0 SIN($vcm $amp $fin 0 0 0)\nVCKN ckn 0 SIN($vcm $amp $fin 0 0 180)"
    }
    set per [expr {1.0 / $fin}]
    set hi [expr {$vcm + $amp}]; set lo [expr {$vcm - $amp}]
    # both inputs start at the common mode (a balanced start, as a
    # sine's, lets a damaged copy find its operating point)
    set a [list 0 $vcm [expr {$per / 4}] $vcm]; set b $a
    for {set t [expr {$per / 4}]} {$t < $tstop} {set t [expr {$t + $per}]} {
        foreach {t1 v} [list $t $hi [expr {$t + $per / 2}] $lo] {
            lappend a [expr {$t1 + 20e-12}] $v [expr {$t1 + $per / 2}] $v
            lappend b [expr {$t1 + 20e-12}] [expr {2 * $vcm - $v}] [expr {$t1 + $per / 2}] [expr {2 * $vcm - $v}]
        }
    }
    return "VCK ck 0 PWL([join $a])\nVCKN ckn 0 PWL([join $b])"
}

# tran_run NAME CORNER VIEW CELL FIN [VCC] [CKMODE]: the deck of one
# transient (for idx::spice_par); its samples are read by tran_data. CKMODE
# sine (default) or dc (both clock inputs at the common mode with a small
# kick: the divider oscillates by itself).
proc idx::div::tran_run {dir name corner view cell fin {vcc ""} {ckmode sine} {ncyc ""}} {
    variable settle; variable cycles; variable vcm_off; variable amp
    # ncyc: output cycles to simulate (default: settling + counted + 2)
    if {$ncyc eq ""} { set ncyc [expr {$settle + $cycles + 2}] }
    if {$vcc eq ""} { set vcc [idx::p vcc] }
    set vcm [expr {$vcc - $vcm_off}]
    if {$ckmode eq "sine"} {
        set tstop [expr {2.0 * $ncyc / $fin}]
        set ck [ckdrive $vcc $fin $tstop]
    } else {
        set tstop 2.5e-9
        set ck "VCK ck 0 PWL(0 [expr {$vcm + 0.05}] 5p $vcm)\nVCKN ckn 0 $vcm"
    }
    # 100 steps an input period, kept within 0.2..2 ps
    set step [expr {max(0.2e-12, min(2e-12, 1.0 / $fin / 100))}]
    set data [file join $dir $name.dat]
    file delete $data
    return [list $name $corner [string cat [dut $cell $view] "
[xline $cell]
V1 vcc 0 $vcc
$ck
CP outp 0 20f
CN outn 0 20f
.option rshunt=1e9
.control
tran $step $tstop
let vd = v(outp) - v(outn)
wrdata $name.dat vd v(outp)
.endc
"]]
}

proc idx::div::tran_data {dir name} {
    set s {}
    foreach {t vd - vo} [regexp -all -inline {\S+} [idx::slurp [file join $dir $name.dat]]] { lappend s $t $vd $vo }
    return $s
}

# tran: one transient, run now; returns its samples.
proc idx::div::tran {dir name corner view cell fin {vcc ""} {ckmode sine}} {
    idx::spice_par $dir [list [tran_run $dir $name $corner $view $cell $fin $vcc $ckmode]]
    return [tran_data $dir $name]
}

# analyse SAMPLES: rising crossings of vd and, per output cycle, the period
# and OUTP's swing. Returns {periods swings}.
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
    return [list $periods $swings]
}

# divides S FIN -> {ok why}: the pass criterion above.
proc idx::div::divides {s fin {minswing ""} {settle ""} {cycles ""}} {
    if {$minswing eq ""} { set minswing $::idx::div::minswing }
    if {$settle eq ""} { set settle $::idx::div::settle }
    if {$cycles eq ""} { set cycles $::idx::div::cycles }
    lassign [analyse $s] periods swings
    set want [expr {2.0 / $fin}]
    if {[llength $periods] < $settle + $cycles} {
        return [list 0 "[llength $periods] output periods, want [expr {$settle + $cycles}]"]
    }
    foreach p [lrange $periods $settle [expr {$settle + $cycles - 1}]] w [lrange $swings $settle [expr {$settle + $cycles - 1}]] {
        if {abs($p - $want) > 0.1 * $want} { return [list 0 [format "period %.2f ps, want %.2f" [expr {$p * 1e12}] [expr {$want * 1e12}]]] }
        if {$w < $minswing} { return [list 0 [format "swing %.3f V < %.2f" $w $minswing]] }
    }
    return [list 1 "30 periods within 10 %, swing >= $minswing V"]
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
# bisection between LO and HI (default 10 and 200 GHz) to 1 GHz.
proc idx::div::toggle {cell corner view {lo 10} {hi 200}} {
    set d [idx::bdir $cell div]
    set f [bisect "toggle $cell $corner $view" $lo $hi 1 [list apply {{d cell corner view f} {
        idx::div::divides [idx::div::tran $d tg_${corner}_${view} $corner $view $cell $f] $f
    }} $d $cell $corner $view]]
    idx::spit [file join $d toggle_${corner}_${view}.result] "fmax_${corner}_${view} [format %.0f $f]\n"
    return $f
}

# scaled VALUE K: a SPICE capacitance value times K ("1.5f" x 0.4 -> 0.6f).
proc idx::div::scaled {v k} {
    if {$k == 0} { return 0 }
    if {![regexp -nocase {^([-+0-9.e]+)([a-z]*)$} $v -> num unit]} { idx::die "attr: capacitance '$v' not understood" }
    return [format %.6g%s [expr {$num * $k}] $unit]
}

# attr CELL GROUP [SCALE] [CORNER]: where the time goes. The maximum toggle
# rate (the RC-extracted netlist, CORNER typ unless named) with the
# capacitors drawn by one group of cells scaled by SCALE (0 unless named):
# GROUP is a cell of the divider's hierarchy (its own capacitors: for CELL
# itself the routing between its cells) or "cells" (every cell's; the
# capacitors inside the kit's device cells stay). Writes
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
    if {$group eq "cells"} {
        set zero $mine
    } elseif {$group in $mine} {
        set zero [list $group]
    } else {
        idx::die "attr $cell: group '$group' unknown (allowed: cells [join $mine])"
    }
    set out {}
    set sub ""
    set n 0
    foreach line [split [idx::slurp [file join [idx::bdir $cell] $cell.rc.spice]] \n] {
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> sub]} {}
        if {$sub in $zero && [regexp {^(C\S*\s+\S+\s+\S+)\s+(\S+)$} $line -> head v]} {
            set line "$head [scaled $v $scale]"
            incr n
        }
        lappend out $line
    }
    set nl [file join $d attr_$tag.spice]
    idx::spit $nl.tmp "[join $out \n]\n"
    file rename -force $nl.tmp $nl
    set f [bisect "attr $cell $group ($n capacitors x $scale, $corner)" 10 200 1 [list apply {{d cell nl tag corner f} {
        idx::div::divides [idx::div::tran $d at_$tag $corner $nl $cell $f] $f
    }} $d $cell $nl $tag $corner]]
    idx::spit [file join $d attr_$tag.result] "fmax_attr_$tag [format %.0f $f]\n"
    return $f
}

# selfosc: output frequency (GHz) with no clock swing.
proc idx::div::selfosc {cell corner view} {
    set d [idx::bdir $cell div]
    lassign [analyse [tran $d so_${corner}_${view} $corner $view $cell 40e9 "" dc]] periods
    set p [lrange $periods end-9 end]
    if {[llength $p] < 5} { return 0 }
    set sum 0; foreach x $p { set sum [expr {$sum + $x}] }
    return [expr {[llength $p] / $sum / 1e9}]
}

# figures CELL CORNER VIEW: swing, delay, supply current and power at 20 GHz.
proc idx::div::figures {cell corner view} {
    variable vcm_off; variable amp
    set d [idx::bdir $cell div]
    set v [idx::p vcc]
    set m [idx::spice $d fig_${corner}_${view} $corner [string cat [dut $cell $view] "
[xline $cell]
V1 vcc 0 $v
VCK ck 0 SIN([expr {$v - $vcm_off}] $amp 20G 0 0 0)
VCKN ckn 0 SIN([expr {$v - $vcm_off}] $amp 20G 0 0 180)
CP outp 0 20f
CN outn 0 20f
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
"]]
    set so [selfosc $cell $corner $view]
    set r [dict create swing_${corner}_$view [format %.3f [dict get $m swing]] \
              tcq_${corner}_$view [format %.1f [dict get $m tcq]] \
              power_${corner}_$view [format %.2f [dict get $m pwr]] \
              fself_${corner}_$view [format %.1f $so]]
    idx::spit [file join $d figures_${corner}_${view}.result] "[join [lmap {k val} $r {string cat $k " " $val}] \n]\n"
    return $r
}

# opcheck CELL: every npn13G2's terminal VCE = v(c) - v(e) in the
# RC-extracted netlist at VCC nominal and +10 %, hbt/res typ, wcs and bcs;
# fails above the BVCEO minimum (1.4 V) or on any ngspice SOA warning.
proc idx::div::opcheck {cell} {
    variable ports; variable vcm_off; variable amp
    set d [idx::bdir $cell div]
    set b [idx::bdir $cell]
    set els [idx::flatten $b/$cell.rc.spice $cell]
    set flat [file join $d $cell.flat.spice]
    set cp [cellports $cell]
    idx::write_flat $els $flat $cell $cp
    # a node's name seen from the bench: ports by the bench's own nets
    set outer [dict create VCC v(vcc) VEE 0 BIAS v(bias) CK v(ck) CKN v(ckn) OUTP v(outp) OUTN v(outn)]
    foreach p [lrange $cp [llength $ports] end] { dict set outer $p v([string tolower $p]) }
    set vname [list apply {{outer n} {
        if {[dict exists $outer $n]} { return [dict get $outer $n] }
        return "v(x1.[string tolower [string map {/ _ # _h} $n]])"
    }} $outer]
    set devs {}
    foreach e $els {
        lassign $e name type nodes
        if {$type eq "npn13G2"} {
            lappend devs [list $name [{*}$vname [lindex $nodes 0]] [{*}$vname [lindex $nodes 2]]]
        }
    }
    set worst {"" 0 ""}
    set lines {}
    set bad 0
    foreach corner {typ slow fast} {
        foreach k {0 1} {
            set vcc [expr {[idx::p vcc] * (1 + $k * [idx::p vtol])}]
            set name op_${corner}_$k
            set m [idx::spice $d $name $corner ".include $flat
[xline $cell]
V1 vcc 0 $vcc
VCK ck 0 [expr {$vcc - $vcm_off + $amp}]
VCKN ckn 0 [expr {$vcc - $vcm_off - $amp}]
.option warn=1 rshunt=1e12
.control
op
[join [lmap x $devs { set i [lsearch -exact $devs $x]; string cat "let vce$i = " [lindex $x 1] " - " [lindex $x 2] "\necho vce$i = \$&vce$i" }] \n]
.endc
"]
            set log [idx::slurp [file join $d $name.log]]
            if {[regexp -nocase -line {^.*(soa|vce.*exceed|exceeds).*$} $log w]} {
                incr bad; lappend lines "SOA warning at $corner VCC=$vcc: [string trim $w]"
            }
            set i 0
            foreach x $devs {
                set v [dict get $m vce$i]
                if {$v > [lindex $worst 1]} { set worst [list [lindex $x 0] $v "$corner VCC=[format %.2f $vcc]"] }
                if {$v > 1.4} { incr bad }
                lappend lines [format "%-5s VCC=%.2f %-34s VCE %.3f V%s" $corner $vcc [lindex $x 0] $v [expr {$v > 1.4 ? "  OVER BVCEO" : ""}]]
                incr i
            }
        }
    }
    lassign $worst wn wv wc
    lappend lines [format "worst: %s, VCE %.3f V at %s: margin %.3f V to BVCEO 1.4 V" $wn $wv $wc [expr {1.4 - $wv}]]
    idx::spit [file join $d opcheck.txt] "[join $lines \n]\n"
    idx::spit [file join $d opcheck.result] "vce_worst [format %.3f $wv]\nvce_worst_dev $wn\nvce_worst_at {$wc}\n"
    puts [lindex $lines end]
    if {$bad} { idx::die "opcheck $cell: FAIL: $bad VCE over 1.4 V or SOA warnings (build/$cell/div/opcheck.txt)" }
    idx::say "opcheck $cell: PASS ([llength $devs] npn13G2 x 6 operating points)"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    lassign $argv what cell corner view lo hi
    idx::kit
    idx::cdir $cell
    switch -- $what {
        toggle  { idx::div::toggle $cell $corner $view {*}[expr {$lo ne "" ? [list $lo $hi] : {}}] }
        opcheck { idx::div::opcheck $cell }
        figures { puts [idx::div::figures $cell $corner $view] }
        attr    { idx::div::attr $cell $corner $view $lo }
        default { idx::die "usage: tclsh tcl/divider.tcl toggle|figures CELL CORNER VIEW | opcheck CELL | attr CELL GROUP [SCALE] [CORNER]" }
    }
}
