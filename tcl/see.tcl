# The charge-injection (single-event) bench for the divide-by-2 cells.
#
# Strike model: the second paper's four-terminal equivalent of the ion-
# induced currents (its Fig. 2 and Equation (1)) on one npn13G2 of the
# flattened RC-extracted netlist: i_bp from C to B, i_sp from C to the
# substrate, i_en from E to C, so that the collector takes
# i_cn = -(i_bp + i_sp + i_en). Each is the third paper's double exponential
# (its Equation (1)), I(t) = Q/(tauF - tauR) (exp(-t/tauF) - exp(-t/tauR)),
# with its typical tauF = 0.10 ns and tauR = 0.05 ns. Q is the charge the
# collector collects; it splits as `split` below. Mode "c" injects all of Q
# at the collector alone (to the substrate), as the first paper does.
#
# Classification against a strike-free run: the differential output is
# sampled once a clock period, 3/4 of a period after each CK rising edge
# (the outputs have settled: CK->OUT is about 12 ps of the 50 ps period).
# A sample is wrong when it is not on the strike-free side by at least
# `vfrac` of the strike-free value. ok: no wrong sample; transient: wrong
# samples, then the last `tail` samples right again (the outputs return to
# the strike-free sequence); flip: the last `tail` samples all inverted (a
# phase flip kept by the feedback loop); unsettled: neither by the end of
# the run (counted as an error, not a flip).
#
#   tclsh tcl/see.tcl list CELL                     the HBT names a strike can name
#   tclsh tcl/see.tcl qcrit CELL [opts] [HBT ...]   critical charge per HBT (default: the core)
#   tclsh tcl/see.tcl map CELL HBT [opts]           strike time x charge map (PNG)
#   tclsh tcl/see.tcl run CELL HBT -q C [-t S]      one strike: its class
#   tclsh tcl/see.tcl all CELL                      make see: table, map, step check
#   tclsh tcl/see.tcl proofs CELL HBT               the make-test proofs
#   options: -corner typ|slow  -mode four|c  -fclk HZ  -tmax S  -view ext|sch
# Results: build/CELL/see/*.result, reports/see_CELL.md, reports/see_CELL_map.png.

if {[info procs ::idx::step_bench] eq ""} { source [file join [file dirname [info script]] flow.tcl] }
if {[info procs ::idx::div::ckdrive] eq ""} { source [file join [file dirname [info script]] divider.tcl] }

namespace eval idx::see {
    # pulse: the third paper's typical time constants
    variable taur 50e-12
    variable tauf 100e-12
    # share of the collector charge Q carried by each source (sums to 1).
    # The papers give no numbers for this split; the second paper finds
    # that i_sp dominates i_cn (the collector-substrate junction collects
    # most, Sec. VI-A), so the substrate takes the largest share. Ours.
    variable split {bp 0.30 sp 0.60 en 0.10}
    variable fclk 20e9
    variable qmin 1e-15
    variable qmax 10e-12
    # bisection resolution: 0.5 %, so that two brackets compared by the
    # time-step gate span at most about 1 % more than the charges' move
    variable res 0.005
    # scan charges a decade (qcrit): a ratio of 1.33, under the 1.5 of the
    # flip band measured on a tail HBT (M/TQ, 3.7 to 5.6 pC at one strike
    # time, ok above it)
    variable perdec 8
    variable ntimes 8
    variable pre 3
    # periods observed after the strike: until the pulse has fallen below
    # `irest` (5 % of the tail current), plus 150 ps to settle, plus the
    # `tail` readings that decide the class; at least `post`
    variable post 8
    variable irest 75e-6
    variable tail 4
    variable vfrac 0.33
    variable tmax 2e-12
    # the time-step gate (converge): halving the maximum step must move
    # each critical charge by under `dqmax`, within `nhalf` halvings
    variable dqmax 0.03
    variable nhalf 2
    # a strike-free run that does not settle at every sample stops the run
    # (0: an error tcl/compare.tcl catches)
    variable norefstop 1
    # bench nets of the divider ports; any other port (a second output pair
    # OUT2P/OUT2N of a redundant divider) gets a net of its own name
    variable nets {VCC vcc VEE 0 BIAS bias CK ck CKN ckn OUTP outp OUTN outn}
}

# hbts CELL VIEW -> dict NAME {c b e s} of every npn13G2, NAME the instance
# path with the device cell's own levels dropped (M/SQ1).
proc idx::see::hbts {cell {view ext}} {
    set f [expr {$view eq "ext" ? [file join [idx::bdir $cell] $cell.rc.spice] : [idx::schematic $cell]}]
    if {![file exists $f]} { idx::die "see $cell: $f missing: run 'make build/$cell/ext.ok'" }
    set d [dict create]
    foreach e [idx::flatten $f $cell] {
        lassign $e name type nodes
        if {$type ne "npn13G2"} continue
        set p {}
        foreach c [split $name /] {
            if {[regexp {^[Xx]?(npn13g2|0$)} $c]} break
            lappend p [regsub {^[Xx]} $c ""]
        }
        dict set d [join $p /] [lmap n $nodes { string map {/ _ # _h} $n }]
    }
    return $d
}

# core CELL -> the HBTs of the divider core: all but those of the output
# buffer and the bias reference (top instances of idx_efbuf, idx_ef or
# idx_bias, as the hierarchical LVS netlist places them: the RC netlist is
# flat).
proc idx::see::core {cell} {
    set skip {}
    foreach l [idx::spice_lines [file join [idx::bdir $cell] $cell.lvs.spice]] {
        if {[regexp {^\.subckt\s+(\S+)} $l -> cur]} continue
        if {[info exists cur] && $cur eq $cell && [regexp {^X(\S+)\s.*\s(idx_efbuf|idx_ef|idx_bias)$} $l -> inst]} { lappend skip $inst }
    }
    return [lsort [lmap n [dict keys [hbts $cell]] {
        if {[lindex [split $n /] 0] in $skip} continue
        set n
    }]]
}

# ports NETLIST CELL -> the pin names of its .subckt CELL, in order.
proc idx::see::ports {f cell} {
    set txt [string map {"\n+" " "} [idx::slurp $f]]
    if {![regexp -line -nocase "^\\.subckt\\s+$cell\\s+(.*)\$" $txt -> p]} { idx::die "see: no .subckt $cell in $f" }
    return [regexp -all -inline {\S+} $p]
}

# strike file: the flat netlist of CELL with the strike sources on the
# HBTs STRIKES = {NAME WEIGHT ...} (one HBT: weight 1), amplitudes from the
# deck's .param see_i (peak-scaled charge) and see_t (onset).
proc idx::see::netlist {cell tag strikes mode {view ext}} {
    variable split; variable taur; variable tauf
    set d [idx::bdir $cell see]
    set f [file join $d ${tag}_${mode}_$view.spice]
    set src [expr {$view eq "ext" ? [file join [idx::bdir $cell] $cell.rc.spice] : [idx::schematic $cell]}]
    # rewritten only when its text changes (a new extraction, split or
    # pulse), so its time stamp, which names the runs, keeps their results
    set all [hbts $cell $view]
    set lines {}
    set i 0
    foreach {dev w} $strikes {
        if {![dict exists $all $dev]} {
            idx::die "see $cell: no HBT named '$dev' in [file tail $src] (known: [join [lsort [dict keys $all]] {, }])"
        }
        if {![string is double -strict $w] || $w < 0} { idx::die "see $cell: weight $w of $dev must be >= 0" }
        lassign [dict get $all $dev] c b e s
        incr i
        set ex [list apply {{taur tauf a} { format "EXP(0 {see_i*%s} {see_t} %g {see_t} %g)" $a $taur $tauf }} $taur $tauf]
        if {$mode eq "c"} {
            lappend lines "Icn_see$i $c $s [{*}$ex $w]"
        } else {
            lappend lines "Ibp_see$i $c $b [{*}$ex [expr {$w * [dict get $split bp]}]]"
            lappend lines "Isp_see$i $c $s [{*}$ex [expr {$w * [dict get $split sp]}]]"
            lappend lines "Ien_see$i $e $c [{*}$ex [expr {$w * [dict get $split en]}]]"
        }
    }
    set tmp $f.flat[pid]
    idx::write_flat [idx::flatten $src $cell] $tmp ${cell}_see [ports $src $cell]
    set txt [idx::slurp $tmp]
    file delete $tmp
    regsub {\.ends} $txt "* strike sources ($mode)\n[join $lines \n]\n.ends" txt
    if {![file exists $f] || [idx::slurp $f] ne $txt} { idx::spit $f $txt }
    return $f
}

# periods CHARGE FCLK -> the periods observed after the strike one
proc idx::see::periods {q fclk} {
    variable taur; variable tauf; variable post; variable irest; variable tail
    set ipk [expr {$q / ($tauf - $taur)}]
    set td [expr {$ipk > $irest ? $tauf * log($ipk / $irest) : 0}]
    return [expr {max($post, int(ceil(($td + 150e-12) * $fclk)) + $tail)}]
}

# sample_times FCLK N: the times the output is read, 3/4 of a period after
# each CK rising edge, for N periods.
proc idx::see::sample_times {fclk n} {
    set t {}
    for {set k 0} {$k < $n} {incr k} { lappend t [expr {($k + 0.75) / $fclk}] }
    return $t
}

# deck NAME NETLIST Q TS ...: one transient, the samples measured (REFQ:
# the charge whose run length it takes, for the strike-free reference).
# KLU and saving only the outputs: the same samples in about half the time.
proc idx::see::deck {cell name netlist q ts corner fclk tmax {refq ""}} {
    variable taur; variable tauf; variable pre
    set vcc [idx::p vcc]
    set n [expr {$pre + 1 + [periods [expr {$refq eq "" ? $q : $refq}] $fclk]}]
    set tstop [expr {$n / $fclk}]
    variable nets
    set pins [ports $netlist ${cell}_see]
    set two [expr {"OUT2P" in $pins && "OUT2N" in $pins}]
    set meas {}
    set k 0
    foreach t [sample_times $fclk $n] {
        lappend meas "meas tran s$k find vd at=$t"
        if {$two} { lappend meas "meas tran u$k find vd2 at=$t" }
        incr k
    }
    set x [lmap p $pins { expr {[dict exists $nets $p] ? [dict get $nets $p] : [string tolower $p]} }]
    return [list $name $corner ".include $netlist
.param see_t=$ts see_i=[expr {$q / ($tauf - $taur)}]
X1 [join $x] ${cell}_see
V1 vcc 0 $vcc
[idx::div::ckdrive $cell $vcc $fclk $tstop sine "" 0]
CP outp 0 20f
CN outn 0 20f
[expr {$two ? "CP2 out2p 0 20f\nCN2 out2n 0 20f" : ""}]
.option rshunt=1e9 klu
.control
save v(outp) v(outn)[expr {$two ? " v(out2p) v(out2n)" : ""}]
tran [expr {$tmax}] $tstop 0 [expr {$tmax}]
let vd = v(outp) - v(outn)
[expr {$two ? "let vd2 = v(out2p) - v(out2n)" : ""}]
[join $meas \n]
.endc
"]
}

# vec RESULT -> the samples of OUTP-OUTN, and of OUT2P-OUT2N if measured:
# {s0 s1 ...} or {{s0 s1 ...} {u0 u1 ...}}
proc idx::see::vec {m} {
    set out {}
    foreach p {s u} {
        set v {}
        for {set k 0} {[dict exists $m $p$k]} {incr k} { lappend v [dict get $m $p$k] }
        if {[llength $v]} { lappend out $v }
    }
    if {[llength $out] == 1} { return [lindex $out 0] }
    return $out
}

# classify REF RUN -> ok | transient | flip | unsettled (see the top). With
# two output pairs (a redundant divider) the cell's class is the milder of
# the two: its redundancy claim is that one pair stays right.
proc idx::see::classify {ref run} {
    if {[llength [lindex $ref 0]] > 1} {
        set rank {ok transient unsettled flip}
        set c1 [classify1 [lindex $ref 0] [lindex $run 0]]
        set c2 [classify1 [lindex $ref 1] [lindex $run 1]]
        return [lindex $rank [expr {min([lsearch $rank $c1], [lsearch $rank $c2])}]]
    }
    return [classify1 $ref $run]
}

proc idx::see::classify1 {ref run} {
    variable pre; variable tail; variable vfrac
    if {![llength $run]} { return unsettled }
    set wrong 0; set states {}
    if {[llength $run] > [llength $ref]} { return unsettled }
    foreach r [lrange $ref $pre [expr {[llength $run] - 1}]] v [lrange $run $pre end] {
        set s [expr {$r >= 0 ? 1 : -1}]
        set m [expr {$vfrac * abs($r)}]
        set st [expr {$v * $s >= $m ? "right" : ($v * $s <= -$m ? "inverted" : "lost")}]
        if {$st ne "right"} { incr wrong }
        lappend states $st
    }
    if {!$wrong} { return ok }
    set last [lsort -unique [lrange $states end-[expr {$tail - 1}] end]]
    if {$last eq "right"} { return transient }
    if {$last eq "inverted"} { return flip }
    return unsettled
}

proc idx::see::is_error {c} { expr {$c ne "ok"} }
proc idx::see::is_flip {c} { expr {$c eq "flip"} }

# opts ARGS -> dict of the options with defaults; bad values are one line.
proc idx::see::opts {argl} {
    variable fclk; variable tmax; variable nhalf
    set o [dict create corner typ mode four fclk $fclk tmax $tmax view ext q "" t 0 halve $nhalf unsettled stop]
    set rest {}
    for {set i 0} {$i < [llength $argl]} {incr i} {
        set a [lindex $argl $i]
        if {[string index $a 0] eq "-" && [dict exists $o [string range $a 1 end]]} {
            dict set o [string range $a 1 end] [lindex $argl [incr i]]
        } else { lappend rest $a }
    }
    idx::corner [dict get $o corner]
    if {[dict get $o mode] ni {four c}} { idx::die "see: -mode [dict get $o mode] unknown (allowed: four, c)" }
    foreach {k lo hi} {fclk 10e9 50e9 tmax 0.05e-12 2e-12} {
        set v [dict get $o $k]
        if {![string is double -strict $v] || $v < $lo || $v > $hi} { idx::die "see: -$k $v out of range ($lo..$hi)" }
    }
    if {[dict get $o unsettled] ni {stop report}} { idx::die "see: -unsettled [dict get $o unsettled] unknown (allowed: stop, report)" }
    set h [dict get $o halve]
    if {![string is integer -strict $h] || $h < 0 || $h > 6} {
        idx::die "see: -halve $h out of range (time-step halvings the gate may take, 0..6; 0: no gate)"
    }
    set q [dict get $o q]
    if {$q ne "" && (![string is double -strict $q] || $q < 0 || $q > $::idx::see::qmax)} {
        idx::die "see: -q $q out of range (charge in coulomb, 0..$::idx::see::qmax)"
    }
    set t [dict get $o t]
    if {![string is double -strict $t] || $t < 0 || $t >= 1.0 / [dict get $o fclk]} {
        idx::die "see: -t $t out of range (strike onset after the CK rising edge, 0..[expr {1.0 / [dict get $o fclk]}] s)"
    }
    dict set o rest $rest
    return $o
}

# reference CELL O: the strike-free samples (a netlist with no source).
proc idx::see::reference {cell o} {
    dict with o {}
    set d [idx::bdir $cell see]
    set f [netlist $cell ref_$view {} four $view]
    set name ref_[tag $o]
    lassign [idx::spice_par $d [list [deck $cell $name $f 0 0 $corner $fclk $tmax $::idx::see::qmax]]] m
    set ref [vec $m]
    if {![llength $ref]} { idx::die "see $cell: the strike-free run gave no samples (build/$cell/see/$name.log)" }
    foreach r [lrange [join $ref] $::idx::see::pre end] {
        if {abs($r) < 0.1} {
            set msg "see $cell: the strike-free output is not settled at a sample ($r V): the divider does not divide at [expr {$fclk / 1e9}] GHz, $corner"
            # (tcl/compare.tcl reports such a divider as not compared)
            if {$::idx::see::norefstop} { idx::die $msg }
            return -code error -errorcode {IDX NOREF} $msg
        }
    }
    return $ref
}

proc idx::see::tag {o} {
    return "[dict get $o corner]_[dict get $o mode]_[format %g [expr {[dict get $o fclk] / 1e9}]]G_[format %g [expr {[dict get $o tmax] * 1e12}]]ps"
}

# strike_times O -> onsets across one clock period from the CK rising edge
# that opens period `pre`.
proc idx::see::strike_times {fclk} {
    variable pre; variable ntimes
    set t {}
    for {set j 0} {$j < $ntimes} {incr j} { lappend t [expr {($pre + double($j) / $ntimes) / $fclk}] }
    return $t
}

# runs CELL O JOBS -> classes. JOBS: list of {NETLIST Q TS}. Runs them in
# parallel, names by content so a repeat is read back, not re-run.
proc idx::see::runs {cell o ref jobs} {
    variable done
    dict with o {}
    set d [idx::bdir $cell see]
    set decks {}; set names {}
    foreach j $jobs {
        lassign $j nl q ts
        set name r_[string range [::md5hex "$nl [file mtime $nl] $q $ts [tag $o] [periods $q $fclk]"] 0 11]
        lappend names $name
        if {![file exists [file join $d $name.cls]]} { lappend decks [deck $cell $name $nl $q $ts $corner $fclk $tmax] }
    }
    # one pool for all (no wait for the slowest of a chunk), progress printed
    foreach dk $decks m [idx::spice_par $d $decks "see $cell"] { idx::spit [file join $d [lindex $dk 0].cls] "[classify $ref [vec $m]]\n" }
    incr done [llength $decks]
    return [lmap n $names { string trim [idx::slurp [file join $d $n.cls]] }]
}

# a short content hash for run names (Tcl has no md5 built in; crc32 of
# the text and of its reverse)
proc ::md5hex {s} {
    format %08x%08x [zlib crc32 $s] [zlib crc32 [string reverse $s]]
}

# qcrit CELL O TARGETS: for each target (TAG STRIKES), the smallest charge
# that gives an error and the smallest that gives a flip, worst over the
# strike times. The class need not grow with the charge (a tail HBT's
# flips come in bands that move with the strike time, and a charge above
# a band can be ok), so a bisection from mid-range can settle on the edge
# of a higher band. The search: one charge a decade from qmin to qmax at
# every strike time; from the last decade charge below the first error, a
# scan upwards, `perdec` charges a decade, every strike time, until each
# kind has failed; then bisection on a log scale to `res` between the last
# clean and the first failing scan charge. A band that holds no scan
# charge (narrower than one scan step, or below the decade of the first
# error and between two decade charges) is not seen. All targets advance
# together, one round of parallel runs at a time; a strike time whose lower
# bound already exceeds the worst upper bound is dropped.
# Returns {OUT RUNS SECONDS}; OUT: TAG -> KIND -> {Q J BRACKETS {LO Q}}, Q
# the critical charge ("": none up to qmax, 0: below qmin), J its strike
# time, BRACKETS every time's {lo hi}, {LO Q} the bracket of Q itself.
proc idx::see::qcrit {cell o targets {kinds {error flip}}} {
    variable qmin; variable qmax; variable res; variable done; variable perdec
    set t0 [clock milliseconds]
    set done 0
    # the strike netlists first: an unknown HBT is an error before any run
    set nl [dict create]
    foreach {tag strikes} $targets { dict set nl $tag [netlist $cell $tag $strikes [dict get $o mode] [dict get $o view]] }
    set ref [reference $cell $o]
    set times [strike_times [dict get $o fclk]]
    set js [lsort -integer [lmap x $times {lsearch $times $x}]]
    # H(tag,j): every run's {charge class}; brackets B(tag,kind,j) = {lo
    # hi} from it (see bracket)
    foreach tag [dict keys $nl] { foreach j $js { set H($tag,$j) {}; foreach kind $kinds { set B($tag,$kind,$j) [list 0 ""] } } }
    set apply [list apply {{kinds Hname Bname tag j q c} {
        upvar 1 $Hname H $Bname B
        lappend H($tag,$j) [list $q $c]
        foreach kind $kinds { set B($tag,$kind,$j) [idx::see::bracket $H($tag,$j) $kind] }
    }}]
    # round 0: the decade charges, ascending (a bracket's hi is then the
    # smallest failing one)
    set dec {}
    for {set q $qmin} {$q <= $qmax * (1 + 1e-9)} {set q [expr {$q * 10}]} { lappend dec $q }
    set jobs {}; set keys {}
    foreach tag [dict keys $nl] {
        foreach ts $times j $js {
            foreach q $dec { lappend jobs [list [dict get $nl $tag] $q $ts]; lappend keys [list $tag $j $q] }
        }
    }
    idx::say [format "see %s: round 0: %d runs (%d targets x %d decade charges x %d strike times), max step %g ps" \
        $cell [llength $jobs] [dict size $nl] [llength $dec] [llength $times] [expr {[dict get $o tmax] * 1e12}]]
    foreach k $keys c [runs $cell $o $ref $jobs] { {*}$apply $kinds H B {*}$k $c }
    # the scan of each target: from the last decade charge below its first
    # error (none: nothing to scan; qmin itself failing: below the range)
    foreach tag [dict keys $nl] {
        set first [worst B $tag [lindex $kinds 0] $js]
        foreach kind $kinds { set w [worst B $tag $kind $js]; if {$w ne "" && ($first eq "" || $w < $first)} { set first $w } }
        set S($tag) {}
        if {$first eq "" || $first <= $qmin} continue
        set q0 [expr {$first / 10}]
        for {set i 1} {1} {incr i} {
            if {$i % $perdec == 0} continue
            set q [expr {$q0 * pow(10, double($i) / $perdec)}]
            if {$q > $qmax} break
            lappend S($tag) $q
        }
    }
    # a kind's scan is over once its next scan charge reaches its smallest
    # failing charge (the scan ran everything below it)
    set over [list apply {{Sname Bname tag kind js} {
        upvar 1 $Sname S $Bname B
        set best [idx::see::worst B $tag $kind $js]
        expr {![llength $S($tag)] || ($best ne "" && [lindex $S($tag) 0] >= $best)}
    }}]
    set round 1
    while 1 {
        set jobs {}; set keys {}; set nscan 0
        foreach tag [dict keys $nl] {
            set all 1
            foreach kind $kinds { if {![{*}$over S B $tag $kind $js]} { set all 0 } }
            if {$all} continue
            set q [lindex $S($tag) 0]
            set S($tag) [lrange $S($tag) 1 end]
            incr nscan
            foreach ts $times j $js { lappend jobs [list [dict get $nl $tag] $q $ts]; lappend keys [list $tag $j $q] }
        }
        # bisection of the kinds whose scan is over
        set seen {}
        foreach tag [dict keys $nl] {
            foreach kind $kinds {
                set best [worst B $tag $kind $js]
                if {$best eq "" || ![{*}$over S B $tag $kind $js]} continue
                foreach ts $times j $js {
                    lassign $B($tag,$kind,$j) lo hi
                    # below qmin nothing is searched; a time whose lower
                    # end passed the worst top cannot be the worst
                    if {$lo == 0 || $lo >= $best} continue
                    set hi [expr {$hi eq "" ? $best : min($hi, $best)}]
                    if {$hi / $lo <= 1 + $res} continue
                    if {[dict exists $seen $tag,$j]} continue
                    dict set seen $tag,$j 1
                    set q [expr {sqrt($lo * $hi)}]
                    lappend jobs [list [dict get $nl $tag] $q $ts]; lappend keys [list $tag $j $q]
                }
            }
        }
        if {![llength $jobs]} break
        set el [expr {([clock milliseconds] - $t0) / 1000.0}]
        idx::say [format "see %s: round %d: %d runs (%d targets scanning, %d bisecting; %d done, %.0f s, %.2f runs/s)" \
            $cell $round [llength $jobs] $nscan [dict size $seen] $done $el [expr {$done / max($el, 1)}]]
        foreach k $keys c [runs $cell $o $ref $jobs] { {*}$apply $kinds H B {*}$k $c }
        incr round
    }
    set el [expr {([clock milliseconds] - $t0) / 1000.0}]
    set out [dict create]
    foreach tag [dict keys $nl] {
        foreach kind $kinds {
            set best [worst B $tag $kind $js]
            set bj [expr {$best eq "" ? "" : [lsearch -exact [lmap j $js { lindex $B($tag,$kind,$j) 1 }] $best]}]
            # the bracket of the worst: the lowest lower end of any time
            set lo [tcl::mathfunc::min {*}[lmap j $js { lindex $B($tag,$kind,$j) 0 }]]
            if {$best ne "" && $lo > $best} { set lo $best }
            # the critical charge: the failing end of the worst bracket; an
            # error at qmin itself: below the range
            if {$best ne "" && $lo == 0} { set best 0 }
            dict set out $tag $kind [list $best $bj [lmap j $js { set B($tag,$kind,$j) }] [list $lo $best]]
        }
    }
    idx::say [format "see %s: %d runs in %.0f s (%.2f runs/s), max step %g ps" $cell $done $el [expr {$done / max($el, 1)}] [expr {[dict get $o tmax] * 1e12}]]
    return [list $out $done $el]
}

# bracket RUNS KIND -> {lo hi}: hi the smallest charge of RUNS ({charge
# class} ...) giving the class KIND ("": none), lo the largest below it not
# giving it (0: none). A flip is an error; a run above hi tells nothing of
# the edge (a transient above a flip, an ok above a band).
proc idx::see::bracket {runs kind} {
    set hi ""
    foreach r $runs { lassign $r q c; if {[is_$kind $c] && ($hi eq "" || $q < $hi)} { set hi $q } }
    set lo 0
    foreach r $runs { lassign $r q c; if {![is_$kind $c] && $q > $lo && ($hi eq "" || $q < $hi)} { set lo $q } }
    return [list $lo $hi]
}

# worst BRACKETS TAG KIND JS -> the smallest failing charge over the strike
# times ("": none yet)
proc idx::see::worst {Bname tag kind js} {
    upvar 1 $Bname B
    set best ""
    foreach j $js {
        set hi [lindex $B($tag,$kind,$j) 1]
        if {$hi ne "" && ($best eq "" || $hi < $best)} { set best $hi }
    }
    return $best
}

# moved B1 B2 -> how far apart two critical charges can be, as a fraction,
# from their brackets {lo hi} (each charge lies in (lo, hi]): the larger of
# hi2/lo1 and hi1/lo2, less 1. None up to qmax at both steps, or below qmin
# at both, is no move; one of them alone is an unbounded move (-1).
proc idx::see::moved {b1 b2} {
    lassign $b1 l1 h1
    lassign $b2 l2 h2
    if {$h1 eq "" && $h2 eq ""} { return 0.0 }
    if {$h1 eq "" || $h2 eq ""} { return -1 }
    if {$l1 == 0 && $l2 == 0} { return 0.0 }
    if {$l1 == 0 || $l2 == 0} { return -1 }
    return [expr {max($h2 / $l1, $h1 / $l2) - 1}]
}

# settled MOVES -> 1 when every move (from moved) is under `dqmax`
proc idx::see::settled {moves} {
    variable dqmax
    foreach m $moves { if {$m < 0 || $m >= $dqmax} { return 0 } }
    return 1
}

# pct MOVE -> the move as printed ("unbounded" for one figure out of range)
proc idx::see::pct {m} { expr {$m < 0 ? "unbounded" : [format %.1f [expr {$m * 100}]]} }

# converge CELL O TARGETS KINDS -> {OUT RUNS SECONDS}: the time-step gate.
# qcrit at the maximum step tmax, then again at half the step: a target
# whose every critical charge moves by under `dqmax` (brackets compared,
# see moved) keeps its figures at the coarser step; the others are run
# again at half the step, up to `-halve` halvings (default nhalf). A
# target still moving after the last stops the run with one line: cell,
# HBT and its charges at each step (-unsettled report: its figures at the
# finest step, with "unsettled" {{STEP Q} ...}). OUT: as qcrit's, plus per target
# "step" (the step its figures were taken at) and "half" KIND {Q MOVE}
# (the charge at half that step and the move).
proc idx::see::converge {cell o targets {kinds {error flip}}} {
    variable dqmax
    set t0 [clock milliseconds]
    set s [dict get $o tmax]
    set nh [dict get $o halve]
    lassign [qcrit $cell $o $targets $kinds] prev n el
    dict for {tag -} $prev { dict set prev $tag step $s; set seq($tag) [list $s [dict get $prev $tag]] }
    if {$nh == 0} { return [list $prev $n $el] }
    set out [dict create]
    set open $targets
    for {set k 1} {$k <= $nh && [llength $open]} {incr k} {
        set s2 [expr {$s / 2}]
        set o2 $o; dict set o2 tmax $s2
        idx::say [format "see %s: time-step gate, halving %d of at most %d: %d targets at %g ps" $cell $k $nh [expr {[llength $open] / 2}] [expr {$s2 * 1e12}]]
        lassign [qcrit $cell $o2 $open $kinds] cur n2
        incr n $n2
        set still {}
        foreach {tag strikes} $open {
            lappend seq($tag) $s2 [dict get $cur $tag]
            set moves {}
            foreach kind $kinds { lappend moves [moved [lindex [dict get $prev $tag $kind] 3] [lindex [dict get $cur $tag $kind] 3]] }
            if {[settled $moves]} {
                set r [dict get $prev $tag]
                dict set r step $s
                foreach kind $kinds m $moves { dict set r half $kind [list [lindex [dict get $cur $tag $kind] 0] $m] }
                dict set out $tag $r
            } else { lappend still $tag $strikes }
        }
        set prev $cur
        dict for {tag -} $prev { dict set prev $tag step $s2 }
        set open $still
        set s $s2
    }
    if {[llength $open]} {
        set bad {}
        foreach {tag -} $open {
            foreach kind $kinds {
                set l {}
                foreach {st r} $seq($tag) { lappend l "[fc [lindex [dict get $r $kind] 0]] fC at [format %g [expr {$st * 1e12}]] ps" }
                # TAG: HBT with / as ., and @REACH for a shared strike
                lassign [split $tag @] h w
                lappend bad "[string map {. /} $h][expr {$w eq "" ? "" : " (shared, w = $w um)"}] $kind [join $l {, }]"
            }
        }
        set line "see $cell: critical charge not settled in the time step within $nh halving[expr {$nh == 1 ? "" : "s"}] (each must move it under [format %g [expr {$dqmax * 100}]] %): [join $bad {; }]"
        if {[dict get $o unsettled] eq "stop"} { idx::die $line }
        # -unsettled report (make see, make compare): the figure at the
        # finest step, marked as not settled with its charge at each step;
        # the table says so and NOT_YET_MET.md lists it
        idx::say "$line (reported as not settled)"
        foreach {tag -} $open {
            set r [dict get $prev $tag]
            dict set r step $s
            dict set r unsettled [lmap {st rr} $seq($tag) { list $st [lindex [dict get $rr [lindex $kinds 0]] 0] }]
            dict set out $tag $r
        }
    }
    set el [expr {([clock milliseconds] - $t0) / 1000.0}]
    # in the order of the targets
    set r [dict create]
    foreach {tag -} $targets { dict set r $tag [dict get $out $tag] }
    return [list $r $n $el]
}

# png FILE W H ROWS: an RGB PNG from ROWS (H lists of W {r g b} triples),
# written with Tcl's own zlib (no image library on the machine).
proc idx::png {file w h rows} {
    set raw ""
    foreach row $rows {
        append raw \x00
        foreach px $row { append raw [binary format ccc {*}$px] }
    }
    set chunk [list apply {{type data} {
        set c [binary format I [string length $data]]
        append c $type $data [binary format I [zlib crc32 $type$data]]
    }}]
    set png "\x89PNG\r\n\x1a\n"
    append png [{*}$chunk IHDR [binary format IIccccc $w $h 8 2 0 0 0]]
    append png [{*}$chunk IDAT [zlib compress $raw]]
    append png [{*}$chunk IEND ""]
    set tmp $file.tmp[pid]
    set f [open $tmp wb]; puts -nonewline $f $png; close $f
    file rename -force $tmp $file
}

# map CELL O HBT: class of every (strike time, charge) on a log grid of
# `mapper` charges a decade; returns {charges times classes-by-row}.
proc idx::see::map {cell o dev {perdec 3}} {
    variable qmin; variable qmax; variable done
    set t0 [clock milliseconds]
    set done 0
    set tag [string map {/ .} $dev]
    set nl [netlist $cell $tag [list $dev 1.0] [dict get $o mode] [dict get $o view]]
    set ref [reference $cell $o]
    set times [strike_times [dict get $o fclk]]
    set qs {}
    set n [expr {int(round(log10($qmax / $qmin) * $perdec))}]
    for {set i 0} {$i <= $n} {incr i} { lappend qs [expr {$qmin * pow(10, double($i) / $perdec)}] }
    set jobs {}
    foreach q $qs { foreach ts $times { lappend jobs [list $nl $q $ts] } }
    idx::say "see $cell map $dev: [llength $jobs] runs ([llength $qs] charges x [llength $times] strike times)"
    set cls [runs $cell $o $ref $jobs]
    set el [expr {([clock milliseconds] - $t0) / 1000.0}]
    idx::say [format "see %s map %s: %d runs in %.0f s" $cell $dev $done $el]
    set rows {}
    foreach q $qs { lappend rows [lrange $cls 0 [expr {[llength $times] - 1}]]; set cls [lrange $cls [llength $times] end] }
    return [list $qs $times $rows]
}

namespace eval idx::see { variable colours {ok {46 139 87} transient {240 200 40} flip {200 30 30} unsettled {120 60 160}} }

# map_png FILE MAP: one block per run, charge upwards, strike time to the
# right, grey lines between blocks.
proc idx::see::map_png {file m} {
    variable colours
    lassign $m qs times rows
    set bw 24; set bh 12
    set w [expr {[llength $times] * $bw + 1}]; set h [expr {[llength $qs] * $bh + 1}]
    set img {}
    for {set y 0} {$y < $h} {incr y} {
        set line {}
        set qi [expr {[llength $qs] - 1 - $y / $bh}]
        for {set x 0} {$x < $w} {incr x} {
            if {$y % $bh == 0 || $x % $bw == 0 || $qi < 0 || $x / $bw >= [llength $times]} { lappend line {160 160 160}; continue }
            lappend line [dict get $colours [lindex $rows $qi [expr {$x / $bw}]]]
        }
        lappend img $line
    }
    idx::png $file $w $h $img
}

# ps STEP -> a time step in ps, as printed
proc idx::see::ps {s} { format %g [expr {$s * 1e12}] }

proc idx::see::fc {q} {
    if {$q eq ""} { return ">[format %g [expr {$::idx::see::qmax * 1e15}]]" }
    if {$q == 0} { return "<[format %g [expr {$::idx::see::qmin * 1e15}]]" }
    return [format %.1f [expr {$q * 1e15}]]
}

# ---------------------------------------------------------------- layout

# centres CELL -> dict HBT {x y}: each npn13G2's emitter centre (the origin
# of its npn13g2_base cell) in um, from the .mag files the flow wrote,
# named as in the extracted netlist (M/SQ1).
proc idx::see::centres {cell} {
    set out [dict create]
    _centres $cell {} {1 0 0 0 1 0} out
    return $out
}

proc idx::see::magfile {cell} {
    foreach f [list [file join [idx::bdir $cell] mag $cell.mag] {*}[glob -nocomplain [file join $::idx::root build * mag $cell.mag]]] {
        if {[file exists $f]} { return $f }
    }
    idx::die "see: no layout $cell.mag under build/ (run make first)"
}

proc idx::see::_centres {cell path T outvar} {
    upvar $outvar out
    set txt [idx::slurp [magfile $cell]]
    # a file's coordinates are in 10 nm units, or 5 nm under "magscale 1 2"
    set u 1.0
    if {[regexp -line {^magscale (\d+) (\d+)$} $txt -> mn md]} { set u [expr {double($mn) / $md}] }
    set lines [split $txt \n]
    for {set i 0} {$i < [llength $lines]} {incr i} {
        if {![regexp {^use\s+(\S+)\s+(\S+)} [lindex $lines $i] -> sub inst]} continue
        set t {1 0 0 0 1 0}
        for {set k [expr {$i + 1}]} {$k < [llength $lines] && ![string match use* [lindex $lines $k]] && ![string match <<* [lindex $lines $k]]} {incr k} {
            if {[regexp {^transform\s+(.*)$} [lindex $lines $k] -> t]} break
        }
        lassign $t a b c d e f
        set t [list $a $b [expr {$c * $u}] $d $e [expr {$f * $u}]]
        # compose: parent T after child t (Magic: x' = a x + b y + c)
        lassign $T A B C D E F
        lassign $t a b c d e f
        set TT [list [expr {$A*$a + $B*$d}] [expr {$A*$b + $B*$e}] [expr {$A*$c + $B*$f + $C}] \
                     [expr {$D*$a + $E*$d}] [expr {$D*$b + $E*$e}] [expr {$D*$c + $E*$f + $F}]]
        if {[string match *npn13g2_base $sub]} {
            # in 10 nm units
            dict set out [join $path /] [list [expr {[lindex $TT 2] / 100.0}] [expr {[lindex $TT 5] / 100.0}]]
        } else {
            _centres $sub [concat $path [list $inst]] $TT out
        }
    }
}

# share CELL AT -> {HBT WEIGHT ...}: a strike at the centre of HBT AT
# deposits on every HBT the weight of the first paper's position term of
# its Equation (2), exp(-2 (d/w)^2), d the distance between centres. Read
# with x in units of 10 nm, the fitted width 197 gives w = 1.97 um, and
# Equation (2) then returns Table 1's 100 pJ peak at the stated 1.5 um
# (our reading; the paper does not give the unit). Weights below 1e-3 are
# dropped. REACH (um) overrides w (a stated alternative).
proc idx::see::share {cell at {reach 1.97}} {
    set c [centres $cell]
    if {![dict exists $c $at]} { idx::die "see $cell: no HBT named '$at' in the layout (known: [join [lsort [dict keys $c]] {, }])" }
    lassign [dict get $c $at] x0 y0
    set out {}
    dict for {n xy} $c {
        lassign $xy x y
        set w [expr {exp(-2.0 * (hypot($x - $x0, $y - $y0) / $reach) ** 2)}]
        if {$w >= 1e-3} { lappend out $n [format %.4g $w] }
    }
    return $out
}

# onset TIME-INDEX -> "N ps" after the CK rising edge (and the pulse peak)
proc idx::see::when {j fclk} {
    variable ntimes; variable taur; variable tauf
    if {$j eq ""} { return "-" }
    set on [expr {double($j) / $ntimes / $fclk * 1e12}]
    set pk [expr {$on + [peak] * 1e12}]
    # the peak's place in the clock: after the nearest CK rise (negative:
    # before it)
    set per [expr {1e12 / $fclk}]
    set ph [expr {fmod($pk, $per)}]
    if {$ph > $per / 2} { set ph [expr {$ph - $per}] }
    return [format "%.1f (peak %+.1f from a CK rise)" $on $ph]
}

# peak -> the time from the pulse onset to its peak (s)
proc idx::see::peak {} {
    variable taur; variable tauf
    return [expr {$taur * $tauf / ($tauf - $taur) * log($tauf / $taur)}]
}

# all CELL O: the per-HBT table of the core, every figure through the
# time-step gate (converge), and the map of the most sensitive HBT;
# reports/see_CELL.md and the PNG.
proc idx::see::all {cell o} {
    variable tmax; variable split; variable taur; variable tauf; variable vfrac; variable tail; variable res; variable dqmax; variable perdec
    set t0 [clock milliseconds]
    set devs [core $cell]
    set targets {}
    foreach dv $devs { lappend targets [string map {/ .} $dv] [list $dv 1.0] }
    # a figure no halving settles is reported, marked (tcl/compare.tcl too)
    dict set o unsettled report
    lassign [converge $cell $o $targets] r n el
    # every run read back (nothing changed): the figures of the run that made them
    set rf [file join [idx::bdir $cell see] see_[dict get $o corner].result]
    if {$n == 0 && [file exists $rf]} {
        set prev [string trim [idx::slurp $rf]]
        if {[dict exists $prev runs] && [dict exists $prev cores]} { lassign [list [dict get $prev runs] [dict get $prev seconds] [dict get $prev cores]] n el ncores }
    }
    if {![info exists ncores]} { set ncores [idx::cores] }
    set fclk [dict get $o fclk]
    set rows {}; set worst ""; set wq ""
    foreach dv $devs {
        set t [string map {/ .} $dv]
        lassign [dict get $r $t error] qe je
        lassign [dict get $r $t flip] qf jf
        if {$qe ne "" && ($wq eq "" || $qe < $wq)} { set wq $qe; set worst $dv }
        # (no "half" under -halve 0: no gate)
        lappend rows [list $dv $qe $je $qf $jf [dict get $r $t step] [expr {[dict exists $r $t half] ? [dict get $r $t half] : {error {"" -1} flip {"" -1}}}] \
            [expr {[dict exists $r $t unsettled] ? [dict get $r $t unsettled] : ""}]]
    }
    set res_lines [list "runs $n" "seconds [format %.0f $el]" "cores $ncores" "worst_hbt $worst" "qcrit_worst_fC [fc $wq]"]
    # per HBT, for the comparison table: HBT error-fC flip-fC step-ps
    idx::spit [file join [idx::bdir $cell see] qcrit_[dict get $o corner].txt] \
        "[join [lmap row $rows { lassign $row dv qe je qf jf st; list $dv [fc $qe] [fc $qf] [ps $st] }] \n]\n"
    set finer [lmap row $rows { if {[lindex $row 5] == [dict get $o tmax]} continue; format "%s %s ps" [lindex $row 0] [ps [lindex $row 5]] }]
    if {$worst eq ""} { idx::die "see $cell: no core HBT has an error up to [fc ""] fC" }
    set wmove [lindex [dict get [lindex $rows [lsearch -index 0 $rows $worst] 6] error] 1]
    lappend res_lines "worst_hbt_step_ps [ps [dict get $r [string map {/ .} $worst] step]]" "worst_hbt_halfstep_move_pct [pct $wmove]"
    # the map of the worst HBT, at its step
    set om $o; dict set om tmax [dict get $r [string map {/ .} $worst] step]
    set m [map $cell $om $worst]
    set png [file join $::idx::root reports see_${cell}_map.png]
    map_png $png $m
    lassign $m qs times mrows
    set total [expr {([clock milliseconds] - $t0) / 1000.0}]
    idx::spit [file join [idx::bdir $cell see] see_[dict get $o corner].result] "[join $res_lines \n]\n"

    set c [dict get $o corner]
    set md {}
    lappend md "# Critical charge per HBT: $cell" ""
    lappend md "Written by \`make see\` (tcl/see.tcl) from ngspice runs of the Magic RC-extracted netlist at the $c corner, VCC 3.0 V, clock [format %g [expr {$fclk/1e9}]] GHz (sine, 0.8 V differential peak to peak), 20 fF on each output. Reproduce: \`make see\`; one HBT: \`tclsh tcl/see.tcl qcrit $cell M/SQ1\`."
    lappend md ""
    lappend md "Strike: [expr {[dict get $o mode] eq "c" ? "all charge at the collector (to the substrate), as the first paper" : "the second paper's four-terminal sources (i_bp C to B, i_sp C to substrate, i_en E to C; i_cn = -(i_bp + i_sp + i_en)), collector charge Q split [dict get $split bp] / [dict get $split sp] / [dict get $split en] (base / substrate / emitter; ours: the papers give no numbers, the second paper finds the substrate share dominant)"}]; double exponential with tauR [format %g [expr {$taur*1e12}]] ps and tauF [format %g [expr {$tauf*1e12}]] ps (the third paper's typical values). npn13G2 as the kit sets it: sw_nqs = 0 (no excess-phase delay)."
    lappend md ""
    lappend md "Classes, against a strike-free run, from the differential output read 3/4 of a clock period after every CK rising edge; a reading is wrong when it is not on the strike-free side by [expr {int($vfrac*100)}] % of the strike-free value: **ok** none wrong; **transient** wrong readings, then the last $tail right again; **flip** the last $tail inverted (the feedback loop keeps the phase error); **unsettled** neither by the end (the run lasts until the pulse is below 5 % of the tail current, at least [expr {$::idx::see::post}] periods, then 150 ps and $tail readings more). An error is any class but ok."
    lappend md ""
    lappend md "Critical charge: the smallest collector charge Q giving an error (a flip), worst over [llength $times] strike times spread over one clock period, from [fc $::idx::see::qmin] to [fc ""] fC: one charge a decade, then from the decade below the first error a scan of $perdec charges a decade up to the first error at any strike time (the class need not grow with the charge: a tail HBT's flips come in bands, with ok charges above them), then bisection on a log scale to [format %g [expr {$res*100}]] %. Strike time: the pulse onset after the CK rising edge, in ps (its peak follows [format %.1f [expr {[peak] * 1e12}]] ps later)."
    lappend md ""
    lappend md "Time step: every critical charge is found again with the maximum time step halved; halving must move it by under [format %g [expr {$dqmax*100}]] %, the move taken from the two bisection brackets (the farthest ends apart, so a figure passes only if the move is under the limit whatever the charges within the brackets). Where it moves more, the HBT is run again at half that step, up to [dict get $o halve] halvings, and its figures are taken at the step whose halving moved them under the limit (the last column); an HBT still moving after the last halving is reported at the finest step as not settled, with its charge at each step, and NOT_YET_MET.md lists it (run alone, \`tclsh tcl/see.tcl qcrit\`, it stops with that line)."
    lappend md ""
    lappend md "| HBT | Qcrit error (fC) | worst strike onset (ps after CK rise) | Qcrit flip (fC) | worst strike onset for a flip (ps) | max time step (ps); at half of it: error / flip (fC), largest move (%) |"
    lappend md "|---|---|---|---|---|---|"
    set open {}
    foreach row $rows {
        lassign $row dv qe je qf jf st half un
        if {[llength $un]} {
            set seq [join [lmap x $un { format "%s fC at %s ps" [fc [lindex $x 1]] [ps [lindex $x 0]] }] {, }]
            lappend open "$cell $dv ($seq)"
            lappend md "| $dv | [fc $qe] | [when $je $fclk] | [fc $qf] | [when $jf $fclk] | [ps $st]: not settled ($seq) |"
            continue
        }
        lappend md "| $dv | [fc $qe] | [when $je $fclk] | [fc $qf] | [when $jf $fclk] | [ps $st]; [fc [lindex [dict get $half error] 0]] / [fc [lindex [dict get $half flip] 0]], [pct [lindex [dict get $half error] 1]] / [pct [lindex [dict get $half flip] 1]] |"
    }
    if {[llength $open]} { lappend md "" "Not settled in the time step (each halving still moves it by 3 % or more; NOT_YET_MET.md holds them): [join $open {; }]." }
    lappend md ""
    lappend md "Most sensitive HBT: **$worst**, [fc $wq] fC."
    lappend md ""
    lappend md "Time step: [expr {[llength $finer] ? "every HBT at [ps [dict get $o tmax]] ps but [join $finer {, }]" : "every HBT at [ps [dict get $o tmax]] ps"}] (halving moved each figure under [format %g [expr {$dqmax*100}]] %)."
    lappend md ""
    lappend md "## Strike time against the clock edge" ""
    lappend md "The first paper finds a strike at the rising clock edge worst. Here, per HBT, the worst onset is listed above; over the core:"
    set hist [dict create]
    foreach row $rows { set j [lindex $row 2]; if {$j ne ""} { dict incr hist $j } }
    lappend md ""
    lappend md "| strike onset (ps after CK rise) | HBTs whose error is worst there |"
    lappend md "|---|---|"
    foreach j [lsort -integer [dict keys $hist]] { lappend md "| [when $j $fclk] | [dict get $hist $j] |" }
    lappend md ""
    # the worst HBT's error threshold at every strike time (the bisection
    # brackets: a time dropped once its lower end passed the worst one's
    # upper end shows that lower end)
    lappend md "Error threshold of $worst at each strike time (fC; \">\" where the bisection stopped once this time could no longer be the worst):" ""
    lappend md "| strike onset (ps after CK rise) | Qcrit error (fC) |" "|---|---|"
    foreach br [lindex [dict get $r [string map {/ .} $worst] error] 2] ts $times {
        lassign $br lo hi
        set j [lsearch $times $ts]
        lappend md "| [when $j $fclk] | [expr {$hi ne "" && ($lo == 0 || $hi / $lo <= 1 + $res * 1.01) ? [fc [expr {$lo == 0 ? 0 : $hi}]] : ">[fc $lo]"}] |"
    }
    set ppk [format %.1f [expr {[peak] * 1e12}]]
    set pw [format %.0f [expr {($tauf * log(10) ) * 1e12}]]
    lappend md "" "Reading: the first paper's pulse lasts about 44 ps, under one 50 ps output period, so the clock phase it lands on decides; the third paper's time constants used here (peak $ppk ps after onset, above a tenth of the peak for about $pw ps more) spread one strike over several clock periods, so the strike time can matter far less here: compare the thresholds above across the period; the worst onset of every HBT is in the first table. Set \`-fclk\` or the pulse constants in tcl/see.tcl to compare at another ratio." ""
    lappend md "## Map of $worst" ""
    lappend md "!\[map\](see_${cell}_map.png)" ""
    lappend md "Columns: strike onset, [join [lmap j [lsort -integer [lmap x $times {lsearch $times $x}]] {format %.1f [expr {double($j)/$::idx::see::ntimes/$fclk*1e12}]}] {, }] ps after CK rise (left to right). Rows: Q from [fc [lindex $qs end]] fC (top) down to [fc [lindex $qs 0]] fC, three a decade. Colours: green ok, yellow transient, red flip, purple unsettled. The same map as text:"
    lappend md ""
    lappend md "| Q (fC) | [join [lmap j [lsort -integer [lmap x $times {lsearch $times $x}]] {format %.1f [expr {double($j)/$::idx::see::ntimes/$fclk*1e12}]}] { | }] |"
    lappend md "|---[string repeat |--- [llength $times]]|"
    for {set i [expr {[llength $qs] - 1}]} {$i >= 0} {incr i -1} {
        lappend md "| [format %.3g [expr {[lindex $qs $i]*1e15}]] | [join [lindex $mrows $i] { | }] |"
    }
    # run times go to a build log, never into a tracked file
    idx::spit [file join [idx::bdir $cell see] time.txt] [format "%d ngspice runs in %.0f s on %d cores (%.2f runs/s); make see %.0f s in all\n" $n $el $ncores [expr {double($n) / max($el, 1)}] $total]
    idx::spit [file join $::idx::root reports see_$cell.md] "[join $md \n]\n"
    # README: the table and the headline figures between the see markers
    set tbl [lrange $md [lsearch $md "| HBT *"] [expr {[lsearch $md "Most sensitive*"] - 1}]]
    set txt "Measured by `make see` (RC-extracted, [dict get $o corner], [format %g [expr {$fclk/1e9}]] GHz sine clock (common mode VCC - [idx::ck_off $cell] V, [idx::p ck_amp] V on each input), four-terminal strike; critical charge = smallest collector charge giving an error or a phase flip, worst over strike time, [format %g [expr {$res*100}]] %; each at a maximum time step whose halving moves it under [format %g [expr {$dqmax*100}]] %):\n\n[join $tbl \n]\nMost sensitive: $worst, [fc $wq] fC. Time step: [expr {[llength $finer] ? "[ps [dict get $o tmax]] ps but [join $finer {, }]" : "[ps [dict get $o tmax]] ps for all"}]. Runs already made are read back, so a rerun after no change takes seconds. Details: reports/see_$cell.md.\n"
    if {$cell eq "idx_div2"} { idx::readme_block see $txt }
    idx::say "see $cell: reports/see_$cell.md and reports/see_${cell}_map.png ([string trim [idx::slurp [file join [idx::bdir $cell see] time.txt]]])"
}

# proofs CELL: zero charge on every core HBT at once gives ok at every
# strike time; ten times one HBT's critical charge, at its worst time, is
# an error; an unknown HBT is refused with one line (tested by the caller).
proc idx::see::proofs {cell o dev} {
    set devs [core $cell]
    set all {}
    foreach dv $devs { lappend all $dv 1.0 }
    set nl [netlist $cell zero_all $all [dict get $o mode] [dict get $o view]]
    set ref [reference $cell $o]
    set times [strike_times [dict get $o fclk]]
    set cls [runs $cell $o $ref [lmap ts $times { list $nl 0 $ts }]]
    set bad [lsearch -all -not -exact $cls ok]
    if {[llength $bad]} { idx::die "see proof: zero charge on all [llength $devs] core HBTs gave [lsort -unique [lmap i $bad {lindex $cls $i}]] at [llength $bad] of [llength $times] strike times" }
    idx::say "see proof: zero charge on all [llength $devs] core HBTs: ok at all [llength $times] strike times"
    set tag [string map {/ .} $dev]
    lassign [qcrit $cell $o [list $tag [list $dev 1.0]] error] r
    lassign [dict get $r $tag error] qc j
    if {$qc eq "" || $qc == 0} { idx::die "see proof: $dev has no critical charge in range ([fc $qc] fC)" }
    set nl1 [netlist $cell $tag [list $dev 1.0] [dict get $o mode] [dict get $o view]]
    set c10 [runs $cell $o $ref [list [list $nl1 [expr {10 * $qc}] [lindex $times $j]]]]
    if {![is_error $c10]} { idx::die "see proof: 10 x Qcrit ([fc [expr {10*$qc}]] fC) on $dev gave '$c10', not an error" }
    idx::say "see proof: $dev Qcrit [fc $qc] fC; 10 x Qcrit at the same strike time: $c10 (an error)"
    idx::spit [file join [idx::bdir $cell see] proof.result] "proof_hbt $dev\nproof_qcrit_fC [fc $qc]\nproof_10x $c10\n"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    idx::kit
    set what [lindex $argv 0]
    set cell [lindex $argv 1]
    if {$cell eq ""} { idx::die "usage: tclsh tcl/see.tcl list|qcrit|map CELL [options] [HBT ...]" }
    idx::cdir $cell
    set o [idx::see::opts [lrange $argv 2 end]]
    switch -- $what {
        list {
            set c [expr {[dict get $o view] eq "ext" ? [idx::see::centres $cell] : {}}]
            foreach n [dict keys [idx::see::hbts $cell [dict get $o view]]] {
                puts [expr {[dict exists $c $n] ? [format "%-14s x %7.2f um  y %6.2f um" $n {*}[dict get $c $n]] : $n}]
            }
        }
        qcrit {
            set devs [dict get $o rest]
            if {![llength $devs]} { set devs [idx::see::core $cell] }
            set targets {}
            foreach dv $devs { lappend targets [string map {/ .} $dv] [list $dv 1.0] }
            lassign [idx::see::converge $cell $o $targets] r n el
            foreach dv $devs {
                set t [string map {/ .} $dv]
                set half [expr {[dict exists $r $t half] ? "  at half the step: [join [lmap k {error flip} { format "%s %s fC (%s %%)" $k [idx::see::fc [lindex [dict get $r $t half $k] 0]] [idx::see::pct [lindex [dict get $r $t half $k] 1]] }] {, }]" : ""}]
                puts [format "%-14s error %8s fC (time %s)  flip %8s fC (time %s)  max step %g ps%s" $dv \
                    [idx::see::fc [lindex [dict get $r $t error] 0]] [lindex [dict get $r $t error] 1] \
                    [idx::see::fc [lindex [dict get $r $t flip] 0]] [lindex [dict get $r $t flip] 1] \
                    [expr {[dict get $r $t step] * 1e12}] $half]
            }
        }
        map {
            set dv [lindex [dict get $o rest] 0]
            if {$dv eq ""} { idx::die "usage: tclsh tcl/see.tcl map CELL HBT" }
            set m [idx::see::map $cell $o $dv]
            idx::see::map_png [file join [idx::bdir $cell see] map_[string map {/ .} $dv].png] $m
            foreach q [lreverse [lindex $m 0]] row [lreverse [lindex $m 2]] { puts [format "%10.3g fC  %s" [expr {$q*1e15}] $row] }
        }
        all { idx::see::all $cell $o }
        run {
            # one strike: -q charge (C), -t onset after the CK rising edge (s)
            set dv [lindex [dict get $o rest] 0]
            if {$dv eq "" || [dict get $o q] eq ""} { idx::die "usage: tclsh tcl/see.tcl run CELL HBT -q CHARGE [-t ONSET]" }
            set nl [idx::see::netlist $cell [string map {/ .} $dv] [list $dv 1.0] [dict get $o mode] [dict get $o view]]
            set ref [idx::see::reference $cell $o]
            set ts [expr {$::idx::see::pre / [dict get $o fclk] + [dict get $o t]}]
            puts [idx::see::runs $cell $o $ref [list [list $nl [dict get $o q] $ts]]]
        }
        proofs { idx::see::proofs $cell $o [lindex [dict get $o rest] 0] }
        default { idx::die "see: '$what' unknown (allowed: list, qcrit, map, run, all, proofs)" }
    }
}
