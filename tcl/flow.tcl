# The Idivex tool chain: one Tcl library used for every cell.
#   tclsh tcl/flow.tcl STEP CELL [ARGS]
# Steps: layout gds drc lvs ext lef bench (see idx::step_* below).
# Every step writes its result into build/CELL/ through a temporary file that
# is moved into place, and prints a one-line verdict. Exit status is non-zero
# on any failure: a step's exit code is its verdict, never a tool's.

namespace eval idx {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable t0 [clock milliseconds]
}
source [file join $idx::root tcl pitch.tcl]
source [file join $idx::root tcl sizes.tcl]
source [file join $idx::root tcl spiceflat.tcl]
source [file join $idx::root tcl schematic.tcl]
source [file join $idx::root tcl rcx.tcl]

# ---------------------------------------------------------------- basics

proc idx::die {msg} {
    puts stderr $msg
    exit 1
}

proc idx::say {msg} {
    variable t0
    puts [format {[%6.1fs] %s} [expr {([clock milliseconds] - $t0) / 1000.0}] $msg]
    flush stdout
}

# need TOOL: a missing tool is a one-line error, not a Tcl trace.
proc idx::need {tool} {
    if {[auto_execok $tool] eq ""} {
        die "flow: required tool '$tool' is not on PATH (install it or fix PATH)"
    }
}

proc idx::kit {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        die "flow: PDK_ROOT is not set (it must point at the folder holding ihp-sg13g2)"
    }
    set k [file join $::env(PDK_ROOT) ihp-sg13g2]
    if {![file isdirectory $k]} {
        die "flow: PDK_ROOT=$::env(PDK_ROOT) holds no ihp-sg13g2 kit"
    }
    # The machine may set PDK to another kit; ngspice's .spiceinit reads it.
    set ::env(PDK) ihp-sg13g2
    return $k
}

proc idx::python {} {
    if {[info exists ::env(PYTHON_EXE)] && $::env(PYTHON_EXE) ne ""} { return $::env(PYTHON_EXE) }
    die "flow: PYTHON_EXE is not set (the Python that has the klayout module, for the kit's run_drc.py/run_lvs.py)"
}

proc idx::bdir {cell args} {
    variable root
    set d [file join $root build $cell {*}$args]
    file mkdir $d
    return $d
}

proc idx::cdir {cell} {
    variable root
    set d [file join $root cells $cell]
    if {![file isdirectory $d]} { die "flow: unknown cell '$cell' (no folder cells/$cell)" }
    return $d
}

proc idx::slurp {f} {
    set h [open $f r]; set s [read $h]; close $h; return $s
}

# spit FILE TEXT: write through a temporary file, then move into place, so a
# failed run never leaves a half-written view.
proc idx::spit {f text} {
    set tmp $f.tmp[pid]
    set h [open $tmp w]; puts -nonewline $h $text; close $h
    file rename -force $tmp $f
}

# run CMD...: run a tool, log its output to LOG, return its exit code.
proc idx::run {log args} {
    set rc [catch {exec {*}$args >& $log} err opts]
    if {$rc == 0} { return 0 }
    set ec [dict get $opts -errorcode]
    if {[lindex $ec 0] eq "CHILDSTATUS"} { return [lindex $ec 2] }
    if {[lindex $ec 0] eq "CHILDKILLED"} { return 128 }
    return 1
}

# dir_results DIR: the "key value" lines of every DIR/*.result, as a dict.
proc idx::dir_results {dir} {
    set r [dict create]
    foreach f [glob -nocomplain -directory $dir *.result] { set r [dict merge $r [string trim [slurp $f]]] }
    return $r
}

# readme_block NAME TEXT: TEXT between README.md's NAME markers.
proc idx::readme_block {name text} {
    variable root
    set readme [file join $root README.md]
    set rt [slurp $readme]
    if {[regsub "<!-- $name:begin -->.*<!-- $name:end -->" $rt "<!-- $name:begin -->\n[string map {\\ \\\\ & \\&} $text]<!-- $name:end -->" rt]} { spit $readme $rt }
}

# result CELL KEY VALUE...: record figures for the reports.
proc idx::result {cell step args} {
    set f [file join [bdir $cell] result.$step]
    spit $f "$args\n"
}

proc idx::results {cell} {
    set d [dict create]
    foreach f [lsort [glob -nocomplain [file join [bdir $cell] result.*]]] {
        set d [dict merge $d [string trim [slurp $f]]]
    }
    return $d
}

# ---------------------------------------------------------------- Magic

proc idx::magicrc {} {
    variable root
    set rc [file join $root build tech magic ihp-sg13g2.magicrc]
    if {![file exists $rc]} { die "flow: $rc missing: run 'make tech' first" }
    return $rc
}

# magic CELL LOG SCRIPT: run Tcl SCRIPT in batch Magic with the project's
# patched copy of the kit's set-up, in build/CELL/mag.
proc idx::magic {cell log script} {
    variable root
    need magic
    kit
    set d [bdir $cell mag]
    set f [file join $d [file rootname [file tail $log]].tcl]
    spit $f "set ::idx_root [list $root]\nset ::idx_cell [list $cell]\n$script\nquit -noprompt\n"
    set here [pwd]
    cd $d
    set rc [run $log magic -dnull -noconsole -rcfile [magicrc] $f]
    cd $here
    # Magic's Tcl errors do not set the exit code: look for our own marker.
    set out [slurp $log]
    # a cell Magic could not read would leave an empty instance behind; a
    # cell name read from two folders gets one copy renamed (idx::mag_base)
    if {[regexp -line {^(File .* couldn't be read|Failed on cell .*|Duplicate cell in .*)$} $out -> why]} {
        die "flow: magic step for $cell: $why; see $log"
    }
    if {$rc != 0 || ![string match "*IDX-OK*" $out]} {
        set why [lsearch -inline -regexp [split $out \n] {IDX-ERR|^Error|error:}]
        die "flow: magic step for $cell failed ([string trim $why]); see $log"
    }
    return $out
}

# The paths Magic searches for the cells a hierarchical cell uses. A damaged
# copy (tests/damage.tcl) registers the cell it copies in idx::copy_of.
namespace eval idx { variable copy_of [dict create] }
proc idx::magic_paths {cell} {
    variable root
    variable copy_of
    if {[dict exists $copy_of $cell]} { set cell [dict get $copy_of $cell] }
    set s ""
    foreach c [idx::all_uses $cell] {
        append s "addpath [list [file join $root build $c mag]]\n"
    }
    return $s
}

# ---------------------------------------------------------------- steps

# layout: run cells/CELL/layout.tcl in Magic, write build/CELL/mag/*.mag.
proc idx::step_layout {cell} {
    variable root
    cdir $cell
    set d [bdir $cell mag]
    foreach f [glob -nocomplain -directory $d *.mag] { file delete $f }
    set out [magic $cell [file join [bdir $cell] layout.log] [string cat [magic_paths $cell] {
        if {[catch {
            source [file join $::idx_root tcl pitch.tcl]
            source [file join $::idx_root tcl sizes.tcl]
            source [file join $::idx_root tcl layout.tcl]
            source [file join $::idx_root cells $::idx_cell layout.tcl]
            idx::lay::end {*}[idx::lefclass $::idx_cell]
            select top cell
            # The cell owns the device cells it generated: they get its name
            # as prefix (two leaf cells may both hold an npn13g2_nx1 and
            # Magic cannot load two cells of one name from two folders). Cells of the leaf
            # cells it places belong to their own folders and are not written.
            proc ::idx_walk {c} {
                set l [list $c]
                foreach k [cellname list children $c] { lappend l {*}[::idx_walk $k] }
                return $l
            }
            set theirs {}
            foreach u [idx::all_uses $::idx_cell] {
                foreach f [glob -nocomplain -directory [file join $::idx_root build $u mag] *.mag] {
                    lappend theirs [file rootname [file tail $f]]
                }
            }
            foreach c [lsort -unique [::idx_walk $::idx_cell]] {
                if {$c eq $::idx_cell || $c in $theirs} continue
                # npn13g2_base, the generator's emitter cell, is renamed in
                # the files below (renaming it here empties it in Magic 8.3.629)
                if {$c eq "npn13g2_base"} continue
                if {![string match ${::idx_cell}_* $c]} { cellname rename $c ${::idx_cell}_$c }
            }
            foreach c [lsort -unique [::idx_walk $::idx_cell]] {
                if {$c in $theirs} continue
                writeall force $c
            }
            puts "IDX-READ [lsort -unique $::idx::sizes_read]"
        } err]} { puts "IDX-ERR $err"; puts $::errorInfo } else { puts IDX-OK }
    }]]
    regexp -line {^IDX-READ (.*)$} $out -> read
    sch::check_read $cell $read layout
    mag_base $cell $d
    foreach f [glob -directory $d *.mag] { mag_hints $f; mag_nopath $f }
    say "layout $cell: [llength [glob -directory $d *.mag]] .mag files in build/$cell/mag"
}

# mag_base CELL DIR: the generator's emitter cell npn13g2_base becomes
# CELL_npn13g2_base, like the cell's other device cells. Under one name in
# every folder, a parent placing two leaf cells that draw npn13g2 reads two
# files of that name from two folders; Magic 8.3.629 then takes them for one
# cell only if a `git rev-parse HEAD` check of its own says so, which failed
# at random under parallel load, and renames one npn13g2_base__0 (seen in
# CI: idx_latch_rd's GDS then missed one device's fix-ups and failed DRC).
proc idx::mag_base {cell d} {
    set f [file join $d npn13g2_base.mag]
    if {![file exists $f]} return
    file rename -force $f [file join $d ${cell}_npn13g2_base.mag]
    foreach f [glob -directory $d *.mag] {
        set txt [slurp $f]
        if {[regsub -all -line {^use npn13g2_base(\s)} $txt "use ${cell}_npn13g2_base\\1" txt]} { spit $f $txt }
    }
}

# mag_nopath FILE: Magic writes the folder a placed leaf cell came from into
# the "use" line; drop it (the build finds leaf cells by addpath), so no
# machine path lands in a committed .mag.
proc idx::mag_nopath {f} {
    set txt [slurp $f]
    if {[regsub -all -line {^(use \S+ +\S+) +\S+$} $txt {\1} txt]} { spit $f $txt }
}

# mag_hints FILE: Magic 8.3.629 saves the generators' MASKHINTS_CONTBAR
# property empty, so a fresh session (where we write GDS) turns the kit's
# bar contacts of rppd/rsil into square cuts, unlike the kit's PCell. The
# generator means the hint to cover the whole device: write its extent.
proc idx::mag_hints {f} {
    set txt [slurp $f]
    if {![regexp -line {^string MASKHINTS_CONTBAR\s*$} $txt]} return
    set x0 1e9; set y0 1e9; set x1 -1e9; set y1 -1e9
    set body [lindex [split $txt "\x01"] 0]
    regsub {<< checkpaint >>\n[^<]*} $body {} body
    foreach {- a b c d} [regexp -all -inline -line {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $body] {
        set x0 [expr {min($x0, $a)}]; set y0 [expr {min($y0, $b)}]
        set x1 [expr {max($x1, $c)}]; set y1 [expr {max($y1, $d)}]
    }
    regsub -line {^string MASKHINTS_CONTBAR\s*$} $txt "string MASKHINTS_CONTBAR $x0 $y0 $x1 $y1" txt
    spit $f $txt
}

# mag_equal: the committed cells/CELL/mag/*.mag must equal the regenerated
# ones (Magic's timestamps aside).
proc idx::mag_norm {f} {
    regsub -all -line {^timestamp [0-9]+$} [slurp $f] {timestamp 0} s
    regsub -all -line {^(use .*)$} $s {\1} s
    return $s
}

# tracked DIR -> the names of the files git tracks in DIR (of the tree), or
# "untracked" outside a git work tree.
proc idx::tracked {dir} {
    variable root
    if {[catch {exec git -C $root rev-parse --is-inside-work-tree} r] || $r ne "true"} { return untracked }
    set rel [string range [file normalize $dir] [string length $root/] end]
    return [lsort [lmap f [split [string trim [exec git -C $root ls-files -- $rel]] \n] {file tail $f}]]
}

proc idx::step_magcheck {cell} {
    set c [file join [cdir $cell] mag]
    set b [bdir $cell mag]
    set bad {}
    set cf [lsort [lmap f [glob -nocomplain -directory $c *.mag] {file tail $f}]]
    set bf [lsort [lmap f [glob -nocomplain -directory $b *.mag] {file tail $f}]]
    if {$cf ne $bf} { lappend bad "file sets differ: committed {$cf} built {$bf}" }
    # a view in the folder but not in git passes here and fails on a clean
    # clone: every view the build makes must be tracked
    set tr [tracked $c]
    if {$tr ne "untracked"} {
        foreach f $bf { if {$f ni $tr} { lappend bad "cells/$cell/mag/$f is not tracked by git (git add it)" } }
    }
    foreach f $cf {
        if {$f in $bf && [mag_norm [file join $c $f]] ne [mag_norm [file join $b $f]]} {
            lappend bad "$f differs"
        }
    }
    variable root
    set lef [file join $root lef $cell.lef]
    if {![file exists $lef]} {
        lappend bad "lef/$cell.lef missing"
    } elseif {[slurp $lef] ne [slurp [file join [bdir $cell] $cell.lef]]} {
        lappend bad "lef/$cell.lef differs from the LEF Magic writes"
    }
    if {[llength $bad]} {
        die "magcheck $cell: FAIL: committed views are not what the sources make: [join $bad {; }] (run make)"
    }
    say "magcheck $cell: PASS (cells/$cell/mag and lef/$cell.lef equal the rebuilt ones)"
}

# store: copy the regenerated .mag files into the cell folder and the LEF
# into lef/ (done by make; make test checks they are equal).
proc idx::step_store {cell} {
    variable root
    set c [file join [cdir $cell] mag]
    file mkdir $c
    set built [lmap f [glob -directory [bdir $cell mag] *.mag] {file tail $f}]
    set gone {}
    foreach f [glob -nocomplain -directory $c *.mag] {
        if {[file tail $f] ni $built} { file delete $f; lappend gone [file tail $f] }
    }
    set new [lmap t $built {expr {[file exists [file join $c $t]] ? [continue] : $t}}]
    # copy only what changed beyond Magic's timestamps, so a rebuild leaves
    # the committed files alone
    foreach t $built {
        set f [file join [bdir $cell mag] $t]
        set g [file join $c $t]
        if {![file exists $g] || [mag_norm $f] ne [mag_norm $g]} { spit $g [slurp $f] }
    }
    # a size is in a device cell's name: a new size adds a file and drops
    # one. Stage both in git, so a commit of the change carries them.
    if {([llength $new] || [llength $gone]) && [tracked $c] ne "untracked"} {
        set rel [string range [file normalize $c] [string length $root/] end]
        if {[llength $new]} { exec git -C $root add -- {*}[lmap t $new {file join $rel $t}] }
        if {[llength $gone]} { exec git -C $root rm -q --cached --ignore-unmatch -- {*}[lmap t $gone {file join $rel $t}] }
        say "store $cell: staged in git: [join [concat [lmap t $new {string cat + $t}] [lmap t $gone {string cat - $t}]] { }]"
    }
    file mkdir [file join $root lef]
    sch::write_if_changed [file join $root lef $cell.lef] [slurp [file join [bdir $cell] $cell.lef]]
}

# gds: write GDS in a fresh Magic session (GDS after DRC drops layers), then
# apply the project's device fix-ups in KLayout.
proc idx::write_gds {cell magdir top outdir} {
    variable root
    set raw [file join $outdir $top.raw.gds]
    magic $cell [file join $outdir gds.log] [string cat [magic_paths $cell] "addpath [list $magdir]\n" [format {
        if {[catch {
            load %s
            gds write %s
        } err]} { puts "IDX-ERR $err" } else { puts IDX-OK }
    } $top $raw.tmp]]
    file rename -force $raw.tmp $raw
    set log [file join $outdir gdsfix.log]
    if {[run $log [python] [file join $root tech fix_gds.py] $raw $outdir/$top.gds.tmp]} {
        die "gds $top: device fix-up failed; see $log"
    }
    file rename -force $outdir/$top.gds.tmp $outdir/$top.gds
    return [string trim [slurp $log]]
}

proc idx::step_gds {cell} {
    set b [bdir $cell]
    set log [write_gds $cell [file join $b mag] $cell $b]
    say "gds $cell: build/$cell/$cell.gds ($log)"
}

# drc: the kit's run_drc.py without density; count items in the lyrdb.
proc idx::klayout_drc {gds top rundir log} {
    set k [kit]
    file delete -force $rundir
    file mkdir $rundir
    # KLayout has crashed (signal 11 in free(), no report at all) in its
    # multi-threaded deep mode when many DRC runs share the machine, twice
    # in a row once; such a run is repeated, single-threaded (the same
    # decks and rules; --density_thr sets the deck's thread count). A run
    # that ends with a report is never repeated: its items stand.
    foreach try {1 2 3} thr {{} --density_thr=1 --density_thr=1} {
        set rc [run $log [python] $k/libs.tech/klayout/tech/drc/run_drc.py \
                    --path=$gds --topcell=$top --run_dir=$rundir --no_density {*}$thr]
        set db [glob -nocomplain -directory $rundir *_full.lyrdb]
        if {[llength $db] || $try == 3} break
        say "drc $top: run_drc.py gave no report (exit $rc), KLayout crashed? running it again on one thread"
        file delete -force $rundir
        file mkdir $rundir
    }
    if {[llength $db] != 1} {
        return [list -1 "run_drc.py gave no report (exit $rc, crash?)"]
    }
    set txt [slurp [lindex $db 0]]
    set n [regexp -all {<item>} $txt]
    set items [regexp -all -inline {<item>\s*<tags\s*/?>(?:[^<]*</tags>)?\s*<category>'?([^<']+)'?</category>} $txt]
    set names {}
    foreach {- r} $items { lappend names $r }
    set names [lsort -unique $names]
    if {$n == 0 && $rc != 0} { return [list -1 "run_drc.py exit $rc with an empty report"] }
    return [list $n $names]
}

proc idx::magic_drc {cell src log} {
    set out [magic $cell $log [string cat [magic_paths $cell] "addpath [list $src]\n" [format {
        if {[catch {
            load %1$s
            select top cell
            drc style drc(full)
            drc check
            drc catchup
            set n 0
            foreach {why boxes} [drc listall why] { incr n [llength $boxes] ; puts "IDX-DRC $why" }
            puts "IDX-COUNT $n"
        } err]} { puts "IDX-ERR $err" } else { puts IDX-OK }
    } $cell]]]
    regexp {IDX-COUNT (\d+)} $out -> n
    return $n
}

proc idx::step_drc {cell} {
    set b [bdir $cell]
    set m [magic_drc $cell [file join $b mag] [file join $b drc_magic.log]]
    lassign [klayout_drc $b/$cell.gds $cell $b/drc [file join $b drc_klayout.log]] k rules
    result $cell drc drc_magic $m drc_klayout $k
    if {$m != 0 || $k != 0} {
        die "drc $cell: FAIL: Magic DRC $m, run_drc.py $k items $rules (see build/$cell/drc)"
    }
    say "drc $cell: PASS (Magic 0, run_drc.py --no_density 0 items)"
}

# ext: Magic extraction, one netlist for LVS and one RC netlist for ngspice
# (tcl/rcx.tcl says how the RC netlist is made and why). The plain run
# gives the LVS netlist and the flat C-only one; the run with resistance
# (its nets labelled first, in memory only) gives the hierarchy and the
# wire networks.
proc idx::extract {cell magdir top outdir} {
    variable root
    set e [file join $outdir ext]
    file delete -force $e
    file mkdir $e
    # (no file locks: a cell another Magic run holds opens read-only, and
    # the drive labels below then never reach it; seen under a parallel make)
    set out [magic $cell [file join $outdir ext.log] [string cat "locking disable\n" [magic_paths $cell] [format {
        if {[catch {
            addpath %1$s
            cd %2$s
            load %3$s
            select top cell
            extract path %2$s
            extract all
            ext2spice lvs
            ext2spice -o %3$s.lvs.spice
            ext2spice cthresh 0
            ext2spice rthresh 0
            ext2spice hierarchy off
            ext2spice -o %3$s.conly.spice
            source %4$s
            puts "IDX-LABELS [idx::rcx::label_nets %3$s]"
            extract do resistance
            extract all
            ext2spice lvs
            ext2spice cthresh 0
            ext2spice rthresh 0
            ext2spice -o %3$s.hier.spice
            extresist tolerance 1
            extresist all
        } err]} { puts "IDX-ERR $err" } else { puts IDX-OK }
    } $magdir $e $top [file join $root tcl rcx.tcl]]]]]
    # every drive label must be in the extraction it was placed for
    regexp {IDX-LABELS (\d+)} $out -> nl
    set na 0
    foreach f [glob -nocomplain -directory $e *.ext] { incr na [regexp -all -line {^attr .*"res:drive"} [slurp $f]] }
    if {$na != $nl} { die "ext $top: $nl drive labels placed, $na in the extraction (a cell opened read-only?): see [file join $outdir ext.log]" }
    foreach v {lvs conly hier} {
        if {![file exists $e/$top.$v.spice]} { die "ext $top: no $v netlist written" }
    }
    spit $outdir/$top.lvs.spice [slurp $e/$top.lvs.spice]
    spit $outdir/$top.conly.spice [slurp $e/$top.conly.spice]
    if {[catch {rcx::write $e $top $outdir/$top.rc.spice} r]} { die "ext $top: $r" }
    return $r
}

proc idx::step_ext {cell} {
    set b [bdir $cell]
    set r [extract $cell [file join $b mag] $cell $b]
    say [format "ext %s: build/%s/%s.lvs.spice and %s.rc.spice (%d devices, %d resistors, %.2f fF as the C-only run's %.2f fF)" \
        $cell $cell $cell $cell [dict get $r devices] [dict get $r resistors] [dict get $r c_fF] [dict get $r cflat_fF]]
}

# schematic CELL: the hand-written schematic cells/CELL/CELL.spice with its
# sizes filled in and the subcircuits it calls: build/CELL/CELL.sch.spice
# (tcl/schematic.tcl), rewritten only when its text changes.
proc idx::schematic {cell} {
    cdir $cell
    return [sch::write $cell]
}

# sch, sizes: the two files make's dependencies rest on (tcl/schematic.tcl).
proc idx::step_sch {cell} { schematic $cell }
proc idx::step_sizes {cell} {
    variable sizes_src
    if {$sizes_src ne "tcl/sizes.tcl"} { die "flow: IDX_SIZES is set: make's size lists follow tcl/sizes.tcl only (IDX_SIZES is for a single flow step: edit tcl/sizes.tcl for make)" }
    sch::write_if_changed [file join [bdir $cell] sizes.txt] [sch::signature $cell]
}

# netgen LVS of Magic's netlist against the schematic; verdict from netgen's
# own words: "Circuits match uniquely" and no "Property errors were found"
# (netgen calls a size off a match with property errors: here a FAIL).
proc idx::netgen_lvs {layout schem cell out} {
    need netgen
    set k [kit]
    set log $out.log
    set ng [file rootname $out].sch.spice
    netgen_sch $schem $ng
    run $log netgen -batch lvs [list $layout $cell] [list $ng $cell] \
        $k/libs.tech/netgen/ihp-sg13g2_setup.tcl $out
    if {![file exists $out]} { return "netgen wrote no report" }
    set txt [slurp $out]
    if {[regexp {Final result: Circuits match uniquely\.} $txt] && ![regexp {Netlists do not match|Property errors were found} $txt]} {
        return PASS
    }
    # A cell with no device (tap, fill): netgen compares only the pin lists.
    if {[regexp {Cell pin lists are equivalent} $txt] && [regexp {has no elements and/or nodes} $txt]
        && ![regexp {Netlists do not match|[Mm]ismatch} $txt]} {
        return PASS
    }
    return FAIL
}

# netgen_sch SCHEM OUT: the schematic as the kit's netgen set-up counts an
# npn13G2: it deletes Nx and adds the emitter widths of parallel devices,
# and Magic extracts an Nx-emitter device as one of we = Nx x we. So an
# Nx=N we=W line is written we=N*W here (KLayout's LVS compares Nx itself);
# a layout with another emitter count still differs in we.
proc idx::netgen_sch {schem out} {
    set o {}
    foreach line [split [string map {"\n+" " "} [slurp $schem]] \n] {
        if {[regexp -nocase {^\s*x\S+\s.*\snpn13G2\s} "$line "] &&
            [regexp -nocase {\mNx=(\d+)} $line -> nx] && [regexp -nocase {\mwe=([0-9.]+)u\M} $line -> we]} {
            regsub -nocase {\mwe=[0-9.]+u\M} $line "we=[format %g [expr {$nx * $we}]]u" line
        }
        lappend o $line
    }
    spit $out [join $o \n]
}

# cdl SCHEM: the schematic rewritten for the kit's KLayout LVS, which wants
# Q/R/C element letters: an X line calling npn13G2 becomes Q, rppd/rsil R.
proc idx::cdl {schem out} {
    set o {}
    foreach line [split [string map {"\n+" " "} [slurp $schem]] \n] {
        if {[regexp -nocase {^\s*x(\S+)\s+(.*)$} $line -> name rest]} {
            set w [regexp -all -inline {\S+} $rest]
            set pins {}; set model ""; set params {}
            foreach t $w {
                if {[string first = $t] >= 0} { lappend params $t } elseif {$model eq "" } { lappend pins $t }
            }
            set model [lindex $pins end]; set pins [lrange $pins 0 end-1]
            switch -glob -- $model {
                npn13G2* { set line "Q$name [join $pins] $model [join $params]" }
                rppd - rsil - rhigh { set line "R$name [join $pins] $model [join $params]" }
                cap_cmim { set line "C$name [join [lrange $pins 0 1]] $model [join $params]" }
                default {}
            }
        }
        lappend o $line
    }
    spit $out [join $o \n]
}

# devices NETLIST: how many element lines (not comments, dot-cards or
# continuations) a SPICE netlist holds.
proc idx::devices {f} {
    set n 0
    foreach line [split [slurp $f] \n] {
        if {[regexp {^\s*[A-Za-z]} $line] && ![regexp {^\s*[.*+]} $line]} { incr n }
    }
    return $n
}

proc idx::klayout_lvs {gds top schem rundir log} {
    set k [kit]
    file delete -force $rundir
    file mkdir $rundir
    set cdl [file join $rundir $top.cdl]
    cdl $schem $cdl
    set rc [run $log [python] $k/libs.tech/klayout/tech/lvs/run_lvs.py \
                --layout=$gds --netlist=$cdl --topcell=$top --run_dir=$rundir --run_mode=deep --top_lvl_pins]
    # --top_lvl_pins: pins from the labelled top-level nets, so a cell with no
    # device (tap, fill) still has its pin list compared.
    # run_lvs.py exits 0 on a mismatch: read its printed verdict.
    set txt [slurp $log]
    if {[regexp {Comparison mode: PASS} $txt]} { return PASS }
    # A cell with no device (tap, fill) extracts to no circuit at all, which
    # KLayout reports as a mismatch; it is empty only if both sides are.
    set ext [glob -nocomplain -directory $rundir *_extracted.cir]
    if {[llength $ext] == 1 && [devices [lindex $ext 0]] == 0 && [devices $cdl] == 0} { return EMPTY }
    return FAIL
}

# size_mismatches CELL REPORT -> one line per device parameter netgen found
# different (its property errors): the cell, the device, the parameter,
# the layout's and the schematic's value, and where each comes from.
proc idx::size_mismatches {cell report} {
    set out {}
    set sub $cell
    set dev ""
    foreach line [split [slurp $report] \n] {
        if {[regexp {^Circuit 1: (\S+)\s*\|Circuit 2: (\S+)} $line -> - c2]} { set sub $c2; continue }
        if {[regexp {^(\S+) vs\. (\S+):$} $line -> - d2]} { set dev $d2; continue }
        if {$dev ne "" && [regexp {^\s+(\S+) circuit1: (\S+)\s+circuit2: (\S+)} $line -> par v1 v2]} {
            lassign [split $dev :] model inst
            set num [expr {[string is double -strict $v1] && [string is double -strict $v2]}]
            if {$num && [string match -nocase npn13g2* $model] && $par eq "we"} {
                # one emitter is 0.07 um wide (netgen_sch): report the count
                set par Nx
                set f {[format %g [expr {round($v / 0.07e-6 * 100) / 100.0}]]}
            } elseif {$num && $par in {w l le}} {
                set f {[format "%g um" [expr {$v * 1e6}]]}
            } else { set f {$v} }
            set v $v1; set lv [subst $f]
            set v $v2; set sv [subst $f]
            set o [sch::origin $sub $inst $par]
            if {![llength $o]} { set o [sch::origin $sub X$inst $par] }
            set where [expr {[llength $o] ? "tcl/sizes.tcl [lindex $o 0] [lindex $o 1] (in cells/$sub/$sub.spice)" : "cells/$sub/$sub.spice"}]
            lappend out "lvs $cell: $sub $inst ($model) $par: layout $lv, schematic $sv; the schematic's value is $where, the layout is drawn by cells/$sub/layout.tcl: edit the one that is wrong"
            continue
        }
        if {![regexp {^\s} $line]} { set dev "" }
    }
    return $out
}

# lvs_rc TOP DIR SCHEM: netgen's verdict on DIR/TOP.rc.spice with its
# resistors shorted against the schematic (report DIR/lvs_netgen_rc.txt).
proc idx::lvs_rc {top dir schem} {
    set sh [file join $dir lvs $top.rc_shorted.spice]
    file mkdir [file dirname $sh]
    rcx::emit [rcx::shorted [rcx::netlist $dir/$top.rc.spice $top] 0] $top $sh "$top.rc.spice, resistors shorted"
    return [netgen_lvs $sh $schem $top $dir/lvs_netgen_rc.txt]
}

# lvs: netgen on Magic's LVS netlist and KLayout on the GDS, each against
# the schematic; and the RC netlist the benches simulate, its resistors
# shorted, against the schematic too (netgen): what is simulated is what
# was compared.
proc idx::step_lvs {cell} {
    set b [bdir $cell]
    set s [schematic $cell]
    set n [netgen_lvs $b/$cell.lvs.spice $s $cell $b/lvs_netgen.txt]
    set k [klayout_lvs $b/$cell.gds $cell $s $b/lvs [file join $b lvs_klayout.log]]
    set r [lvs_rc $cell $b $s]
    result $cell lvs lvs_netgen $n lvs_klayout $k lvs_rc $r
    if {$n ne "PASS" || $k ni {PASS EMPTY} || $r ne "PASS"} {
        set why [size_mismatches $cell $b/lvs_netgen.txt]
        if {[llength $why]} { puts stderr [join $why \n] }
        die "lvs $cell: FAIL: netgen $n, KLayout $k, RC netlist shorted $r (see build/$cell/lvs_netgen.txt, lvs_klayout.log, lvs_netgen_rc.txt)"
    }
    say "lvs $cell: PASS (netgen match, KLayout $k, the RC netlist with its resistors shorted matches)"
}

# lef: the abstract view, written by Magic from the layout.
proc idx::step_lef {cell} {
    set b [bdir $cell]
    magic $cell [file join $b lef.log] [string cat [magic_paths $cell] [format {
        if {[catch {
            addpath %s
            load %s
            lef write %s -hide
        } err]} { puts "IDX-ERR $err" } else { puts IDX-OK }
    } [file join $b mag] $cell [file join $b $cell.lef.tmp]]]
    set txt [slurp $b/$cell.lef.tmp]
    file delete $b/$cell.lef.tmp
    # Magic writes the VERSION/DIVIDERCHAR header only some of the time: keep
    # the MACRO and put one fixed header on it.
    if {![regexp {(?s)(MACRO .*END LIBRARY)} $txt -> body]} { die "lef $cell: Magic wrote no MACRO" }
    spit $b/$cell.lef "VERSION 5.7 ;\n  NOWIREEXTENSIONATPIN ON ;\n  DIVIDERCHAR \"/\" ;\n  BUSBITCHARS \"\[\]\" ;\n$body\n"
    lassign [idx::size $cell] w h
    result $cell lef width $w height $h area [format %.2f [expr {$w * $h}]]
    say "lef $cell: build/$cell/$cell.lef ($w x $h um)"
}

proc idx::size {cell} {
    set txt [slurp [file join [bdir $cell] $cell.lef]]
    if {![regexp {SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)} $txt -> w h]} { die "lef $cell: no SIZE" }
    return [list $w $h]
}

# ---------------------------------------------------------------- ngspice

# corner NAME -> the kit library sections for it.
proc idx::corner {name} {
    switch -- $name {
        typ  { return {hbt_typ res_typ cap_typ} }
        slow { return {hbt_wcs res_wcs cap_wcs} }
        fast { return {hbt_bcs res_bcs cap_bcs} }
        default { die "flow: corner=$name unknown (allowed: typ slow fast)" }
    }
}

# spice DIR NAME CORNER BODY: run an ngspice deck whose model lines are set
# for CORNER; return a dict of every .meas/echo "name = value" result.
proc idx::spice {dir name corner body} {
    return [lindex [spice_par $dir [list [list $name $corner $body]]] 0]
}

# spice_par DIR RUNS [LABEL]: RUNS is a list of {NAME CORNER BODY}; the
# decks run in parallel (as many at a time as the machine has cores);
# returns one result dict per run, in order. With LABEL, progress (runs
# done of all, elapsed, estimate) is printed while they run.
proc idx::spice_par {dir runs {label ""}} {
    set dir [file normalize $dir]
    need ngspice
    set k [kit]
    # the kit's .spiceinit, plus one OpenMP thread an ngspice: ngspice sets
    # its own thread count (num_threads, default 2) and ignores
    # OMP_NUM_THREADS; two threads a run, spinning on too few cores, made a
    # 1 s deck take over a minute when runs shared cores (measured: three
    # decks on 2 cores 3.6 min with the default, 5 s with num_threads=1;
    # same results to the last printed digit)
    spit [file join $dir .spiceinit] "[slurp $k/libs.tech/ngspice/.spiceinit]\nset num_threads=1\n"
    set jobs {}
    foreach r $runs {
        lassign $r name corner body
        lassign [corner $corner] h rr c
        set deck [file join $dir $name.cir]
        spit $deck "* $name at $corner\n.lib cornerHBT.lib $h\n.lib cornerRES.lib $rr\n.lib cornerCAP.lib $c\n$body\n.end\n"
        # one thread an ngspice: the runs themselves are the parallelism, and
        # OpenMP threads of several runs spinning on too few cores crawl
        set job [file join $dir $name.sh]
        spit $job "OMP_NUM_THREADS=1 ngspice -b [list [file tail $deck]] > [list $name.log] 2>&1; echo \$? > [list $name.rc.tmp]; mv [list $name.rc.tmp] [list $name.rc]\n"
        lappend jobs [file tail $job]
    }
    # a pool of as many runs at a time as the machine has cores: a long run
    # does not hold back the next ones
    set here [pwd]
    cd $dir
    foreach r $runs { file delete [file join $dir [lindex $r 0].rc] }
    if {[llength $jobs] && $label eq ""} { exec xargs -P [cores] -n 1 sh << [join $jobs \n] }
    if {[llength $jobs] && $label ne ""} { pool_wait $dir $runs $label [exec xargs -P [cores] -n 1 sh << [join $jobs \n] &] }
    cd $here
    set out {}
    foreach r $runs {
        lassign $r name corner
        set log [file join $dir $name.log]
        set txt [slurp $log]
        if {![file exists [file join $dir $name.rc]]} { die "spice $name ($corner): the run ended without a result (see $log)" }
        set rc [string trim [slurp [file join $dir $name.rc]]]
        if {$rc != 0 || [regexp -line {^(Error|ERROR).*$} $txt err]} {
            die "spice $name ($corner): ngspice failed: [string trim [expr {[info exists err] ? $err : "exit $rc"}]] (see $log)"
        }
        set m [dict create]
        foreach {- kk v} [regexp -all -inline -line {^\s*([a-z_0-9]+)\s*=\s*([-+0-9.eE]+)} $txt] {
            dict set m $kk $v
        }
        lappend out $m
    }
    return $out
}

# pool_wait DIR RUNS LABEL PID: until every run has its .rc (or the pool
# has ended), print how many are done every 10 s when that changed.
proc idx::pool_wait {dir runs label pid} {
    set t0 [clock milliseconds]
    set n [llength $runs]
    set last -1; set tl 0
    while 1 {
        after 1000
        set k 0
        foreach r $runs { if {[file exists [file join $dir [lindex $r 0].rc]]} { incr k } }
        set el [expr {([clock milliseconds] - $t0) / 1000.0}]
        if {$k == $n} break
        # the pool ended (gone or a zombie) with runs missing: the caller
        # reports each missing result
        if {![file exists /proc/$pid] || [regexp {\) Z } [slurp /proc/$pid/stat]]} break
        if {$k != $last && $k > 0 && $el - $tl >= 10} {
            say [format "%s: %d of %d runs, %.0f s, about %.0f s left" $label $k $n $el [expr {$el / $k * ($n - $k)}]]
            set last $k; set tl $el
        }
    }
}

# cores: parallel runs; IDX_JOBS overrides (a shared machine)
proc idx::cores {} {
    if {[info exists ::env(IDX_JOBS)] && [string is integer -strict $::env(IDX_JOBS)] && $::env(IDX_JOBS) > 0} { return $::env(IDX_JOBS) }
    if {[catch {exec nproc} n]} { set n 2 }
    return $n
}

# The netlist a bench simulates: the RC-extracted layout ("ext"), the
# hand-written schematic ("sch") or klayout-pex's RC extraction of the GDS
# ("kpex", make kpex: the independent check), each with the same subckt.
proc idx::dut {cell view} {
    set b [bdir $cell]
    switch -- $view {
        sch { return ".include [schematic $cell]" }
        ext {
            set f $b/$cell.rc.spice
            if {![file exists $f]} { die "bench $cell: $f missing: run the ext step" }
            return ".include $f"
        }
        kpex {
            set f $b/$cell.kpex.spice
            if {![file exists $f]} { die "bench $cell: $f missing: run make kpex" }
            return ".include $f"
        }
        default { die "flow: view=$view unknown (allowed: sch ext kpex)" }
    }
}

# replica NODE: SPICE lines of the bench bias: an ideal itail current into a
# diode-connected npn13G2 with the tail's Nx and rsil (kit models), so NODE
# sits where the bias cell puts the bias line (sizes from idx_tail).
proc idx::replica {node} {
    set it [idx::s idx_tail itail]
    return "IREF vcc $node ${it}m
XQREF $node $node ${node}_e 0 npn13G2 Nx=[idx::s idx_tail nx]
XRREF ${node}_e 0 0 rsil w=[idx::s idx_tail re_w]u l=[idx::s idx_tail re_l]u
"
}

# latch_drive CELL: the latch bench's circuit (cells/idx_latch/bench.tcl):
# CELL as X1 on a replica bias, D/DN at the output levels with D falling at
# 140 ps, CK/CKN at the divider's clock levels with 10 ps edges (CK high
# to 95 ps, low to 205, high again), 10 fF on Q and QN. tests/rcx.tcl
# measures CK->Q on it too.
proc idx::latch_drive {cell} {
    set v [p vcc]
    lassign [ck_levels $cell $v] ckh ckl
    return "X1 vcc 0 vb d dn ck ckn q qn $cell
V1 vcc 0 $v
[replica vb]
VD  d  0 PWL(0 $v 140p $v 150p [expr {$v - 0.3}])
VDN dn 0 PWL(0 [expr {$v - 0.3}] 140p [expr {$v - 0.3}] 150p $v)
VCK  ck  0 PULSE($ckh $ckl 95p 10p 10p 90p 200p)
VCKN ckn 0 PULSE($ckl $ckh 95p 10p 10p 90p 200p)
CQ  q  0 10f
CQN qn 0 10f
.option rshunt=1e12
"
}

# ck_off CELL: how far below VCC the clock common mode of CELL sits: its
# own ck_off in tcl/sizes.tcl (a divider, or for a latch the divider
# built from it, may state one), else the library's (tcl/pitch.tcl).
proc idx::ck_off {cell} {
    variable sizes
    if {[dict exists $sizes $cell ck_off]} { return [dict get $sizes $cell ck_off] }
    dict for {c s} $sizes {
        if {[dict exists $s ck_off] && $cell in [idx::uses $c]} { return [dict get $s ck_off] }
    }
    return [idx::p ck_off]
}

# ck_levels CELL VCC -> {high low}: the clock input levels of CELL (a
# divider or its latch) at supply VCC: the common mode VCC - ck_off, plus
# and minus ck_amp (tcl/pitch.tcl).
proc idx::ck_levels {cell vcc} {
    set cm [expr {$vcc - [ck_off $cell]}]
    set a [idx::p ck_amp]
    return [list [expr {$cm + $a}] [expr {$cm - $a}]]
}

# bench CELL: run cells/CELL/bench.tcl, which defines idx::bench::run
# returning a dict {figure value ...} and calls idx::check for each limit.
namespace eval idx::bench {}
proc idx::check {what value lo hi unit} {
    variable failures
    set ok [expr {$value >= $lo && $value <= $hi}]
    set line [format "%-40s %10.4g %s  (allowed %g..%g) %s" $what $value $unit $lo $hi [expr {$ok ? "ok" : "FAIL"}]]
    lappend ::idx::benchlog $line
    if {!$ok} { incr ::idx::benchfail }
    return $ok
}

proc idx::step_bench {cell} {
    set f [file join [cdir $cell] bench.tcl]
    if {![file exists $f]} { say "bench $cell: none (no logic, no DC figure)"; return }
    set ::idx::benchlog {}
    set ::idx::benchfail 0
    namespace eval :: [list source $f]
    set d [bdir $cell bench]
    set idx::sizes_read {}
    set figs [idx::bench::run $cell $d]
    sch::check_read $cell $idx::sizes_read bench
    result $cell bench {*}$figs
    spit [file join [bdir $cell] bench.txt] "[join $::idx::benchlog \n]\n"
    puts [join $::idx::benchlog \n]
    if {$::idx::benchfail} { die "bench $cell: FAIL ($::idx::benchfail figures out of range)" }
    say "bench $cell: PASS"
}

# ---------------------------------------------------------------- main

if {![info exists ::idx_library] && [info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    lassign $argv step cell
    if {$step eq "" || $cell eq ""} { die "usage: tclsh tcl/flow.tcl STEP CELL (STEP: sizes sch layout magcheck store gds drc ext lvs lef bench)" }
    if {[info procs idx::step_$step] eq ""} { idx::die "flow: step=$step unknown (allowed: sizes sch layout magcheck store gds drc ext lvs lef bench)" }
    # every input checked before any view is touched
    idx::check_sizes $cell
    idx::cdir $cell
    idx::kit
    idx::python
    foreach t {magic netgen ngspice patch} { idx::need $t }
    idx::step_$step $cell {*}[lrange $argv 2 end]
}
