# Test of the bias reference on its RC-extracted netlist with one
# RC-extracted idx_tail on its BIAS line, the tail node T held at
# VCC - 1.7 V (where the two-level stack puts it), typ and slow corners,
# VCC 2.7 / 3.0 / 3.3 V.
# The reference is fed through a resistor, so its current follows
# (VCC - VBE) / R: +-0.3 V on about 2.0 V is +-15 %, and rppd moves +10 %
# at slow (260 -> 285 ohm/sq). Pass bands:
#   I(T) at typ, VCC = 3.0 V within +-5 % of ibias (the sizing);
#   I(T) at every corner and supply within +-25 % of ibias (supply and
#   rppd spread as above); V(BIAS) reported (one VBE plus the rsil drop).
proc idx::bench::run {cell dir} {
    set it [idx::s $cell ibias]
    set tail [idx::dut idx_tail ext]
    set figs {}
    foreach corner {typ slow} {
        set lo 1e9; set hi 0; set vlo 1e9; set vhi 0
        foreach k {-1 0 1} {
            set vcc [expr {[idx::p vcc] * (1 + $k * [idx::p vtol])}]
            set m [idx::spice $dir dc_${corner}_$k $corner [string cat [idx::dut $cell ext] \n $tail "
X1 vcc 0 vb $cell
X2 vcc 0 vb t idx_tail
V1 vcc 0 $vcc
VT vcc t 1.7
.option rshunt=1e12
.control
op
let it = i(vt)*1000
let ib = (-i(v1)-i(vt))*1000
echo itail = \$&it
echo iref = \$&ib
echo vbias = \$&v(vb)
.endc
"]]
            set i [dict get $m itail]
            set tag "$corner ext VCC=[format %.2f $vcc]"
            idx::check "I(T) $tag" $i [expr {0.75 * $it}] [expr {1.25 * $it}] mA
            if {$corner eq "typ" && $k == 0} {
                idx::check "I(T) $tag (sizing)" $i [expr {0.95 * $it}] [expr {1.05 * $it}] mA
                lappend figs isupply_typ [format %.3f [dict get $m iref]]
            }
            set lo [expr {min($lo, $i)}]; set hi [expr {max($hi, $i)}]
            set v [dict get $m vbias]
            set vlo [expr {min($vlo, $v)}]; set vhi [expr {max($vhi, $v)}]
        }
        lappend figs itail_$corner [format %.3f-%.3f $lo $hi] vbias_$corner [format %.3f-%.3f $vlo $vhi]
    }
    return $figs
}
