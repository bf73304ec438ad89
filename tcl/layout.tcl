# Drawing procs for Magic (sourced inside Magic by the layout step of tcl/flow.tcl).
# Every row cell is drawn with these, so rails, bias track, pins and device
# placement come out the same in every cell. Coordinates in um, cell origin
# at the VEE edge, lower left.
namespace eval idx::lay {
    variable cell ""
    variable width 0
    variable nport 0
}

proc idx::lay::um {v} { return "[format %.3f $v]um" }

proc idx::lay::box {x1 y1 x2 y2} {
    magic::box values [um $x1] [um $y1] [um $x2] [um $y2]
}

# rect LAYER x1 y1 x2 y2: paint one rectangle.
proc idx::lay::rect {layer x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    magic::paint $layer
}

# pin NAME LAYER x1 y1 x2 y2 [use]: a labelled port on a drawn shape.
# use is signal, power or ground (LEF USE); ports are numbered in call order.
proc idx::lay::pin {name layer x1 y1 x2 y2 {use signal}} {
    variable nport
    rect $layer $x1 $y1 $x2 $y2
    box $x1 $y1 $x2 $y2
    # label/port from inside a proc need the global level in -dnull Magic
    uplevel #0 [list label $name c $layer]
    uplevel #0 [list select area label]
    incr nport
    uplevel #0 [list port make $nport]
    uplevel #0 [list port use $use]
    uplevel #0 [list select clear]
}

# begin CELL WIDTH: a new row cell WIDTH um wide (a multiple of track_v)
# with its VCC/VEE rails and its bias track. The rails straddle the row
# edges so a flipped row above shares them.
proc idx::lay::begin {name w} {
    variable cell $name
    variable width $w
    variable nport 0
    set tv [idx::p track_v]
    set n [expr {round($w / $tv)}]
    if {$n < 1 || abs($n * $tv - $w) > 1e-6} {
        error "cells/$name: width=$w is not a positive multiple of track_v=$tv um"
    }
    magic::load $name -silent
    magic::select top cell
    set h  [idx::p row_h]
    set rw [expr {[idx::p rail_w] / 2.0}]
    set rl [idx::p rail_layer]
    pin VCC $rl 0 [expr {$h - $rw}] $w [expr {$h + $rw}] power
    pin VEE $rl 0 [expr {-$rw}] $w $rw ground
    set by [idx::p bias_y]
    set bw [expr {[idx::p bias_w] / 2.0}]
    pin BIAS [idx::p bias_layer] 0 [expr {$by - $bw}] $w [expr {$by + $bw}] power
}

# via VIA x1 y1 x2 y2: a via (via1..via4) on a box, with both metals
# enclosing it by 0.06 um (Magic wants 0.045 and 0.005; KLayout V*.c1).
proc idx::lay::via {v x1 y1 x2 y2} {
    set n [string index $v end]
    set lo metal$n
    set hi metal[expr {$n + 1}]
    foreach m [list $lo $hi] {
        rect $m [expr {$x1 - 0.06}] [expr {$y1 - 0.06}] [expr {$x2 + 0.06}] [expr {$y2 + 0.06}]
    }
    rect $v $x1 $y1 $x2 $y2
}

# subtap x1 x2: a p+ substrate contact row under the VEE rail from x1 to x2,
# so the substrate under every cell's devices is tied to VEE.
proc idx::lay::subtap {x1 x2} {
    rect psd $x1 0.06 $x2 0.78
    rect psc [expr {$x1 + 0.12}] 0.18 [expr {$x2 - 0.12}] 0.66
}

# dev GEN INST x y PARAMS: place a kit device generator (sg13g2::GEN) with
# the lower left of its bounding box at (x, y). The generated cell is renamed
# after its parameters so that rebuilds give the same .mag files.
proc idx::lay::dev {gen inst x y params} {
    set defname [idx::devname $gen $params]
    box $x $y $x $y
    if {[magic::cellname list exists $defname] != 0} {
        magic::getcell $defname child 0 0
        magic::identify $inst
    } else {
        if {$gen eq "npn13g2"} {
            # the generator returns to the wrong cell unless its base cell exists
            sg13g2::npn13g2_base_generate
            magic::load $idx::lay::cell
            box $x $y $x $y
        }
        magic::gencell sg13g2::$gen $inst {*}$params
        set made [magic::instance list celldef $inst]
        magic::cellname rename $made $defname
    }
    magic::select cell $inst
    magic::move to [um $x] [um $y]
    set bb [magic::box values]
    magic::select clear
    return $bb
}

# end: fix the abutment box and the LEF properties, then save.
proc idx::lay::end {{class CORE} {symmetry {X}}} {
    variable cell
    variable width
    magic::select top cell
    magic::property FIXED_BBOX "0 0 $width [idx::p row_h]"
    magic::property LEFclass $class
    magic::property LEFsite [idx::p site]
    magic::property LEFsymmetry $symmetry
    magic::select clear
}
