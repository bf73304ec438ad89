# The kit's CMOS flip-flop for comparison: sg13g2_dfrbp_1 from the kit's own
# SPICE netlist, connected as a toggle flop (D = Q_N, RESET_B high), clocked
# by a 1.2 V square wave with 18.6 ps edges, 1 fF on Q and Q_N; typ =
# mos_tt, slow = mos_ss, both at 1.2 V. The same criterion as the divider
# (tcl/divider.tcl): 30 Q periods within 10 % of 2/f, Q swinging 0.96 V
# (80 % of VDD). Maximum toggle rate by bisection to 0.1 GHz; power and
# energy per output cycle at that rate.
#   tclsh tcl/dfrbp.tcl CORNER
source [file join [file dirname [info script]] divider.tcl]

namespace eval idx::dff {}

proc idx::dff::tran_run {dir name corner fin} {
    set mos [dict get {typ mos_tt slow mos_ss} $corner]
    set tstop [expr {2.0 * 46 / $fin}]
    set per [expr {1.0 / $fin}]
    set step [expr {min(1e-12, $per / 200)}]
    set cell [file join [idx::kit] libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
    return [list $name $corner ".lib cornerMOSlv.lib $mos
.include $cell
X1 q qn clk qn vdd vdd 0 sg13g2_dfrbp_1
VDD vdd 0 1.2
VCLK clk 0 PULSE(0 1.2 [expr {$per / 4}] 18.6p 18.6p [expr {$per / 2 - 18.6e-12}] $per)
CQ q 0 1f
CQN qn 0 1f
.ic v(q)=0 v(qn)=1.2
.control
tran $step $tstop
let vd = v(q) - v(qn)
wrdata $name.dat vd v(q)
meas tran isup avg i(vdd) from=[expr {$tstop / 2}] to=$tstop
let pwr = -isup * 1.2 * 1000
echo pwr = \$&pwr
.endc
"]
}

proc idx::dff::toggles {dir corner f} {
    set m [lindex [idx::spice_par $dir [list [tran_run $dir dff_$corner $corner $f]]] 0]
    set r [idx::div::divides [idx::div::tran_data $dir dff_$corner] $f 0.96]
    set ::idx::dff::pwr [dict get $m pwr]
    return $r
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set corner [lindex $argv 0]
    if {$corner ni {typ slow}} { idx::die "dfrbp.tcl: corner=$corner unknown (allowed: typ slow)" }
    set d [idx::bdir sg13g2_dfrbp_1]
    set f [idx::div::bisect "toggle sg13g2_dfrbp_1 $corner" 1 8 0.1 [list idx::dff::toggles $d $corner]]
    idx::dff::toggles $d $corner [expr {$f * 1e9}]
    set p $::idx::dff::pwr
    idx::spit [file join $d $corner.result] [format "fmax_%s %.1f\npower_%s %.3f\nenergy_%s %.1f\n" $corner $f $corner $p $corner [expr {$p * 1e-3 * 2 / ($f * 1e9) * 1e15}]]
    idx::say [format "sg13g2_dfrbp_1 %s: toggles to %.1f GHz, %.3f mW there, %.1f fJ per output cycle" $corner $f $p [expr {$p * 1e-3 * 2 / ($f * 1e9) * 1e15}]]
}
