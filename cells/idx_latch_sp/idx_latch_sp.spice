* CML latch of the spaced rival, hand-written: the circuit of idx_latch_row
* with the storage pair drawn farther apart (idx_pair_sp; the netlist is the
* same). Each idx_pair: B1 C1 E C2 B2.
* Transparent while CK > CKN: the pass pair copies D to Q; holding while
* CK < CKN: the cross-coupled storage pair keeps Q. Substrate (bn) on VEE.
.subckt idx_latch_sp VCC VEE BIAS D DN CK CKN Q QN
* rppd loads
XRL VCC VEE BIAS Q QN idx_rload
* pass pair: D high pulls QN down
XPASS VCC VEE BIAS D QN SP Q DN idx_pair
* storage pair, cross-coupled, spaced: Q high pulls QN down
XSTORE VCC VEE BIAS Q QN SS Q QN idx_pair_sp
* clock pair steers the tail current to the pass (CK) or storage (CKN) pair
XCLK VCC VEE BIAS CK SP T SS CKN idx_pair
* bleed: keeps about 40 uA in the pair the clock holds off, so its emitter
* node stays about 0.1 V above the active one instead of floating up on
* leakage (the off clock transistor's VCE then stays well under BVCEO)
XBLEED VCC VEE BIAS SP SS idx_bleed
* tail source
XTAIL VCC VEE BIAS T idx_tail
.ends idx_latch_sp
