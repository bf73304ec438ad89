* One unit of the redundant, decoupled hardened latch, hand-written (the
* first paper's Fig. 10): rppd loads, pass pair (D/DN), storage pair whose
* bases XB1/XB2 come from the other unit's Q/QN, clock pair, tail.
* Substrate (bn) on VEE.
.subckt idx_latch_rd VCC VEE BIAS D DN CK CKN Q QN XB1 XB2
XRL1 VCC Q VEE rppd w=2u l=1.24u
XRL2 VCC QN VEE rppd w=2u l=1.24u
XQP1 QN D SP VEE npn13G2 Nx=1 we=0.07u le=0.9u
XQP2 Q DN SP VEE npn13G2 Nx=1 we=0.07u le=0.9u
* storage pair: collectors on this unit's loads, bases from the other unit
XQS1 QN XB1 SS VEE npn13G2 Nx=1 we=0.07u le=0.9u
XQS2 Q XB2 SS VEE npn13G2 Nx=1 we=0.07u le=0.9u
XQC1 SP CK T VEE npn13G2 Nx=1 we=0.07u le=0.9u
XQC2 SS CKN T VEE npn13G2 Nx=1 we=0.07u le=0.9u
* bleed: keeps about 40 uA in the pair the clock holds off, so its emitter
* node stays about 0.1 V above the active one instead of floating up on
* leakage (the off clock transistor's VCE then stays well under BVCEO)
XRBL SP SS VEE rppd w=0.5u l=4.8u
XQT T BIAS TE VEE npn13G2 Nx=1 we=0.07u le=0.9u
XRE TE VEE VEE rsil w=1u l=5u
.ends idx_latch_rd
