# The pitch table for README.md and reports/pitch.md, computed from
# tcl/pitch.tcl and the cells' measured supply currents (result.bench:
# key isupply_typ in mA; cells without one draw no current of their own).
proc idx::pitch_table {cells} {
    set h [idx::p row_h]; set tv [idx::p track_v]; set th [idx::p track_h]
    set rw [idx::p rail_w]; set sp [idx::p strap_pitch]; set j [idx::p jrow_max]
    set irail [expr {2 * $j * $sp / 2.0}]
    set icap [expr {$rw * [idx::p rail_jmax]}]
    set worst 0.0; set wc "-"
    foreach c $cells {
        set r [idx::results $c]
        if {[dict exists $r isupply_typ] && [dict exists $r width]} {
            set d [expr {[dict get $r isupply_typ] / [dict get $r width]}]
            if {$d > $worst} { set worst $d; set wc $c }
        }
    }
    set t {}
    lappend t "| item | value | why |" "|---|---|---|"
    lappend t "| supply | VCC - VEE = [idx::p vcc] V, +-[expr {int([idx::p vtol]*100)}] %; substrate on VEE | two-level CML stack: at 3.3 V each npn13G2 sees about 1 V VCE, under BVCEO 1.4 V min |"
    lappend t "| row height | $h um = [expr {round($h/$th)}] x $th um | one npn13G2 guard ring (6.21 um) with its 1.21 um keep-out, a resistor band, the bias track and two rails |"
    lappend t "| cell width | multiple of $tv um (site [idx::p site]) | Metal2 vertical routing pitch |"
    lappend t "| VCC / VEE rails | [idx::p rail_layer] (Metal1), $rw um wide, centred on the row edges, shared with the flipped row | see rail current below |"
    lappend t "| straps | vertical, every $sp um | sets the rail current |"
    lappend t "| rail current | 2 rows x $j mA/um x $sp/2 um = [format %.2f $irail] mA at a strap, limit $rw um x [idx::p rail_jmax] mA/um = [format %.2f $icap] mA | design limit $j mA per um of row; worst measured cell [format %.3f $worst] mA/um ($wc, typ, RC-extracted) |"
    lappend t "| bias track | [idx::p bias_layer] (Metal3, thicker than Metal1), [idx::p bias_w] um wide, centred at y = [idx::p bias_y] um in every row cell | own track, never a rail |"
    lappend t "| taps | idx_tap ([idx::p tap_w] um) at each row end and at most [idx::p tap_max] um apart (checked in the block); every cell with devices ties the substrate to VEE under its own VEE rail, 0.19 um inside the row edge so rows abut on VEE too | the substrate at VEE next to every device comes from the cell's own tie (the kit's LU.b holds in every cell); the taps tie fill; the widest cell the block places between taps, idx_latch ([expr {[dict exists [idx::results idx_latch] width] ? [dict get [idx::results idx_latch] width] : "-"}] um), fits |"
    return [list [join $t \n] [expr {$irail <= $icap && $worst <= $j}]]
}
