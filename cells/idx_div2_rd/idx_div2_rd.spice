* Static divide-by-2, redundant decoupled rival, hand-written (the first
* paper's Fig. 10 and 12 on npn13G2): master and slave each two
* idx_latch_rd units A and B, the storage bases of each unit on the other
* unit's outputs; dual differential outputs (QB, QNA) and (QA, QNB) of each
* latch; the slave's fed back inverted to the master; two emitter-follower
* buffers on the master's; bias reference as in idx_div2. Substrate on VEE.
.subckt idx_div2_rd VCC VEE BIAS CK CKN OUTP OUTN OUT2P OUT2N
XRB VCC BIAS VEE rppd w=2u l=10.2u
XQB BIAS BIAS EB VEE npn13G2 Nx=1 we=0.07u le=0.9u
XREB EB VEE VEE rsil w=1u l=5u
* master (transparent while CK > CKN): unit A D/DN = (SQNA, SQB), unit B (SQNB, SQA)
*   pins: VCC VEE BIAS D DN CK CKN Q QN XB1 XB2
XMA VCC VEE BIAS SQNA SQB CK CKN MQA MQNA MQB MQNB idx_latch_rd
XMB VCC VEE BIAS SQNB SQA CK CKN MQB MQNB MQA MQNA idx_latch_rd
* slave (transparent while CKN > CK): unit A D/DN = (MQB, MQNA), unit B (MQA, MQNB)
XSA VCC VEE BIAS MQB MQNA CKN CK SQA SQNA SQB SQNB idx_latch_rd
XSB VCC VEE BIAS MQA MQNB CKN CK SQB SQNB SQA SQNA idx_latch_rd
* buffers: EF1 on (MQB, MQNA), EF2 on (MQA, MQNB)
XQF1 VCC MQB OUTP VEE npn13G2 Nx=1 we=0.07u le=0.9u
XQF2 VCC MQNA OUTN VEE npn13G2 Nx=1 we=0.07u le=0.9u
XRF1 OUTP VEE VEE rppd w=1.4u l=10.5u
XRF2 OUTN VEE VEE rppd w=1.4u l=10.5u
XQF3 VCC MQA OUT2P VEE npn13G2 Nx=1 we=0.07u le=0.9u
XQF4 VCC MQNB OUT2N VEE npn13G2 Nx=1 we=0.07u le=0.9u
XRF3 OUT2P VEE VEE rppd w=1.4u l=10.5u
XRF4 OUT2N VEE VEE rppd w=1.4u l=10.5u
.ends idx_div2_rd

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
