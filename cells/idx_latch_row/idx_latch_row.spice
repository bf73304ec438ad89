* CML latch built from the leaf-cell row (the rivals' construction), hand-written:
* the circuit of idx_latch.
* Transparent while CK > CKN: the pass pair copies D to Q; holding while
* CK < CKN: the cross-coupled storage pair keeps Q. Substrate (bn) on VEE.
.subckt idx_latch_row VCC VEE BIAS D DN CK CKN Q QN
* rppd loads
XRL1 VCC Q VEE rppd w=2u l=1.24u
XRL2 VCC QN VEE rppd w=2u l=1.24u
* pass pair: D high pulls QN down
XQP1 QN D SP VEE npn13G2 Nx=1 we=0.07u le=0.9u
XQP2 Q DN SP VEE npn13G2 Nx=1 we=0.07u le=0.9u
* storage pair, cross-coupled: Q high pulls QN down
XQS1 QN Q SS VEE npn13G2 Nx=1 we=0.07u le=0.9u
XQS2 Q QN SS VEE npn13G2 Nx=1 we=0.07u le=0.9u
* clock pair steers the tail current to the pass (CK) or storage (CKN) pair
XQC1 SP CK T VEE npn13G2 Nx=1 we=0.07u le=0.9u
XQC2 SS CKN T VEE npn13G2 Nx=1 we=0.07u le=0.9u
* bleed: keeps about 40 uA in the pair the clock holds off, so its emitter
* node stays about 0.1 V above the active one instead of floating up on
* leakage (the off clock transistor's VCE then stays well under BVCEO)
XRBL SP SS VEE rppd w=0.5u l=4.8u
* tail source
XQT T BIAS TE VEE npn13G2 Nx=1 we=0.07u le=0.9u
XRE TE VEE VEE rsil w=1u l=5u
.ends idx_latch_row
