* rppd load pair, hand-written: R1 VCC-OP, R2 VCC-ON; substrate (bn) is VEE.
* Sizes in braces: tcl/sizes.tcl (filled in by tcl/schematic.tcl).
.subckt idx_rload VCC VEE BIAS OP ON
XR1 VCC OP VEE rppd w={rl_w}u l={rl_l}u
XR2 VCC ON VEE rppd w={rl_w}u l={rl_l}u
.ends idx_rload
