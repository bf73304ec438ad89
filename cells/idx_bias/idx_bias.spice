* Bias reference, hand-written: rppd RB from VCC to the bias node BIAS,
* diode-connected Q1 (collector and base on BIAS) with the rsil emitter
* resistor RE to VEE, both as in idx_tail; substrate (bn) on VEE.
* Sizes in braces: tcl/sizes.tcl (filled in by tcl/schematic.tcl).
.subckt idx_bias VCC VEE BIAS
XRB VCC BIAS VEE rppd w={rb_w}u l={rb_l}u
XQ1 BIAS BIAS E VEE npn13G2 Nx={idx_tail.nx} we=0.07u le=0.9u
XRE E VEE VEE rsil w={idx_tail.re_w}u l={idx_tail.re_l}u
.ends idx_bias
