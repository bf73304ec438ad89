# Input sensitivity of the dividers: the least sine amplitude that still
# divides, against the input frequency, as a divider datasheet gives it.
#   tclsh tcl/sens.tcl run CELL...     curves at typ and slow, RC-extracted,
#                                      into build/sens/ (CELL_CORNER.result, .dat)
#   tclsh tcl/sens.tcl report CELL...  reports/sens.md, reports/sens.png and the
#                                      README block between the sens markers
#   tclsh tcl/sens.tcl spot CELL...    make test's check of the committed
#                                      curves (reports/sens.md) at spot points
#   tclsh tcl/sens.tcl spotdamage      copies of reports/sens.md with a figure
#                                      just past its bracket must be caught
#   tclsh tcl/sens.tcl lock            the damage case of the lock criterion
#
# Stimulus: tcl/divider.tcl's sine (common mode VCC - ck_off, logic start,
# 20 fF per output) with the amplitude A on each input; the figure is the
# differential peak |CK - CKN| = 2 A. Criterion: tcl/divider.tcl divides
# (30 periods within 10 % of 2/fin, OUTP swing >= 0.2 V, output edges
# locked to the clock).
# The curve spans the divider's operating range at the nominal amplitude
# ck_amp (the largest the VCE check covers): from the lowest input
# frequency that divides there (bisection from 10 GHz down to 1 GHz, to
# 0.1 GHz) to the maximum toggle rate (tcl/divider.tcl toggle, read from
# its result). At sens_nf frequencies spaced evenly on a log scale between
# them, and at twice the self-oscillation frequency (where the divider
# locks with the least drive), the amplitude is bisected on a log scale
# from sens_amin to ck_amp to a ratio of 1 + sens_res; each frequency must
# divide at the nominal amplitude (no hole in the range).

if {[info procs ::idx::div::divides] eq ""} { source [file join [file dirname [info script]] divider.tcl] }
namespace eval idx::sens {
    variable flo_min 1.0
    variable flo_start 10.0
    variable flo_res 0.1
}

proc idx::sens::dir {} { return [idx::bdir sens] }

# fig CELL CORNER KEY: a figure from the divider's result files.
proc idx::sens::fig {cell corner key} {
    set r [idx::dir_results [idx::bdir $cell div]]
    set k ${key}_${corner}_ext
    if {![dict exists $r $k]} { idx::die "sens $cell $corner: no $k in build/$cell/div (run make build/$cell/div/toggle_${corner}_ext.ok and figures_${corner}_ext.ok)" }
    return [dict get $r $k]
}

# runs JOBS LABEL [DIR]: one pool of transients; JOBS is a list of {tag
# cell corner fin amp}; returns a dict tag -> {ok why}.
proc idx::sens::runs {jobs label {d ""}} {
    if {$d eq ""} { set d [dir] }
    set runs {}
    set long [expr {$::idx::div::settle_proof + $::idx::div::cycles + 2}]
    foreach j $jobs {
        lassign $j tag cell corner fin amp
        # a 5 ps step cap below 20 GHz (tcl/divider.tcl keeps 2 ps): the
        # runs there are long, and the curves came out the same to the
        # last printed digit with either cap (typ and slow, both dividers)
        set tm [expr {$fin < 20 ? [list -tmax [expr {min(5e-12, 0.01 / ($fin * 1e9))}]] : {}}]
        # at the maximum toggle rate itself the swing grows for longer
        # than the usual settling window: it is judged as the maximum was
        # found, in the steady state (tcl/divider.tcl proofs: settle_proof)
        if {[top $cell $corner $fin]} { lappend tm -ncyc $long }
        lappend runs [idx::div::tran_run $d $tag $corner ext $cell [expr {$fin * 1e9}] -amp $amp {*}$tm]
    }
    idx::spice_par $d $runs $label
    set out [dict create]
    foreach j $jobs {
        lassign $j tag cell corner fin amp
        set st [expr {[top $cell $corner $fin] ? $::idx::div::settle_proof : ""}]
        dict set out $tag [idx::div::divides [idx::div::tran_data $d $tag] [expr {$fin * 1e9}] "" $st]
    }
    return $out
}

# top CELL CORNER FIN: 1 when FIN (GHz) is the divider's maximum toggle
# rate: this build's, else (make test's spot check, which does not rerun
# every divider's toggle) the committed curve's top (reports/sens.md)
proc idx::sens::top {cell corner fin} {
    set r [idx::dir_results [idx::bdir $cell div]]
    set k fmax_${corner}_ext
    set f [expr {[dict exists $r $k] ? [dict get $r $k] : [dict get [committed $cell $corner] fhi]}]
    expr {abs($fin - $f) < 1e-6}
}

# bisections BOUNDS LABEL MID JOB: side-by-side bisections for the least
# value that divides, one pool of runs a round. BOUNDS: key -> {lo hi} (lo
# fails, hi divides); {*}MID lo hi: the next value, "" when resolved;
# {*}JOB key value: that run's {cell corner fin amp}. Returns the bounds.
proc idx::sens::bisections {B label mid job} {
    set round 0
    while 1 {
        set jobs {}
        dict for {k b} $B {
            set v [{*}$mid {*}$b]
            if {$v eq ""} continue
            lassign [{*}$job $k $v] cell corner fin amp
            lappend jobs [list [tag $cell $corner $fin $amp] $cell $corner $fin $amp $k $v]
        }
        if {![llength $jobs]} break
        incr round
        set r [runs $jobs "$label, round $round ([llength $jobs] runs)"]
        foreach j $jobs {
            lassign $j tg - - - - k v
            lassign [dict get $B $k] lo hi
            if {[lindex [dict get $r $tg] 0]} { set hi $v } else { set lo $v }
            dict set B $k [list $lo $hi]
        }
    }
    return $B
}

proc idx::sens::tag {cell corner fin amp} {
    return [string map {. p} [format "s_%s_%s_%.3f_%.5f" $cell $corner $fin $amp]]
}

# run CELLS: every curve of CELLS at typ and slow, all bisections side by
# side (one pool of ngspice runs a round).
proc idx::sens::run {cells} {
    variable flo_min; variable flo_start; variable flo_res
    set t0 [clock milliseconds]
    set anom [idx::p ck_amp]
    set amin [idx::p sens_amin]
    set res [idx::p sens_res]
    set curves {}
    foreach cell $cells { foreach corner {typ slow} { lappend curves [list $cell $corner] } }
    # the low end: lowest fin that divides at the nominal amplitude
    set jobs {}
    foreach c $curves {
        lassign $c cell corner
        foreach f [list $flo_start $flo_min] { lappend jobs [list [tag $cell $corner $f $anom] $cell $corner $f $anom] }
    }
    set r [runs $jobs "sens: the low end, both bounds"]
    set B [dict create]
    foreach c $curves {
        lassign $c cell corner
        if {![lindex [dict get $r [tag $cell $corner $flo_start $anom]] 0]} {
            idx::die "sens $cell $corner: does not divide a sine of the nominal amplitude at $flo_start GHz ([lindex [dict get $r [tag $cell $corner $flo_start $anom]] 1])"
        }
        if {[lindex [dict get $r [tag $cell $corner $flo_min $anom]] 0]} {
            dict set B $c [list [format %.1f $flo_min] [format %.1f $flo_min]]
        } else {
            dict set B $c [list [format %.1f $flo_min] [format %.1f $flo_start]]
        }
    }
    set B [bisections $B "sens: the low end" [list apply {{res lo hi} {
        if {$hi - $lo <= $res + 1e-9} { return "" }
        format %.1f [expr {round(($lo + $hi) / 2.0 / $res) * $res}]
    }} $flo_res] [list apply {{anom k v} { lassign $k cell corner; list $cell $corner $v $anom }} $anom]]
    # the grid of each curve and its amplitude bisections
    set G [dict create]
    foreach c $curves {
        lassign $c cell corner
        set flo [lindex [dict get $B $c] 1]
        set fhi [fig $cell $corner fmax]
        set fso [expr {2 * [fig $cell $corner fself]}]
        set n [idx::p sens_nf]
        set fs {}
        for {set i 0} {$i < $n} {incr i} {
            lappend fs [format %.3f [expr {$flo * pow($fhi / double($flo), $i / double($n - 1))}]]
        }
        if {$fso > $flo && $fso < $fhi} { lappend fs [format %.3f $fso] }
        foreach f [lsort -real -unique $fs] { dict set G [list $cell $corner $f] [list $amin $anom] }
        dict set B $c [list $flo $fhi $fso]
    }
    # both bounds of every point
    set jobs {}
    dict for {p b} $G {
        lassign $p cell corner f
        foreach a $b { lappend jobs [list [tag $cell $corner $f $a] $cell $corner $f $a] }
    }
    set r [runs $jobs "sens: [dict size $G] frequencies, both amplitude bounds"]
    set fails {}
    dict for {p b} $G {
        lassign $p cell corner f
        lassign [dict get $r [tag $cell $corner $f $anom]] ok why
        if {!$ok} { lappend fails "$cell $corner: does not divide at $f GHz at the nominal amplitude ($why): a hole in its range" }
        if {[lindex [dict get $r [tag $cell $corner $f $amin]] 0]} { dict set G $p [list $amin $amin] }
    }
    if {[llength $fails]} { idx::die "sens: [join $fails {; }]" }
    set G [bisections $G "sens: amplitude" [list apply {{res lo hi} {
        if {$hi <= $lo * (1 + $res)} { return "" }
        format %.5f [expr {sqrt($lo * $hi)}]
    }} $res] {apply {{k v} { lassign $k cell corner f; list $cell $corner $f $v }}}]
    # results: the least amplitude found (the passing bound), differential
    # peak in mV; "<" where even sens_amin divides
    foreach c $curves {
        lassign $c cell corner
        lassign [dict get $B $c] flo fhi fso
        set rows {}
        dict for {p b} $G {
            lassign $p pc pk f
            if {$pc ne $cell || $pk ne $corner} continue
            lassign $b lo hi
            set mv [format %.1f [expr {2000 * $hi}]]
            lappend rows [list $f [expr {$lo == $hi ? "<$mv" : $mv}]]
        }
        set rows [lsort -real -index 0 $rows]
        idx::spit [file join [dir] ${cell}_$corner.dat] "[join [lmap x $rows {join $x { }}] \n]\n"
        idx::spit [file join [dir] ${cell}_$corner.result] [format "flo %s\nflo_at_min %d\nfhi %s\nfsens %.3f\nanom_mv %.1f\n" \
            $flo [expr {$flo == $flo_min}] $fhi $fso [expr {2000 * $anom}]]
        idx::say [format "sens %s %s: divides a %.0f mV sine (differential peak) from %s to %s GHz; %d points" \
            $cell $corner [expr {2000 * $anom}] $flo $fhi [llength $rows]]
    }
    idx::say [format "sens: %.0f s" [expr {([clock milliseconds] - $t0) / 1000.0}]]
}

# read CELL CORNER -> {result-dict rows}
proc idx::sens::read {cell corner} {
    set d [dir]
    set f [file join $d ${cell}_$corner.result]
    if {![file exists $f]} { idx::die "sens: $f missing (run make sens)" }
    set rows {}
    foreach l [split [string trim [idx::slurp [file join $d ${cell}_$corner.dat]]] \n] { lappend rows $l }
    return [list [string trim [idx::slurp $f]] $rows]
}

# plot CELLS FILE: the curves as a PNG (gnuplot), frequency and amplitude
# on log axes, the nominal amplitude and twice each self-oscillation
# frequency marked.
proc idx::sens::plot {cells file} {
    idx::need gnuplot
    set d [dir]
    set plots {}
    set marks {}
    set styles {typ {lw 2 dt 1} slow {lw 2 dt 2}}
    set colours {"#1f77b4" "#d62728" "#2ca02c" "#9467bd" "#ff7f0e"}
    set i 0
    foreach cell $cells {
        set col [lindex $colours [expr {$i % [llength $colours]}]]
        foreach corner {typ slow} {
            lassign [read $cell $corner] r rows
            set dat [file join $d ${cell}_$corner.plot]
            idx::spit $dat "[join [lmap x $rows {string map {< {}} $x}] \n]\n"
            lappend plots "'$dat' using 1:2 with linespoints lc rgb '$col' [dict get $styles $corner] pt 7 ps 0.8 title '$cell, $corner'"
            set fso [dict get $r fsens]
            lappend marks "set arrow from $fso, graph 0 to $fso, graph 0.12 nohead lc rgb '$col' [dict get $styles $corner]"
        }
        incr i
    }
    set an [expr {2000 * [idx::p ck_amp]}]
    set g [file join $d sens.gp]
    idx::spit $g "set terminal pngcairo size 900,600 font ',11' noenhanced
set output '$file.tmp'
set logscale xy
set grid
set xlabel 'input frequency (GHz), sine'
set ylabel 'least differential amplitude |CK - CKN|, peak (mV)'
set title 'Input sensitivity, RC-extracted (marks on the axis: twice the self-oscillation frequency)'
set key left bottom box opaque
set xrange \[0.5:200\]
set yrange \[[expr {1000 * [idx::p sens_amin]}]:[expr {2 * $an}]\]
set xtics (0.5, 1, 2, 5, 10, 20, 50, 100, 200)
set ytics (5, 10, 20, 50, 100, 200, 400, 800)
set arrow from graph 0, first $an to graph 1, first $an nohead lc rgb 'gray40' dt 3
set label 'nominal amplitude' at graph 0.72, first [expr {$an * 1.1}] tc rgb 'gray40'
[join $marks \n]
plot [join $plots {, }]
"
    if {[idx::run [file join $d gnuplot.log] gnuplot $g]} { idx::die "sens: gnuplot failed (see build/sens/gnuplot.log)" }
    file rename -force $file.tmp $file
}

# report CELLS: reports/sens.md, reports/sens.png, the README block.
proc idx::sens::report {cells} {
    set png [file join $idx::root reports sens.png]
    plot $cells $png
    set an [format %.0f [expr {2000 * [idx::p ck_amp]}]]
    set md {}
    set rm {}
    lappend rm "| divider | corner | divides a $an mV sine from (GHz) | to (GHz) | least amplitude there (mV) | input frequency of least drive (GHz) |"
    lappend rm "|---|---|---|---|---|---|"
    foreach cell $cells {
        foreach corner {typ slow} {
            lassign [read $cell $corner] r rows
            set best [lindex [lsort -real -index 2 [lmap x $rows {list [lindex $x 0] [lindex $x 1] [string trim [lindex $x 1] <]}]] 0]
            set lo [expr {[dict get $r flo_at_min] ? "<= [dict get $r flo]" : [dict get $r flo]}]
            lappend rm "| $cell | $corner | $lo | [dict get $r fhi] | [lindex $best 1] | [lindex $best 0] |"
            lappend md "### $cell, $corner" "" "| input frequency (GHz) | least differential amplitude, peak (mV) |" "|---|---|"
            foreach x $rows { lappend md "| [lindex $x 0] | [lindex $x 1] |" }
            lappend md "" "Twice the self-oscillation frequency: [dict get $r fsens] GHz." ""
        }
    }
    set head "Measured by `make sens` (tcl/sens.tcl; RC-extracted, VCC 3.0 V, a sine on CK and its complement on CKN about each divider's clock common mode, started in a logic state, 20 fF per output; divides = $::idx::div::cycles output periods after $::idx::div::settle (at the maximum toggle rate $::idx::div::settle_proof, as that maximum is found) within 10 % of 2/fin, locked to the clock, OUTP swinging at least $::idx::div::minswing V; amplitude to [expr {round(100 * [idx::p sens_res])}] %). The nominal amplitude is $an mV differential peak ([idx::p ck_amp] V on each input), the largest the VCE check covers."
    idx::spit [file join $idx::root reports sens.md] "# Input sensitivity\n\nWritten by `make` (tcl/sens.tcl). $head Reproduce: `tclsh tcl/sens.tcl run [join $cells]`, then `tclsh tcl/sens.tcl report [join $cells]`.\n\n!\[sensitivity\](sens.png)\n\n[join $rm \n]\n\n[join $md \n]"
    idx::readme_block sens "$head\n\n[join $rm \n]\n\nThe curves: reports/sens.png and reports/sens.md.\n"
    idx::say "reports/sens.md, reports/sens.png written"
}

# committed CELL CORNER [FILE] -> the curve as reports/sens.md (or FILE)
# holds it: a dict of flo (GHz), flo_at_min (1 where even the lowest
# frequency searched divides), fhi and points, a list of {fin mV lt} (lt 1
# for "<", where even sens_amin divides).
proc idx::sens::committed {cell corner {f ""}} {
    if {$f eq ""} { set f [file join $idx::root reports sens.md] }
    if {![file exists $f]} { idx::die "sens: reports/sens.md missing (run make sens, then tclsh tcl/sens.tcl report)" }
    set txt [idx::slurp $f]
    if {![regexp -line "^\\| $cell \\| $corner \\| (<= )?(\[0-9.\]+) \\| (\[0-9.\]+) \\|" $txt -> le flo fhi]} {
        idx::die "sens: [file tail $f] has no summary row for $cell $corner (run make sens)"
    }
    if {![regexp "### $cell, $corner\n\n\\|\[^\n\]*\n\\|---\\|---\\|\n((?:\\|\[^\n\]*\n)+)" $txt -> body]} {
        idx::die "sens: [file tail $f] has no curve for $cell $corner (run make sens)"
    }
    set pts {}
    foreach line [split [string trim $body] \n] {
        if {![regexp {^\| ([0-9.]+) \| (<?)([0-9.]+) \|$} $line -> fin lt mv]} { idx::die "sens: [file tail $f], $cell $corner: a curve row reads '$line' (allowed: | GHz | mV |)" }
        lappend pts [list $fin $mv [expr {$lt eq "<"}]]
    }
    return [dict create flo $flo flo_at_min [expr {$le ne ""}] fhi $fhi points $pts]
}

# spot_points CELL CORNER [FILE] -> make test's spot points of one committed
# curve, each {kind cell corner fin amp expect what}; kind is low (the low
# end), nom (the nominal amplitude at a curve frequency) or amp (a least
# amplitude). The low end: the curve's lowest frequency divides at the
# nominal amplitude and one resolution step (flo_res) below it does not
# (where the curve starts at flo_min, flo_min divides). No hole: every
# frequency of the curve divides at the nominal amplitude. At three
# frequencies (the lowest, the highest and the one of least drive that has
# a bracket) the least amplitude is right to one resolution step: the sine
# divides at it and fails at it over 1 + sens_res (each read 0.05 mV, its
# printed rounding, toward the claim; never above the nominal).
proc idx::sens::spot_points {cell corner {f ""}} {
    variable flo_res
    set anom [idx::p ck_amp]
    set res [idx::p sens_res]
    set c [committed $cell $corner $f]
    set flo [dict get $c flo]
    set want {}
    if {[dict get $c flo_at_min]} {
        lappend want [list low $cell $corner $flo $anom 1 "the lowest frequency searched divides"]
    } else {
        lappend want [list low $cell $corner $flo $anom 1 "the curve's lowest frequency divides"]
        lappend want [list low $cell $corner [format %.1f [expr {$flo - $flo_res}]] $anom 0 "one step ($flo_res GHz) below the lowest frequency does not divide"]
    }
    foreach p [dict get $c points] {
        lappend want [list nom $cell $corner [lindex $p 0] $anom 1 "divides at the nominal amplitude (no hole)"]
    }
    set pts [lsearch -all -inline -index 2 -exact [dict get $c points] 0]
    set least [lindex [lsort -real -index 1 $pts] 0]
    set sel [lsort -unique [list [lindex $pts 0] [lindex $pts end] $least]]
    foreach p [lrange $pts 1 end-1] {
        if {[llength $sel] >= 3} break
        if {$p ni $sel} { lappend sel $p }
    }
    foreach p $sel {
        lassign $p fin mv
        lappend want [list amp $cell $corner $fin [expr {min($anom, ($mv + 0.05) / 2000.0)}] 1 "divides at the committed least amplitude $mv mV"]
        lappend want [list amp $cell $corner $fin [expr {($mv - 0.05) / 2000.0 / (1 + $res)}] 0 "fails one step below the committed $mv mV"]
    }
    return $want
}

# spot_pool WANT DIR LABEL -> the runs of the points WANT (each deck once,
# one pool), a dict tag -> {ok why}
proc idx::sens::spot_pool {want dir label} {
    set jobs {}
    foreach w $want {
        lassign $w - cell corner fin amp
        set tg [tag $cell $corner $fin $amp]
        if {[lsearch -exact -index 0 $jobs $tg] < 0} { lappend jobs [list $tg $cell $corner $fin $amp] }
    }
    return [runs $jobs "$label: [llength $jobs] runs" $dir]
}

# spot_eval WANT R LABEL -> the points of WANT that the runs R disagree
# with, one line each; every point is printed.
proc idx::sens::spot_eval {want r label} {
    set bad {}
    foreach w $want {
        lassign $w - cell corner fin amp expect what
        lassign [dict get $r [tag $cell $corner $fin $amp]] ok why
        set line [format "%s %s, %s GHz, %.1f mV: %s (%s): %s" $cell $corner $fin [expr {2000 * $amp}] \
            [expr {$ok ? "divides" : "does not divide"}] [expr {$ok ? "ok" : $why}] $what]
        if {$ok != $expect} { lappend bad $line; idx::say "$label: DISAGREES: $line" } else { idx::say "$label: $line" }
    }
    return $bad
}

# spot CELLS: make test's check of the committed curves of CELLS at typ and
# slow (the whole curves are make's: make sens).
proc idx::sens::spot {cells} {
    set t0 [clock milliseconds]
    set want {}
    foreach cell $cells { foreach corner {typ slow} { lappend want {*}[spot_points $cell $corner] } }
    set bad [spot_eval $want [spot_pool $want [idx::bdir sens spot] "sens spot"] "sens spot"]
    if {[llength $bad]} { idx::die "sens spot: FAIL: [llength $bad] of [llength $want] spot points disagree with reports/sens.md (run make sens to remeasure the curves)" }
    idx::say [format "sens spot: PASS (%d points of reports/sens.md, %.0f s)" [llength $want] [expr {([clock milliseconds] - $t0) / 1000.0}]]
}

# spot_damage: copies of reports/sens.md with one figure of CELL CORNER
# just past its bracket, each way, must each disagree at its own points:
# the lowest frequency one step (flo_res) low and one step high, and the
# least amplitude at the curve's highest frequency (a short run) one step
# low and one step high, each 0.2 mV further (past the 0.05 mV rounding
# the check allows).
proc idx::sens::spot_damage {{cell idx_div2} {corner typ}} {
    variable flo_res
    set res [idx::p sens_res]
    set d [idx::bdir sens spot_damage]
    set src [file join $idx::root reports sens.md]
    set txt [idx::slurp $src]
    set c [committed $cell $corner]
    set flo [dict get $c flo]
    lassign [lindex [dict get $c points] end] ftop mv
    if {[dict get $c flo_at_min]} { idx::die "sens spot damage: $cell $corner starts at the lowest frequency searched: pick a curve with a low end" }
    set row "| $cell | $corner | $flo |"
    set pt "| $ftop | $mv |"
    set lowmv [format %.1f [expr {$mv / (1 + $res) - 0.2}]]
    set highmv [format %.1f [expr {$mv * (1 + $res) + 0.2}]]
    foreach x [list $row $pt] {
        if {[llength [regexp -all -inline -indices [string map {| \\| . \\.} $x] $txt]] != 1} { idx::die "sens spot damage: '$x' is not once in reports/sens.md" }
    }
    set want {}
    foreach {tag from to kind} [list \
        flo_low $row "| $cell | $corner | [format %.1f [expr {$flo - $flo_res}]] |" low \
        flo_high $row "| $cell | $corner | [format %.1f [expr {$flo + $flo_res}]] |" low \
        amp_low $pt "| $ftop | $lowmv |" amp \
        amp_high $pt "| $ftop | $highmv |" amp] {
        set f [file join $d sens_$tag.md]
        set n [string map [list $from $to] $txt]
        if {$n eq $txt} { idx::die "sens spot damage: no '$from' in reports/sens.md" }
        idx::spit $f $n
        # only the points the damage touches: the low end, or that frequency
        set pts [lsearch -all -inline -index 0 -exact [spot_points $cell $corner $f] $kind]
        if {$kind eq "amp"} { set pts [lsearch -all -inline -index 3 -exact $pts $ftop] }
        lappend want $tag $pts
    }
    set all {}
    foreach {tag pts} $want { lappend all {*}$pts }
    set r [spot_pool $all $d "sens spot damage"]
    set missed {}
    foreach {tag pts} $want {
        if {[llength [spot_eval $pts $r "sens spot damage $tag"]]} { idx::say "sens spot damage: $tag caught" } else { lappend missed $tag }
    }
    if {[llength $missed]} { idx::die "sens spot damage: NOT caught: [join $missed {, }]" }
    idx::say "sens spot damage: PASS (the low end and the least amplitude at $ftop GHz, each a step low and a step high, caught)"
}

# lock: the damage case of the lock criterion. With no clock swing the
# divider runs free near its self-oscillation frequency; read against an
# input 3 % off twice that frequency, every output period is within 10 %
# of 2/fin and swings fully (the criterion without the lock passes it), but
# the edges drift against the clock: divides must refuse it. The same
# divider with the nominal clock at that frequency must divide.
proc idx::sens::lock {{cell idx_div2} {corner typ}} {
    set d [idx::bdir sens lock]
    set fso [expr {2 * [fig $cell $corner fself] * 1e9}]
    set f [expr {$fso * 1.03}]
    idx::spice_par $d [list [idx::div::tran_run $d free $corner ext $cell $f -amp 0] [idx::div::tran_run $d clocked $corner ext $cell $f]]
    set s [idx::div::tran_data $d free]
    lassign [idx::div::analyse $s] periods swings
    set st $::idx::div::settle; set n $::idx::div::cycles
    set want [expr {2.0 / $f}]
    set loose 1
    foreach p [lrange $periods $st [expr {$st + $n - 1}]] w [lrange $swings $st [expr {$st + $n - 1}]] {
        if {$p eq "" || abs($p - $want) > 0.1 * $want || $w < $::idx::div::minswing} { set loose 0 }
    }
    lassign [idx::div::divides $s $f] ok why
    lassign [idx::div::divides [idx::div::tran_data $d clocked] $f] okc whyc
    if {$loose && !$ok && $okc} {
        idx::say [format "sens lock: caught: no clock swing at %.2f GHz: periods within 10 %% and full swing, but %s; the nominal clock there divides" [expr {$f / 1e9}] $why]
        return
    }
    idx::die [format "sens lock: NOT as required at %.2f GHz: free-running periods and swing pass the loose criterion: %d, divides: %d (%s), clocked divides: %d (%s)" [expr {$f / 1e9}] $loose $ok $why $okc $whyc]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set what [lindex $argv 0]
    set cells [lrange $argv 1 end]
    idx::kit
    foreach c $cells { idx::cdir $c }
    switch -- $what {
        run    { if {![llength $cells]} { idx::die "usage: tclsh tcl/sens.tcl run CELL..." }; idx::sens::run $cells }
        report { if {![llength $cells]} { idx::die "usage: tclsh tcl/sens.tcl report CELL..." }; idx::sens::report $cells }
        spot   { if {![llength $cells]} { idx::die "usage: tclsh tcl/sens.tcl spot CELL..." }; idx::sens::spot $cells }
        spotdamage { idx::sens::spot_damage }
        lock   { idx::sens::lock }
        default { idx::die "usage: tclsh tcl/sens.tcl run|report|spot CELL... | spotdamage | lock" }
    }
}
