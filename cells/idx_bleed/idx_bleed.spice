* Bleed resistor, hand-written: R1 between A (a latch's SP) and B (its SS),
* so the pair the clock holds off keeps a small current and its emitter
* node does not float up; substrate (bn) on VEE.
.subckt idx_bleed VCC VEE BIAS A B
XR1 A B VEE rppd w=0.5u l=4.8u
.ends idx_bleed
