* CML latch, current-sharing rival, hand-written (the second paper's
* Fig. 3/4 applied to idx_latch_row): two separate current paths, each with
* its own tail, clock pair, pass pair and storage pair; the paths join only
* at the inputs (D DN CK CKN), the shared loads and the outputs Q/QN (the
* storage bases). Loads: two idx_rload in parallel. Each idx_pair:
* B1 C1 E C2 B2. Substrate (bn) on VEE.
.subckt idx_latch_cs VCC VEE BIAS D DN CK CKN Q QN
* shared loads (one idx_rload at each end)
XRL1 VCC VEE BIAS Q QN idx_rload
XRL2 VCC VEE BIAS Q QN idx_rload
* path 1
XPASS1 VCC VEE BIAS D QN SP1 Q DN idx_pair
XSTORE1 VCC VEE BIAS Q QN SS1 Q QN idx_pair
XCLK1 VCC VEE BIAS CK SP1 T1 SS1 CKN idx_pair
XTAIL1 VCC VEE BIAS T1 idx_tail
* bleed of path 1: keeps about 40 uA in the pair the clock holds off, so
* its emitter node stays about 0.1 V above the active one instead of
* floating up on leakage (the off clock transistor's VCE then stays well
* under BVCEO)
XBLEED1 VCC VEE BIAS SP1 SS1 idx_bleed
* path 2
XPASS2 VCC VEE BIAS D QN SP2 Q DN idx_pair
XSTORE2 VCC VEE BIAS Q QN SS2 Q QN idx_pair
XCLK2 VCC VEE BIAS CK SP2 T2 SS2 CKN idx_pair
XTAIL2 VCC VEE BIAS T2 idx_tail
* bleed of path 2
XBLEED2 VCC VEE BIAS SP2 SS2 idx_bleed
.ends idx_latch_cs
