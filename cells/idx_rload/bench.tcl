# DC test of the load pair: 1 mA drawn from each output, R = (VCC - V(out)) / 1 mA,
# on the RC-extracted netlist at typ and slow, at VCC nominal.
# Pass: R within 10 % of rl_target at typ and 20 % at slow (rppd spread
# 235..285 ohm/sq plus the head resistance), the two loads equal within 1 %.
proc idx::bench::run {cell dir} {
    set r0 [idx::s $cell rl_target]
    set figs {}
    foreach corner {typ slow} tol {0.10 0.20} {
        set m [idx::spice $dir dc_$corner $corner [string cat [idx::dut $cell ext] "
X1 vcc 0 0 op on $cell
V1 vcc 0 [idx::p vcc]
I1 op 0 1m
I2 on 0 1m
.option rshunt=1e12
.op
.control
run
let r_op = (v(vcc)-v(op))/1m
let r_on = (v(vcc)-v(on))/1m
echo r_op = \$&r_op
echo r_on = \$&r_on
.endc
"]]
        set rp [dict get $m r_op]
        set rn [dict get $m r_on]
        idx::check "R(VCC-OP) $corner ext" $rp [expr {$r0 * (1 - $tol)}] [expr {$r0 * (1 + $tol)}] ohm
        idx::check "R(VCC-ON)/R(VCC-OP) $corner ext" [expr {$rn / $rp}] 0.99 1.01 ""
        lappend figs r_$corner [format %.1f $rp]
    }
    return $figs
}
