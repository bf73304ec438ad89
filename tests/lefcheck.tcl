# LEF against layout: every port of a cell's .mag has a LEF PIN of the same
# name with a rectangle on the same layer over the port's shape, the LEF
# SIZE equals the abutment box (a row high, or two for a two-row block), and
# a block (idx_div2) is CLASS BLOCK.
#   tclsh tests/lefcheck.tcl CELL...        check lef/CELL.lef
#   tclsh tests/lefcheck.tcl --damage CELL  a copy of lef/CELL.lef with one
#                                           pin moved 5 um off its shape must fail
source [file join [file dirname [info script]] .. tcl flow.tcl]
set ::idx_root $idx::root
source [file join $idx::root tcl layout.tcl]

proc lef_pins {txt} {
    set pins [dict create]
    foreach {- name body} [regexp -all -inline {PIN (\S+)\n(.*?)END \1\n} $txt] {
        set layer ""
        foreach line [split $body \n] {
            if {[regexp {LAYER (\S+) ;} $line -> layer]} continue
            if {[regexp {RECT ([-0-9.]+) ([-0-9.]+) ([-0-9.]+) ([-0-9.]+) ;} $line -> a b c d]} {
                dict lappend pins $name [list $layer $a $b $c $d]
            }
        }
    }
    return $pins
}

proc check_lef {cell txt} {
    set bad {}
    set leaf [idx::lay::leaf $cell]
    set f [file join $idx::root build $cell mag $cell.mag]
    set mag [idx::slurp $f]
    set layers [dict create]
    foreach {- l name} [regexp -all -inline -line {^rlabel (\S+) [-0-9]+ [-0-9]+ [-0-9]+ [-0-9]+ \d+ (\S+)$} $mag] {
        dict set layers $name [string map {metal Metal} $l]
    }
    set lp [lef_pins $txt]
    dict for {name r} [dict get $leaf pins] {
        lassign $r x1 y1 x2 y2
        set cx [expr {($x1 + $x2) / 2.0}]; set cy [expr {($y1 + $y2) / 2.0}]
        if {![dict exists $lp $name]} { lappend bad "$cell: port $name has no LEF PIN"; continue }
        set hit 0
        foreach rr [dict get $lp $name] {
            lassign $rr l a b c d
            if {$l eq [dict get $layers $name] && $a <= $cx && $cx <= $c && $b <= $cy && $cy <= $d} { set hit 1 }
        }
        if {!$hit} { lappend bad "$cell: LEF PIN $name has no [dict get $layers $name] rectangle over its port shape at ([format %.2f $cx], [format %.2f $cy])" }
    }
    set hh [expr {[idx::rows $cell] * [idx::p row_h]}]
    if {![regexp {SIZE ([0-9.]+) BY ([0-9.]+)} $txt -> w h] || abs($w - [dict get $leaf width]) > 1e-3 || abs($h - $hh) > 1e-3} {
        lappend bad "$cell: LEF SIZE is not the abutment box [dict get $leaf width] x $hh"
    }
    set want [lindex [idx::lefclass $cell] 0]
    if {![regexp "CLASS $want ;" $txt]} { lappend bad "$cell: LEF CLASS is not $want" }
    return $bad
}

if {[lindex $argv 0] eq "--damage"} {
    set cell [lindex $argv 1]
    set txt [idx::slurp [file join $idx::root lef $cell.lef]]
    set pins [lef_pins $txt]
    set name [lindex [dict keys $pins] end]
    lassign [lindex [dict get $pins $name] 0] l a b c d
    set moved [format "RECT %.3f %.3f %.3f %.3f ;" [expr {$a + 5}] $b [expr {$c + 5}] $d]
    regsub [format {RECT %s %s %s %s ;} $a $b $c $d] $txt $moved txt
    foreach r [lrange [dict get $pins $name] 1 end] {
        lassign $r l a b c d
        regsub [format {RECT %s %s %s %s ;} $a $b $c $d] $txt [format "RECT %.3f %.3f %.3f %.3f ;" [expr {$a + 5}] $b [expr {$c + 5}] $d] txt
    }
    idx::spit [file join [idx::bdir lefcheck] $cell.damaged.lef] $txt
    set bad [check_lef $cell $txt]
    if {[llength $bad]} { idx::say "lefcheck --damage: caught ($name moved 5 um: [lindex $bad 0])"; exit 0 }
    idx::die "lefcheck --damage: NOT caught: $cell with PIN $name moved 5 um passes"
}

set bad {}
foreach cell $argv {
    lappend bad {*}[check_lef $cell [idx::slurp [file join $idx::root lef $cell.lef]]]
}
if {[llength $bad]} { idx::die "lefcheck: FAIL:\n[join $bad \n]" }
idx::say "lefcheck: PASS ([llength $argv] cells: every port has its LEF pin on its shape, SIZE and CLASS right)"
