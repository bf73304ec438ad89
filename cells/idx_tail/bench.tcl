# DC test of the tail source on its RC-extracted netlist. The bias comes from
# a replica reference as the bias cell will make it: an ideal itail current
# into a diode-connected npn13G2 with the same Nx and rsil (kit models). The
# tail node T is held at VCC - 1.7 V, where the two-level stack puts it.
# Pass: I(T) within 10 % of itail at typ and slow, VCC nominal and +-10 %.
proc idx::bench::run {cell dir} {
    set it [idx::s $cell itail]
    set figs {}
    foreach corner {typ slow} {
        set lo 1e9; set hi 0
        foreach k {-1 0 1} {
            set vcc [expr {[idx::p vcc] * (1 + $k * [idx::p vtol])}]
            set m [idx::spice $dir dc_${corner}_$k $corner [string cat [idx::dut $cell ext] "
X1 vcc 0 vb t $cell
V1 vcc 0 $vcc
VT vcc t 1.7
[idx::replica vb].option rshunt=1e12
.control
op
let it = i(vt)*1000
echo itail = \$&it
echo vbias = \$&v(vb)
.endc
"]]
            set i [dict get $m itail]
            idx::check "I(T) $corner ext VCC=[format %.2f $vcc]" $i [expr {0.9 * $it}] [expr {1.1 * $it}] mA
            if {$i < $lo} { set lo $i }
            if {$i > $hi} { set hi $i }
            if {$k == 0} { lappend figs vbias_$corner [format %.3f [dict get $m vbias]] }
        }
        lappend figs itail_${corner} [format %.3f-%.3f $lo $hi]
        if {$corner eq "typ"} { lappend figs isupply_typ [format %.3f $hi] }
    }
    return $figs
}
