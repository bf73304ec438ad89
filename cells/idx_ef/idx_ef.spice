* One emitter follower, hand-written: Q1 (base IN, emitter OUT, collector C)
* with the rppd sink R1 from OUT to VEE; substrate (bn) on VEE. The
* divider's output buffer, one per output (twice the sink current of
* idx_efbuf's followers: it drives 20 fF at the divider's toggle rate).
* RC (about 50 ohm) holds C about 0.1 V under VCC: with IN at a latch's
* low level Q1's VCE would otherwise reach swing + VBE, 1.34 V at VCC + 10 %
* (slow, 0.41 V swing), against BVCEO 1.4 V min (the project keeps every
* npn13G2 under 1.35 V).
* Sizes in braces: tcl/sizes.tcl (filled in by tcl/schematic.tcl).
.subckt idx_ef VCC VEE BIAS OUT IN
XRC VCC C VEE rppd w={rc_w}u l={rc_l}u
XQ1 C IN OUT VEE npn13G2 Nx={nx} we=0.07u le=0.9u
XR1 OUT VEE VEE rppd w={rs_w}u l={rs_l}u
.ends idx_ef
