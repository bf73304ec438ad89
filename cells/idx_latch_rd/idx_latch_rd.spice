* One unit of the redundant, decoupled hardened latch, hand-written (the
* first paper's Fig. 10) from the leaf cells its layout places (each
* idx_pair: B1 C1 E C2 B2): rppd loads, pass pair (D/DN), storage pair whose
* bases XB1/XB2 come from the other unit's Q/QN, clock pair, tail.
* Substrate (bn) on VEE.
.subckt idx_latch_rd VCC VEE BIAS D DN CK CKN Q QN XB1 XB2
XRL VCC VEE BIAS Q QN idx_rload
XPASS VCC VEE BIAS D QN SP Q DN idx_pair
* storage pair: collectors on this unit's loads, bases from the other unit
XSTORE VCC VEE BIAS XB1 QN SS Q XB2 idx_pair
XCLK VCC VEE BIAS CK SP T SS CKN idx_pair
* bleed: keeps about 40 uA in the pair the clock holds off, so its emitter
* node stays about 0.1 V above the active one instead of floating up on
* leakage (the off clock transistor's VCE then stays well under BVCEO)
XBLEED VCC VEE BIAS SP SS idx_bleed
XTAIL VCC VEE BIAS T idx_tail
.ends idx_latch_rd
