* Tail source, hand-written: Q1 collector T, base BIAS, emitter through the
* rsil degeneration RE to VEE; substrate (bn) on VEE.
.subckt idx_tail VCC VEE BIAS T
XQ1 T BIAS E VEE npn13G2 Nx=1 we=0.07u le=0.9u
XRE E VEE VEE rsil w=1u l=5u
.ends idx_tail
