* rppd load pair, hand-written: R1 VCC-OP, R2 VCC-ON; substrate (bn) is VEE.
.subckt idx_rload VCC VEE BIAS OP ON
XR1 VCC OP VEE rppd w=2u l=1.24u
XR2 VCC ON VEE rppd w=2u l=1.24u
.ends idx_rload
