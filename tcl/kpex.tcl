# klayout-pex as an independent check of the RC-extracted netlists (issue 17
# item 6; make kpex, not part of make test or CI).
#   tclsh tcl/kpex.tcl extract CELL  klayout-pex 2.5D RC of build/CELL/CELL.gds
#                                    -> build/CELL/CELL.kpex.spice
#   tclsh tcl/kpex.tcl compare       both netlists measured side by side
#                                    -> build/kpex/compare.result, reports/kpex.md
# extract runs tech/kpex/run_kpex.py in the venv KPEX_VENV (outside the tree; tech/kpex/mkvenv.sh)
# with the tech copy build/kpex/ihp-sg13g2_tech.pb.json (tech/kpex/techfix.py),
# then makes klayout-pex's netlist one the benches run (idx::kpex::post):
# build/CELL/CELL.rc.spice's .subckt name and port order, no `$` in a name
# (a comment to ngspice), only the cell's own pins, the rppd/rsil head
# resistance not counted twice and each resistor's bulk on its port.

if {[info procs ::idx::step_bench] eq ""} { source [file join [file dirname [info script]] flow.tcl] }
if {[info procs ::idx::lib::latch_deck] eq ""} { source [file join [file dirname [info script]] liberty.tcl] }

namespace eval idx::kpex {
    variable cells {idx_latch idx_div2}
    variable views {ext kpex}
    variable corners {typ slow}
    # the CK->Q point of the Liberty tables run on both netlists (ps, fF)
    variable ckq_tr 20
    variable ckq_ld 20
    variable resdev {rppd rsil rhigh}
}

proc idx::kpex::venv_python {} {
    if {![info exists ::env(KPEX_VENV)] || $::env(KPEX_VENV) eq ""} { idx::die "kpex: KPEX_VENV is not set (make kpex sets it: the venv lives outside the tree)" }
    set py [file join $::env(KPEX_VENV) bin python]
    if {![file executable $py]} { idx::die "kpex: $py missing: run make kpex (tech/kpex/mkvenv.sh makes it)" }
    return $py
}

# ---------------------------------------------------------------- extract

# the schematic for klayout-pex's LVS, flat: a schematic with subcircuits
# (idx_div2) keeps them in its LVS netlist, and klayout-pex then extracts
# the top cell's wires only
proc idx::kpex::cdl {cell out} {
    set sch [idx::schematic $cell]
    set txt [idx::slurp $sch]
    if {![regexp -line -nocase "^\\.subckt\\s+$cell\\s+(.*)\$" $txt -> p]} { idx::die "kpex $cell: no .subckt $cell in $sch" }
    idx::write_flat [idx::flatten $sch $cell] $out.flat $cell [regexp -all -inline {\S+} $p]
    idx::cdl $out.flat $out
}

proc idx::kpex::extract {cell} {
    set b [idx::bdir $cell]
    set gds $b/$cell.gds
    set rc $b/$cell.rc.spice
    foreach f [list $gds $rc] { if {![file exists $f]} { idx::die "kpex $cell: $f missing: run make build/$cell/lvs.ok" } }
    set tech [file join $idx::root build kpex ihp-sg13g2_tech.pb.json]
    if {![file exists $tech]} { idx::die "kpex $cell: $tech missing: run make kpex" }
    set py [venv_python]
    set d [idx::bdir $cell kpex]
    cdl $cell $d/$cell.cdl
    idx::say "kpex $cell: klayout-pex 2.5D RC of build/$cell/$cell.gds (its own LVS first)"
    set t0 [clock milliseconds]
    set log $d/run_kpex.log
    if {[idx::run $log $py [file join $idx::root tech kpex run_kpex.py] $tech $gds $cell $d/$cell.cdl $d]} {
        set txt [string trim [idx::slurp $log]]
        idx::die "kpex $cell: FAIL: [lindex [split $txt \n] end] (see build/$cell/kpex/run_kpex.log)"
    }
    set secs [expr {([clock milliseconds] - $t0) / 1000.0}]
    set raw [lindex [split [string trim [idx::slurp $log]] \n] end]
    lassign [post $cell $raw [ports $rc $cell]] txt info
    # rewritten only when its text changes: a new rc.spice with the same
    # pins reruns no bench on this netlist (make's rule for it)
    set f $b/$cell.kpex.spice
    if {![file exists $f] || [idx::slurp $f] ne $txt} { idx::spit $f $txt }
    dict set info seconds [format %.1f $secs]
    idx::spit $d/post.result "$info\n"
    idx::say [format "kpex %s: build/%s/%s.kpex.spice in %.1f s (%s)" $cell $cell $cell $secs [summary $info]]
}

proc idx::kpex::summary {info} {
    dict with info {}
    return "$pins extra pins made internal, $heads rppd/rsil head resistors ($head_ohm ohm in all) shorted, $bulks rppd/rsil bulk terminals moved onto their port"
}

# ports FILE CELL: the pins of .subckt CELL in FILE, in order
proc idx::kpex::ports {f cell} {
    set txt [string map {"\n+" " "} [idx::slurp $f]]
    if {![regexp -line -nocase "^\\.subckt\\s+$cell\\s+(.*)\$" $txt -> p]} { idx::die "kpex: no .subckt $cell in $f" }
    return [regexp -all -inline {\S+} $p]
}

# safe NAME: klayout-pex's names without `$` (`\$11.P0.Metal1` -> `_11.P0.Metal1`)
proc idx::kpex::safe {n} { string map [list "\\\$" _ "\$" _] $n }

# post CELL RAW PORTS -> {text info}: klayout-pex's netlist RAW as a netlist
# the benches run, with PORTS (build/CELL/CELL.rc.spice's) in their order.
proc idx::kpex::post {cell raw ports} {
    variable resdev
    set kports ""; set els {}; set in 0
    foreach l [idx::spice_lines $raw] {
        set w [regexp -all -inline {\S+} $l]
        set k [string tolower [lindex $w 0]]
        if {$k eq ".subckt" && [lindex $w 1] eq $cell} { set kports [lmap n [lrange $w 2 end] {safe $n}]; set in 1; continue }
        if {$in && $k eq ".ends"} break
        if {!$in || [string index $k 0] eq "."} continue
        set name [safe [lindex $w 0]]
        switch -- [string index $k 0] {
            r - c { lappend els [list $name [string toupper [string index $k 0]] [lmap n [lrange $w 1 2] {safe $n}] [lrange $w 3 end]] }
            x {
                set pos {}; set par {}
                foreach t [lrange $w 1 end] { if {[string first = $t] >= 0} { lappend par $t } else { lappend pos $t } }
                lappend els [list $name [lindex $pos end] [lmap n [lrange $pos 0 end-1] {safe $n}] $par]
            }
            default { idx::die "kpex $cell: element '[lindex $w 0]' of $raw is no R, C or device (X)" }
        }
    }
    if {$kports eq ""} { idx::die "kpex $cell: no .subckt $cell in $raw" }
    foreach p $ports {
        if {$p ni $kports} { idx::die "kpex $cell: klayout-pex's netlist has no pin $p (its pins: $kports; build/$cell/$cell.rc.spice's: $ports)" }
    }
    set extra [llength [lmap p $kports { if {$p in $ports} continue; set p }]]

    # the head: a resistor device's terminal lies on GatPoly, joined to the
    # Metal1 over it through the contacts (and the poly up to the body's
    # edge); the kit's rppd/rsil models already hold that resistance
    # (idx::rc_clean drops it from Magic's netlist), so every R with an end
    # on a resistor terminal or another GatPoly node is shorted
    set poly [dict create]
    foreach e $els {
        lassign $e name type nodes
        if {$type in $resdev} { foreach n [lrange $nodes 0 1] { dict set poly $n 1 } }
        foreach n $nodes { if {[string match *.GatPoly $n]} { dict set poly $n 1 } }
    }
    set heads {}; set keep {}; set hohm 0.0
    foreach e $els {
        lassign $e name type nodes par
        if {$type eq "R" && ([dict exists $poly [lindex $nodes 0]] || [dict exists $poly [lindex $nodes 1]])} {
            lappend heads $e
            set hohm [expr {$hohm + [lindex $par 0]}]
        } else { lappend keep $e }
    }
    # each group of shorted nodes goes by one name: a port, else a node off
    # the poly (the Metal1 the head's contacts land on)
    set hnets [idx::rnets [lmap e $heads { lreplace $e 1 1 R }]]
    set groups [dict create]
    dict for {n r} $hnets { dict lappend groups $r $n }
    set rep [dict create]
    dict for {r ns} $groups {
        set ps [lmap n $ns { if {$n ni $ports} continue; set n }]
        if {[llength $ps] > 1} { idx::die "kpex $cell: the rppd/rsil heads would short the ports [join $ps {, }]" }
        set off [lsort [lmap n $ns { if {[dict exists $poly $n]} continue; set n }]]
        set name [expr {[llength $ps] ? [lindex $ps 0] : ([llength $off] ? [lindex $off 0] : [lindex [lsort $ns] 0])}]
        foreach n $ns { dict set rep $n $name }
    }
    set els {}; set dropped 0
    foreach e $keep {
        lassign $e name type nodes par
        set nodes [lmap n $nodes { expr {[dict exists $rep $n] ? [dict get $rep $n] : $n} }]
        if {$type in {R C} && [lindex $nodes 0] eq [lindex $nodes 1]} { incr dropped; continue }
        lappend els [list $name $type $nodes $par]
    }

    # the bulk of each resistor device on the port of its net (klayout-pex
    # puts an rsil's bulk on its head; Magic's extresist left it floating)
    set nets [idx::rnets $els]
    set portof [dict create]
    foreach p $ports { dict set portof [idx::rnet $nets $p] $p }
    set bulks 0; set out {}
    foreach e $els {
        lassign $e name type nodes par
        if {$type in $resdev} {
            set bn [lindex $nodes 2]
            set r [idx::rnet $nets $bn]
            if {![dict exists $portof $r]} { idx::die "kpex $cell: $name ($type): its bulk $bn is on no port's net" }
            if {$bn ne [dict get $portof $r]} { lset nodes 2 [dict get $portof $r]; incr bulks }
        }
        switch -- $type {
            R - C { lappend out "$name [join $nodes] [join $par]" }
            default { lappend out "$name [join $nodes] $type [join $par]" }
        }
    }
    if {[string first \$ [join $out]] >= 0} { idx::die "kpex $cell: a `\$` is left in a name" }
    set info [dict create pins $extra heads [llength $heads] head_ohm [format %.2f $hohm] bulks $bulks dropped $dropped]
    set txt "* $cell: klayout-pex 0.6.12 2.5D RC extraction of build/$cell/$cell.gds (make kpex,
* tcl/kpex.tcl post): pins as build/$cell/$cell.rc.spice; [summary $info];
* $dropped R or C left with both ends on one node dropped.
.subckt $cell [join $ports]
[join $out \n]
.ends $cell
"
    return [list $txt $info]
}

# ---------------------------------------------------------------- compare

# model CELL VIEW -> dict: els (flat elements), nets (idx::rnets), devs
# ({name type nodes} of each kit device)
proc idx::kpex::model {cell view} {
    set f [file join [idx::bdir $cell] $cell.[dict get {ext rc kpex kpex} $view].spice]
    if {![file exists $f]} { idx::die "kpex compare: $f missing: run make kpex" }
    set els [idx::flatten $f $cell]
    set devs [lmap e $els { if {[lindex $e 1] in {R C}} continue; lrange $e 0 2 }]
    return [dict create els $els nets [idx::rnets $els] devs $devs file $f]
}

proc idx::kpex::net {m n} { idx::rnet [dict get $m nets] $n }

# terms M TYPE TERM WHERE: the nodes of terminal TERM (0-based) of the
# devices of TYPE whose terminals lie on the nets WHERE ({TERM NODE ...}:
# terminal TERM on the net of NODE; a NODE list: on any of them)
proc idx::kpex::terms {m type term where} {
    set out {}
    foreach d [dict get $m devs] {
        lassign $d name t nodes
        if {$t ne $type} continue
        set ok 1
        foreach {i ns} $where {
            set on [net $m [lindex $nodes $i]]
            if {$on ni [lmap n $ns {net $m $n}]} { set ok 0; break }
        }
        if {$ok} { lappend out [lindex $nodes $term] }
    }
    return $out
}

# cval VALUE -> fF
proc idx::kpex::cval {v} {
    set v [string tolower $v]
    if {![regexp {^([-0-9.e+]+)(f|p|a|n)?} $v -> num unit]} { return 0.0 }
    return [expr {$num * [dict get {f 1.0 p 1000.0 a 0.001 n 1e6 {} 1e15} $unit]}]
}

# caps M NODES -> {total signal {node fF ...}}: every capacitor once;
# signal: those with an end off the supplies (VCC, VEE, the substrate 0);
# a net's sum holds each capacitor with an end on it (to ground and
# coupling alike)
proc idx::kpex::caps {m nodes} {
    set tot 0.0; set sig 0.0; set per [dict create]
    set want [lmap n $nodes {net $m $n}]
    set sup [list [net $m VCC] [net $m VEE] 0]
    foreach n $nodes { dict set per $n 0.0 }
    foreach e [dict get $m els] {
        lassign $e name type ns par
        if {$type ne "C"} continue
        set c [cval [lindex $par 0]]
        set tot [expr {$tot + $c}]
        set hit [lsort -unique [list [net $m [lindex $ns 0]] [net $m [lindex $ns 1]]]]
        if {[lindex $hit 0] ni $sup || [lindex $hit end] ni $sup} { set sig [expr {$sig + $c}] }
        foreach n $nodes w $want { if {$w in $hit} { dict set per $n [expr {[dict get $per $n] + $c}] } }
    }
    return [list $tot $sig $per]
}

# rdeck NAME M PATHS -> one ngspice run (idx::spice_par) measuring the DC
# resistance of each path {key A B...} (KEY__I: to the I-th B): the
# netlist's R elements only (the capacitors and devices left out), 1 mA in
# at B and out at A, one path at a time; each net grounded at one node (no
# current flows there). A path with A = B is 0 and not run.
proc idx::kpex::rdeck {name m paths} {
    set ids [dict create]; set lines {}
    set id {n {
        upvar ids ids
        if {![dict exists $ids $n]} { dict set ids $n n[dict size $ids] }
        return [dict get $ids $n]
    }}
    set i 0
    foreach e [dict get $m els] {
        lassign $e - type nodes par
        if {$type ne "R"} continue
        lappend lines "R[incr i] [apply $id [lindex $nodes 0]] [apply $id [lindex $nodes 1]] [lindex $par 0]"
    }
    set i 0
    foreach r [lsort -unique [dict values [dict get $m nets]]] { lappend lines "RG[incr i] [apply $id $r] 0 1" }
    set ctl {}; set k 0; set zero {}
    foreach p $paths {
        set bs [lassign $p key a]
        if {![llength $bs]} { idx::die "kpex compare: [dict get $m file]: no device terminal found for $key" }
        set j 0
        foreach b $bs {
            set kk ${key}__[incr j]
            if {$a eq $b} { lappend zero $kk; continue }
            foreach n [list $a $b] { if {![dict exists [dict get $m nets] $n]} { idx::die "kpex compare: [dict get $m file]: $key: node $n is on no R element" } }
            if {[net $m $a] ne [net $m $b]} { idx::die "kpex compare: [dict get $m file]: $key: $a and $b are on different nets" }
            incr k
            lappend lines "I$k [apply $id $a] [apply $id $b] 0"
            lappend ctl "alter i$k dc=1m" "op" "let $kk = (v([apply $id $b]) - v([apply $id $a])) / 1m" "echo $kk = \$&$kk" "alter i$k dc=0"
        }
    }
    # (a netlist whose terminals all sit on the pins needs no run)
    if {!$k} { return [list {} $zero] }
    return [list [list $name typ "[join $lines \n]\n.option rshunt=1e12\n.control\n[join $ctl \n]\n.endc"] $zero]
}

# rmax RESULTS -> dict KEY -> the largest of KEY__I
proc idx::kpex::rmax {r} {
    set out [dict create]
    dict for {kk v} $r {
        if {![regexp {^(.*)__\d+$} $kk -> k]} continue
        if {![dict exists $out $k] || $v > [dict get $out $k]} { dict set out $k $v }
    }
    return $out
}

# the figures of each cell on one netlist: nets {node ...} (names: their
# names in the report) and paths {key A B ...}: the resistance from node A
# to each node B; a key's figure is the largest (a path to the farther of
# two loads). Nodes are found by the circuit, not by name, so that both
# netlists (whatever their node names) are measured at the same points.
proc idx::kpex::loads {m o} {
    lsort -unique [concat [terms $m rppd 0 [list 0 $o]] [terms $m rppd 1 [list 1 $o]]]
}
proc idx::kpex::latch_points {m} {
    set R {}
    foreach o {Q QN} d {DN D} x {QN Q} {
        set k [string tolower $o]
        lappend R [list r_${k}_load $o {*}[loads $m $o]]
        lappend R [list r_${k}_pass $o {*}[terms $m npn13G2 0 [list 0 $o 1 $d]]]
        lappend R [list r_${k}_store $o {*}[terms $m npn13G2 0 [list 0 $o 1 $x]]]
        # every device terminal on the net
        set far {}
        foreach dv [dict get $m devs] {
            foreach n [lindex $dv 2] { if {[net $m $n] eq [net $m $o]} { lappend far $n } }
        }
        lappend R [list r_${k}_far $o {*}[lsort -unique $far]]
    }
    lappend R [list r_bias_tail BIAS {*}[terms $m npn13G2 1 {1 BIAS}]]
    return [dict create nets {CK CKN Q QN D DN BIAS} paths $R]
}

# other_base M OUT OTHER: the base (on neither output) of the npns whose
# collector is on OUT: the master pass pair's base on the slave's output
proc idx::kpex::other_base {m out other} {
    foreach b [terms $m npn13G2 1 [list 0 $out]] {
        if {[net $m $b] ni [list [net $m $out] [net $m $other]]} { return $b }
    }
    return ""
}

proc idx::kpex::div_points {m} {
    # the master's outputs: the followers' bases (emitter on OUTP/OUTN)
    set mq [lindex [terms $m npn13G2 1 {2 OUTP}] 0]
    set mqn [lindex [terms $m npn13G2 1 {2 OUTN}] 0]
    # the slave's outputs: the bases of the master's pass pair (XM: DN = SQ
    # on the MQ side)
    set sq [other_base $m $mq $mqn]
    set sqn [other_base $m $mqn $mq]
    foreach v {mq mqn sq sqn} { if {[set $v] eq ""} { idx::die "kpex compare: idx_div2 ([dict get $m file]): no [string toupper $v] net found" } }
    # each latch's clock pair: base on CK/CKN, collector on the emitters of
    # the pairs whose collectors are that latch's outputs
    foreach l {M S} outs [list [list $mq $mqn] [list $sq $sqn]] {
        set em [terms $m npn13G2 2 [list 0 $outs]]
        foreach ck {CK CKN} {
            set bs [terms $m npn13G2 1 [list 1 $ck 0 $em]]
            if {[llength $bs] != 1} { idx::die "kpex compare: idx_div2 ([dict get $m file]): [llength $bs] clock bases of latch $l on $ck (want 1)" }
            dict set clk $l $ck [lindex $bs 0]
        }
    }
    set R {}
    foreach ck {CK CKN} {
        set k [string tolower $ck]
        lappend R [list r_${k}_slave $ck [dict get $clk S $ck]] [list r_${k}_master $ck [dict get $clk M $ck]]
    }
    # the slave's output to the master's pass base, from the farther load end
    foreach o [list $sq $sqn] k {sq sqn} {
        lappend R [list r_${k}_base [other_base $m [expr {$o eq $sq ? $mq : $mqn}] [expr {$o eq $sq ? $mqn : $mq}]] {*}[loads $m $o]]
    }
    return [dict create nets [list CK CKN $mq $mqn $sq $sqn] names {CK CKN MQ MQN SQ SQN} paths $R]
}

# measure: every figure of both cells on both netlists -> dict KEY VALUE
# (KEY: CELL.VIEW.figure)
proc idx::kpex::measure {} {
    variable cells; variable views; variable corners; variable ckq_tr; variable ckq_ld
    set d [idx::bdir kpex compare]
    set res [dict create]
    set runs {}; set what {}
    foreach cell $cells {
        foreach v $views {
            set m [model $cell $v]
            set pts [expr {$cell eq "idx_latch" ? [latch_points $m] : [div_points $m]}]
            set names [expr {[dict exists $pts names] ? [dict get $pts names] : [dict get $pts nets]}]
            lassign [caps $m [dict get $pts nets]] tot sig per
            dict set res $cell.$v.c_total $tot
            dict set res $cell.$v.c_signal $sig
            foreach n [dict get $pts nets] nm $names { dict set res $cell.$v.c_$nm [dict get $per $n] }
            lassign [rdeck r_${cell}_$v $m [dict get $pts paths]] run zero
            if {$run eq ""} {
                dict for {k val} [rmax [dict create {*}[concat {*}[lmap z $zero {list $z 0.0}]]]] { dict set res $cell.$v.$k $val }
                continue
            }
            lappend runs $run; lappend what [list r $cell $v $zero]
        }
    }
    foreach c $corners {
        foreach v $views {
            lappend runs [list ckq_${c}_$v $c [idx::lib::latch_deck idx_latch $c $ckq_tr $ckq_ld $v]]; lappend what [list ckq $c $v]
        }
    }
    idx::say "kpex compare: [llength $runs] ngspice runs on [idx::cores] cores (path resistances; idx_latch CK->Q at $ckq_tr ps / $ckq_ld fF, typ and slow)"
    foreach w $what r [idx::spice_par $d $runs "kpex compare"] {
        lassign $w kind a b zero
        if {$kind eq "r"} {
            foreach z $zero { dict set r $z 0.0 }
            dict for {k val} [rmax $r] { dict set res $a.$b.$k $val }
            continue
        }
        idx::lib::need $r {q_tr q_tf qn_tr qn_tf} "kpex compare: idx_latch CK->Q $a $b"
        set qr [expr {[dict get $r q_tr] * 1e12 - 600}]; set qf [expr {[dict get $r q_tf] * 1e12 - 1200}]
        set nf [expr {[dict get $r qn_tf] * 1e12 - 600}]; set nr [expr {[dict get $r qn_tr] * 1e12 - 1200}]
        foreach k {ckq_Q_rise ckq_Q_fall ckq_QN_rise ckq_QN_fall ckq_mean} x [list $qr $qf $nr $nf [expr {($qr + $qf + $nr + $nf) / 4}]] {
            dict set res idx_latch.$b.${k}_$a $x
        }
    }
    foreach c $corners {
        foreach v $views {
            set f [file join [idx::bdir idx_div2 div] toggle_${c}_$v.result]
            if {![file exists $f]} { idx::die "kpex compare: $f missing: run make kpex" }
            dict set res idx_div2.$v.fmax_$c [dict get [string trim [idx::slurp $f]] fmax_${c}_$v]
        }
    }
    return $res
}

# ---------------------------------------------------------------- report

proc idx::kpex::sha {f} { string range [lindex [exec sha1sum $f] 0] 0 11 }

proc idx::kpex::row {res cell key what corner unit fmt} {
    set e [dict get $res $cell.ext.$key]; set k [dict get $res $cell.kpex.$key]
    set dv [expr {abs($e) > 1e-9 ? [format %+.1f%% [expr {100.0 * ($k - $e) / $e}]] : "-"}]
    return "| $what | $corner | [format $fmt $e] | [format $fmt $k] | $dv |"
}

proc idx::kpex::report {res} {
    variable cells; variable ckq_tr; variable ckq_ld
    set L {}
    lappend L "# klayout-pex against the project's RC netlists" ""
    lappend L "Generated by \`make kpex\` (\`tclsh tcl/kpex.tcl compare\`, after \`tclsh tcl/kpex.tcl extract CELL\`" \
        "and \`tclsh tcl/divider.tcl toggle idx_div2 CORNER VIEW\`): do not edit. It reruns whenever" \
        "build/CELL/CELL.rc.spice changes. Issue 17 item 6: an independent check of the RC-extracted" \
        "netlists." ""
    lappend L "Netlists (columns):" ""
    foreach cell $cells {
        set info [string trim [idx::slurp [file join [idx::bdir $cell kpex] post.result]]]
        set rc [file join [idx::bdir $cell] $cell.rc.spice]
        set head [string trim [lindex [split [idx::slurp $rc] \n] 0]]
        lappend L "- **ext**, $cell: build/$cell/$cell.rc.spice (what the benches, the Liberty files and" \
            "  the reports use), sha1 [sha $rc];" \
            "  its first line: \"$head\"."
        lappend L "- **kpex**, $cell: build/$cell/$cell.kpex.spice, sha1 [sha [file join [idx::bdir $cell] $cell.kpex.spice]]:" \
            "  klayout-pex 0.6.12 \`kpex extract --pdk ihp-sg13g2 --2.5D --mode RC\` of build/$cell/$cell.gds" \
            "  (its LVS against the flat schematic matched first; its time in the build log); [summary $info]."
    }
    if {[catch {exec git -C $idx::root rev-parse --short HEAD} rev]} { set rev "(no git)" }
    lappend L "" "Run on the tree of commit $rev." "" "Both netlists run in the same decks (the same bench, corner and stimulus); the last" \
        "column is kpex against ext." ""
    lappend L "| figure | corner | ext | kpex | kpex vs ext |" "|---|---|---|---|---|"
    foreach c {typ slow} {
        lappend L [row $res idx_div2 fmax_$c "idx_div2 maximum toggle rate (GHz; \`tclsh tcl/divider.tcl toggle idx_div2 $c VIEW\`)" $c GHz %.0f]
    }
    foreach c {typ slow} {
        foreach k {ckq_Q_rise ckq_Q_fall ckq_QN_rise ckq_QN_fall ckq_mean} w {"Q rise" "Q fall" "QN rise" "QN fall" "mean of the four"} {
            lappend L [row $res idx_latch ${k}_$c "idx_latch CK->Q, $w (ps; the Liberty deck at $ckq_tr ps / $ckq_ld fF)" $c ps %.2f]
        }
    }
    lappend L "" "Capacitance (fF; every capacitor of the netlist, device subcircuits included; a net's figure" \
        "holds each capacitor with an end on the net, to ground and coupling alike; corner-free):" ""
    lappend L "| figure | corner | ext | kpex | kpex vs ext |" "|---|---|---|---|---|"
    foreach cell $cells nets {{CK CKN Q QN D DN BIAS} {CK CKN MQ MQN SQ SQN}} {
        lappend L [row $res $cell c_total "$cell total" - fF %.1f]
        lappend L [row $res $cell c_signal "$cell total less the capacitors between supplies (VCC, VEE, substrate)" - fF %.1f]
        foreach n $nets { lappend L [row $res $cell c_$n "$cell net $n" - fF %.2f] }
    }
    lappend L "" "Series resistance (ohm; DC, between two device terminals or a pin and a terminal: the" \
        "netlist's R elements only, 1 mA in at one end and out at the other; corner-free). Points" \
        "are found by the circuit, not by node name: a load end is the rppd terminal on the net, a" \
        "collector or base the npn13G2 terminal; the divider's MQ/MQN are the followers' bases, SQ/SQN" \
        "the master pass pair's other bases, a latch's clock pair the npns on CK/CKN whose" \
        "collectors are the emitters of that latch's output pairs." ""
    lappend L "| path | corner | ext | kpex | kpex vs ext |" "|---|---|---|---|---|"
    foreach cell $cells keys {{r_q_load r_q_pass r_q_store r_q_far r_qn_load r_qn_pass r_qn_store r_qn_far r_bias_tail}
                              {r_ck_slave r_ck_master r_ckn_slave r_ckn_master r_sq_base r_sqn_base}} {
        foreach k $keys { lappend L [row $res $cell $k "$cell [pathname $k]" - ohm %.2f] }
    }
    lappend L "" "## How the kpex netlist is made" "" \
        "- tech/kpex/requirements.txt pins klayout-pex and every package it installs;" \
        "  tech/kpex/mkvenv.sh makes the venv KPEX_VENV (outside the tree) from a Python 3.12 (KPEX_PYTHON, else python3.12)." \
        "- tech/kpex/techfix.py writes build/kpex/ihp-sg13g2_tech.pb.json, a copy of klayout-pex's" \
        "  installed tech JSON naming the emitter window EmWind 33/0 (klayout-pex's LVS joins the" \
        "  emitter to Metal1 through it; RC mode stops on a layer its tech does not name). The emitter" \
        "  terminal then lands on the Metal1 over it; the venv is not edited." \
        "- tech/kpex/run_kpex.py extracts a copy of the GDS without its subcells' labels (each became" \
        "  an extra pin and named the net's nodes) against the flat schematic (a schematic with" \
        "  subcircuits leaves the top cell's wires only), and fails unless klayout-pex's LVS matches." \
        "- tcl/kpex.tcl post: the rc.spice pin order, \`\$\` out of names, every R with an end on an" \
        "  rppd/rsil terminal (the contacts and poly of the head) shorted: the kit's models hold the" \
        "  head (the models' postsim=0 default), as idx::rc_clean does for Magic; each resistor's" \
        "  bulk on its port." "" \
        "Limits: the npn13G2's own contacts (base, collector: the Cont inside the device cell that" \
        "klayout-pex's tech does not name) are left out of the network; the device model holds them." \
        "The 2.5D capacitance is klayout-pex's analytic model, not a field solver."
    return "[join $L \n]\n"
}

proc idx::kpex::pathname {k} {
    return [dict get {
        r_q_load "Q pin to the farther load resistor end" r_qn_load "QN pin to the farther load resistor end"
        r_q_pass "Q pin to the pass-pair collector" r_qn_pass "QN pin to the pass-pair collector"
        r_q_store "Q pin to the storage-pair collector" r_qn_store "QN pin to the storage-pair collector"
        r_q_far "Q pin to the farthest device terminal on Q" r_qn_far "QN pin to the farthest device terminal on QN"
        r_bias_tail "BIAS pin to the tail HBT base"
        r_ck_slave "CK pin to the slave clock pair's base" r_ck_master "CK pin to the master clock pair's base"
        r_ckn_slave "CKN pin to the slave clock pair's base" r_ckn_master "CKN pin to the master clock pair's base"
        r_sq_base "slave Q (SQ), the farther load end, to the master pass base on SQ (master DN)"
        r_sqn_base "slave QN (SQN), the farther load end, to the master pass base on SQN (master D)"
    } $k]
}

proc idx::kpex::compare {} {
    set res [measure]
    set d [idx::bdir kpex]
    idx::spit $d/compare.result "[join [lmap {k v} $res {format "%s %s" $k $v}] \n]\n"
    # the report last: a run that fails before here changes no tracked file
    idx::spit [file join $idx::root reports kpex.md] [report $res]
    idx::say "kpex compare: reports/kpex.md (figures in build/kpex/compare.result)"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    lassign $argv what cell
    idx::kit
    switch -- $what {
        extract {
            if {$cell ni $idx::kpex::cells} { idx::die "kpex: cell '$cell' unknown (allowed: $idx::kpex::cells)" }
            idx::kpex::extract $cell
        }
        compare { idx::kpex::compare }
        default { idx::die "usage: tclsh tcl/kpex.tcl extract CELL | compare" }
    }
}
