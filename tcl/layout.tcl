# Drawing procs for Magic (sourced inside Magic by the layout step of tcl/flow.tcl).
# Every row cell is drawn with these, so rails, bias track, pins and device
# placement come out the same in every cell. Coordinates in um, cell origin
# at the VEE edge, lower left.
namespace eval idx::lay {
    variable cell ""
    variable width 0
    variable nport 0
    variable pnames {}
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
    variable pnames
    rect $layer $x1 $y1 $x2 $y2
    box $x1 $y1 $x2 $y2
    # label/port from inside a proc need the global level in -dnull Magic
    uplevel #0 [list label $name c $layer]
    uplevel #0 [list select area label]
    # a name given again is one more shape of the same port (LEF: one PIN,
    # two PORTs)
    if {![dict exists $pnames $name]} { dict set pnames $name [incr nport] }
    uplevel #0 [list port make [dict get $pnames $name]]
    uplevel #0 [list port use $use]
    uplevel #0 [list select clear]
}

# begin CELL WIDTH: a new row cell WIDTH um wide (a multiple of track_v)
# with its VCC/VEE rails and its bias track. The rails straddle the row
# edges so a flipped row above shares them. A cell of two rows
# (idx::rows) is a flipped row under a normal one sharing the VEE rail:
# VCC at the bottom and top edges, VEE and a bias track either side of it
# in the middle.
proc idx::lay::begin {name w} {
    variable cell $name
    variable width $w
    variable nport 0
    variable pnames [dict create]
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
    set by [idx::p bias_y]
    set bw [expr {[idx::p bias_w] / 2.0}]
    if {[idx::rows $name] == 2} {
        pin VCC $rl 0 [expr {-$rw}] $w $rw power
        pin VEE $rl 0 [expr {$h - $rw}] $w [expr {$h + $rw}] ground
        pin VCC $rl 0 [expr {2 * $h - $rw}] $w [expr {2 * $h + $rw}] power
        foreach y [list [expr {$h - $by}] [expr {$h + $by}]] {
            pin BIAS [idx::p bias_layer] 0 [expr {$y - $bw}] $w [expr {$y + $bw}] power
        }
        return
    }
    pin VCC $rl 0 [expr {$h - $rw}] $w [expr {$h + $rw}] power
    pin VEE $rl 0 [expr {-$rw}] $w $rw ground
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

# stub NAME x y0 [use] [w]: a pin as a Metal2 stub centred on x from y0 up
# through the pin band (tcl/pitch.tcl), reachable from every track. w is
# stub_w for a pin that carries DC (a collector, an emitter, a load) and
# stub_w_base for one that carries only a base current (narrower: less
# capacitance on the fast nodes it joins).
proc idx::lay::stub {name x y0 {use signal} {w ""}} {
    if {$w eq ""} { set w [idx::p stub_w] }
    set w [expr {$w / 2.0}]
    set top [expr {[lindex [idx::p trk_y] end] + [idx::p trk_w] / 2.0}]
    pin $name metal2 [expr {$x - $w}] [expr {min($y0, [idx::p band_y0])}] [expr {$x + $w}] $top $use
}

# track K x0 x1: a Metal3 wire on pin-band track K from x0 to x1.
proc idx::lay::track {k x0 x1} {
    set y [lindex [idx::p trk_y] $k]
    set w [expr {[idx::p trk_w] / 2.0}]
    rect [idx::p trk_layer] $x0 [expr {$y - $w}] $x1 [expr {$y + $w}]
}

# tap_stub K x: connect the stub at x to track K (a 2 x 2 via2 array).
proc idx::lay::tap_stub {k x} {
    tap_stub_at $x [lindex [idx::p trk_y] $k]
}

# tap_stub_at x y: a 2 x 2 via2 array centred on (x, y).
proc idx::lay::tap_stub_at {x y} {
    via via2 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
}

# subtap x1 x2: a p+ substrate contact row under the VEE rail from x1 to x2,
# so the substrate under every cell's devices is tied to VEE. Its Activ
# starts 0.19 um inside the VEE edge (its pSD, 0.03 larger, 0.16 um): a
# flipped row abutting on VEE mirrors it to 0.32 um away (pSD.b 0.31); the
# top stays at 0.78 (EXTB.c to the rsil above).
proc idx::lay::subtap {x1 x2} {
    rect psd $x1 0.19 $x2 0.78
    rect psc [expr {$x1 + 0.12}] 0.31 [expr {$x2 - 0.12}] 0.66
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

# npn INST x y NX: an npn13G2 with the lower left of its guard ring at
# (x, y), its ring contacted to VEE on both sides. Returns a dict: x0 y0 x1
# y1 (ring), ox oy (emitter centre), csy (collector strip, above), bsy (base
# strip, below), ew (half width of the emitter's Metal2 strip).
proc idx::lay::npn {inst x y nx} {
    lassign [dev npn13g2 $inst $x $y [list nx $nx]] x0 y0 x1 y1
    set ox [expr {($x0 + $x1) / 2.0}]
    set oy [expr {$y0 + 3.13}]
    # The ring is the npn's substrate tie (the kit's PCell draws no contact
    # on it): contact both sides to VEE so all of it lies within 6 um of a
    # contact (LU.d1); the metal1 runs straight down to the VEE rail.
    foreach sx [list $x0 [expr {$x1 - 0.5}]] {
        rect psc [expr {$sx + 0.09}] [expr {$y0 + 1.1}] [expr {$sx + 0.41}] [expr {$y1 - 0.6}]
        rect metal1 [expr {$sx + 0.04}] 0 [expr {$sx + 0.46}] [expr {$y1 - 0.55}]
    }
    return [dict create x0 $x0 y0 $y0 x1 $x1 y1 $y1 ox $ox oy $oy \
                csy [expr {$oy + 1.13}] bsy [expr {$oy - 1.14}] ew [expr {0.925 + 0.925 * ($nx - 1)}]]
}

# collector_stub NAME Q x: collector of device dict Q up to a pin stub at x
# (Metal1 1.6 um wide up from the collector strip, a 2 x 2 via1 array above
# the ring, the Metal2 stub): sized for a whole tail current.
proc idx::lay::collector_stub {name q x} {
    set ox [dict get $q ox]
    set yt [expr {[dict get $q y1] + 0.80}]
    rect metal1 [expr {$ox - 0.80}] [expr {[dict get $q csy] - 0.08}] [expr {$ox + 0.80}] [expr {$yt + 0.40}]
    rect metal1 [expr {min($ox - 0.80, $x - 0.42)}] [expr {$yt - 0.40}] [expr {max($ox + 0.80, $x + 0.42)}] [expr {$yt + 0.40}]
    via via1 [expr {$x - 0.31}] [expr {$yt - 0.31}] [expr {$x + 0.31}] [expr {$yt + 0.31}]
    stub $name $x [expr {$yt - 0.42}]
}

# leaf CELL: a leaf row cell's width and pins {NAME {x1 y1 x2 y2}} (um,
# its own coordinates), read from the .mag its layout step wrote.
proc idx::lay::leaf {cell} {
    set f [file join $::idx_root build $cell mag $cell.mag]
    if {![file exists $f]} { error "leaf: $f missing (build $cell first)" }
    set h [open $f]; set txt [read $h]; close $h
    regexp -line {^string FIXED_BBOX 0 0 (\d+) (\d+)$} $txt -> bw bh
    set u [expr {[idx::rows $cell] * [idx::p row_h] / double($bh)}]
    set pins [dict create]
    foreach {- x1 y1 x2 y2 name} [regexp -all -inline -line {^rlabel \S+ (-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (\S+)$} $txt] {
        dict set pins $name [list [expr {$x1 * $u}] [expr {$y1 * $u}] [expr {$x2 * $u}] [expr {$y2 * $u}]]
    }
    return [dict create width [expr {$bw * $u}] pins $pins]
}

# place CELL INST x [MIRROR] [FLIP] [Y]: the leaf cell with its origin at
# (x, Y) in the current cell, mirrored left-right if MIRROR is 1 (it then
# spans the same x..x+width) and turned upside down if FLIP is 1 (it then
# spans the same Y..Y+row_h, its VEE rail on top). Returns leaf's dict
# with the pins in this cell's coordinates.
proc idx::lay::place {cell inst x {mirror 0} {flip 0} {y 0}} {
    set c [leaf $cell]
    set w [dict get $c width]
    set h [idx::p row_h]
    set pins [dict create]
    dict for {n r} [dict get $c pins] {
        lassign $r x1 y1 x2 y2
        if {$mirror} { lassign [list [expr {$w - $x2}] [expr {$w - $x1}]] x1 x2 }
        if {$flip} { lassign [list [expr {$h - $y2}] [expr {$h - $y1}]] y1 y2 }
        dict set pins $n [list [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x2}] [expr {$y + $y2}]]
    }
    box $x $y $x $y
    magic::getcell $cell child 0 0
    magic::identify $inst
    # flip about the cell's own abutment box, not its paint
    foreach {on how} [list $mirror sideways $flip upsidedown] {
        if {!$on} continue
        magic::select cell $inst
        box $x $y [expr {$x + $w}] [expr {$y + $h}]
        magic::$how
        magic::select clear
    }
    return [dict replace $c pins $pins]
}

# xof PLACED PIN: the centre x of a placed cell's pin.
proc idx::lay::xof {placed pin} {
    lassign [dict get $placed pins $pin] x1 - x2 -
    return [expr {($x1 + $x2) / 2.0}]
}

# free_slot CELL X [YS]: the indices of the heights YS (default: the pin-band
# tracks trk_y) that CELL's Metal2 pin stub at x reaches and where CELL has
# no Metal3 of its own within 0.6 um of x (its own coordinates).
proc idx::lay::free_slot {cell x {ys ""}} {
    if {$ys eq ""} { set ys [idx::p trk_y] }
    set f [file join $::idx_root build $cell mag $cell.mag]
    set h [open $f]; set txt [read $h]; close $h
    regexp -line {^string FIXED_BBOX 0 0 (\d+) (\d+)$} $txt -> bw bh
    set u [expr {[idx::p row_h] / double($bh)}]
    foreach l {metal2 metal3} {
        set R($l) {}
        if {[regexp "<< $l >>\n((?:rect\[^\n\]*\n)*)" $txt -> body]} {
            foreach {- a b c d} [regexp -all -inline -line {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $body] {
                lappend R($l) [list [expr {$a * $u}] [expr {$b * $u}] [expr {$c * $u}] [expr {$d * $u}]]
            }
        }
    }
    # a slot is free where the pin's Metal2 stub reaches it and no Metal3
    # of the cell lies near
    set free {}
    set k 0
    foreach y $ys {
        set hit 0
        foreach r $R(metal3) {
            lassign $r a b c d
            if {$a < $x + 0.6 && $c > $x - 0.6 && $b < $y + 0.6 && $d > $y - 0.6} { set hit 1; break }
        }
        set on 0
        foreach r $R(metal2) {
            lassign $r a b c d
            if {$a <= $x && $x <= $c && $b <= $y && $y <= $d} { set on 1; break }
        }
        if {!$hit && $on} { lappend free $k }
        incr k
    }
    return $free
}

# route K PINS: net on block-routing track K (rt_y, then rt_y_low); PINS is a list of
# {cell x} (the pin stub's cell and its x here, xl its x in the cell).
# Each pin: via2/via3 stack at a free Metal3 slot, a Metal4 jog to the
# track, via4 onto the Metal5 track.
proc idx::lay::route {k pins} {
    # tracks 0..5: rt_y in the pin band; 6..: rt_y_low over the devices
    route_at [lindex [concat [idx::p rt_y] [idx::p rt_y_low]] $k] [idx::p rt_w] $pins
}

# route_at Y W PINS [YS]: the same on a Metal5 track W wide at height Y; the
# via stack on each pin stub at the free height of YS (default: the pin-band
# tracks) nearest Y. A pin stub must reach the height chosen.
proc idx::lay::route_at {yt w pins {yl ""}} {
    if {$yl eq ""} { set yl [idx::p trk_y] }
    set w [expr {$w / 2.0}]
    set xs {}
    foreach p $pins {
        lassign $p cell x xl
        set free [free_slot $cell $xl $yl]
        if {![llength $free]} { error "route: no free Metal3 slot at the $cell pin at x=$xl" }
        # the free slot nearest the track
        set best {}
        foreach s $free {
            set ys [lindex $yl $s]
            if {$best eq "" || abs($ys - $yt) < abs($best - $yt)} { set best $ys }
        }
        set ys $best
        via via2 [expr {$x - 0.15}] [expr {$ys - 0.15}] [expr {$x + 0.15}] [expr {$ys + 0.15}]
        via via3 [expr {$x - 0.15}] [expr {$ys - 0.15}] [expr {$x + 0.15}] [expr {$ys + 0.15}]
        rect metal4 [expr {$x - $w}] [expr {min($ys, $yt) - $w}] [expr {$x + $w}] [expr {max($ys, $yt) + $w}]
        via via4 [expr {$x - 0.15}] [expr {$yt - 0.15}] [expr {$x + 0.15}] [expr {$yt + 0.15}]
        lappend xs $x
    }
    set xs [lsort -real $xs]
    rect metal5 [expr {[lindex $xs 0] - $w}] [expr {$yt - $w}] [expr {[lindex $xs end] + $w}] [expr {$yt + $w}]
}

# end: fix the abutment box and the LEF properties, then save.
proc idx::lay::end {{class CORE} {symmetry {X}}} {
    variable cell
    variable width
    magic::select top cell
    magic::property FIXED_BBOX "0 0 $width [expr {[idx::rows $cell] * [idx::p row_h]}]"
    magic::property LEFclass $class
    magic::property LEFsite [idx::p site]
    magic::property LEFsymmetry $symmetry
    magic::select clear
}

# rowcell NAME ROW NETS PINS: a row cell of leaf cells abutted left to
# right, its inner nets on the Metal3 pin-band tracks, its pins on leaf
# stubs. ROW: {cell inst mirror ...}; NETS: {net track {inst pin ...} ...}
# (a net's stubs joined by one track segment; two nets may share a track
# where their segments do not overlap); PINS: {name inst pin ...}.
# Returns the placed cells {inst placed-dict ...}.
proc idx::lay::rowcell {name row nets pins} {
    set cw 0
    foreach {cell inst mir} $row { set cw [expr {$cw + [dict get [leaf $cell] width]}] }
    begin $name $cw
    set x 0
    set P [dict create]
    foreach {cell inst mir} $row {
        set p [place $cell $inst $x $mir]
        dict set P $inst $p
        set x [expr {$x + [dict get $p width]}]
    }
    foreach {net k stubs} $nets {
        set xs {}
        foreach {inst pin} $stubs { lappend xs [xof [dict get $P $inst] $pin] }
        set xs [lsort -real $xs]
        track $k [expr {[lindex $xs 0] - 0.21}] [expr {[lindex $xs end] + 0.21}]
        foreach xv $xs { tap_stub $k $xv }
    }
    foreach {pn inst pin} $pins {
        lassign [dict get $P $inst pins $pin] x1 y1 x2 y2
        pin $pn metal2 $x1 $y1 $x2 $y2
    }
    return $P
}

# diffpair NAME NX GAP: a differential pair cell (the drawing of
# cells/idx_pair) with GAP um of clearance between the two npn13G2 guard
# rings instead of the 1.44 um gap: two npn13G2 with joined emitters E,
# pins B1 C1 E C2 B2 as Metal2 stubs in the pin band.
proc idx::lay::diffpair {name nx gap} {
    set tv [idx::p track_v]
    set g  1.44
    set wq [expr {6.30 + 1.85 * ($nx - 1)}]
    set cw [expr {$tv * ceil((2 * $g + $gap + 2 * $wq) / $tv)}]
    begin $name $cw
    subtap 0.36 [expr {$cw - 0.36}]
    set q1 [npn Q1 $g 4.20 $nx]
    set q2 [npn Q2 [expr {$g + $wq + $gap}] 4.20 $nx]
    set oy [dict get $q1 oy]
    set snap [list apply {{tv x} {expr {$tv * round($x / $tv)}}} $tv]
    set xm [{*}$snap [expr {([dict get $q1 x1] + [dict get $q2 x0]) / 2.0}]]
    rect metal2 [dict get $q1 ox] [expr {$oy - 0.40}] [dict get $q2 ox] [expr {$oy + 0.40}]
    stub E $xm [expr {$oy - 0.40}]
    collector_stub C1 $q1 [{*}$snap [dict get $q1 ox]]
    collector_stub C2 $q2 [{*}$snap [dict get $q2 ox]]
    set yb 4.00
    foreach q [list $q1 $q2] pn {B1 B2} xs [list 0.96 [expr {$cw - 0.96}]] {
        set ox [dict get $q ox]
        rect metal1 [expr {$ox - 0.30}] [expr {$yb - 0.25}] [expr {$ox + 0.30}] [expr {[dict get $q bsy] + 0.08}]
        via via1 [expr {$ox - 0.15}] [expr {$yb - 0.15}] [expr {$ox + 0.15}] [expr {$yb + 0.15}]
        rect metal2 [expr {min($ox, $xs) - 0.21}] [expr {$yb - 0.21}] [expr {max($ox, $xs) + 0.21}] [expr {$yb + 0.21}]
        stub $pn $xs [expr {$yb - 0.21}] signal [idx::p stub_w_base]
    }
    return [list [dict get $q1 x0] [dict get $q1 x1] [dict get $q2 x0] [dict get $q2 x1] [dict get $q1 ox] [dict get $q2 ox]]
}

# div2 NAME LATCH: a static divide-by-2 from two LATCH cells (pins D DN CK
# CKN Q QN): master mirrored and slave, the slave's output fed back
# inverted to the master's input, an idx_efbuf output buffer on the
# master's output between them and the idx_bias reference, between two
# taps. The master is transparent while CK > CKN, the slave while CKN > CK;
# both latches' load ends face the buffer, so the four cross nets stay
# short (they set the speed). Pins: CK CKN (the master's clock stubs), OUTP
# OUTN (the buffer's outputs), VCC VEE BIAS.
proc idx::lay::div2 {name latch} {
    # nets on the Metal5 block tracks: no two complementary nets on
    # neighbouring tracks (their coupling counts twice), the clocks (they
    # run the whole block) on the outer tracks
    block $name [list idx_tap TL 0 idx_bias BIAS 0 $latch M 1 idx_efbuf EF 0 $latch S 0 idx_tap TR 0] {
        CK   0 {M CK   S CKN}
        MQ   1 {M Q    S D   EF INP}
        SQ   2 {S Q    M DN}
        MQN  3 {M QN   S DN  EF INN}
        SQN  4 {S QN   M D}
        CKN  5 {M CKN  S CK}
    } {CK M CK  CKN M CKN  OUTP EF OUTP  OUTN EF OUTN}
}

# block NAME ROW NETS PINS: a block of row cells abutted left to right
# (ROW: {cell inst mirror ...}), its nets on the Metal5 block tracks
# (NETS: {net track {inst pin ...} ...}, see route), its pins on leaf
# stubs (PINS: {name inst pin ...}).
proc idx::lay::block {name row nets pins} {
    set cw 0
    foreach {cell inst mir} $row { set cw [expr {$cw + [dict get [leaf $cell] width]}] }
    begin $name $cw
    set x 0
    foreach {cell inst mir} $row {
        set P($inst) [place $cell $inst $x $mir]
        set X($inst) $x
        set MIR($inst) $mir
        set C($inst) $cell
        set x [expr {$x + [dict get $P($inst) width]}]
    }
    foreach {net k stubs} $nets {
        set rp {}
        foreach {inst pin} $stubs {
            set xp [xof $P($inst) $pin]
            # the pin's x in its own cell (for its free Metal3 slots)
            set xl [expr {$xp - $X($inst)}]
            if {$MIR($inst)} { set xl [expr {[dict get $P($inst) width] - $xl}] }
            lappend rp [list $C($inst) $xp $xl]
        }
        route $k $rp
    }
    foreach {pn inst pin} $pins {
        lassign [dict get $P($inst) pins $pin] x1 y1 x2 y2
        pin $pn metal2 $x1 $y1 $x2 $y2
    }
}

# follower Q XR RW RL INST OUT IN XI SIDE: an emitter follower on npn13G2
# dict Q (collector on VCC) with its rppd sink INST (RW x RL) standing at
# x = XR (lower head on VEE); the emitter on Metal2 across to the output
# pin OUT, a stub over the resistor up through the pin band; the base strip
# out sideways to the input pin IN at XI, a base-current stub that reaches
# the three lower pin-band tracks (SIDE up) or runs down to the VEE side
# (SIDE down: the divider's cross nets run there). COLL vcc (default): the
# collector strip straight up to the VCC rail; COLL none: the caller wires
# the collector (idx_ef: through its collector resistor).
proc idx::lay::follower {q xr rw rl inst out in xi side {coll vcc}} {
    set tv [idx::p track_v]
    set snap [list apply {{tv x} {expr {$tv * round($x / $tv)}}} $tv]
    set vccb [expr {[idx::p row_h] - [idx::p rail_w] / 2.0}]
    set ox [dict get $q ox]
    set oy [dict get $q oy]
    # collector: a wide Metal1 strip (1 mA/um: up to 1.2 mA at VCC + 10 %) straight up to the VCC rail
    if {$coll eq "vcc"} {
        rect metal1 [expr {$ox - 0.80}] [expr {[dict get $q csy] - 0.08}] [expr {$ox + 0.80}] [expr {$vccb + 0.20}]
    } elseif {$coll ne "none"} {
        error "idx::lay::follower: coll=$coll unknown (allowed: vcc none)"
    }
    # sink resistor standing beside the follower: lower head on VEE
    lassign [dev rppd $inst $xr 1.35 [list w $rw l $rl guard 0 bar 1 vias 0]] r0 s0 r1 s1
    rect metal1 $r0 0 $r1 [expr {$s0 + 0.30}]
    # upper head: Metal1 beyond the resistor end, two rows of via1 (0.4 mA a
    # cut), Metal2
    set cx [expr {($r0 + $r1) / 2.0}]
    set xo [{*}$snap $cx]
    rect metal1 $r0 [expr {$s1 - 0.30}] $r1 [expr {$s1 + 0.80}]
    via via1 [expr {$r0 + 0.10}] [expr {$s1 - 0.10}] [expr {$r1 - 0.10}] [expr {$s1 + 0.70}]
    # emitter strip (Metal2) across to the output stub over the resistor
    rect metal2 [expr {min($ox, $xo) - 0.30}] [expr {$oy - 0.30}] [expr {max($ox, $xo) + 0.30}] [expr {$oy + 0.30}]
    stub $out $xo [expr {$oy - 0.30}]
    # base: the base strip's Metal1 out sideways to a via1 at the input
    # pin (less capacitance on the fast node it loads)
    set by [dict get $q bsy]
    rect metal1 [expr {min($ox, $xi) - 0.12}] [expr {$by - 0.12}] [expr {max($ox, $xi) + 0.12}] [expr {$by + 0.12}]
    via via1 [expr {$xi - 0.15}] [expr {$by - 0.15}] [expr {$xi + 0.15}] [expr {$by + 0.15}]
    set w [expr {[idx::p stub_w_base] / 2.0}]
    if {$side eq "up"} {
        pin $in metal2 [expr {$xi - $w}] [expr {$by - 0.21}] [expr {$xi + $w}] [expr {[lindex [idx::p trk_y] 2] + [idx::p trk_w] / 2.0}]
    } else {
        pin $in metal2 [expr {$xi - $w}] 0.30 [expr {$xi + $w}] [expr {$by + 0.21}]
    }
}

# base_out Q XS [YB]: the base of device dict Q down past its ring on
# Metal1, a via1 at YB, and a 0.42 um Metal2 run at YB to x = XS (a base
# current only).
proc idx::lay::base_out {q xs {yb 4.00}} {
    set ox [dict get $q ox]
    rect metal1 [expr {$ox - 0.30}] [expr {$yb - 0.25}] [expr {$ox + 0.30}] [expr {[dict get $q bsy] + 0.08}]
    via via1 [expr {$ox - 0.15}] [expr {$yb - 0.15}] [expr {$ox + 0.15}] [expr {$yb + 0.15}]
    rect metal2 [expr {min($ox, $xs) - 0.21}] [expr {$yb - 0.21}] [expr {max($ox, $xs) + 0.21}] [expr {$yb + 0.21}]
}

# base_to_bias Q [X0]: a tail or reference device's base strip down to the
# bias track: Metal1 below the emitter, via1 and via2 side by side (Magic
# does not stack them), Metal2 between them from X0 (default: the Metal1's
# left edge).
proc idx::lay::base_to_bias {q {x0 ""}} {
    set by [idx::p bias_y]
    set bx0 [expr {[dict get $q ox] - 0.30}]
    set bx1 [expr {[dict get $q ox] + 0.30}]
    if {$x0 eq ""} { set x0 $bx0 }
    rect metal1 $bx0 [expr {$by - 0.30}] $bx1 [expr {[dict get $q oy] - 1.10}]
    via via1 [expr {$bx0 + 0.05}] [expr {$by - 0.25}] [expr {$bx1 - 0.05}] [expr {$by + 0.25}]
    via via2 [expr {$bx1 + 0.40}] [expr {$by - 0.25}] [expr {$bx1 + 0.90}] [expr {$by + 0.25}]
    rect metal2 $x0 [expr {$by - 0.31}] [expr {$bx1 + 0.96}] [expr {$by + 0.31}]
}

# emitter_up Q: a 2 x 2 via2 array on the emitter of device dict Q (a
# whole tail current onto Metal3); returns the emitter centre {x y}.
proc idx::lay::emitter_up {q} {
    set ox [dict get $q ox]
    set oy [dict get $q oy]
    tap_stub_at $ox $oy
    return [list $ox $oy]
}

# wire LAYER W x0 y0 x1 y1 ...: a path of horizontal and vertical segments
# W wide through the points, square ends extended by W/2.
proc idx::lay::wire {layer w args} {
    set h [expr {$w / 2.0}]
    foreach {x0 y0} [lrange $args 0 end-2] {x1 y1} [lrange $args 2 end] {
        if {$x1 eq ""} break
        rect $layer [expr {min($x0, $x1) - $h}] [expr {min($y0, $y1) - $h}] [expr {max($x0, $x1) + $h}] [expr {max($y0, $y1) + $h}]
    }
}

# row_latch NAME STORE: a CML latch as one row of leaf cells (load, pass
# pair, storage pair STORE, bleed, clock pair, tail), its nets on the
# pin-band tracks: the construction of the rivals' latches. The bleed
# (idx_bleed, SP to SS) stands between the storage and the clock pair,
# where the SP and SS track segments both pass.
proc idx::lay::row_latch {name store} {
    rowcell $name [list idx_rload RL 0  idx_pair PASS 0  $store STORE 0  idx_bleed BLEED 0  idx_pair CLK 0  idx_tail TAIL 0] {
        T    0 {CLK E  TAIL T}
        Q    1 {RL OP  PASS C2  STORE C2  STORE B1}
        SP   2 {PASS E  BLEED A  CLK C1}
        QN   3 {RL ON  PASS C1  STORE C1  STORE B2}
        SS   4 {STORE E  BLEED B  CLK C2}
    } {D PASS B1  DN PASS B2  CK CLK B1  CKN CLK B2  Q RL OP  QN RL ON}
}
