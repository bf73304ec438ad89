* Tap cell, hand-written: the substrate is VEE; no device.
.subckt idx_tap VCC VEE BIAS
.ends idx_tap
