# Test of the emitter-follower buffer on its RC-extracted netlist, typ and
# slow. Inputs at CML levels as a latch output gives them (high = VCC,
# low = VCC - 0.3 V).
# DC, VCC nominal and +-10 %, both input states:
#   level shift V(IN) - V(OUT) of each follower within 0.75..1.00 V (one VBE
#   of npn13G2 at about 1 mA, kit models), single-ended output swing
#   >= 0.28 V, follower terminal VCE = V(C) - V(OUT) < 1.35 V at VCC + 10 %
#   (BVCEO 1.4 V min less a 0.05 V margin; C is VCC unless the cell has a
#   collector resistor).
# Transient, VCC nominal: differential input step with 20 ps edges, 20 fF on
#   each output; delay from the 50 % crossing (zero) of V(INP)-V(INN) to that
#   of V(OUTP)-V(OUTN), rising and falling; pass below 10 ps (typ) and
#   15 ps (slow): the follower must add little to a latch's clock-to-Q.
# follower_run CELL DIR XL [N] [VC]: the test on the follower pair XL (the
# instance lines that put CELL between vcc, 0, inp/inn and outp/outn; N
# instances of CELL: the supply current reported is one cell's). VC: the
# ngspice vector of the collector of the follower that drives outn (low
# while the VCE is read), v(vcc) when it sits on the rail.
proc idx::bench::run {cell dir} {
    return [follower_run $cell $dir "X1 vcc 0 0 outp inp outn inn $cell"]
}
proc idx::bench::follower_run {cell dir xl {n 1} {vc v(vcc)}} {
    set figs {}
    set sw 0.3
    foreach corner {typ slow} dmax {10 15} {
        set shlo 1e9; set shhi 0; set swmin 1e9; set vcemax 0
        foreach k {-1 0 1} {
            set vcc [expr {[idx::p vcc] * (1 + $k * [idx::p vtol])}]
            set vlo [expr {$vcc - $sw}]
            set m [idx::spice $dir dc_${corner}_$k $corner [string cat [idx::dut $cell ext] "
$xl
V1 vcc 0 $vcc
VP inp 0 $vcc
VN inn 0 $vlo
.option rshunt=1e12
.control
op
let shp = v(inp)-v(outp)
let shn = v(inn)-v(outn)
let swg = v(outp)-v(outn)
let vceq2 = $vc-v(outn)
let isup = -i(v1)*1000
echo outp_v = \$&v(outp)
echo outn_v = \$&v(outn)
echo shift_p = \$&shp
echo shift_n = \$&shn
echo swing = \$&swg
echo vce_max = \$&vceq2
echo isup = \$&isup
alter vp dc = $vlo
alter vn dc = $vcc
op
let swg2 = v(outn)-v(outp)
echo swing_b = \$&swg2
.endc
"]]
            set tag "$corner ext VCC=[format %.2f $vcc]"
            foreach s {shift_p shift_n} {
                set v [dict get $m $s]
                idx::check "V(IN)-V(OUT) $s $tag" $v 0.75 1.00 V
                set shlo [expr {min($shlo, $v)}]; set shhi [expr {max($shhi, $v)}]
            }
            foreach s {swing swing_b} {
                set v [dict get $m $s]
                idx::check "output swing $s $tag" $v 0.28 $sw V
                set swmin [expr {min($swmin, $v)}]
            }
            if {$k == 1} {
                set v [dict get $m vce_max]
                idx::check "follower VCE $tag" $v 0 [expr {[idx::p bvceo] - [idx::p vce_margin]}] V
                set vcemax $v
            }
            if {$k == 0} {
                lappend figs outhi_$corner [format %.3f [dict get $m outp_v]] outlo_$corner [format %.3f [dict get $m outn_v]]
                if {$corner eq "typ"} { lappend figs isupply_typ [format %.3f [expr {[dict get $m isup] / $n}]] }
            }
        }
        lappend figs vshift_$corner [format %.3f-%.3f $shlo $shhi] swing_$corner [format %.3f $swmin] vce_max_${corner}_hi [format %.3f $vcemax]

        # transient: INP rises / INN falls at 100 ps, back at 400 ps
        set vcc [idx::p vcc]
        set vlo [expr {$vcc - $sw}]
        set m [idx::spice $dir tran_$corner $corner [string cat [idx::dut $cell ext] "
$xl
V1 vcc 0 $vcc
VP inp 0 PWL(0 $vlo 100p $vlo 120p $vcc 400p $vcc 420p $vlo)
VN inn 0 PWL(0 $vcc 100p $vcc 120p $vlo 400p $vlo 420p $vcc)
CP outp 0 20f
CN outn 0 20f
.option rshunt=1e12
.tran 0.1p 700p
.control
run
let din = v(inp)-v(inn)
let dout = v(outp)-v(outn)
meas tran tin_r when din=0 rise=1
meas tran tout_r when dout=0 rise=1
meas tran tin_f when din=0 fall=1
meas tran tout_f when dout=0 fall=1
let d_r = (tout_r-tin_r)*1e12
let d_f = (tout_f-tin_f)*1e12
echo delay_r = \$&d_r
echo delay_f = \$&d_f
.endc
"]]
        set dr [dict get $m delay_r]; set df [dict get $m delay_f]
        idx::check "delay IN->OUT rise $corner ext" $dr 0 $dmax ps
        idx::check "delay IN->OUT fall $corner ext" $df 0 $dmax ps
        lappend figs delay_$corner [format %.1f/%.1f $dr $df]
    }
    return $figs
}
