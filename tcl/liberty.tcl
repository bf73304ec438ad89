# Liberty views of the Idivex library, characterised from ngspice runs of the
# RC-extracted netlists (build/CELL/CELL.rc.spice).
#   tclsh tcl/liberty.tcl CORNER [-out FILE] [-dir DECKDIR] [-fine]
# CORNER: typ or slow. Writes lib/idivex_CORNER_3p00V_27C.lib (library
# idivex_CORNER), or FILE; decks and logs land in build/lib/CORNER/ (or
# DECKDIR/CORNER). -fine: the accuracy reference (the former fixed small
# time steps, see idx::lib::numerics), into build/lib/CORNER-fine/. Pin
# order of every instance is read from the .subckt line of the extracted
# netlist, area from build/CELL/CELL.lef (else lef/CELL.lef), so a layout
# change needs only a rerun. IDX_JOBS: ngspice runs at a time;
# IDX_LIB_FRESH=1: rerun every deck (else a deck run before on the same
# netlists is read back).
#
# How each figure is measured (the same text goes into the file header):
# see idx::lib::header below.

if {[info procs ::idx::step_bench] eq ""} { source [file join [file dirname [info script]] flow.tcl] }

namespace eval idx::lib {
    # indices: input transition (ps, 20-80 % of the wire's swing) and load (fF
    # on each output wire)
    variable trans {5 20 50}
    variable loads {5 20 50}
    variable swing 0.3
    # maximum time step (ps) of every transient; fine 1: the old fixed steps
    variable tmax 1
    variable fine 0
    # the accuracy of these settings, measured against -fine (header text)
    variable accuracy " * - Accuracy of these settings, measured against the same decks at the
 *   former fixed steps (-fine) on the same RC-extracted netlists, every
 *   table of typ and slow: delays and transitions within 0.76 % (the
 *   largest: idx_efbuf INN->OUTN cell_rise at 5 ps / 5 fF, 0.653 against
 *   0.658 ps, slow); pin capacitance equal to 0.001 fF; leakage within
 *   0.004 %; setup/hold equal but at one table point a corner (D falling,
 *   D / CK transition typ 20/20 ps, slow 50/20 ps): one resolution step
 *   (0.29 ps) apart.
 *   Reproduce: tclsh tcl/liberty.tcl CORNER -fine -out F, then
 *   tclsh tcl/libdiff.tcl F lib/idivex_CORNER_3p00V_27C.lib.
"
    variable t0 [clock milliseconds]
    variable rowcells {idx_tap idx_fill_1 idx_fill_4}
    variable analog {idx_rload idx_pair idx_bleed idx_tail idx_bias}
    variable logic {idx_latch idx_efbuf idx_ef idx_div2}
}

proc idx::lib::progress {msg} {
    variable t0
    puts [format {[%6.1fs] liberty: %s} [expr {([clock milliseconds] - $t0) / 1000.0}] $msg]
    flush stdout
}

# ports CELL -> the pin names of the extracted netlist's top .subckt, in order.
proc idx::lib::ports {cell} {
    set f [file join $idx::root build $cell $cell.rc.spice]
    if {![file exists $f]} { idx::die "liberty: $f missing (run make)" }
    set txt [string map {"\n+" " "} [idx::slurp $f]]
    if {![regexp -line -nocase "^\\.subckt\\s+$cell\\s+(.*)\$" $txt -> p]} {
        idx::die "liberty: no .subckt $cell in build/$cell/$cell.rc.spice"
    }
    return [regexp -all -inline {\S+} $p]
}

# inst CELL MAP: the X line; MAP gives a net per pin name (missing pins: the
# lower-case pin name).
proc idx::lib::inst {cell map} {
    set nets {}
    foreach p [ports $cell] {
        if {[dict exists $map $p]} { lappend nets [dict get $map $p] } else { lappend nets [string tolower $p] }
    }
    return "X1 [join $nets] $cell"
}

# replica bias on its own supply (vccr), so its current is not the cell's.
proc idx::lib::bias {node} {
    return "VR vccr 0 [idx::p vcc]\n[string map {"IREF vcc " "IREF vccr "} [idx::replica $node]]"
}

# pwl V0 EDGES: EDGES = {t50_ps vnew ramp_ps ...}; a PWL source text.
proc idx::lib::pwl {v0 edges} {
    set pts [list 0 $v0]
    set v $v0
    foreach {t vn r} $edges {
        lappend pts [format %.4fp [expr {$t - $r / 2.0}]] $v [format %.4fp [expr {$t + $r / 2.0}]] $vn
        set v $vn
    }
    return "PWL([join $pts])"
}

proc idx::lib::ramp {t} { return [expr {$t / 0.6}] }

# The simulator settings of every deck. A transient takes steps of at most
# tmax ps (ngspice's own step control takes smaller ones on the edges), with
# the KLU solver, and keeps only the vectors it measures. -fine (the accuracy
# reference) runs each deck as before: a fixed ceiling of FINE ps (0.1-0.5,
# ngspice's default maximum step for `tran FINE TSTOP`), the default solver,
# every vector kept.
# ddir CORNER: where the decks and logs go (-dir, or build/lib/CORNER;
# build/lib/CORNER-fine for -fine)
namespace eval idx::lib { variable decks "" }
proc idx::lib::ddir {corner} {
    variable decks; variable fine
    set c [expr {$fine ? "$corner-fine" : $corner}]
    if {$decks eq ""} { return [idx::bdir lib $c] }
    set d [file join $decks $c]
    file mkdir $d
    return $d
}

proc idx::lib::options {} {
    variable fine
    return [expr {$fine ? ".option rshunt=1e12" : ".option rshunt=1e12 klu"}]
}
proc idx::lib::tran {tstop finestep saves} {
    variable fine; variable tmax
    if {$fine} { return "tran ${finestep}p ${tstop}p" }
    return "save $saves\ntran ${tmax}p ${tstop}p 0 ${tmax}p"
}

proc idx::lib::need {m keys what} {
    foreach k $keys {
        if {![dict exists $m $k]} { idx::die "liberty: $what: no figure $k (see the deck's log)" }
    }
}

# run DIR LABEL RUNS: spice_par with progress.
# A deck whose text (name line aside) equals one already run in DIR with
# exit 0 is not run again: its log is read (set IDX_LIB_FRESH=1 to rerun all).
namespace eval idx::lib { variable cache ""; variable ndecks 0 }
proc idx::lib::cache_index {dir} {
    variable cache
    if {$cache ne ""} return
    set cache [dict create]
    if {[info exists ::env(IDX_LIB_FRESH)] && $::env(IDX_LIB_FRESH) ne "" && $::env(IDX_LIB_FRESH) ne "0"} return
    foreach c [glob -nocomplain -directory $dir *.cir] {
        set n [file rootname $c]
        if {![file exists $n.rc] || [string trim [idx::slurp $n.rc]] ne "0" || ![file exists $n.log]} continue
        if {[file mtime $n.log] < [file mtime $c]} continue
        set body [join [lrange [split [idx::slurp $c] \n] 1 end] \n]
        # a result is reused only if it is newer than every netlist the
        # deck includes (a re-extracted cell must be characterised again)
        set stale 0
        foreach {- f} [regexp -all -inline -line {^\.include\s+(\S+)} $body] {
            if {[file exists $f] && [file mtime $f] > [file mtime $n.log]} { set stale 1 }
        }
        if {$stale} continue
        dict set cache $body $n.log
    }
}
proc idx::lib::run {dir label runs} {
    variable cache
    cache_index $dir
    set todo {}; set from {}
    foreach r $runs {
        lassign $r name corner body
        lassign [idx::corner $corner] h rr c
        set key ".lib cornerHBT.lib $h\n.lib cornerRES.lib $rr\n.lib cornerCAP.lib $c\n$body\n.end\n"
        if {[dict exists $cache $key]} { lappend from [dict get $cache $key] } else { lappend from ""; lappend todo $r }
    }
    variable ndecks
    set nb [expr {[llength $runs] - [llength $todo]}]
    if {![llength $todo]} { progress "$label: read back ($nb decks already run)"; set silent 1 } else {
        progress "$label: [llength $todo] ngspice decks on [idx::cores] cores[expr {$nb ? " ($nb already run: read back)" : ""}]"
        set silent 0
    }
    set res [expr {[llength $todo] ? [idx::spice_par $dir $todo] : {}}]
    incr ndecks [llength $todo]
    set out {}; set i 0
    foreach r $runs f $from {
        if {$f eq ""} {
            lappend out [lindex $res $i]; incr i
            set name [lindex $r 0]
            set c [file join $dir $name.cir]
            dict set cache [join [lrange [split [idx::slurp $c] \n] 1 end] \n] [file join $dir $name.log]
        } else {
            set m [dict create]
            foreach {- kk v} [regexp -all -inline -line {^\s*([a-z_0-9]+)\s*=\s*([-+0-9.eE]+)} [idx::slurp $f]] { dict set m $kk $v }
            lappend out $m
        }
    }
    if {!$silent} { progress "$label: done ($ndecks decks run so far)" }
    return $out
}

# --------------------------------------------------------------- latch

# CK->Q/QN deck at CK transition TR (ps) and load LD (fF): CK high (D=0), low
# at 300 ps (D rises at 450), high at 600 (Q rises, QN falls), low at 900
# (D falls at 1050), high at 1200 (Q falls, QN rises). VIEW: the netlist
# (idx::dut; tcl/kpex.tcl runs the same deck on kpex).
proc idx::lib::latch_deck {cell corner tr ld {view ext}} {
    variable swing
    set v [idx::p vcc]
    lassign [idx::ck_levels $cell $v] ckh ckl
    set dh $v; set dl [expr {$v - $swing}]
    set r [ramp $tr]; set rd [ramp 20]
    set ck  [pwl $ckh [list 300 $ckl $r 600 $ckh $r 900 $ckl $r 1200 $ckh $r]]
    set ckn [pwl $ckl [list 300 $ckh $r 600 $ckl $r 900 $ckh $r 1200 $ckl $r]]
    set d   [pwl $dl [list 450 $dh $rd 1050 $dl $rd]]
    set dn  [pwl $dh [list 450 $dl $rd 1050 $dh $rd]]
    set body [string cat [idx::dut $cell $view] "\n" [inst $cell {VEE 0 BIAS vb}] "
V1 vcc 0 $v
[bias vb]
VD d 0 $d
VDN dn 0 $dn
VCK ck 0 $ck
VCKN ckn 0 $ckn
CQ q 0 ${ld}f
CQN qn 0 ${ld}f
[options]
.control
[tran 1500 0.2 {v(q) v(qn) i(v1)}]
meas tran isup avg i(v1) from=0 to=1500p
" [meas_edges q 540p 1140p 550p 1150p] [meas_edges qn 1140p 540p 1150p 550p] {
.endc
}]
    return $body
}

# meas_edges NODE TLO THI TR TF: levels of v(NODE) at TLO (low) and THI (high),
# read before any input ramp of the edge starts (ramps are at most 84 ps),
# then its 50 % rise crossing after TR and fall crossing after TF, and the
# 20-80 % transition times.
proc idx::lib::meas_edges {n tlo thi tr tf} {
    return [string map [list @N $n @TLO $tlo @THI $thi @TR $tr @TF $tf] {
meas tran @N_lo find v(@N) at=@TLO
meas tran @N_hi find v(@N) at=@THI
let @N_50 = (@N_lo + @N_hi) / 2
let @N_20 = @N_lo + 0.2 * (@N_hi - @N_lo)
let @N_80 = @N_lo + 0.8 * (@N_hi - @N_lo)
meas tran @N_tr when v(@N)=$&@N_50 rise=1 from=@TR
meas tran @N_tf when v(@N)=$&@N_50 fall=1 from=@TF
meas tran @N_sr trig v(@N) val=$&@N_20 rise=1 from=@TR targ v(@N) val=$&@N_80 rise=1 from=@TR
meas tran @N_sf trig v(@N) val=$&@N_80 fall=1 from=@TF targ v(@N) val=$&@N_20 fall=1 from=@TF
}]
}

# setup/hold deck: CK transition TC, D transition TD (ps); CK high (D = old)
# until its fall at 300 ps, D's crossing at 300 + OFF ps to the new value
# (DIR rise: 0 -> 1), CK high again at 700 ps; Q - QN read at 690 ps.
proc idx::lib::sh_deck {cell tc td dir off} {
    variable swing
    set v [idx::p vcc]
    lassign [idx::ck_levels $cell $v] ckh ckl
    set dh $v; set dl [expr {$v - $swing}]
    if {$dir eq "rise"} { set a $dl; set b $dh } else { set a $dh; set b $dl }
    set r [ramp $tc]; set rd [ramp $td]
    # the CK fall at tck: the first input ramp starts 10 ps after the
    # start (the circuit rests at its operating point until then), so a deck
    # simulates no idle time (-fine: tck = 300 ps for every offset, as before)
    variable fine
    set tck [expr {$fine ? 300 : 10 + max($r / 2.0, $rd / 2.0 - $off)}]
    set tck [format %.4f $tck]
    set td50 [expr {$tck + $off}]
    set tend [expr {$tck + 395}]; set tread [expr {$tck + 390}]
    return [string cat [idx::dut $cell ext] "\n" [inst $cell {VEE 0 BIAS vb}] "
V1 vcc 0 $v
[bias vb]
VD d 0 [pwl $a [list $td50 $b $rd]]
VDN dn 0 [pwl $b [list $td50 $a $rd]]
VCK ck 0 [pwl $ckh [list $tck $ckl $r [expr {$tck + 400}] $ckh $r]]
VCKN ckn 0 [pwl $ckl [list $tck $ckh $r [expr {$tck + 400}] $ckl $r]]
CQ q 0 20f
CQN qn 0 20f
[options]
.control
[tran $tend 0.2 {v(q) v(qn)}]
let dq = v(q) - v(qn)
meas tran dqend find dq at=${tread}p
.endc
"]
}

# setup_hold CELL CORNER DIR -> dict {setup|hold,tc,td value}: bisection, all
# table points in parallel. Setup: D must change at least this long before
# CK falls for the new value to be held (|Q-QN| > 0.2 V with the right sign);
# hold: D may change no earlier than this after CK falls for the old value to
# be held. Bisection from -150..150 ps until the interval is 0.5 ps or less
# (300/1024 = 0.29 ps: the resolution).
proc idx::lib::setup_hold {cell corner} {
    variable trans
    set d [ddir $corner]
    set st {}
    foreach dir {rise fall} {
        foreach kind {setup hold} {
            foreach tc $trans {
                foreach td $trans { dict set st [list $dir $kind $tc $td] {-150.0 150.0} }
            }
        }
    }
    # both directions' searches run side by side: 18 decks a step
    set it 0
    while {1} {
        # setup and hold searches that ask for the same deck share one run
        set runs {}; set keys {}; set seen {}
        dict for {k lh} $st {
            lassign $lh lo hi
            if {$hi - $lo <= 0.5} continue
            lassign $k dir kind tc td
            set mid [expr {($lo + $hi) / 2.0}]
            set sig [list $dir $tc $td $mid]
            if {![dict exists $seen $sig]} {
                dict set seen $sig [llength $runs]
                set name [format "sh_%s_%s_%s_%d_%d" $dir $tc $td $it [llength $runs]]
                lappend runs [list $name $corner [sh_deck $cell $tc $td $dir $mid]]
            }
            lappend keys $k $mid [dict get $seen $sig]
        }
        if {![llength $runs]} break
        incr it
        set res [run $d "$cell setup/hold (D rise and fall), bisection step $it of [expr {int(ceil(log(300 / 0.5) / log(2)))}]" $runs]
        foreach {k mid j} $keys {
            set m [lindex $res $j]
            need $m dqend "$cell setup/hold"
            set sign [expr {[lindex $k 0] eq "rise" ? 1 : -1}]
            set dq [expr {$sign * [dict get $m dqend]}]
            lassign [dict get $st $k] lo hi
            if {[lindex $k 1] eq "setup"} {
                # true side (new value captured) is lo
                if {$dq > 0.2} { set lo $mid } else { set hi $mid }
            } else {
                # true side (old value kept) is hi
                if {$dq < -0.2} { set hi $mid } else { set lo $mid }
            }
            dict set st $k [list $lo $hi]
        }
    }
    # a search that ended at a bound found no boundary
    set out {}
    dict for {k lh} $st {
        lassign $lh lo hi
        lassign $k dir kind tc td
        if {$kind eq "setup"} {
            if {$lo <= -149} { idx::die "liberty: $cell setup (D $dir, $tc/$td ps) not found in -150..150 ps" }
            dict set out $dir [list $kind $tc $td] [expr {-$lo}]
        } else {
            if {$hi >= 149} { idx::die "liberty: $cell hold (D $dir, $tc/$td ps) not found in -150..150 ps" }
            dict set out $dir [list $kind $tc $td] $hi
        }
    }
    return $out
}

# --------------------------------------------------------------- efbuf

# INP rises (INN falls) at 200 ps, back at 600 ps. CELL idx_efbuf, or
# idx_ef twice as such a pair (IN/OUT of X1 on inp/outp, of X2 on inn/outn).
proc idx::lib::efbuf_deck {cell tr ld} {
    variable swing
    set v [idx::p vcc]
    set h $v; set l [expr {$v - $swing}]
    set r [ramp $tr]
    set x [inst $cell {VEE 0 BIAS vb IN inp OUT outp}]
    if {$cell eq "idx_ef"} { append x "\n[string map {"X1 " "X2 "} [inst $cell {VEE 0 BIAS vb IN inn OUT outn}]]" }
    return [string cat [idx::dut $cell ext] "\n" $x "
V1 vcc 0 $v
[bias vb]
VP inp 0 [pwl $l [list 200 $h $r 600 $l $r]]
VN inn 0 [pwl $h [list 200 $l $r 600 $h $r]]
CP outp 0 ${ld}f
CN outn 0 ${ld}f
[options]
.control
[tran 1000 0.1 {v(outp) v(outn) i(v1)}]
meas tran isup avg i(v1) from=0 to=1000p
" [meas_edges outp 120p 520p 150p 550p] [meas_edges outn 520p 120p 550p 150p] {
.endc
}]
}

# --------------------------------------------------------------- div2

# CK/CKN trapezoids (the divider's clock levels, idx::ck_levels), period
# 400 ps: CK falls at 200 + 400k ps, rises at 400 + 400k ps, up to the end
# of the run. The divider settles from its operating point until div_t0;
# levels (min and max) and supply current are read over the output period
# from div_t0; edges are timed from div_from, 100 ps before a CK edge (an
# output change, with an input ramp of up to 84 ps and its own transition,
# never straddles it): the next rise and fall of each output, both within
# the 900 ps to div_stop. A transition is searched from 100 ps before its
# own 50 % crossing: the output dips by a fifth of its swing at the CK edge
# it does not follow, which a search from a fixed time took for the edge's
# start (the file before read 209 and -780 ps there).
namespace eval idx::lib {
    variable div_t0 1900
    variable div_from 1900
    variable div_stop 2800
}
proc idx::lib::div_edges {} {
    variable div_stop
    set e {}
    for {set k 0} {400 * $k + 200 < $div_stop} {incr k} { lappend e [expr {200 + 400 * $k}] fall [expr {400 + 400 * $k}] rise }
    return $e
}

proc idx::lib::div_deck {cell tr ld} {
    variable div_t0; variable div_from; variable div_stop
    set v [idx::p vcc]
    lassign [idx::ck_levels $cell $v] h l
    set r [ramp $tr]
    set ck {}; set ckn {}
    foreach {t k} [div_edges] {
        if {$k eq "fall"} { lappend ck $t $l $r; lappend ckn $t $h $r } else { lappend ck $t $h $r; lappend ckn $t $l $r }
    }
    set w "from=${div_t0}p to=[expr {$div_t0 + 800}]p"
    return [string cat [idx::dut $cell ext] "\n" [inst $cell {VEE 0 BIAS bias}] "
V1 vcc 0 $v
VCK ck 0 [pwl $h $ck]
VCKN ckn 0 [pwl $l $ckn]
CP outp 0 ${ld}f
CN outn 0 ${ld}f
[options]
.control
[tran $div_stop 0.5 {v(outp) v(outn) i(v1)}]
meas tran isup avg i(v1) $w
" [string map [list @N outp @W $w] {
meas tran @N_lo min v(@N) @W
meas tran @N_hi max v(@N) @W
}] [string map [list @N outn @W $w] {
meas tran @N_lo min v(@N) @W
meas tran @N_hi max v(@N) @W
}] [string map [list @N outp @F ${div_from}p] $::idx::lib::divm] [string map [list @N outn @F ${div_from}p] $::idx::lib::divm] {
.endc
}]
}
set idx::lib::divm {
let @N_50 = (@N_lo + @N_hi) / 2
let @N_20 = @N_lo + 0.2 * (@N_hi - @N_lo)
let @N_80 = @N_lo + 0.8 * (@N_hi - @N_lo)
meas tran @N_tr when v(@N)=$&@N_50 rise=1 from=@F
meas tran @N_tf when v(@N)=$&@N_50 fall=1 from=@F
let @N_ra = @N_tr - 100e-12
let @N_fa = @N_tf - 100e-12
meas tran @N_sr trig v(@N) val=$&@N_20 rise=1 from=$&@N_ra targ v(@N) val=$&@N_80 rise=1 from=$&@N_ra
meas tran @N_sf trig v(@N) val=$&@N_80 fall=1 from=$&@N_fa targ v(@N) val=$&@N_20 fall=1 from=$&@N_fa
}

# div_delay T: the last clock edge before T (s) -> {delay_ps edge}
proc idx::lib::div_delay {t} {
    set tp [expr {$t * 1e12}]
    set best ""
    foreach {e k} [div_edges] { if {$e < $tp} { set best [list [expr {$tp - $e}] $k] } }
    return $best
}

# --------------------------------------------------------------- capacitance / DC

# ac_cap CELL LEVELS PIN EXTRA: pin capacitance (fF) at 1 GHz with every pin in
# LEVELS (dict pin -> DC volts) held by a source, PIN with ac 1 V.
proc idx::lib::cap_deck {cell levels pin extra} {
    set map {VEE 0}
    set src ""
    dict for {p lv} $levels {
        set n [string tolower $p]
        dict set map $p $n
        append src "V_$n $n 0 DC $lv[expr {$p eq $pin ? " AC 1" : ""}]\n"
    }
    set pn [string tolower $pin]
    return [string cat [idx::dut $cell ext] "\n" [inst $cell $map] "
$src$extra
[options]
.control
ac lin 1 1e9 1e9
let cpin = abs(imag(i(v_$pn))) / (2 * pi * 1e9) * 1e15
echo cap_$pn = \$&cpin
op
let isup = -i(v_vcc)
echo isup = \$&isup
.endc
"]
}

# --------------------------------------------------------------- characterise

proc idx::lib::fmt {l} { return [join [lmap x $l {format %.3f $x}] ", "] }

# group NAME CORNER -> the decks {name corner body} of one group of table
# runs; analog_what: what each deck of the analog group measures.
proc idx::lib::group {g corner} {
    variable trans; variable loads; variable swing
    set v [idx::p vcc]
    set runs {}
    switch -- $g {
        latch { foreach tr $trans { foreach ld $loads { lappend runs [list lat_${tr}_$ld $corner [latch_deck idx_latch $corner $tr $ld]] } } }
        ef    { foreach tr $trans { foreach ld $loads { lappend runs [list ef_${tr}_$ld $corner [efbuf_deck idx_efbuf $tr $ld]] } } }
        ef1   { foreach tr $trans { foreach ld $loads { lappend runs [list ef1_${tr}_$ld $corner [efbuf_deck idx_ef $tr $ld]] } } }
        div   { foreach tr $trans { foreach ld $loads { lappend runs [list div_${tr}_$ld $corner [div_deck idx_div2 $tr $ld]] } } }
        latch_cap {
            lassign [idx::ck_levels idx_latch $v] ckh ckl
            set lv [dict create VCC $v D $v DN [expr {$v - $swing}] CK $ckh CKN $ckl]
            foreach p {D DN CK CKN} { lappend runs [list cap_latch_$p $corner [cap_deck idx_latch $lv $p "[bias bias]\nCQ q 0 1f\nCQN qn 0 1f"]] }
        }
        ef_cap {
            set lv [dict create VCC $v INP $v INN [expr {$v - $swing}]]
            foreach p {INP INN} { lappend runs [list cap_ef_$p $corner [cap_deck idx_efbuf $lv $p "[bias bias]\nCP outp 0 1f\nCN outn 0 1f"]] }
        }
        ef1_cap { lappend runs [list cap_ef1_IN $corner [cap_deck idx_ef [dict create VCC $v IN $v] IN "[bias bias]\nCO out 0 1f"]] }
        div_cap {
            lassign [idx::ck_levels idx_div2 $v] ckh ckl
            set lv [dict create VCC $v CK $ckh CKN $ckl]
            foreach p {CK CKN} { lappend runs [list cap_div_$p $corner [cap_deck idx_div2 $lv $p "CP outp 0 1f\nCN outn 0 1f"]] }
        }
        analog {
            set what {}
            # rload: outputs at VCC - swing/2 (the load's mid level)
            foreach p {OP ON} {
                lappend runs [list cap_rload_$p $corner [cap_deck idx_rload [dict create VCC $v OP [expr {$v - $swing / 2}] ON [expr {$v - $swing / 2}]] $p ""]]
                lappend what rload $p
            }
            # tail: T at VCC - 1.7 V, base from the replica
            lappend runs [list cap_tail_T $corner [cap_deck idx_tail [dict create VCC $v T [expr {$v - 1.7}]] T [bias bias]]]
            lappend what tail T
            # pair: bases at the latch clock levels, collectors at VCC - swing/2,
            # emitters sunk by an ideal 1.5 mA (the tail current)
            set pl [dict create VCC $v B1 [expr {$v - 0.8}] B2 [expr {$v - 1.1}] C1 [expr {$v - $swing / 2}] C2 [expr {$v - $swing / 2}]]
            foreach p {B1 B2 C1 C2} {
                lappend runs [list cap_pair_$p $corner [cap_deck idx_pair $pl $p "IE e 0 [idx::s idx_tail itail]m"]]
                lappend what pair $p
            }
            # bleed: its heads at a latch's emitter levels (SP, SS), the
            # bleed's own drop (about 0.1 V) between them
            set bl [dict create VCC $v A [expr {$v - 1.1}] B [expr {$v - 1.2}]]
            foreach p {A B} {
                lappend runs [list cap_bleed_$p $corner [cap_deck idx_bleed $bl $p ""]]
                lappend what bleed $p
            }
            # bias: alone, BIAS open
            lappend runs [list dc_bias $corner [string cat [idx::dut idx_bias ext] "\n" [inst idx_bias {VEE 0 VCC vcc BIAS bias}] "
V_vcc vcc 0 $v
[options]
.control
op
let isup = -i(v_vcc)
echo isup = \$&isup
echo vbias = \$&v(bias)
.endc
"]]
            lappend what bias -
            # tail current
            lappend runs [list dc_tail $corner [string cat [idx::dut idx_tail ext] "\n" [inst idx_tail {VEE 0 BIAS bias}] "
V_vcc vcc 0 $v
V_t t 0 [expr {$v - 1.7}]
[bias bias]
[options]
.control
op
let it = -i(v_t)
echo it = \$&it
.endc
"]]
            lappend what tailI -
            variable awhat $what
        }
        default { idx::die "liberty: no deck group $g" }
    }
    return $runs
}
proc idx::lib::analog_what {corner} {
    variable awhat
    group analog $corner
    return $awhat
}

proc idx::lib::characterise {corner} {
    variable trans; variable loads; variable swing
    set d [ddir $corner]
    set v [idx::p vcc]
    set C [dict create]
    set ncell 0
    set cells {idx_latch idx_efbuf idx_ef idx_div2 idx_rload idx_pair idx_bleed idx_tail idx_bias}
    set N [llength $cells]

    # every deck that does not wait on another's result runs in one pool
    # first (the long divider decks at its head), so no core idles at the
    # end of a small group; the groups below then read their results back
    set all {}
    foreach g {div latch ef ef1 latch_cap ef_cap ef1_cap div_cap analog} { lappend all {*}[group $g $corner] }
    run $d "all table decks but setup/hold (idx_div2, idx_latch, idx_efbuf, idx_ef, pin capacitance, analog cells)" $all

    # latch delay tables
    set cell idx_latch
    progress "cell [incr ncell] of $N: $cell ($corner)"
    set res [run $d "$cell CK->Q/QN" [group latch $corner]]
    set i 0
    foreach tr $trans {
        foreach ld $loads {
            set m [lindex $res $i]; incr i
            need $m {q_tr q_tf qn_tr qn_tf q_sr q_sf qn_sr qn_sf q_lo q_hi isup} "$cell $tr ps $ld fF"
            if {[dict get $m q_hi] - [dict get $m q_lo] < 0.2} { idx::die "liberty: $cell: Q swing [expr {[dict get $m q_hi] - [dict get $m q_lo]}] V < 0.2 V (latch does not switch)" }
            dict set C latch Q rise $tr $ld [expr {[dict get $m q_tr] * 1e12 - 600}]
            dict set C latch Q fall $tr $ld [expr {[dict get $m q_tf] * 1e12 - 1200}]
            dict set C latch QN fall $tr $ld [expr {[dict get $m qn_tf] * 1e12 - 600}]
            dict set C latch QN rise $tr $ld [expr {[dict get $m qn_tr] * 1e12 - 1200}]
            dict set C latch Q rtran $tr $ld [expr {[dict get $m q_sr] * 1e12}]
            dict set C latch Q ftran $tr $ld [expr {[dict get $m q_sf] * 1e12}]
            dict set C latch QN rtran $tr $ld [expr {[dict get $m qn_sr] * 1e12}]
            dict set C latch QN ftran $tr $ld [expr {[dict get $m qn_sf] * 1e12}]
            if {$tr == [lindex $trans 1] && $ld == [lindex $loads 1]} { dict set C latch isup [expr {-[dict get $m isup]}] }
        }
    }
    dict set C latch sh [setup_hold $cell $corner]
    foreach p {D DN CK CKN} m [run $d "$cell pin capacitance" [group latch_cap $corner]] {
        dict set C latch cap $p [dict get $m cap_[string tolower $p]]
    }

    # efbuf, and ef (two of them as a pair: the cell's arc is the pair's
    # OUTP side, its leakage half the pair's)
    foreach cell {idx_efbuf idx_ef} key {efbuf ef1} grp {ef ef1} n {1 2} {
        progress "cell [incr ncell] of $N: $cell ($corner)"
        set res [run $d "$cell INP->OUTP, INN->OUTN" [group $grp $corner]]
        set i 0
        foreach tr $trans {
            foreach ld $loads {
                set m [lindex $res $i]; incr i
                need $m {outp_tr outp_tf outn_tr outn_tf outp_sr outp_sf outn_sr outn_sf isup} "$cell $tr ps $ld fF"
                dict set C $key OUTP rise $tr $ld [expr {[dict get $m outp_tr] * 1e12 - 200}]
                dict set C $key OUTP fall $tr $ld [expr {[dict get $m outp_tf] * 1e12 - 600}]
                dict set C $key OUTN fall $tr $ld [expr {[dict get $m outn_tf] * 1e12 - 200}]
                dict set C $key OUTN rise $tr $ld [expr {[dict get $m outn_tr] * 1e12 - 600}]
                foreach p {OUTP OUTN} {
                    set pn [string tolower $p]
                    dict set C $key $p rtran $tr $ld [expr {[dict get $m ${pn}_sr] * 1e12}]
                    dict set C $key $p ftran $tr $ld [expr {[dict get $m ${pn}_sf] * 1e12}]
                }
                if {$tr == [lindex $trans 1] && $ld == [lindex $loads 1]} { dict set C $key isup [expr {-[dict get $m isup] / $n}] }
            }
        }
    }
    set cell idx_efbuf
    foreach p {INP INN} m [run $d "$cell pin capacitance" [group ef_cap $corner]] { dict set C efbuf cap $p [dict get $m cap_[string tolower $p]] }
    dict set C ef1 cap IN [dict get [lindex [run $d "idx_ef pin capacitance" [group ef1_cap $corner]] 0] cap_in]

    # div2
    set cell idx_div2
    progress "cell [incr ncell] of $N: $cell ($corner)"
    set res [run $d "$cell CK->OUTP/OUTN" [group div $corner]]
    set i 0
    foreach tr $trans {
        foreach ld $loads {
            set m [lindex $res $i]; incr i
            need $m {outp_tr outp_tf outn_tr outn_tf outp_sr outp_sf outn_sr outn_sf outp_lo outp_hi isup} "$cell $tr ps $ld fF"
            if {[dict get $m outp_hi] - [dict get $m outp_lo] < 0.2} { idx::die "liberty: $cell: OUTP swing < 0.2 V at $tr ps $ld fF (does not divide)" }
            foreach p {OUTP OUTN} {
                set n [string tolower $p]
                foreach k {rise fall} key [list ${n}_tr ${n}_tf] {
                    lassign [div_delay [dict get $m $key]] dl edge
                    # which CK edge the output follows is read from the run;
                    # every change must follow the same kind of edge
                    if {![dict exists $C div edge]} { dict set C div edge $edge }
                    if {$edge ne [dict get $C div edge]} { idx::die "liberty: $cell: $p $k follows a CK $edge edge ($dl ps), other changes a CK [dict get $C div edge] edge" }
                    if {$dl > 200} { idx::die "liberty: $cell: $p $k delay $dl ps > half a period" }
                    dict set C div $p $k $tr $ld $dl
                }
                dict set C div $p rtran $tr $ld [expr {[dict get $m ${n}_sr] * 1e12}]
                dict set C div $p ftran $tr $ld [expr {[dict get $m ${n}_sf] * 1e12}]
            }
            if {$tr == [lindex $trans 1] && $ld == [lindex $loads 1]} { dict set C div isup [expr {-[dict get $m isup]}] }
        }
    }
    foreach p {CK CKN} m [run $d "$cell pin capacitance" [group div_cap $corner]] { dict set C div cap $p [dict get $m cap_[string tolower $p]] }

    # analog row cells: supply current and pin capacitance at their operating point
    set what [analog_what $corner]
    set res [run $d "analog row cells (idx_rload idx_pair idx_bleed idx_tail idx_bias)" [group analog $corner]]
    foreach {c p} $what m $res {
        switch -- $c {
            bias  { dict set C bias isup [dict get $m isup]; dict set C vbias [dict get $m vbias] }
            tailI { dict set C tail isup [dict get $m it] }
            default {
                dict set C $c cap $p [dict get $m cap_[string tolower $p]]
                if {$c ne "tail"} { dict set C $c isup [dict get $m isup] }
            }
        }
    }
    incr ncell 5
    progress "cells $ncell of $N characterised ($corner)"
    return $C
}

# --------------------------------------------------------------- writing

proc idx::lib::area {cell} {
    # the LEF built from source (make's prerequisite), else the committed one
    set f [file join $idx::root build $cell $cell.lef]
    if {![file exists $f]} { set f [file join $idx::root lef $cell.lef] }
    if {![regexp {SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)} [idx::slurp $f] -> w h]} { idx::die "liberty: no SIZE in $f" }
    return [format %.4f [expr {$w * $h}]]
}

proc idx::lib::table {kind tmpl vals} {
    variable trans; variable loads
    set rows {}
    foreach tr $trans {
        lappend rows "\"[fmt [lmap ld $loads {dict get $vals $tr $ld}]]\""
    }
    return "        $kind ($tmpl) {
          values ([join $rows ", \\\n                  "]);
        }\n"
}

proc idx::lib::ctable {kind vals} {
    variable trans
    set rows {}
    foreach td $trans {
        lappend rows "\"[fmt [lmap tc $trans {dict get $vals $td $tc}]]\""
    }
    return "        $kind (constraint_3x3) {
          values ([join $rows ", \\\n                  "]);
        }\n"
}

# arcs C KEY PIN RELATED TYPE: one timing group (delay and transition).
proc idx::lib::arc {C key pin related type {sense ""}} {
    set s "      timing () {\n        related_pin : \"$related\";\n"
    if {$type ne ""} { append s "        timing_type : $type;\n" }
    if {$sense ne ""} { append s "        timing_sense : $sense;\n" }
    foreach {kind k} {cell_rise rise rise_transition rtran cell_fall fall fall_transition ftran} {
        append s [table $kind delay_3x3 [dict get $C $key $pin $k]]
    }
    append s "      }\n"
    return $s
}

proc idx::lib::pg {{bias 1}} {
    set s "    pg_pin (VCC) { voltage_name : VCC; pg_type : primary_power; }\n    pg_pin (VEE) { voltage_name : VEE; pg_type : primary_ground; }\n"
    if {$bias} { append s "    pg_pin (BIAS) { voltage_name : VBIAS; pg_type : internal_power; user_pg_type : \"bias\"; }\n" }
    return $s
}

proc idx::lib::uw {i} { return [format %.1f [expr {[idx::p vcc] * $i * 1e6}]] }

# numerics: the header's lines on the simulator settings and their accuracy
proc idx::lib::numerics {} {
    variable fine; variable tmax; variable accuracy
    if {$fine} {
        return " * - ACCURACY REFERENCE (-fine): fixed maximum step 0.2 ps (idx_latch),
 *   0.1 ps (idx_efbuf), 0.5 ps (idx_div2), default solver, every vector
 *   saved; setup/hold decks with the CK fall at 300 ps. Not for use.
"
    }
    return " * - Transients: maximum time step $tmax ps (ngspice's step control takes
 *   smaller ones on the edges), KLU solver, only the measured vectors saved.
$accuracy"
}

proc idx::lib::header {corner C} {
    variable trans; variable loads; variable swing; variable div_t0; variable div_from
    set v [idx::p vcc]
    return "/*
 * Idivex bipolar CML cell library, corner $corner, VCC - VEE = [format %.2f $v] V, 27 C
 * ([join [idx::corner $corner] {, }] sections of the kit's cornerHBT/RES/CAP.lib).
 * Written by tcl/liberty.tcl from ngspice runs of the RC-extracted netlists
 * (build/CELL/CELL.rc.spice); do not edit: rerun `tclsh tcl/liberty.tcl $corner`.
 *
 * How the tables were measured:
 * - Every differential pair is two ordinary pins (one per wire). Inputs are
 *   driven complementary: both wires switch at the same instant with equal
 *   ramps, so each wire's 50 % point is the pair's differential crossing.
 * - Levels: data pins (D/DN, INP/INN) VCC and VCC - $swing V; latch and
 *   divider clock (CK/CKN) VCC - [format %.2f [expr {[idx::ck_off idx_div2] - [idx::p ck_amp]}]] and VCC - [format %.2f [expr {[idx::ck_off idx_div2] + [idx::p ck_amp]}]] V (the divider's
 *   clock common mode and amplitude, tcl/sizes.tcl and tcl/pitch.tcl). BIAS of idx_latch, idx_efbuf, idx_ef and the
 *   analog cells from the replica reference of tcl/flow.tcl (idx::replica,
 *   own supply); idx_div2 makes its own BIAS.
 * - Delay: 50 % of the input wire's swing to 50 % of the output wire's
 *   swing; the output's levels are read in the same run. Transition: 20-80 %
 *   of the wire's own swing (input ramps are linear, 0-100 % = t / 0.6).
 *   Thresholds are fractions of each wire's CML swing, not of VCC.
 * - index_1 = input transition of the related pin ([join $trans {, }] ps), index_2 =
 *   load on EACH output wire of the pair ([join $loads {, }] fF, both loaded alike).
 * - idx_latch CK->Q/QN: D set well before; CK rises (CKN falls) with Q
 *   changing (rising_edge of CK, falling_edge of CKN, same figures). The
 *   latch is transparent while CK > CKN. Setup/hold: D changes from the
 *   held value at an offset from the CK fall (the closing edge), 20 fF on
 *   Q/QN, Q - QN read 390 ps later: setup = least lead for which the new
 *   value is held with |Q - QN| > 0.2 V, hold = least lag for which the old
 *   value is held (negative = may change before the clock edge); bisection
 *   over -150..150 ps in steps down to 300/1024 = 0.29 ps (the resolution);
 *   index_1 = D transition, index_2 = CK transition.
 * - idx_efbuf: INP->OUTP and INN->OUTN (emitter followers, positive unate);
 *   a wire drives only its own follower, so no cross arcs. idx_ef (one
 *   follower): IN->OUT, measured as two of them driven as such a pair (its
 *   arc is the INP->OUTP side of that run).
 * - idx_div2: CK period 400 ps (edges 200 ps apart); each output change
 *   is timed from the last CK edge before it; every change follows a CK
 *   [string toupper [dict get $C div edge]] (CKN [expr {[dict get $C div edge] eq "rise" ? "fall" : "rise"}]) in these runs, checked in each; the first rise and
 *   fall of each output after [expr {$div_from / 1000.0}] ns (100 ps before a CK edge) measured,
 *   levels = min and max over [expr {$div_t0 / 1000.0}]..[expr {($div_t0 + 800) / 1000.0}] ns; a transition is searched from
 *   100 ps before its 50 % crossing (the output dips by about a fifth of
 *   its swing at the CK edge it does not follow).
 * - Pin capacitance: |Im I| / (2 pi f) at 1 GHz with the pin at its DC
 *   level (latch D high, CK high; efbuf INP high; ef IN high; divider CK high;
 *   rload outputs at VCC - [expr {$swing / 2}] V; tail T at VCC - 1.7 V; pair bases at
 *   VCC - 0.8 / - 1.1 V, collectors at VCC - [expr {$swing / 2}] V, emitters sunk by 1.5 mA;
 *   bleed A/B at VCC - 1.1 / - 1.2 V).
 * - cell_leakage_power (uW) = VCC x current the cell draws from VCC (CML is
 *   static current): idx_latch, idx_efbuf averaged over the [lindex $trans 1] ps / [lindex $loads 1] fF
 *   run (idx_ef: half of its pair's); idx_div2 averaged over [expr {$div_t0 / 1000.0}]..[expr {($div_t0 + 800) / 1000.0}] ns of the 2.5 GHz run at [lindex $trans 1] ps / [lindex $loads 1] fF
 *   (includes its own bias reference); idx_tail: VCC x I(T) with T at
 *   VCC - 1.7 V (the current it sets in a stack); idx_bias: its own feed
 *   current, BIAS open; idx_rload: VCC x current through both loads with
 *   OP/ON at VCC - [expr {$swing / 2}] V (a latch's tail current: idx_rload and idx_tail
 *   each state the same current of a stack, do not add them); idx_pair:
 *   current from its VCC pin (none: its current is the tail's); idx_bleed:
 *   the same (its current runs between two emitter nodes of a stack);
 *   idx_tap, idx_fill_*: no devices, 0.
 * - VBIAS = V(BIAS) of idx_bias alone, measured: [format %.4f [dict get $C vbias]] V.
[numerics] */
"
}

proc idx::lib::write {corner C {out ""}} {
    variable trans; variable loads; variable rowcells
    set v [idx::p vcc]
    set tag "${corner}_3p00V_27C"
    set L [header $corner $C]
    append L "library (idivex_$corner) {
  technology (cmos);
  delay_model : table_lookup;
  date : \"generated by tcl/liberty.tcl\";
  revision : 1.0;
  time_unit : \"1ps\";
  voltage_unit : \"1V\";
  current_unit : \"1mA\";
  pulling_resistance_unit : \"1kohm\";
  leakage_power_unit : \"1uW\";
  capacitive_load_unit (1, ff);
  nom_process : 1.0;
  nom_voltage : [format %.2f $v];
  nom_temperature : 27.0;
  operating_conditions ($tag) {
    process : 1.0;
    voltage : [format %.2f $v];
    temperature : 27.0;
  }
  default_operating_conditions : $tag;
  voltage_map (VCC, [format %.2f $v]);
  voltage_map (VEE, 0.00);
  voltage_map (VBIAS, [format %.4f [dict get $C vbias]]);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1.0;
  default_cell_leakage_power : 0;
  default_input_pin_cap : 0;
  default_output_pin_cap : 0;
  default_inout_pin_cap : 0;
  default_fanout_load : 1;
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 (\"[fmt $trans]\");
    index_2 (\"[fmt $loads]\");
  }
  lu_table_template (constraint_3x3) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 (\"[fmt $trans]\");
    index_2 (\"[fmt $trans]\");
  }
"
    foreach c $rowcells {
        append L "  cell ($c) {\n    area : [area $c];\n    cell_leakage_power : 0;\n[pg]  }\n"
    }
    # analog cells
    foreach {c key pins} {idx_rload rload {OP ON} idx_tail tail {T} idx_pair pair {B1 B2 C1 C2 E} idx_bleed bleed {A B} idx_bias bias {}} {
        append L "  cell ($c) {\n    area : [area $c];\n    dont_use : true;\n    dont_touch : true;\n"
        append L "    cell_leakage_power : [uw [dict get $C $key isup]];\n[pg]"
        foreach p $pins {
            append L "    pin ($p) {\n      direction : inout;\n"
            if {[dict exists $C $key cap $p]} { append L "      capacitance : [format %.3f [dict get $C $key cap $p]];\n" }
            append L "    }\n"
        }
        append L "  }\n"
    }
    # latch
    append L "  cell (idx_latch) {\n    area : [area idx_latch];\n    cell_leakage_power : [uw [dict get $C latch isup]];\n[pg]"
    foreach p {CK CKN} {
        append L "    pin ($p) {\n      direction : input;\n      clock : true;\n      capacitance : [format %.3f [dict get $C latch cap $p]];\n    }\n"
    }
    set sh [dict get $C latch sh]
    foreach p {D DN} {
        append L "    pin ($p) {\n      direction : input;\n      capacitance : [format %.3f [dict get $C latch cap $p]];\n"
        # DN rising is D falling
        if {$p eq "D"} { set rk rise; set fk fall } else { set rk fall; set fk rise }
        foreach kind {setup hold} {
            foreach ck {CK CKN} ttype [list ${kind}_falling ${kind}_rising] {
                append L "      timing () {\n        related_pin : \"$ck\";\n        timing_type : $ttype;\n"
                foreach lk {rise_constraint fall_constraint} dir [list $rk $fk] {
                    set vals {}
                    foreach td $trans { foreach tc $trans { dict set vals $td $tc [dict get $sh $dir [list $kind $tc $td]] } }
                    append L [ctable $lk $vals]
                }
                append L "      }\n"
            }
        }
        append L "    }\n"
    }
    foreach p {Q QN} {
        append L "    pin ($p) {\n      direction : output;\n"
        append L [arc [dict get $C] latch $p CK rising_edge]
        append L [arc [dict get $C] latch $p CKN falling_edge]
        append L "    }\n"
    }
    append L "  }\n"
    # efbuf
    append L "  cell (idx_efbuf) {\n    area : [area idx_efbuf];\n    cell_leakage_power : [uw [dict get $C efbuf isup]];\n[pg]"
    foreach p {INP INN} { append L "    pin ($p) {\n      direction : input;\n      capacitance : [format %.3f [dict get $C efbuf cap $p]];\n    }\n" }
    foreach p {OUTP OUTN} i {INP INN} {
        append L "    pin ($p) {\n      direction : output;\n      function : \"$i\";\n"
        append L [arc $C efbuf $p $i "" positive_unate]
        append L "    }\n"
    }
    append L "  }\n"
    # ef (one follower: the pair's OUTP side)
    append L "  cell (idx_ef) {\n    area : [area idx_ef];\n    cell_leakage_power : [uw [dict get $C ef1 isup]];\n[pg]"
    append L "    pin (IN) {\n      direction : input;\n      capacitance : [format %.3f [dict get $C ef1 cap IN]];\n    }\n"
    append L "    pin (OUT) {\n      direction : output;\n      function : \"IN\";\n"
    append L [arc $C ef1 OUTP IN "" positive_unate]
    append L "    }\n  }\n"
    # div2
    append L "  cell (idx_div2) {\n    area : [area idx_div2];\n    cell_leakage_power : [uw [dict get $C div isup]];\n[pg]"
    foreach p {CK CKN} { append L "    pin ($p) {\n      direction : input;\n      clock : true;\n      capacitance : [format %.3f [dict get $C div cap $p]];\n    }\n" }
    foreach p {OUTP OUTN} {
        append L "    pin ($p) {\n      direction : output;\n"
        if {[dict get $C div edge] eq "rise"} { set a rising_edge; set b falling_edge } else { set a falling_edge; set b rising_edge }
        append L [arc $C div $p CK $a]
        append L [arc $C div $p CKN $b]
        append L "    }\n"
    }
    append L "  }\n}\n"
    if {$out eq ""} { set out [file join $idx::root lib idivex_$tag.lib] }
    file mkdir [file dirname $out]
    idx::spit $out $L
    return $out
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set usage "usage: tclsh tcl/liberty.tcl typ|slow \[-out FILE\] \[-dir DECKDIR\] \[-fine\]"
    set corner [lindex $argv 0]
    if {$corner ni {typ slow}} { idx::die "liberty: corner '$corner' unknown (allowed: typ slow); $usage" }
    set out ""
    for {set i 1} {$i < [llength $argv]} {incr i} {
        set a [lindex $argv $i]
        switch -- $a {
            -out  { set out [file normalize [lindex $argv [incr i]]] }
            -dir  { set idx::lib::decks [file normalize [lindex $argv [incr i]]] }
            -fine { set idx::lib::fine 1 }
            default { idx::die "liberty: option '$a' unknown; $usage" }
        }
        if {$a in {-out -dir} && [lindex $argv $i] eq ""} { idx::die "liberty: $a needs a value; $usage" }
    }
    idx::kit
    set C [idx::lib::characterise $corner]
    set f [idx::lib::write $corner $C $out]
    idx::lib::progress "wrote [string map [list $idx::root/ ""] $f]"
}
