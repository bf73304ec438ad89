# tclsh tcl/divtable.tcl CELL: reports/divider.md (and the block between the
# divider markers in README.md) from the measurement results of the divider
# (tcl/divider.tcl), its tail current (idx_bias bench) and the kit's
# sg13g2_dfrbp_1 (tcl/dfrbp.tcl). Every figure is read from a result file.
source [file join [file dirname [info script]] divider.tcl]
set cell [lindex $argv 0]
proc res {dir} { idx::dir_results $dir }
set r [res [idx::bdir $cell div]]
# the tail current: the divider's latch's bench (with the idx_bias cell)
set b [idx::results idx_latch]
set k [res [idx::bdir sg13g2_dfrbp_1]]
set area [dict get [idx::results $cell] area]
proc g {d k} { expr {[dict exists $d $k] ? [dict get $d $k] : "-"} }
set t {}
# the operating range at the nominal amplitude: tcl/sens.tcl's low end
proc sensr {cell corner} {
    set f [file join [idx::bdir sens] ${cell}_$corner.result]
    if {![file exists $f]} { return "-" }
    set r [string trim [idx::slurp $f]]
    return "[expr {[dict get $r flo_at_min] ? "<= " : ""}][dict get $r flo]-[dict get $r fhi]"
}
lappend t "| $cell | netlist | corner | OUTP swing (V) | tail current (mA) | CK to OUT delay (ps) | max toggle (GHz) | divides a sine of the nominal amplitude (GHz) | self-oscillation (GHz) | power (mW) | energy per output cycle at max toggle (fJ) | area (um2) |"
lappend t "|---|---|---|---|---|---|---|---|---|---|---|---|"
foreach view {ext sch} vn {"RC-extracted" "schematic"} {
    foreach corner {typ slow} {
        set fm [g $r fmax_${corner}_$view]
        set p [g $r power_${corner}_$view]
        set e [expr {$fm ne "-" && $p ne "-" ? [format %.0f [expr {$p * 1e-3 * 2 / ($fm * 1e9) * 1e15}]] : "-"}]
        set it [expr {$view eq "ext" ? [g $b itail_${corner}] : "-"}]
        set rg [expr {$view eq "ext" ? [sensr $cell $corner] : "-"}]
        lappend t "| | $vn | $corner | [g $r swing_${corner}_$view] | $it | [g $r tcq_${corner}_$view] | $fm | $rg | [g $r fself_${corner}_$view] | $p | $e | $area |"
    }
}
set t2 {}
lappend t2 "| cell | corner | area (um2) | max toggle (GHz) | power (mW) | energy per output cycle (fJ) |"
lappend t2 "|---|---|---|---|---|---|"
foreach corner {typ slow} {
    set fm [g $r fmax_${corner}_ext]; set p [g $r power_${corner}_ext]
    set e [expr {$fm ne "-" && $p ne "-" ? [format %.0f [expr {$p * 1e-3 * 2 / ($fm * 1e9) * 1e15}]] : "-"}]
    lappend t2 "| $cell (RC-extracted, 3.0 V) | $corner | $area | $fm | $p | $e |"
    lappend t2 "| sg13g2_dfrbp_1 as toggle flop (kit netlist, 1.2 V) | $corner | 52.62 | [g $k fmax_$corner] | [g $k power_$corner] | [g $k energy_$corner] |"
}
set op [res [idx::bdir $cell div]]
# where the time goes: the nets with the most capacitance, from Magic's
# flat C-only run (the capacitance the RC netlist spreads over each net's
# nodes, one name a net)
set net [dict create]
foreach l [idx::spice_lines [file join [idx::bdir $cell] $cell.conly.spice]] {
    if {![regexp -nocase {^C\S*\s+(\S+)\s+(\S+)\s+(\S+)} $l -> a b v]} continue
    foreach n [list $a $b] { dict set net $n [expr {([dict exists $net $n] ? [dict get $net $n] : 0.0) + [idx::rcx::farads $v] * 1e15}] }
}
set l {}
dict for {n c} $net { if {$n ni {VCC VEE 0}} { lappend l [list $n $c] } }
set t3 [list "| net (Magic C-only, as in the RC netlist) | capacitance (fF) |" "|---|---|"]
foreach x [lrange [lsort -real -decreasing -index 1 $l] 0 9] { lappend t3 [format "| %s | %.1f |" {*}$x] }
# where the time goes, by cell: the max toggle rate with one group's
# extracted capacitors removed (tcl/divider.tcl attr)
set fx [g $r fmax_typ_ext]
# gain A: A - fx with its sign ("-" when either is missing)
proc gain {a fx} { if {$a eq "-" || $fx eq "-"} { return "-" }; return [format %+d [expr {$a - $fx}]] }
set t4 [list "| extracted capacitance removed | max toggle, typ (GHz) | gain (GHz) |" "|---|---|---|" "| none (the RC-extracted divider) | $fx | - |"]
foreach {grp what} [list idx_latch "the two latches' own wiring (idx_latch)" $cell "the routing between the cells ($cell)" \
        idx_ef "the output followers' wiring (idx_ef)" idx_bias "the bias cell's wiring (idx_bias)" \
        cells "every capacitor of the netlist (its resistors kept)" \
        rshort "none, the resistors shorted instead (the wires' resistance)"] {
    set v [g $r fmax_attr_$grp]
    lappend t4 "| $what | $v | [gain $v $fx] |"
}
lappend t4 "| every capacitor and resistor the layout adds (the schematic) | [g $r fmax_typ_sch] | [gain [g $r fmax_typ_sch] $fx] |"
set lim [format %.2f [expr {[idx::p bvceo] - [idx::p vce_margin]}]]
set stim "Clock: a sine on CK and its complement on CKN, common mode VCC - [idx::ck_off $cell] V, [idx::p ck_amp] V on each ([expr {round(2000 * [idx::p ck_amp])}] mV differential peak), started in a logic state; 20 fF on each output."
set tg {}
foreach corner {typ slow} {
    set x [g $r fmax_${corner}_ext]; set y [g $r fmax_${corner}_sch]; set tt [dict get [idx::p target_fmax] $corner]
    set cost [expr {$x ne "-" && $y ne "-" ? [format "%.0f %%" [expr {100.0 * ($y - $x) / $y}]] : "-"}]
    lappend tg "$corner $x GHz RC-extracted against the target $tt GHz ([expr {$x ne "-" && $x >= $tt ? "met" : "missed: NOT_YET_MET.md"}]), $y GHz on the schematic (the layout costs $cost)"
}
set targets "Maximum toggle rate (tcl/pitch.tcl target_fmax): [join $tg {; }]."
set txt "$stim\n\n[join $t \n]\n\n$targets\n\nAgainst the kit's CMOS flip-flop (power at the maximum toggle rate; energy = power x 2/fin):\n\n[join $t2 \n]\n\nWhere the time goes, by cell: the maximum toggle rate (typ) of the extracted netlist with one group of cells' capacitors set to zero, its resistors kept (a capacitor belongs to the cell whose instance names its node; \`tclsh tcl/divider.tcl attr $cell GROUP\`):\n\n[join $t4 \n]\n\nAnd by net: total capacitance on the busiest nets of the divider, from Magic's C-only run (the capacitance the RC netlist spreads over each net's nodes; M/.. = master, S/.. = slave; S/Q and S/D are the nets SQ and MQ, M/D is SQN, S/DN is MQN):\n\n[join $t3 \n]\n\nTerminal VCE (\`tclsh tcl/divider.tcl vcecheck $cell\`, RC-extracted, every static logic state and dividing a sine at [idx::p vce_fin] and [idx::s $cell vce_fhi] GHz, VCC 2.7/3.0/3.3 V x typ/slow/fast): worst [g $op vce_worst] V ([g $op vce_worst_dev], [g $op vce_worst_at]) against the limit $lim V (BVCEO [idx::p bvceo] V less [idx::p vce_margin] V); every device in build/$cell/div/vcecheck.txt.\n"
idx::spit [file join $idx::root reports divider.md] "# Divide-by-2: measured\n\nWritten by `make` (tcl/divtable.tcl). typ = hbt_typ/res_typ/cap_typ, slow =\nhbt_wcs/res_wcs/cap_wcs, VCC = 3.0 V. Max toggle: the highest input\nfrequency (bisection, 1 GHz) at which, after $::idx::div::settle settling output cycles from\na logic state, $::idx::div::cycles output periods are each within 10 % of 2/fin, locked to\nthe clock (edges wandering less than [expr {round(100 * $::idx::div::lock)}] % of a period), with OUTP swinging at least $::idx::div::minswing V; the steady state: with\n$::idx::div::settle_proof settling cycles the maximum divides and 1 GHz above it does not (else the maximum moves\nuntil they do), and no hole under it ($::idx::div::ngrid frequencies from 10 GHz up divide):\nbuild/$cell/div/toggle_CORNER_VIEW.txt. Operating range at the nominal\namplitude: tcl/sens.tcl (reports/sens.md). Swing, delay (CK/CKN crossing\nto OUTP/OUTN crossing) and power at 20 GHz; self-oscillation with both\nclock inputs at the common mode. Tail current: the idx_bias cell driving an\nRC-extracted idx_latch (its bench), typ or slow over VCC 2.7..3.3 V.\n\n$txt"
idx::readme_block divider $txt
puts "reports/divider.md written"
