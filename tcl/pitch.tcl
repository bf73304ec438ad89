# The row pitch of the Idivex library, stated once. Every layout script, the
# LEF writer, the place-and-route script and the README table read this file.
# Lengths in um, currents in mA, voltages in V.
namespace eval idx {
    variable pitch [dict create \
        grid        0.005 \
        track_h     0.42 \
        track_v     0.48 \
        row_h       18.48 \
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
        tap_max     80.64 \
        jrow_max    0.16 \
        band_y0     11.0 \
        stub_w      0.84 \
        stub_w_base 0.42 \
        trk_layer   metal3 \
        trk_w       0.84 \
        trk_y       {12.18 13.44 14.70 15.96 17.22} \
        jwire       2.0 \
        rt_y        {11.55 12.60 13.65 14.70 15.75 16.80} \
        rt_w        0.50 \
        rt_y_low    {5.25 6.30 7.35 8.40 9.45 10.50} \
        bvceo       1.4 \
        vce_margin  0.05 \
        ck_off      1.21 \
        ck_amp      0.2 \
        ck_edge     20 \
        vce_fin     5 \
        sens_amin   0.005 \
        sens_res    0.10 \
        sens_nf     8 \
        target_fsine_lo 1.0 \
        target_fmax {typ 100 slow 80} \
        rc_ctol     0.02 \
        rc_ckq_min  3 \
        rc_paths    {
            idx_latch Q PQ2/C 4 8 "Q pin to the pass pair's collector"
            idx_latch BIAS TQ/B 16 32 "BIAS pin to the tail's base"
            idx_latch QN RL2/R2 7 14 "QN pin to a load over the Metal3 bridge"
            idx_div2 CK S/CQ2/B 25 50 "CK pin to the slave's clock base"
            idx_div2 S/Q M/PQ2/B 19 39 "slave Q to the master's DN base"
        } \
    ]
    # row_h = 44 x 0.42: the bias track and the npn13G2 guard ring (6.71 tall
    #   with its contacts, 1.21 um keep-out) low in the row, then a pin band
    #   of five Metal3 tracks wide enough for a whole tail current, and the
    #   two rails.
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
    #   (stub_w wide, on the 0.48 grid, >= 1.44 apart) from band_y0 to the
    #   top of the highest track; a cell that wires leaf cells together runs
    #   its nets on the Metal3 tracks trk_y (1.26 pitch) and drops a via2
    #   array on each stub. The band lies above every npn13G2's TRANS.
    #   Widths: a stub, a track or a device wire may carry a whole tail
    #   current (1.5 mA DC: a held latch keeps it in one branch), so 0.84 um
    #   of Metal2/3 at jwire = 2 mA/um carries 1.68 mA; vias are 2 x 2 cuts
    #   (4 x 0.4 mA), Metal1 device wires 1.6 um (1 mA/um). A pin that
    #   carries only a base current (a pair's B pins, a follower's input) is
    #   a stub_w_base stub: less capacitance on the fast nodes. The divider's
    #   fast cells start their stubs at the device: idx_efbuf's INP INN stop
    #   at the third track (the one-row dividers reach them there; the
    #   unused length was capacitance); idx_latch's D DN Q QN and idx_ef's
    #   IN run down to 0.30 um above the VEE edge instead, where idx_div2
    #   joins two rows across the VEE rail they share.
    # block routing: a cell that wires cells which already use the Metal3
    #   tracks (a divider of latches) drops a via2/via3 stack on each pin
    #   stub where its cell has no Metal3, a Metal4 jog, and runs the net on
    #   a Metal5 track rt_y (1.05 pitch, rt_w wide; base currents only).
    #   A block with more nets than rt_y has also runs them on rt_y_low,
    #   Metal5 tracks over the devices (the leaf cells have no Metal4/5),
    #   its Metal4 jogs reaching down from the pin band.
    # taps: a tap cell (tap_w wide) at each row end and at most tap_max apart
    #   (origin to origin; block/flow.tcl checks the placed block). The
    #   substrate does not hang on the taps: every cell with devices ties it
    #   to VEE under its own VEE rail (idx::lay::subtap, 0.36 um short of
    #   each side) and contacts each npn13G2 ring, and the kit's run_drc.py
    #   (LU.b: N+Activ at most 20 um from a pSD tie) passes on every cell.
    #   The taps tie the stretches of fill. tap_max = 168 tracks: the widest
    #   cell placed between taps (idx_latch_row, 72.48 um) fits with room; a
    #   40.32 um spacing (stated before) cannot hold with it.
    # bvceo, vce_margin: every npn13G2's terminal VCE (V(C) - V(E)) stays
    #   under bvceo - vce_margin = 1.35 V in every static logic state and in
    #   a transient while dividing, at VCC 2.7/3.0/3.3 V and hbt/res/cap
    #   typ, wcs and bcs (tcl/divider.tcl vcecheck). BVCEO 1.4 V is the
    #   process minimum (spec p.20-24; typical 1.6 V). The check already
    #   stacks the supply tolerance, the device corners and the transient
    #   peaks; the margin is for what it does not simulate: 25 mV for the
    #   clock source's common-mode error (the clock pair's and the tail's
    #   VCE move one for one with the clock common mode) and 25 mV for what
    #   the extracted netlist leaves out (series wire resistance, issue 17;
    #   temperature, issue 23).
    # ck_off, ck_amp: the clock input of a divider or latch: common mode
    #   VCC - ck_off, amplitude ck_amp V on each of CK and CKN (a sine;
    #   differential peak 2 x ck_amp), the largest the VCE check covers. The
    #   window for ck_off is set by two npn13G2 (tcl/divider.tcl vcecheck):
    #   the clock pair's off transistor peaks just before a sine crossing,
    #   where the tail's emitter node dips to the common mode less a VBE,
    #   so its VCE falls one for one as ck_off falls; the tail source's VCE
    #   (largest at VCC +10 %, fast, clock high) rises one for one with it.
    #   1.21 V leaves both about equally far under bvceo - vce_margin in
    #   every divider (with the latches' bleed, tcl/sizes.tcl idx_bleed).
    #   ck_edge (ps): the square clock's edge (a linear ramp, 0-100 %),
    #   where a bench names a square stimulus.
    # vce_fin: the low input frequency (GHz) of the VCE transients (the
    #   high one is the divider's vce_fhi, tcl/sizes.tcl).
    # sens_*: the input-sensitivity curve (tcl/sens.tcl): the least
    #   amplitude searched, the amplitude resolution (a ratio), the number
    #   of input frequencies.
    # target_fsine_lo (GHz): the divider must divide a sine clock of the
    #   nominal amplitude from this input frequency up (the not-yet-met
    #   file holds it while it is missed). target_fmax: idx_div2's maximum
    #   toggle rate (GHz, RC-extracted, steady state, sine at the nominal
    #   amplitude) by corner.
    # rc_*: the RC-extracted netlists (tcl/rcx.tcl, tests/rcx.tcl): total
    #   capacitance within rc_ctol of Magic's C-only run of the same layout;
    #   the latch's CK->Q (typ) at least rc_ckq_min % slower than on the
    #   same netlist with its resistors shorted; rc_paths: the resistance
    #   (ohm, lo..hi) between two nodes of a cell's netlist (a pin or a
    #   device terminal INST/PIN, the path to the node its network gives
    #   it), about 0.7 to 1.4 times the value drawn: a missing network (0)
    #   fails, and so does a via array lost to a single cut (idx_latch Q
    #   to PQ2/C with one of four via1 cuts: tests/rcx.tcl cut; the bridge
    #   and the divider's paths read 2 to 2.5 times more on single cuts).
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
