* Static divide-by-2, plain, built from leaf-cell rows, hand-written:
* idx_div2's circuit with the latch idx_latch_row, bias reference and
* emitter-follower buffer as in idx_div2. Substrate on VEE.
.subckt idx_div2_row VCC VEE BIAS CK CKN OUTP OUTN
* bias reference
XRB VCC BIAS VEE rppd w=2u l=10.2u
XQB BIAS BIAS EB VEE npn13G2 Nx=1 we=0.07u le=0.9u
XREB EB VEE VEE rsil w=1u l=5u
* master (transparent while CK > CKN): D = SQN, DN = SQ
XM VCC VEE BIAS SQN SQ CK CKN MQ MQN idx_latch_row
* slave (transparent while CKN > CK): D = MQ, DN = MQN
XS VCC VEE BIAS MQ MQN CKN CK SQ SQN idx_latch_row
* output emitter followers on the master's output
XQF1 VCC MQ OUTP VEE npn13G2 Nx=1 we=0.07u le=0.9u
XQF2 VCC MQN OUTN VEE npn13G2 Nx=1 we=0.07u le=0.9u
XRF1 OUTP VEE VEE rppd w=1.4u l=10.5u
XRF2 OUTN VEE VEE rppd w=1.4u l=10.5u
.ends idx_div2_row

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
