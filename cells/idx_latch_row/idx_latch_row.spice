* CML latch built from the leaf-cell row (the rivals' construction), hand-written:
* the circuit of idx_latch from the leaf cells its layout places (each
* idx_pair: B1 C1 E C2 B2; each cell's sizes are its own).
* Transparent while CK > CKN: the pass pair copies D to Q; holding while
* CK < CKN: the cross-coupled storage pair keeps Q. Substrate (bn) on VEE.
.subckt idx_latch_row VCC VEE BIAS D DN CK CKN Q QN
* rppd loads
XRL VCC VEE BIAS Q QN idx_rload
* pass pair: D high pulls QN down
XPASS VCC VEE BIAS D QN SP Q DN idx_pair
* storage pair, cross-coupled: Q high pulls QN down
XSTORE VCC VEE BIAS Q QN SS Q QN idx_pair
* clock pair steers the tail current to the pass (CK) or storage (CKN) pair
XCLK VCC VEE BIAS CK SP T SS CKN idx_pair
* bleed: keeps about 40 uA in the pair the clock holds off, so its emitter
* node stays about 0.1 V above the active one instead of floating up on
* leakage (the off clock transistor's VCE then stays well under BVCEO)
XBLEED VCC VEE BIAS SP SS idx_bleed
* tail source
XTAIL VCC VEE BIAS T idx_tail
.ends idx_latch_row
