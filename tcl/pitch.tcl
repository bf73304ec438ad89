# The row pitch of the Idivex library, stated once. Every layout script, the
# LEF writer, the place-and-route script and the README table read this file.
# Lengths in um, currents in mA, voltages in V.
namespace eval idx {
    variable pitch [dict create \
        grid        0.005 \
        track_h     0.42 \
        track_v     0.48 \
        row_h       15.12 \
        site        IdivexSite \
        vcc         3.0 \
        vee         0.0 \
        vtol        0.10 \
        rail_layer  metal1 \
        rail_w      2.52 \
        rail_jmax   1.0 \
        strap_pitch 15.36 \
        bias_layer  metal3 \
        bias_y      3.36 \
        bias_w      0.84 \
        tap_w       2.88 \
        tap_max     40.32 \
        jrow_max    0.16 \
        band_y0     11.0 \
        stub_w      0.42 \
        trk_layer   metal3 \
        trk_w       0.42 \
        trk_y       {11.34 12.18 13.02 13.86 14.70} \
    ]
    # row_h = 36 x 0.42: one npn13G2 guard ring (6.21 tall for le=0.9) with the
    #   1.21 um keep-out each side, a resistor band, the bias track and two
    #   rails; the same height OpenROAD placed and routed in the kit flow check.
    # vcc/vee: VCC-VEE = 3.0 V. A two-level CML stack (load, pass pair, clock
    #   pair, tail) splits 3.3 V (+10 %) into VCE of about 1 V per device:
    #   under BVCEO 1.4 V min. Substrate ties to VEE.
    # rail_w = 6 tracks of Metal1, centred on the row edge and shared by the
    #   normal and the flipped row. Worst rail current at a strap:
    #   2 rows x jrow_max x strap_pitch/2 = 2 x 0.16 x 7.68 = 2.46 mA
    #   against 2.52 um x 1 mA/um = 2.52 mA. jrow_max is the densest cell's
    #   current per um of row (the tail source, 1.6 mA in 10.08 um);
    #   tcl/pitch_table.tcl recomputes it from the measured supply currents.
    # bias track: Metal3 (thicker than the Metal1 rails), centred at bias_y
    #   from the row's VEE edge, in every row cell; never shared with a rail.
    # pin band: every signal pin of a row cell is a vertical Metal2 stub
    #   (stub_w wide, on the 0.48 grid) from band_y0 to the top of the
    #   highest track; a cell that wires leaf cells together runs its nets
    #   on the Metal3 tracks trk_y (0.84 pitch) and drops a via2 on each stub.
    #   The band lies above every npn13G2's TRANS, so no wire crosses one.
    # taps: a tap cell (tap_w wide) at each row end and at most tap_max apart.
    namespace export pitch
}

# p NAME -> value of one pitch entry; an unknown name is an error, not a default.
proc idx::p {name} {
    variable pitch
    if {![dict exists $pitch $name]} {
        error "tcl/pitch.tcl: no pitch entry '$name' (known: [dict keys $pitch])"
    }
    return [dict get $pitch $name]
}
