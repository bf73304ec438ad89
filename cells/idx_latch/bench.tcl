# Transient test of the latch on its RC-extracted netlist, typ and slow,
# VCC = 3.0 V, bias from the replica reference (tcl/flow.tcl idx::replica).
# D/DN at the latch output levels (VCC, VCC - 0.3 V); CK/CKN at the
# divider's clock levels (idx::ck_levels: common mode VCC - ck_off, +-
# ck_amp), 10 ps edges, 5 GHz; 10 fF on Q and QN.
#   0-100 ps CK high, D = 1: transparent, Q must go high
#   100-200 ps CK low, D falls to 0 at 140 ps: Q must hold high
#   200-300 ps CK high: Q must follow D to low
# Figures: swing = V(Q) high - V(Q) low; clock-to-output delay = CK/CKN
# crossing at 200 ps to Q/QN crossing. Pass: holds and tracks with
# |Q - QN| > 0.2 V, swing 0.32..0.42 V (360 mV stated: the tail current in
# the two parallel rppd loads), delay < 30 ps.
# Tail current: the latch's supply current with an RC-extracted idx_bias on
# its BIAS line (as in the divider), CK high: within +-5 % of itail at typ,
# VCC 3.0 V (the sizing) and +-25 % at slow; the range over VCC 2.7..3.3 V
# is reported (the shared bias reference follows VCC and rppd; its own
# bench checks that spread). At every corner (typ, slow, fast) the highest
# tail current over that range stays under the npn13G2 ICMAX of 3.5 mA.
proc idx::bench::run {cell dir} {
    set figs {}
    foreach corner {typ slow} {
        set m [idx::spice $dir tran_$corner $corner [string cat [idx::dut $cell ext] "\n" [idx::latch_drive $cell] "
.control
tran 0.5p 300p
let dq = v(q) - v(qn)
let dck = v(ck) - v(ckn)
meas tran qhi find v(q) at=95p
meas tran dq_track find dq at=95p
meas tran dq_hold find dq at=195p
meas tran dq_new find dq at=295p
meas tran qlo find v(q) at=295p
meas tran tck when dck=0 rise=1
meas tran tq when dq=0 fall=1
let swing = qhi - qlo
let tcq = (tq - tck) * 1e12
echo swing = \$&swing
echo tcq = \$&tcq
.endc
"]]
        foreach k {dq_track dq_hold dq_new swing tcq} {
            if {![dict exists $m $k]} { idx::die "bench $cell: $corner: no figure $k (Q never switched?)" }
        }
        idx::check "Q-QN tracking D=1 $corner ext" [dict get $m dq_track] 0.2 1.0 V
        idx::check "Q-QN holding with D=0 $corner ext" [dict get $m dq_hold] 0.2 1.0 V
        idx::check "Q-QN tracking D=0 $corner ext" [dict get $m dq_new] -1.0 -0.2 V
        idx::check "swing V(Q) $corner ext" [dict get $m swing] 0.32 0.42 V
        idx::check "CK->Q delay $corner ext" [dict get $m tcq] 0 30 ps
        lappend figs swing_$corner [format %.3f [dict get $m swing]] tcq_$corner [format %.1f [dict get $m tcq]]
    }
    set it [idx::s $cell itail]
    foreach corner {typ slow fast} {
        set lo 1e9; set hi 0
        foreach k {-1 0 1} {
            set vcc [expr {[idx::p vcc] * (1 + $k * [idx::p vtol])}]
            set m [idx::spice $dir dc_${corner}_$k $corner [string cat [idx::dut $cell ext] \n [idx::dut idx_bias ext] "
X1 vl 0 vb vl d ck ckn q qn $cell
X2 vcc 0 vb idx_bias
V1 vcc 0 $vcc
VL vl 0 $vcc
VD d 0 [expr {$vcc - 0.3}]
VCK ck 0 [lindex [idx::ck_levels $cell $vcc] 0]
VCKN ckn 0 [lindex [idx::ck_levels $cell $vcc] 1]
.option rshunt=1e12
.control
op
let it = -i(vl)*1000
echo itail = \$&it
.endc
"]]
            set i [dict get $m itail]
            set tag "$corner ext VCC=[format %.2f $vcc]"
            if {$k == 0 && $corner ne "fast"} {
                idx::check "tail current $tag" $i [expr {0.75 * $it}] [expr {1.25 * $it}] mA
            }
            if {$corner eq "typ" && $k == 0} {
                idx::check "tail current $tag (sizing)" $i [expr {0.95 * $it}] [expr {1.05 * $it}] mA
                # the supply current (the rail budget of tcl/pitch.tcl)
                lappend figs isupply_typ [format %.3f $i]
            }
            set lo [expr {min($lo, $i)}]; set hi [expr {max($hi, $i)}]
        }
        # a held latch puts the whole tail through one storage npn13G2:
        # under the spec's ICMAX (3.5 mA) at every corner and supply
        idx::check "tail current $corner ext, highest over VCC 2.7..3.3 V (ICMAX)" $hi 0 3.5 mA
        lappend figs itail_$corner [format %.3f-%.3f $lo $hi]
    }
    return $figs
}
