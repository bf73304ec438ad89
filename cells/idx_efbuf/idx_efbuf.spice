* Emitter-follower buffer, hand-written: Q1 (base INP, emitter OUTP) and
* Q2 (base INN, emitter OUTN), collectors on VCC; rppd sinks R1/R2 from
* each emitter to VEE; substrate (bn) on VEE.
* Sizes in braces: tcl/sizes.tcl (filled in by tcl/schematic.tcl).
.subckt idx_efbuf VCC VEE BIAS OUTP INP OUTN INN
XQ1 VCC INP OUTP VEE npn13G2 Nx={nx} we=0.07u le=0.9u
XQ2 VCC INN OUTN VEE npn13G2 Nx={nx} we=0.07u le=0.9u
XR1 OUTP VEE VEE rppd w={rs_w}u l={rs_l}u
XR2 OUTN VEE VEE rppd w={rs_w}u l={rs_l}u
.ends idx_efbuf
