* One emitter follower, hand-written: Q1 (base IN, emitter OUT, collector on
* VCC) with the rppd sink R1 from OUT to VEE; substrate (bn) on VEE. The
* divider's output buffer, one per output (twice the sink current of
* idx_efbuf's followers: it drives 20 fF at the divider's toggle rate).
.subckt idx_ef VCC VEE BIAS OUT IN
XQ1 VCC IN OUT VEE npn13G2 Nx=1 we=0.07u le=0.9u
XR1 OUT VEE VEE rppd w=1.4u l=5.25u
.ends idx_ef
