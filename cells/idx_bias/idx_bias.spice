* Bias reference, hand-written: rppd RB from VCC to the bias node BIAS,
* diode-connected Q1 (collector and base on BIAS) with the rsil emitter
* resistor RE to VEE, both as in idx_tail; substrate (bn) on VEE.
.subckt idx_bias VCC VEE BIAS
XRB VCC BIAS VEE rppd w=2u l=10.2u
XQ1 BIAS BIAS E VEE npn13G2 Nx=1 we=0.07u le=0.9u
XRE E VEE VEE rsil w=1u l=5u
.ends idx_bias
