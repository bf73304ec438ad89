# The Idivex block: OpenROAD place and route, KLayout merge, the kit's DRC
# and LVS, and the report.
#   tclsh block/flow.tcl run    block/idx_block.v -> build/block: routed DEF,
#                               merged GDS, run_drc.py (0 items), run_lvs.py
#                               (deep, PASS), build/block/block.md
#   tclsh block/flow.tcl swap   the block netlist with CK/CKN swapped at the
#                               slave latch's input: run_lvs.py must FAIL
#   tclsh block/flow.tcl gap    the merged GDS with a 0.10 um Metal3 gap
#                               beside a routed wire: run_drc.py must say M3.b
#   tclsh block/flow.tcl damrules  the routed DEF without a tap and a VCC
#                               strap: the tap and strap rules must say so
# Exit status 0 only if the step passed.
source [file join [file dirname [info script]] .. tcl flow.tcl]
source [file join $idx::root block netlist.tcl]

namespace eval idx::blk {
    variable top idx_block
    variable netlist [file join $idx::root block idx_block.v]
    # the row cells whose GDS the merge takes
    variable cells {idx_tap idx_fill_1 idx_fill_4 idx_rload idx_tail idx_pair idx_bleed idx_latch idx_efbuf idx_bias}
    # nets that carry a tail current (non-default rule "tail" in block/block.tcl)
    variable tailnets {MQ MQN MSP MSS MT}
    # TopMetal1 strap width (um)
    variable strap_w 2.2
    # the whole block step must stay under this (s), on 2 cores
    variable tmax 300
    variable times {}
}

proc idx::blk::out {} { return [idx::bdir block] }

proc idx::blk::lap {what t0} {
    variable times
    set dt [expr {([clock milliseconds] - $t0) / 1000.0}]
    lappend times $what $dt
    return $dt
}

proc idx::blk::inputs {} {
    variable netlist
    variable cells
    idx::kit
    idx::python
    idx::need openroad
    if {![file exists $netlist]} { idx::die "block: netlist $netlist missing" }
    # the block is a test of the whole row library: every row cell in it
    variable top
    set used [lsort -unique [lmap i [lindex [idx::verilog_read $netlist $top] 1] {lindex $i 0}]]
    foreach c $cells {
        if {$c ni $used} { idx::die "block: [file tail $netlist] uses no $c (every row cell must be in the block: $cells)" }
    }
    foreach c $cells {
        set g [file join $idx::root build $c $c.gds]
        if {![file exists $g]} { idx::die "block: build/$c/$c.gds missing (build the cell first: make build/$c/gds.ok)" }
    }
}

# pnr: the OpenROAD script; its own step times go to steps.txt.
proc idx::blk::pnr {} {
    variable netlist
    variable tailnets
    variable strap_w
    variable times
    set o [out]
    foreach f [glob -nocomplain -directory $o *.def *.odb steps.txt drt.rpt] { file delete $f }
    set ::env(IDX_OUT) $o
    set ::env(IDX_NETLIST) $netlist
    set ::env(IDX_THREADS) [expr {min(2, [idx::cores])}]
    set ::env(IDX_TAILNETS) [join $tailnets ,]
    set ::env(IDX_STRAP_W) $strap_w
    set here [pwd]
    cd $idx::root
    set rc [idx::run $o/openroad.log openroad -exit -no_init -no_splash block/block.tcl]
    cd $here
    set log [idx::slurp $o/openroad.log]
    if {$rc != 0 || [regexp -line {^\[ERROR.*$} $log err]} {
        idx::die "block: openroad failed ([expr {[info exists err] ? $err : "exit $rc"}]); see build/block/openroad.log"
    }
    set v [regexp -all -inline {Number of violations = (\d+)} $log]
    if {![llength $v]} { idx::die "block: detailed routing did not run; see build/block/openroad.log" }
    set nv [lindex $v end]
    if {$nv != 0} { idx::die "block: FAIL: detailed routing left $nv violations (build/block/drt.rpt)" }
    # OpenROAD's own step times (s since its start)
    set prev 0.0
    foreach line [split [string trim [idx::slurp $o/steps.txt]] \n] {
        set t [lindex $line end]
        lappend times "openroad: [lrange $line 0 end-1]" [expr {$t - $prev}]
        set prev $t
    }
    return $nv
}

proc idx::blk::merge {} {
    variable top
    variable cells
    set o [out]
    set k [idx::kit]
    set gds [lmap c $cells { file join $idx::root build $c $c.gds }]
    set lefs [join [list [file join $idx::root lef idivex.lef] [file join $idx::root block vias.lef]] ,]
    if {[idx::run $o/merge.log [idx::python] [file join $idx::root block merge.py] $o/$top.def $o/$top.tmp.gds $top \
             $k/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef $lefs $k/libs.tech/klayout/tech/sg13g2.map {*}$gds]} {
        idx::die "block: merge failed: [string trim [idx::slurp $o/merge.log]]"
    }
    if {[regexp -line {^Warning: .*$} [idx::slurp $o/merge.log] w]} {
        idx::die "block: merge: KLayout warned: $w (see build/block/merge.log)"
    }
    file rename -force $o/$top.tmp.gds $o/$top.gds
}

# lvs NETLIST [SWAP] -> PASS or FAIL: the merged GDS against NETLIST
# expanded with the cells' schematics, flattened.
proc idx::blk::lvs {name swap} {
    variable top
    variable netlist
    set o [out]
    idx::block_spice $netlist $top $o/$name.spice $swap
    idx::block_flat $o/$name.spice $top $o/$name.flat.spice
    return [idx::klayout_lvs $o/$top.gds $top $o/$name.flat.spice $o/lvs_$name $o/lvs_$name.log]
}

# ---------------------------------------------------------------- DEF reading

# def_nets DEF -> dict net -> {length {layer um ...} vias {name count ...} special 0|1}
proc idx::blk::def_nets {def} {
    set txt [idx::slurp $def]
    regexp {UNITS DISTANCE MICRONS (\d+)} $txt -> dbu
    set res [dict create]
    foreach sect {NETS SPECIALNETS} {
        if {![regexp "\n$sect \\d+ ;(.*?)\nEND $sect" $txt -> body]} continue
        foreach st [split [string map {"\n    - " "\x01"} $body] \x01] {
            set st [string trim $st]
            if {$st eq ""} continue
            set name [lindex [regexp -inline {^\S+} $st] 0]
            set len [dict create]
            set vias [dict create]
            # each wiring piece: ROUTED|NEW LAYER [TAPER|SHAPE x] points [via]
            foreach piece [regexp -all -inline {(?:ROUTED|FIXED|NEW)\s[^\n]*} $st] {
                set w [regexp -all -inline {\(\s*[^)]*\)|[A-Za-z_][A-Za-z0-9_]*} $piece]
                set layer [lindex $w 1]
                set pts {}
                set via ""
                foreach t [lrange $w 2 end] {
                    if {[string index $t 0] eq "("} {
                        lappend pts [lrange [string trim $t "()"] 0 1]
                    } elseif {$t ni {TAPER SHAPE RECT STRIPE FOLLOWPIN COREWIRE BLOCKWIRE}} {
                        if {![string is double $t]} { set via $t }
                    }
                }
                if {[regexp {RECT} $piece]} continue
                set px ""; set py ""
                foreach p $pts {
                    lassign $p x y
                    if {$x eq "*"} { set x $px }
                    if {$y eq "*"} { set y $py }
                    if {$px ne ""} {
                        set l0 [expr {[dict exists $len $layer] ? [dict get $len $layer] : 0.0}]
                        dict set len $layer [expr {$l0 + (abs($x - $px) + abs($y - $py)) / double($dbu)}]
                    }
                    set px $x; set py $y
                }
                if {$via ne ""} { dict incr vias $via }
            }
            dict set res $name [dict create length $len vias $vias special [expr {$sect eq "SPECIALNETS"}]]
        }
    }
    return $res
}

proc idx::blk::sum {d} {
    set s 0.0
    dict for {k v} $d { set s [expr {$s + $v}] }
    return $s
}

# def_comps DEF -> list of {inst cell x y orient} (um)
proc idx::blk::def_comps {def} {
    set txt [idx::slurp $def]
    regexp {UNITS DISTANCE MICRONS (\d+)} $txt -> dbu
    set out {}
    foreach {- i c x y o} [regexp -all -inline -line {^\s+- (\S+) (\S+) .*\+ (?:PLACED|FIXED) \( (-?\d+) (-?\d+) \) (\S+)} $txt] {
        lappend out [list $i $c [expr {$x / double($dbu)}] [expr {$y / double($dbu)}] $o]
    }
    return $out
}

# cut count of a via: a DEF-generated via says it in its name
# (via1_2_2200_2520_2_4_480_480: 2 rows x 4 columns); ours in block/vias.lef.
proc idx::blk::cuts {via} {
    if {[regexp {_(\d+)x(\d+)$} $via -> a b]} { return [expr {$a * $b}] }
    if {[regexp {^via\d_\d+_\d+_\d+_(\d+)_(\d+)_} $via -> a b]} { return [expr {$a * $b}] }
    return 1
}

# ---------------------------------------------------------------- rules

# rules DEF -> dict: rows, taps (per row the tap x, um), tapgap (largest
# distance between neighbouring taps), straps (net -> strap centres x),
# bad (the list of broken rules). The pitch (tcl/pitch.tcl) says: idx_tap at
# each row end and at most tap_max apart; VCC and VEE straps every
# strap_pitch, so no point of a rail is more than strap_pitch/2 from a strap
# of its net (the rail current).
proc idx::blk::rules {def} {
    set txt [idx::slurp $def]
    regexp {UNITS DISTANCE MICRONS (\d+)} $txt -> dbu
    set rows {}
    foreach {- x y n step} [regexp -all -inline -line {^ROW \S+ \S+ (\d+) (\d+) \S+ DO (\d+) BY 1 STEP (\d+)} $txt] {
        lappend rows [list [expr {$x / double($dbu)}] [expr {$y / double($dbu)}] [expr {$n * $step / double($dbu)}]]
    }
    set bad {}
    set tw [idx::p tap_w]
    set tmax [idx::p tap_max]
    set tapgap 0.0
    set taps [dict create]
    set comps [def_comps $def]
    foreach r $rows {
        lassign $r x0 y0 w
        set xs [lsort -real [lmap c $comps { expr {[lindex $c 1] eq "idx_tap" && abs([lindex $c 3] - $y0) < 1e-3 ? [lindex $c 2] : [continue]} }]]
        dict set taps $y0 $xs
        if {![llength $xs] || abs([lindex $xs 0] - $x0) > 1e-3 || abs([lindex $xs end] + $tw - $x0 - $w) > 1e-3} {
            lappend bad "row at y=[format %.2f $y0]: no idx_tap at both row ends (taps at x = $xs)"
            continue
        }
        for {set k 1} {$k < [llength $xs]} {incr k} {
            set d [expr {[lindex $xs $k] - [lindex $xs $k-1]}]
            if {$d > $tapgap} { set tapgap $d }
            if {$d > $tmax + 1e-3} {
                lappend bad "row at y=[format %.2f $y0]: taps at x=[lindex $xs $k-1] and [lindex $xs $k] are [format %.2f $d] um apart (tap_max $tmax)"
            }
        }
    }
    # straps: TopMetal1 stripes of each net
    set sp [idx::p strap_pitch]
    lassign [lindex $rows 0] cx0 - cw
    set straps [dict create]
    foreach net {VCC VEE} {
        if {![regexp "\n    - $net \\( \[^;\]*" $txt body]} { set body "" }
        set xs [lsort -real [lmap {- x} [regexp -all -inline {TopMetal1 \d+ \+ SHAPE STRIPE \( (\d+) } $body] { expr {$x / double($dbu)} }]]
        dict set straps $net $xs
        if {![llength $xs]} { lappend bad "$net: no TopMetal1 strap"; continue }
        for {set k 1} {$k < [llength $xs]} {incr k} {
            set d [expr {[lindex $xs $k] - [lindex $xs $k-1]}]
            if {abs($d - $sp) > 1e-3} {
                lappend bad "$net: straps at x=[lindex $xs $k-1] and [lindex $xs $k] are [format %.2f $d] um apart (strap_pitch $sp; a strap left out?)"
            }
        }
        set e0 [expr {[lindex $xs 0] - $cx0}]
        set e1 [expr {$cx0 + $cw - [lindex $xs end]}]
        if {max($e0, $e1) > $sp / 2.0 + 1e-3} {
            lappend bad "$net: a rail end is [format %.2f [expr {max($e0, $e1)}]] um from the nearest strap (at most strap_pitch/2 = [expr {$sp / 2.0}])"
        }
    }
    return [dict create rows [llength $rows] taps $taps tapgap $tapgap straps $straps bad $bad]
}

# ---------------------------------------------------------------- report

proc idx::blk::report {drc lvs total pr} {
    variable top
    variable cells
    variable tailnets
    variable strap_w
    variable times
    set o [out]
    set def $o/$top.def
    set txt [idx::slurp $def]
    regexp {UNITS DISTANCE MICRONS (\d+)} $txt -> dbu
    regexp {DIEAREA \( (\d+) (\d+) \) \( (\d+) (\d+) \)} $txt -> dx0 dy0 dx1 dy1
    set dw [expr {($dx1 - $dx0) / double($dbu)}]; set dh [expr {($dy1 - $dy0) / double($dbu)}]
    set rows [regexp -all -inline -line {^ROW \S+ \S+ (\d+) (\d+) (\S+) DO (\d+) BY 1 STEP (\d+)} $txt]
    set nrows [expr {[llength $rows] / 6}]
    lassign [lrange $rows 1 5] rx ry - nsites step
    set cw [expr {$nsites * $step / double($dbu)}]
    set ch [expr {$nrows * [idx::p row_h]}]
    # cell sizes from the library LEF
    set lef [idx::slurp [file join $idx::root lef idivex.lef]]
    set wid [dict create]
    foreach blk [lrange [split [string map {"\nMACRO " \x01} $lef] \x01] 1 end] {
        if {[regexp {^(\S+)} $blk -> m] && [regexp {SIZE ([0-9.]+) BY} $blk -> w]} { dict set wid $m $w }
    }
    set comps [def_comps $def]
    set n [dict create]
    set logic 0.0; set taps 0.0; set fill 0.0
    foreach c $comps {
        lassign $c i m
        dict incr n $m
        set a [expr {[dict get $wid $m] * [idx::p row_h]}]
        switch -glob -- $m {
            idx_tap { set taps [expr {$taps + $a}] }
            idx_fill_* { set fill [expr {$fill + $a}] }
            default { set logic [expr {$logic + $a}] }
        }
    }
    set core [expr {$cw * $ch}]
    # nets
    set nets [def_nets $def]
    set r {}
    lappend r "# Idivex block (issue 6): OpenROAD place and route, merged GDS, DRC and LVS" ""
    lappend r "Written by \`make block\` (block/flow.tcl). Netlist block/idx_block.v: a static divide-by-2"
    lappend r "whose master latch is built in the rows from idx_rload, three idx_pair, idx_tail and"
    lappend r "idx_bleed, the slave an idx_latch, idx_efbuf on the master's output, idx_bias; taps and fill added by"
    lappend r "OpenROAD. Figures measured on the routed DEF (build/block/idx_block.def) and merged GDS."
    lappend r "" "| item | value |" "|---|---|"
    lappend r "| die | [format %.2f $dw] x [format %.2f $dh] um = [format %.1f [expr {$dw * $dh}]] um2 |"
    lappend r "| core | [format %.2f $cw] x [format %.2f $ch] um ($nrows rows of [idx::p site], alternately normal and flipped: neighbouring rows share a VCC or a VEE rail) |"
    lappend r "| cells | [join [lmap m [lsort [dict keys $n]] {string cat $m " x" [dict get $n $m]}] {, }] |"
    lappend r "| utilisation (logic cells / core) | [format %.1f [expr {100.0 * $logic / $core}]] % ([format %.1f $logic] um2); taps [format %.1f [expr {100.0 * $taps / $core}]] %, fill [format %.1f [expr {100.0 * $fill / $core}]] % |"
    lappend r "| taps | idx_tap at both row ends (end caps) and between cells (tapcell, -distance [format %.2f [expr {[idx::p tap_max] / 2.0}]] um, staggered); neighbouring taps in a row at most [format %.2f [dict get $pr tapgap]] um apart (rule: tap_max [idx::p tap_max] um, checked) |"
    set tot 0.0
    foreach {nm d} $nets { if {![dict get $d special]} { set tot [expr {$tot + [sum [dict get $d length]]}] } }
    lappend r "| signal wire length (detailed route) | [format %.1f $tot] um |"
    lappend r "| detailed-route violations | 0 |"
    lappend r "| run_drc.py --no_density on the merged GDS | $drc items |"
    lappend r "| run_lvs.py --run_mode=deep against the block netlist with the cells' schematics | $lvs |"
    lappend r "| BIAS | special net only (not in NETS): Metal3 stripes on the cells' bias track, Metal4 straps |"
    # power
    set itot 0.0
    foreach c $comps {
        set res [idx::results [lindex $c 1]]
        if {[dict exists $res isupply_typ]} { set itot [expr {$itot + [dict get $res isupply_typ]}] }
    }
    set minc ""
    dict for {v k} [dict get $nets VCC vias] { if {[string match via1_* $v]} { set minc [cuts $v] } }
    set sp [idx::p strap_pitch]
    # straps as pdngen made them (it leaves out one whose via stack would
    # touch another net's shapes)
    set ns [dict create VCC 0 VEE 0]
    foreach net {VCC VEE} {
        regexp "\n    - $net \\( \[^;\]*" $txt body
        dict set ns $net [regexp -all {TopMetal1 \d+ \+ SHAPE STRIPE} $body]
    }
    set ends {}
    foreach net {VCC VEE} {
        set xs [dict get $pr straps $net]
        lappend ends [expr {[lindex $xs 0] - $rx / double($dbu)}] [expr {$rx / double($dbu) + $cw - [lindex $xs end]}]
    }
    lappend r "| VCC/VEE | Metal1 rails [idx::p rail_w] um (the cells'), TopMetal1 straps $strap_w um at a [idx::p strap_pitch] um pitch for each net ([dict get $ns VCC] VCC, [dict get $ns VEE] VEE; checked: every neighbouring pair [idx::p strap_pitch] um apart, a rail end at most [format %.2f [tcl::mathfunc::max {*}$ends]] um from a strap of its net); a via stack at every crossing with its rail, at most 2 rows of cuts (Via1 to Via4: [expr {$minc eq "" ? "-" : $minc}] cuts, [format %.1f [expr {0.4 * ($minc eq "" ? 0 : $minc)}]] mA) |"
    lappend r "| worst rail current at a strap | 2 rows x [idx::p jrow_max] mA/um x [format %.2f [expr {$sp / 2.0}]] um = [format %.2f [expr {[idx::p jrow_max] * $sp}]] mA (limit [format %.2f [expr {[idx::p rail_w] * [idx::p rail_jmax]}]] mA); the whole block's [format %.2f $itot] mA against one TopMetal1 strap's [format %.1f [expr {$strap_w * 15.0}]] mA |"
    lappend r ""
    # tail-current nets
    lappend r "Nets that carry a tail current (1.5 mA DC): non-default rule \"tail\", 0.84 um wires, four-cut vias (block/vias.lef)." ""
    lappend r "| net | length (um) | vias (name x count) | fewest cuts in a via |" "|---|---|---|---|"
    foreach t $tailnets {
        set d [dict get $nets $t]
        set vs [dict get $d vias]
        set mc [expr {[dict size $vs] ? [tcl::mathfunc::min {*}[lmap {v k} $vs {cuts $v}]] : "-"}]
        lappend r "| $t | [format %.1f [sum [dict get $d length]]] | [join [lmap {v k} $vs {string cat $v " x" $k}] {, }] | $mc |"
    }
    lappend r ""
    # pairs
    lappend r "Differential pairs: the router does not route pairs together. Length of each net (detailed route) and the mismatch:" ""
    lappend r "| pair | length P (um) | length N (um) | mismatch (um) | mismatch (% of the longer) |" "|---|---|---|---|---|"
    set worst 0.0
    foreach nm [lsort [dict keys $nets]] {
        if {[dict get $nets $nm special]} continue
        set mate ""
        if {[dict exists $nets ${nm}N]} { set mate ${nm}N } elseif {[regexp {^(.*)P$} $nm -> b] && [dict exists $nets ${b}N]} { set mate ${b}N }
        if {$mate eq ""} continue
        set a [sum [dict get $nets $nm length]]; set b [sum [dict get $nets $mate length]]
        set m [expr {abs($a - $b)}]
        if {$m > $worst} { set worst $m }
        lappend r "| $nm / $mate | [format %.1f $a] | [format %.1f $b] | [format %.1f $m] | [format %.0f [expr {100.0 * $m / max($a, $b)}]] |"
    }
    lappend r "" "Largest mismatch: [format %.1f $worst] um." ""
    lappend r "Time per step (s, wall clock, [expr {min(2, [idx::cores])}] threads; run to run it varies):" ""
    lappend r "| step | time (s) |" "|---|---|"
    foreach {w t} $times { lappend r "| $w | [format %.1f $t] |" }
    lappend r "| whole block step | [format %.1f $total] |"
    idx::spit $o/block.md "[join $r \n]\n"
}

# ---------------------------------------------------------------- steps

proc idx::blk::run {} {
    variable top
    variable tmax
    inputs
    set o [out]
    set t00 [clock milliseconds]
    set t0 [clock milliseconds]
    idx::say "block: 1 of 4: place and route (OpenROAD)"
    pnr
    lap "openroad (total)" $t0
    set t0 [clock milliseconds]
    idx::say "block: 2 of 4: merge DEF and cell GDS (KLayout)"
    merge
    lap "merge" $t0
    # BIAS must be a special net only: never handed to the signal router
    set nets [def_nets $o/$top.def]
    if {![dict exists $nets BIAS] || ![dict get $nets BIAS special]} {
        idx::die "block: FAIL: BIAS is not a special net of its own in build/block/$top.def"
    }
    set t0 [clock milliseconds]
    idx::say "block: 3 of 4: run_drc.py --no_density"
    lassign [idx::klayout_drc $o/$top.gds $top $o/drc $o/drc.log] ndrc rules
    lap "run_drc.py" $t0
    set t0 [clock milliseconds]
    idx::say "block: 4 of 4: run_lvs.py (deep)"
    set v [lvs good {}]
    lap "run_lvs.py" $t0
    set total [expr {([clock milliseconds] - $t00) / 1000.0}]
    set pr [rules $o/$top.def]
    report $ndrc $v $total $pr
    if {[llength [dict get $pr bad]]} { idx::die "block: FAIL: the pitch's rules: [join [dict get $pr bad] {; }]" }
    if {$ndrc != 0} { idx::die "block: FAIL: run_drc.py --no_density gave $ndrc items ($rules) on build/block/$top.gds" }
    if {$v ne "PASS"} { idx::die "block: FAIL: KLayout LVS $v (see build/block/lvs_good.log)" }
    if {$total > $tmax} { idx::die "block: FAIL: the block step took [format %.0f $total] s (limit $tmax s)" }
    idx::say "block: PASS (0 route violations, run_drc.py 0 items, LVS PASS) in [format %.1f $total] s; report build/block/block.md"
}

proc idx::blk::swap {} {
    variable top
    set g [file join [out] $top.gds]
    if {![file exists $g]} { idx::die "block swap: build/block/$top.gds missing (run the block flow first)" }
    set v [lvs swap {sl CK CKN}]
    if {$v eq "PASS"} { idx::die "block swap: FAIL: LVS passed a netlist with CK/CKN swapped at the slave latch" }
    idx::say "block swap: PASS (CK/CKN swapped at sl: KLayout LVS $v)"
}

# gap: a copy of the merged GDS with a Metal3 bar 0.10 um beside a routed
# wire (tests/cases/damage_block_space.py): run_drc.py must report M3.b.
proc idx::blk::gap {} {
    variable top
    set o [out]
    set g [file join $o $top.gds]
    if {![file exists $g]} { idx::die "block gap: build/block/$top.gds missing (run the block flow first)" }
    set d [idx::bdir block gap]
    if {[idx::run $d/damage.log [idx::python] [file join $idx::root tests cases damage_block_space.py] $g $d/$top.gds]} {
        idx::die "block gap: could not make the damaged copy: [string trim [idx::slurp $d/damage.log]]"
    }
    lassign [idx::klayout_drc $d/$top.gds $top $d/drc $d/drc.log] n rules
    if {$n <= 0 || "M3.b" ni $rules} {
        idx::die "block gap: FAIL: run_drc.py gave $n items ($rules) on a copy with a 0.10 um Metal3 gap"
    }
    idx::say "block gap: PASS (run_drc.py: $n items, rules $rules)"
}

# damrules: a copy of the routed DEF with one row's interior taps and one inner
# VCC strap left out (what pdngen once did): the rule check must report
# both.
proc idx::blk::damrules {} {
    variable top
    set def [file join [out] $top.def]
    if {![file exists $def]} { idx::die "block rules: build/block/$top.def missing (run the block flow first)" }
    set txt [idx::slurp $def]
    if {![regexp -line {^\s+- (TAP_TAPCELL_ROW_\d+)_\S+ idx_tap } $txt -> t]} { idx::die "block rules: the DEF has no interior tap to leave out" }
    regsub -all -line "^\\s+- ${t}_\\S+ idx_tap .*\n" $txt {} txt
    if {![regexp -indices "\n    - VCC \\( \[^;\]*" $txt span]} { idx::die "block rules: no VCC net in the DEF" }
    set body [string range $txt {*}$span]
    set s [regexp -all -inline -indices -line {^\s+NEW TopMetal1 \d+ \+ SHAPE STRIPE .*$} $body]
    if {[llength $s] < 2} { idx::die "block rules: fewer than three VCC straps, none inner to leave out" }
    lassign [lindex $s 0] a b
    set txt [string replace $txt [expr {[lindex $span 0] + $a}] [expr {[lindex $span 0] + $b + 1}] ""]
    set d [idx::bdir block rules]
    idx::spit $d/$top.def $txt
    set bad [dict get [rules $d/$top.def] bad]
    set tap [lsearch -all -inline $bad "row at *apart*"]
    set strap [lsearch -all -inline $bad "VCC: straps*"]
    if {![llength $tap] || ![llength $strap]} {
        idx::die "block rules: FAIL: a DEF without the taps inside ${t} and an inner VCC strap was not caught (found: [join $bad {; }])"
    }
    idx::say "block rules: PASS (one row's interior taps and a VCC strap left out: [join $bad {; }])"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set cmd [lindex $argv 0]
    if {$cmd ni {run swap gap damrules}} { idx::die "block: command '$cmd' unknown (allowed: run swap gap damrules)" }
    idx::blk::$cmd
}
