# Static divide-by-2: master and slave idx_latch (the first paper's
# unhardened master stage, Fig. 8, twice), the slave's output fed back
# inverted to the master's input, an idx_efbuf output buffer and the
# idx_bias reference, between two taps. The master is transparent while
# CK > CKN, the slave while CKN > CK. Pins: CK CKN (the master's clock
# stubs), OUTP OUTN (the buffer's outputs), VCC VEE BIAS.
set row {idx_tap TL idx_bias BIAS idx_latch M idx_latch S idx_efbuf EF idx_tap TR}
set cw 0
foreach {cell inst} $row { set cw [expr {$cw + [dict get [idx::lay::leaf $cell] width]}] }
idx::lay::begin idx_div2 $cw
set x 0
foreach {cell inst} $row {
    set P($inst) [idx::lay::place $cell $inst $x]
    set X($inst) $x
    set C($inst) $cell
    set x [expr {$x + [dict get $P($inst) width]}]
}

# nets on the Metal5 block tracks: {track {inst pin ...}}
set nets {
    CK   0 {M CK   S CKN}
    CKN  1 {M CKN  S CK}
    MQ   2 {M Q    S D}
    MQN  3 {M QN   S DN}
    SQ   4 {S Q    M DN  EF INP}
    SQN  5 {S QN   M D   EF INN}
}
foreach {net k stubs} $nets {
    set pins {}
    foreach {inst pin} $stubs {
        set xp [idx::lay::xof $P($inst) $pin]
        lappend pins [list $C($inst) $xp [expr {$xp - $X($inst)}]]
    }
    idx::lay::route $k $pins
}

# the divider's own pins on the leaf stubs
foreach {name inst pin} {CK M CK  CKN M CKN  OUTP EF OUTP  OUTN EF OUTN} {
    lassign [dict get $P($inst) pins $pin] x1 y1 x2 y2
    idx::lay::pin $name metal2 $x1 $y1 $x2 $y2
}
