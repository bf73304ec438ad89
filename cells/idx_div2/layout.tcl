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

# nets on Metal5 tracks {height width candidate via heights {inst pin ...}}.
# The four cross nets (base currents only: 0.3 um) over the pin band, 1.75
# um apart (a quarter of the coupling of neighbours at 1.05), no two
# complementary nets on neighbouring tracks; the clocks (they run the whole
# block, and a clock source drives them) below, over the devices, away from
# the cross nets, their via stacks on the long clock-pair base stubs.
set band [idx::p trk_y]
set nets [list \
    MQ   11.55 0.30 $band {M Q    S D   EF INP} \
    SQ   13.30 0.30 $band {S Q    M DN} \
    MQN  15.05 0.30 $band {M QN   S DN  EF INN} \
    SQN  16.80 0.30 $band {S QN   M D} \
    CK   6.00  0.50 6.00  {M CK   S CKN} \
    CKN  8.60  0.50 8.60  {M CKN  S CK} \
]
foreach {net yt w yl stubs} $nets {
    set pins {}
    foreach {inst pin} $stubs {
        set xp [idx::lay::xof $P($inst) $pin]
        # the pin's x in its own cell (for its free Metal3 slots)
        set xl [expr {$xp - $X($inst)}]
        if {$MIR($inst)} { set xl [expr {[dict get $P($inst) width] - $xl}] }
        lappend pins [list $C($inst) $xp $xl]
    }
    idx::lay::route_at $yt $w $pins $yl
}

# the divider's own pins on the leaf stubs
foreach {name inst pin} {CK M CK  CKN M CKN  OUTP EF OUTP  OUTN EF OUTN} {
    lassign [dict get $P($inst) pins $pin] x1 y1 x2 y2
    idx::lay::pin $name metal2 $x1 $y1 $x2 $y2
}
