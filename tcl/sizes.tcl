# Device sizes of every cell, in one place: the layout generators
# (cells/CELL/layout.tcl) and the hand-written schematics (cells/CELL/CELL.spice,
# a size in braces: tcl/schematic.tcl) both take them from here. Change a
# value and `make` reruns what reads it: the cells whose layout, schematic or
# bench read that size, the cells that place them, and the measurements of
# those (build/CELL/sizes.txt lists what each cell reads).
# Units: um. Nx = emitter count of npn13G2 (the kit allows 1..10).
namespace eval idx {
    variable sizes [dict create \
        idx_tap    {} \
        idx_fill_1 {} \
        idx_fill_4 {} \
        idx_rload  {rl_w 2.0 rl_l 1.24 rl_target 200.0} \
        idx_tail   {nx 1 re_w 1.0 re_l 5.0 itail 1.5} \
        idx_pair   {nx 1} \
        idx_bleed  {rb_w 0.5 rb_l 4.8} \
        idx_latch  {nx 1 nx_tail 2 rl_w 1.4 rl_l 1.24 re_w 3.0 re_l 11.5 itail 2.6} \
        idx_efbuf  {nx 1 rs_w 1.4 rs_l 10.5} \
        idx_ef     {nx 1 rs_w 1.4 rs_l 5.25 rc_w 4.0 rc_l 0.5} \
        idx_bias   {rb_w 2.0 rb_l 10.2 ibias 1.5} \
        idx_div2   {vce_fhi 50} \
        idx_latch_row {} \
        idx_div2_row  {vce_fhi 20} \
        idx_pair_sp  {nx 1 gap 3.94} \
        idx_latch_sp {} \
        idx_div2_sp  {vce_fhi 20} \
        idx_latch_cs {paths 2} \
        idx_div2_cs  {vce_fhi 20} \
        idx_latch_rd {} \
        idx_div2_rd  {vce_fhi 20} \
    ]
    # idx_bleed rb_w x rb_l: the rppd between a latch's SP and SS (the row
    # latches place idx_bleed; idx_latch draws the same device itself)
    # (2.58 kohm at typ). While the clock holds one pair off, that pair's
    # emitter node floats up on leakage (over about 100 ns) to about 0.5 V
    # below the data level, and the off clock transistor's static VCE
    # reached 1.39 V (held clock, RC-extracted rival dividers; BVCEO 1.4 V
    # min, the project's limit 1.35 V); the bleed keeps about 40 uA in the
    # off pair, so its emitters sit only about 0.1 V above the active ones.
    # idx_ef rc_w x rc_l: the follower's collector resistor (rppd, about
    # 50 ohm at typ with its heads): its collector sits about 0.1 V under
    # VCC, so the follower's VCE stays under 1.35 V when its input is low.
    # Rivals (issue 8): idx_latch_row / idx_div2_row are the plain circuit
    # built from leaf-cell rows as the rivals are (the like-for-like
    # baseline; idx_latch is drawn compact). idx_pair_sp is the storage pair with its two
    # npn13G2 guard rings gap um apart (1.44 in idx_pair): 3.94 = twice
    # 1.97 um, the 1/e^2 radius of the first paper's position term (its
    # Equation (2), exp(-2 (x/197)^2), the unit fixed by its Table 1 at
    # 1.5 um), so no strike point lies within that radius of both rings.
    # idx_latch_cs: paths = current paths of the second paper's
    # current-sharing hardening (its Fig. 3/4), each with its own tail,
    # clock, pass and storage pairs, all sharing the load (one idx_rload a
    # path, in parallel).
    # vce_fhi: the high input frequency (GHz) of a divider's VCE transients
    # (tcl/divider.tcl vcecheck), within every corner's operating range. A
    # divider may state its own clock common mode (ck_off, V below VCC)
    # instead of the library's (tcl/pitch.tcl).
    # cell -> {LEF class, symmetry} and the leaf cells it instantiates
    variable meta [dict create \
        idx_tap    {class {CORE WELLTAP} uses {}} \
        idx_fill_1 {class {CORE SPACER} uses {}} \
        idx_fill_4 {class {CORE SPACER} uses {}} \
        idx_rload  {class CORE uses {}} \
        idx_tail   {class CORE uses {}} \
        idx_pair   {class CORE uses {}} \
        idx_bleed  {class CORE uses {}} \
        idx_latch  {class CORE uses {}} \
        idx_efbuf  {class CORE uses {}} \
        idx_ef     {class CORE uses {}} \
        idx_bias   {class CORE uses {}} \
        idx_div2   {class BLOCK rows 2 uses {idx_tap idx_fill_1 idx_fill_4 idx_bias idx_latch idx_ef}} \
        idx_latch_row {class CORE uses {idx_rload idx_pair idx_bleed idx_tail}} \
        idx_div2_row  {class BLOCK uses {idx_tap idx_bias idx_latch_row idx_efbuf}} \
        idx_pair_sp  {class CORE uses {}} \
        idx_latch_sp {class CORE uses {idx_rload idx_pair idx_pair_sp idx_bleed idx_tail}} \
        idx_div2_sp  {class BLOCK uses {idx_tap idx_bias idx_latch_sp idx_efbuf}} \
        idx_latch_cs {class CORE uses {idx_rload idx_pair idx_bleed idx_tail}} \
        idx_div2_cs  {class BLOCK uses {idx_tap idx_bias idx_latch_cs idx_efbuf}} \
        idx_latch_rd {class CORE uses {idx_rload idx_pair idx_bleed idx_tail}} \
        idx_div2_rd  {class BLOCK uses {idx_tap idx_bias idx_latch_rd idx_efbuf}} \
    ]
    # kit limits the sizes are checked against (layout rules Rppd.a, Rsil.a,
    # Rsil.f; npn13G2 Nx range of the kit's device)
    variable limits [dict create \
        nx   {1 10 "npn13G2 emitter count"} \
        nx_tail {1 10 "npn13G2 emitter count"} \
        rl_w {0.5 100 "rppd width"} \
        rl_l {0.5 100 "rppd length"} \
        re_w {0.5 100 "rsil width"} \
        re_l {0.5 100 "rsil length"} \
        rs_w {0.5 100 "rppd width"} \
        rs_l {0.5 100 "rppd length"} \
        rb_w {0.5 100 "rppd width"} \
        rb_l {0.5 100 "rppd length"} \
        rc_w {0.5 100 "rppd width"} \
        rc_l {0.5 100 "rppd length"} \
        gap  {1.44 100 "storage-pair guard-ring clearance"} \
        paths {2 2 "current paths (the layout routes two)"} \
        ck_off {0.9 1.5 "clock common mode below VCC, V"} \
        vce_fhi {5 200 "high input frequency of the VCE check, GHz"} \
    ]
}

# IDX_SIZES="CELL NAME VALUE ..." overrides sizes for one run (a sweep, or
# a test of bad input) without editing this file.
namespace eval idx {
    variable sizes_src tcl/sizes.tcl
    if {[info exists ::env(IDX_SIZES)] && [string trim $::env(IDX_SIZES)] ne ""} {
        set sizes_src "IDX_SIZES (environment)"
        if {[llength $::env(IDX_SIZES)] % 3} {
            puts stderr "IDX_SIZES: '$::env(IDX_SIZES)' is not a list of CELL NAME VALUE triples"
            exit 1
        }
        foreach {c k v} $::env(IDX_SIZES) {
            if {![dict exists $sizes $c $k]} {
                puts stderr "IDX_SIZES: cell $c has no size '$k' (known: [expr {[dict exists $sizes $c] ? [dict keys [dict get $sizes $c]] : "no such cell"}])"
                exit 1
            }
            dict set sizes $c $k $v
        }
    }
}

# s CELL NAME -> one size of a cell. Each size read is noted (idx::sizes_read):
# a step may read only the sizes its cell's build/CELL/sizes.txt lists.
namespace eval idx { variable sizes_read {} }
proc idx::s {cell name} {
    variable sizes
    variable sizes_read
    if {![dict exists $sizes $cell $name]} { error "tcl/sizes.tcl: cell $cell has no size '$name'" }
    lappend sizes_read [list $cell $name]
    return [dict get $sizes $cell $name]
}

proc idx::uses {cell} {
    variable meta
    if {![dict exists $meta $cell]} { return {} }
    return [dict get $meta $cell uses]
}

# all_uses CELL: every cell below CELL, leaves included.
proc idx::all_uses {cell} {
    set l {}
    foreach c [idx::uses $cell] { lappend l $c {*}[idx::all_uses $c] }
    return [lsort -unique $l]
}

# rows CELL: how many rows tall CELL is (1 unless its meta says; a block
# of two rows shares its VEE rail between them).
proc idx::rows {cell} {
    variable meta
    if {[dict exists $meta $cell rows]} { return [dict get $meta $cell rows] }
    return 1
}

proc idx::lefclass {cell} {
    variable meta
    if {![dict exists $meta $cell]} { return {CORE {X}} }
    return [list [dict get $meta $cell class] {X}]
}

# check_sizes CELL [FILE]: every size inside the kit's range, else one line
# naming file, parameter, value and range.
proc idx::check_sizes {cell} {
    variable sizes
    variable limits
    variable sizes_src
    set file $sizes_src
    if {![dict exists $sizes $cell]} { return }
    dict for {k v} [dict get $sizes $cell] {
        if {![dict exists $limits $k]} continue
        lassign [dict get $limits $k] lo hi what
        if {![string is double -strict $v] || $v < $lo || $v > $hi
            || ($k in {nx nx_tail} && ![string is integer -strict $v])} {
            puts stderr "$file: $cell $k=$v out of range ($what allowed $lo..$hi)"
            exit 1
        }
    }
}

# devname GEN PARAMS: a stable cell name such as npn13g2_nx2 or rppd_w2p0_l1p4.
proc idx::devname {gen params} {
    set s $gen
    foreach {k v} $params {
        if {$k in {guard bar vias doports}} continue
        append s _$k[string map {. p - m} [format %g $v]]
    }
    return $s
}

