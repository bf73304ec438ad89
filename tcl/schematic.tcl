# Hand-written schematics and the sizes they take from tcl/sizes.tcl.
#
# cells/CELL/CELL.spice is written by hand: topology, device models and
# comments. Every device size in it is a name in braces, filled in from
# tcl/sizes.tcl: {rl_w} is a size of CELL, {idx_bleed.rb_w} one of another
# cell. A cell that places other cells calls their subcircuits (X lines)
# and copies none of their devices. The filled-in netlist, with the
# subcircuits it calls, is build/CELL/CELL.sch.spice: LVS, the benches and
# the divider measurements read that file.
#
#   tclsh tcl/flow.tcl sch CELL     build/CELL/CELL.sch.spice
#   tclsh tcl/flow.tcl sizes CELL   build/CELL/sizes.txt
# Both files are rewritten only when their text changes, so make reruns a
# cell's steps only when a size the cell reads has changed.

namespace eval idx::sch {}

# template CELL -> cells/CELL/CELL.spice
proc idx::sch::template {cell} {
    set f [file join $idx::root cells $cell $cell.spice]
    if {![file exists $f]} { idx::die "schematic: cells/$cell/$cell.spice missing (the hand-written schematic)" }
    return $f
}

proc idx::sch::is_cell {name} {
    return [file exists [file join $idx::root cells $name $name.spice]]
}

# refs CELL -> {SIZECELL NAME ...}: every size CELL's schematic names.
proc idx::sch::refs {cell} {
    set l {}
    foreach {- a b} [regexp -all -inline {\{([A-Za-z_][A-Za-z0-9_]*)(?:\.([A-Za-z_][A-Za-z0-9_]*))?\}} [idx::slurp [template $cell]]] {
        if {$b eq ""} { lappend l $cell $a } else { lappend l $a $b }
    }
    return $l
}

# fill CELL -> CELL's own schematic with every size filled in. A name that
# is not a size stops the run with one line naming the file, the line and
# the sizes allowed.
proc idx::sch::fill {cell} {
    set f [template $cell]
    set out {}
    set n 0
    foreach line [split [idx::slurp $f] \n] {
        incr n
        if {![string match {\**} $line]} {
            while {[regexp -indices {\{([A-Za-z_][A-Za-z0-9_]*)(?:\.([A-Za-z_][A-Za-z0-9_]*))?\}} $line all ia ib]} {
                set a [string range $line {*}$ia]
                set b [expr {[lindex $ib 0] < 0 ? "" : [string range $line {*}$ib]}]
                lassign [expr {$b eq "" ? [list $cell $a] : [list $a $b]}] sc sn
                if {![dict exists $idx::sizes $sc $sn]} {
                    set known [expr {[dict exists $idx::sizes $sc] ? [join [dict keys [dict get $idx::sizes $sc]] {, }] : "none: no cell $sc in tcl/sizes.tcl"}]
                    idx::die "cells/$cell/$cell.spice:$n: \{[string range $line {*}$all]\} is not a size in tcl/sizes.tcl (sizes of $sc: $known)"
                }
                set line [string replace $line {*}$all [format %g [dict get $idx::sizes $sc $sn]]]
            }
        }
        lappend out $line
    }
    return [string trimright [join $out \n]]
}

# calls TEXT -> the project cells a netlist's X lines call, in order.
proc idx::sch::calls {txt} {
    set l {}
    foreach line [split [string map {"\n+" " "} $txt] \n] {
        if {![regexp -nocase {^\s*x\S+\s+(.*)$} $line -> rest]} continue
        set model [lindex [lsearch -all -inline -not -glob [regexp -all -inline {\S+} $rest] *=*] end]
        if {[is_cell $model] && $model ni $l} { lappend l $model }
    }
    return $l
}

# render CELL -> the netlist of build/CELL/CELL.sch.spice: the subcircuits
# CELL calls (each once, callees first), then CELL's.
proc idx::sch::render {cell} {
    set done {}
    set body [string trimright [render_into $cell done]]
    return "* $cell: cells/$cell/$cell.spice with its sizes from tcl/sizes.tcl, and\n* the subcircuits it calls (written by tcl/schematic.tcl: edit those files)\n\n$body\n"
}
proc idx::sch::render_into {cell doneVar {stack {}}} {
    upvar 1 $doneVar done
    if {$cell in $stack} { idx::die "schematic: cells/$cell/$cell.spice calls itself through [join $stack { -> }]" }
    set txt [fill $cell]
    set s ""
    foreach c [calls $txt] {
        if {$c in $done} continue
        append s [render_into $c done [concat $stack $cell]]
    }
    lappend done $cell
    return "$s$txt\n\n"
}

# write_if_changed FILE TEXT: leave FILE (and its time) alone when it
# already holds TEXT, so make sees no change.
proc idx::sch::write_if_changed {f text} {
    if {[file exists $f] && [idx::slurp $f] eq $text} { return 0 }
    file mkdir [file dirname $f]
    idx::spit $f $text
    return 1
}

# write CELL -> build/CELL/CELL.sch.spice, rendered afresh (with sizes
# overridden by IDX_SIZES: CELL.sch.override.spice, which make never reads).
proc idx::sch::write {cell} {
    set f [file join $idx::root build $cell [expr {$idx::sizes_src eq "tcl/sizes.tcl" ? "$cell.sch.spice" : "$cell.sch.override.spice"}]]
    write_if_changed $f [render $cell]
    return $f
}

# reads CELL -> {SIZECELL NAME ...}: every size CELL's layout, bench and
# schematic read: the literal `idx::s CELL NAME` calls in cells/CELL/*.tcl,
# the braces of its schematic, the bench bias (idx::replica reads
# idx_tail's), its own sizes (tcl/divider.tcl reads a divider's), and the
# clock common mode a cell using it may state (idx::ck_off).
proc idx::sch::reads {cell} {
    set l {}
    dict for {k -} [expr {[dict exists $idx::sizes $cell] ? [dict get $idx::sizes $cell] : {}}] { lappend l $cell $k }
    foreach f {layout.tcl bench.tcl} {
        set p [file join $idx::root cells $cell $f]
        if {![file exists $p]} continue
        set txt [idx::slurp $p]
        foreach {- a b} [regexp -all -inline {idx::s\s+([A-Za-z_][A-Za-z0-9_]*)\s+([A-Za-z_][A-Za-z0-9_]*)} $txt] { lappend l $a $b }
        if {$f eq "bench.tcl" && [string match *replica* $txt]} {
            foreach k {nx re_w re_l itail} { lappend l idx_tail $k }
        }
    }
    lappend l {*}[refs $cell]
    dict for {c s} $idx::sizes {
        if {[dict exists $s ck_off] && $cell in [idx::uses $c]} { lappend l $c ck_off }
    }
    set pairs {}
    foreach {a b} $l { lappend pairs [list $a $b] }
    return [concat {*}[lsort -unique $pairs]]
}

# signature CELL -> the text of build/CELL/sizes.txt: each size CELL reads
# with its value and its kit limit, and CELL's entry of the cell table.
proc idx::sch::signature {cell} {
    set s "# the sizes $cell reads (tclsh tcl/flow.tcl sizes $cell)\n"
    foreach {a b} [reads $cell] {
        if {![dict exists $idx::sizes $a $b]} { idx::die "tcl/sizes.tcl: $cell reads size '$b' of $a, which tcl/sizes.tcl does not hold" }
        set lim [expr {[dict exists $idx::limits $b] ? [lrange [dict get $idx::limits $b] 0 1] : "-"}]
        append s "$a $b [dict get $idx::sizes $a $b] $lim\n"
    }
    append s "meta [expr {[dict exists $idx::meta $cell] ? [dict get $idx::meta $cell] : "-"}]\n"
    return $s
}

# check_read CELL READ: READ (the {CELL NAME} pairs a step read, idx::s)
# must all be in CELL's signature, or make would not rerun the step when
# one changes.
proc idx::sch::check_read {cell read step} {
    set sig [reads $cell]
    set have {}
    foreach {a b} $sig { lappend have "$a $b" }
    set miss {}
    foreach p $read { if {"[lindex $p 0] [lindex $p 1]" ni $have} { lappend miss "[lindex $p 0] [lindex $p 1]" } }
    if {[llength $miss]} {
        idx::die "$step $cell: read sizes that tcl/schematic.tcl does not list for $cell ([join [lsort -unique $miss] {, }]): write them as literal `idx::s CELL NAME` calls in cells/$cell"
    }
}

# origin CELL SUBCKT INST PARAM -> {SIZECELL NAME} of the size that fills
# PARAM of device INST in subcircuit SUBCKT of CELL's netlist, or {}.
proc idx::sch::origin {subckt inst param} {
    if {![is_cell $subckt]} { return {} }
    set txt [string map {"\n+" " "} [idx::slurp [template $subckt]]]
    foreach line [split $txt \n] {
        if {![regexp -nocase "^\\s*[string map {$ \\$ . \\.} $inst]\\s" "$line "]} continue
        if {[regexp -nocase "\\m$param=\\{(\[A-Za-z_0-9\]+)(?:\\.(\[A-Za-z_0-9\]+))?\\}" $line -> a b]} {
            return [expr {$b eq "" ? [list $subckt $a] : [list $a $b]}]
        }
    }
    return {}
}
