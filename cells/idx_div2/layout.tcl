# Static divide-by-2: master and slave idx_latch (the first paper's
# unhardened master stage, Fig. 8, twice), the slave's output fed back
# inverted to the master's input, an idx_efbuf output buffer on the
# master's output and the idx_bias reference, between two taps. The master
# is transparent while CK > CKN, the slave while CKN > CK. The master is
# mirrored so that both latches' load ends face the buffer between them:
# the four cross nets stay short (they set the speed). Pins: CK CKN (the
# master's clock stubs), OUTP OUTN (the buffer's outputs), VCC VEE BIAS.
set row {idx_tap TL 0 idx_bias BIAS 0 idx_latch M 1 idx_efbuf EF 0 idx_latch S 0 idx_tap TR 0}
set cw 0
foreach {cell inst mir} $row { set cw [expr {$cw + [dict get [idx::lay::leaf $cell] width]}] }
idx::lay::begin idx_div2 $cw
set x 0
foreach {cell inst mir} $row {
    set P($inst) [idx::lay::place $cell $inst $x $mir]
    set X($inst) $x
    set MIR($inst) $mir
    set C($inst) $cell
    set x [expr {$x + [dict get $P($inst) width]}]
}

# The four cross nets (base currents only) on Metal5 tracks 0.3 um wide
# and 2.1 um apart over the pin band (coupling between these nets is the
# largest part of their capacitance; it falls with the spacing), no two
# complementary nets on neighbouring tracks. Each pin
# stub takes its via stack at one of the three lower Metal3 slots; the
# clocks (a clock source drives them) run on Metal3 along the two upper
# slots, a via2 on each of their stubs.
set band [idx::p trk_y]
set slots [lrange $band 0 2]
set nets [list \
    MQ   11.55 {M Q    S D   EF INP} \
    SQ   13.65 {S Q    M DN} \
    MQN  15.75 {M QN   S DN  EF INN} \
    SQN  17.85 {S QN   M D} \
]
proc pins_of {stubs} {
    upvar P P X X MIR MIR C C
    set pins {}
    foreach {inst pin} $stubs {
        set xp [idx::lay::xof $P($inst) $pin]
        # the pin's x in its own cell (for its free Metal3 slots)
        set xl [expr {$xp - $X($inst)}]
        if {$MIR($inst)} { set xl [expr {[dict get $P($inst) width] - $xl}] }
        lappend pins [list $C($inst) $xp $xl]
    }
    return $pins
}
foreach {net yt stubs} $nets {
    idx::lay::route_at $yt 0.30 [pins_of $stubs] $slots
}
foreach net {CK CKN} y [lrange $band 3 4] stubs {{M CK S CKN} {M CKN S CK}} {
    set xs {}
    foreach p [pins_of $stubs] {
        lassign $p cell x xl
        if {[lsearch [idx::lay::free_slot $cell $xl] [lsearch $band $y]] < 0} {
            error "idx_div2: $net: the $cell pin at x=$xl has Metal3 at y=$y"
        }
        idx::lay::via via2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
        lappend xs $x
    }
    set xs [lsort -real $xs]
    idx::lay::rect metal3 [expr {[lindex $xs 0] - 0.21}] [expr {$y - 0.25}] [expr {[lindex $xs end] + 0.21}] [expr {$y + 0.25}]
}

# the divider's own pins on the leaf stubs
foreach {name inst pin} {CK M CK  CKN M CKN  OUTP EF OUTP  OUTN EF OUTN} {
    lassign [dict get $P($inst) pins $pin] x1 y1 x2 y2
    idx::lay::pin $name metal2 $x1 $y1 $x2 $y2
}
