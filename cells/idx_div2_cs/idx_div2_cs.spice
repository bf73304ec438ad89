* Static divide-by-2, current-sharing rival, hand-written: idx_div2's circuit with
* the latch idx_latch_cs (two current paths), bias
* reference and emitter-follower buffer as in idx_div2. Substrate on VEE.
.subckt idx_div2_cs VCC VEE BIAS CK CKN OUTP OUTN
* bias reference
XRB VCC BIAS VEE rppd w=2u l=10.2u
XQB BIAS BIAS EB VEE npn13G2 Nx=1 we=0.07u le=0.9u
XREB EB VEE VEE rsil w=1u l=5u
* master (transparent while CK > CKN): D = SQN, DN = SQ
XM VCC VEE BIAS SQN SQ CK CKN MQ MQN idx_latch_cs
* slave (transparent while CKN > CK): D = MQ, DN = MQN
XS VCC VEE BIAS MQ MQN CKN CK SQ SQN idx_latch_cs
* output emitter followers on the master's output
XQF1 VCC MQ OUTP VEE npn13G2 Nx=1 we=0.07u le=0.9u
XQF2 VCC MQN OUTN VEE npn13G2 Nx=1 we=0.07u le=0.9u
XRF1 OUTP VEE VEE rppd w=1.4u l=10.5u
XRF2 OUTN VEE VEE rppd w=1.4u l=10.5u
.ends idx_div2_cs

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
