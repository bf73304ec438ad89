* Emitter-follower buffer, hand-written: Q1 (base INP, emitter OUTP) and
* Q2 (base INN, emitter OUTN), collectors on VCC; rppd sinks R1/R2 from
* each emitter to VEE; substrate (bn) on VEE.
.subckt idx_efbuf VCC VEE BIAS OUTP INP OUTN INN
XQ1 VCC INP OUTP VEE npn13G2 Nx=1 we=0.07u le=0.9u
XQ2 VCC INN OUTN VEE npn13G2 Nx=1 we=0.07u le=0.9u
XR1 OUTP VEE VEE rppd w=1.4u l=10.5u
XR2 OUTN VEE VEE rppd w=1.4u l=10.5u
.ends idx_efbuf
