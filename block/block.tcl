# Place and route the Idivex block with OpenROAD (plain Tcl, no ORFS make flow).
#   openroad -exit -no_init block/block.tcl   (run by tcl/block.tcl from the repo root)
# Environment: IDX_OUT (output folder), IDX_NETLIST (block Verilog),
# IDX_THREADS (router threads). Lengths in um, from tcl/pitch.tcl.
source tcl/pitch.tcl
set out $::env(IDX_OUT)
set netlist $::env(IDX_NETLIST)
set top idx_block
set kitlef $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
set t0 [clock milliseconds]
proc step {what} {
    global t0 out
    set t [expr {([clock milliseconds] - $t0) / 1000.0}]
    puts [format {[%6.1fs] block: %s} $t $what]
    set h [open $out/steps.txt a]; puts $h "$what $t"; close $h
}
set_thread_count $::env(IDX_THREADS)

read_lef $kitlef
read_lef lef/idivex.lef
read_lef block/vias.lef
read_liberty lib/idivex_typ_3p00V_27C.lib
read_verilog $netlist
link_design $top
step "read netlist"

# ---------------------------------------------------------------- floorplan
# Rows of IdivexSite. The core origin is a whole number of rows up and of
# sites right (a core origin off the row height loses a row, IFP-0028); the
# margin holds the pins. Three rows: normal, flipped (sharing VCC with the
# first), normal (sharing VEE with the second). The row is a whole number
# of strap pitches and a half (see power), 208 sites = 6.5 x 15.36 um.
set rh [idx::p row_h]
set sw [idx::p track_v]
set sp [idx::p strap_pitch]
set nrows 3
set ncols [expr {round(6.5 * $sp / $sw)}]  ;# sites per row: 99.84 um
set cx [expr {20 * $sw}]
set cy $rh
set cw [expr {$ncols * $sw}]
set ch [expr {$nrows * $rh}]
initialize_floorplan -site [idx::p site] \
    -core_area [list $cx $cy [expr {$cx + $cw}] [expr {$cy + $ch}]] \
    -die_area  [list 0 0 [expr {2 * $cx + $cw}] [expr {2 * $cy + $ch}]]
make_tracks
step "floorplan"

# ---------------------------------------------------------------- taps
# idx_tap at each row end (end caps) and between cells, at most tap_max
# apart (tcl/pitch.tcl). tapcell staggers its taps from row to row (at
# -distance tap_max a middle row of this core got none inside: 96.96 um),
# so -distance is half of tap_max and a row's taps stand at most tap_max
# apart; block/flow.tcl checks the placed taps.
tapcell -tapcell_master idx_tap -endcap_master idx_tap \
    -distance [expr {[idx::p tap_max] / 2.0}] -tap_prefix TAP_ -endcap_prefix END_
step "taps"

# ---------------------------------------------------------------- power
# VCC/VEE: Metal1 rails on the row edges (the cells' own), TopMetal1 straps
# every strap_pitch with via stacks onto the rails. VCC straps stand at
# sp/8 + k sp, VEE straps sp/4 further: with a row of (n + 1/2) sp no rail
# end is more than sp/2 from a strap of its net, as inside the row (the rail
# current in tcl/pitch.tcl). BIAS: a secondary power net, never a signal:
# Metal3 stripes on the cells' bias track in every row (pdngen's offset is
# the stripe's centre), Metal4 straps joining them at 3 sp/4 + 4 k sp,
# midway between a VEE strap and the next VCC strap, so that no strap's via
# stack meets a BIAS strap (pdngen leaves such a stack out). The router never
# sees BIAS.
add_global_connection -net VCC -pin_pattern {^VCC$} -power
add_global_connection -net VEE -pin_pattern {^VEE$} -ground
add_global_connection -net BIAS -pin_pattern {^BIAS$} -power
global_connect
set_voltage_domain -name CORE -power VCC -ground VEE -secondary_power BIAS
define_pdn_grid -name grid -voltage_domains CORE -pins {TopMetal1 Metal4}
add_pdn_stripe -grid grid -layer Metal1 -width [idx::p rail_w] -followpins -nets {VCC VEE}
set stw $::env(IDX_STRAP_W)
add_pdn_stripe -grid grid -layer TopMetal1 -width $stw -pitch $sp \
    -offset [expr {$sp / 8.0}] -spacing [expr {$sp / 4.0 - $stw}] -nets {VCC VEE} -starts_with POWER
add_pdn_connect -grid grid -layers {Metal1 TopMetal1} -max_rows 2
set by [idx::p bias_y]
set bw [idx::p bias_w]
add_pdn_stripe -grid grid -layer Metal3 -width $bw -pitch [expr {2 * $rh}] \
    -offset $by -nets BIAS
add_pdn_stripe -grid grid -layer Metal3 -width $bw -pitch [expr {2 * $rh}] \
    -offset [expr {2 * $rh - $by}] -nets BIAS
add_pdn_stripe -grid grid -layer Metal4 -width $bw -pitch [expr {4 * $sp}] \
    -offset [expr {0.75 * $sp}] -nets BIAS
add_pdn_connect -grid grid -layers {Metal3 Metal4}
pdngen
step "power grid"

# ---------------------------------------------------------------- place
place_pins -hor_layers Metal3 -ver_layers Metal4 -corner_avoidance 5 -min_distance 2
global_placement -density 0.7 -skip_initial_place
detailed_placement
filler_placement {idx_fill_4 idx_fill_1}
check_placement -verbose
step "placement"

# ---------------------------------------------------------------- route
set_routing_layers -signal Metal2-Metal5
# Nets that carry a tail current (1.5 mA DC: a held latch keeps it all in
# one branch): 0.84 um wires (2 mA/um) and four-cut vias (block/vias.lef),
# as inside the cells (tcl/pitch.tcl, jwire). The rest carry base currents.
set ww [idx::p trk_w]
create_ndr -name tail -width $ww -spacing 0.24 \
    -via {IdxVia2_4x1 IdxVia3_2x2 IdxVia4_2x2}
foreach n [split $::env(IDX_TAILNETS) ,] { assign_ndr -ndr tail -net $n }
global_route -congestion_iterations 30 -verbose
step "global route"
detailed_route -output_drc $out/drt.rpt -verbose 1
step "detailed route"
write_def $out/$top.def
write_verilog $out/$top.routed.v
write_db $out/$top.odb
step "write"
