* CML latch, current-sharing rival, hand-written (the second paper's
* Fig. 3/4 applied to idx_latch): two separate current paths, each with
* its own tail (Q?T, rsil), clock pair, pass pair and storage pair; the
* paths join only at the inputs (D DN CK CKN), the shared loads and the
* outputs Q/QN (the storage bases). Loads: two rppd pairs in parallel.
* Substrate (bn) on VEE.
.subckt idx_latch_cs VCC VEE BIAS D DN CK CKN Q QN
* shared loads (one idx_rload at each end)
XRL1 VCC Q VEE rppd w=2u l=1.24u
XRL2 VCC QN VEE rppd w=2u l=1.24u
XRL3 VCC Q VEE rppd w=2u l=1.24u
XRL4 VCC QN VEE rppd w=2u l=1.24u
* path 1
XQP1 QN D SP1 VEE npn13G2 Nx=1 we=0.07u le=0.9u
XQP2 Q DN SP1 VEE npn13G2 Nx=1 we=0.07u le=0.9u
XQS1 QN Q SS1 VEE npn13G2 Nx=1 we=0.07u le=0.9u
XQS2 Q QN SS1 VEE npn13G2 Nx=1 we=0.07u le=0.9u
XQC1 SP1 CK T1 VEE npn13G2 Nx=1 we=0.07u le=0.9u
XQC2 SS1 CKN T1 VEE npn13G2 Nx=1 we=0.07u le=0.9u
XQT1 T1 BIAS TE1 VEE npn13G2 Nx=1 we=0.07u le=0.9u
XRE1 TE1 VEE VEE rsil w=1u l=5u
* bleed of path 1: keeps about 40 uA in the pair the clock holds off, so
* its emitter node stays about 0.1 V above the active one instead of
* floating up on leakage (the off clock transistor's VCE then stays well
* under BVCEO)
XRBL1 SP1 SS1 VEE rppd w=0.5u l=4.8u
* path 2
XQP3 QN D SP2 VEE npn13G2 Nx=1 we=0.07u le=0.9u
XQP4 Q DN SP2 VEE npn13G2 Nx=1 we=0.07u le=0.9u
XQS3 QN Q SS2 VEE npn13G2 Nx=1 we=0.07u le=0.9u
XQS4 Q QN SS2 VEE npn13G2 Nx=1 we=0.07u le=0.9u
XQC3 SP2 CK T2 VEE npn13G2 Nx=1 we=0.07u le=0.9u
XQC4 SS2 CKN T2 VEE npn13G2 Nx=1 we=0.07u le=0.9u
XQT2 T2 BIAS TE2 VEE npn13G2 Nx=1 we=0.07u le=0.9u
XRE2 TE2 VEE VEE rsil w=1u l=5u
* bleed of path 2
XRBL2 SP2 SS2 VEE rppd w=0.5u l=4.8u
.ends idx_latch_cs
