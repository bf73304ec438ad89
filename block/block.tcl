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
# margin holds the pins. Two rows, a normal and a flipped one sharing VCC:
# the cells' substrate ties lie 0.06 um inside the VEE edge, so two rows
# sharing a VEE rail break Act.b/pSD.b (a three-row block did).
set rh [idx::p row_h]
set sw [idx::p track_v]
set nrows 2
set ncols 270                              ;# sites per row: 129.60 um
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
# idx_tap at each row end (end caps) and between cells. The pitch states at
# most tap_max between taps; idx_latch (70.56 um) ties its substrate under
# its own VEE rail and is wider than that, so the interior taps stand
# 2 x tap_max apart, the widest cell fits between them.
tapcell -tapcell_master idx_tap -endcap_master idx_tap \
    -distance [expr {2 * [idx::p tap_max]}] -tap_prefix TAP_ -endcap_prefix END_
step "taps"

# ---------------------------------------------------------------- power
# VCC/VEE: Metal1 rails on the row edges (the cells' own), TopMetal1 straps
# every strap_pitch with via stacks onto the rails. BIAS: a secondary power
# net, never a signal: Metal3 stripes on the cells' bias track in every row,
# Metal4 straps joining them, so the router never sees it.
add_global_connection -net VCC -pin_pattern {^VCC$} -power
add_global_connection -net VEE -pin_pattern {^VEE$} -ground
add_global_connection -net BIAS -pin_pattern {^BIAS$} -power
global_connect
set_voltage_domain -name CORE -power VCC -ground VEE -secondary_power BIAS
define_pdn_grid -name grid -voltage_domains CORE -pins {TopMetal1 Metal4}
add_pdn_stripe -grid grid -layer Metal1 -width [idx::p rail_w] -followpins -nets {VCC VEE}
set sp [idx::p strap_pitch]
add_pdn_stripe -grid grid -layer TopMetal1 -width $::env(IDX_STRAP_W) -pitch $sp \
    -offset [expr {$sp / 4.0}] -nets {VCC VEE} -starts_with POWER
add_pdn_connect -grid grid -layers {Metal1 TopMetal1} -max_rows 2
set by [idx::p bias_y]
set bw [idx::p bias_w]
add_pdn_stripe -grid grid -layer Metal3 -width $bw -pitch [expr {2 * $rh}] \
    -offset [expr {$by - $bw / 2.0}] -nets BIAS
add_pdn_stripe -grid grid -layer Metal3 -width $bw -pitch [expr {2 * $rh}] \
    -offset [expr {2 * $rh - $by - $bw / 2.0}] -nets BIAS
add_pdn_stripe -grid grid -layer Metal4 -width $bw -pitch [expr {$cw / 2.0}] \
    -offset [expr {$cw / 4.0}] -nets BIAS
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
