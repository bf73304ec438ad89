* Bleed resistor, hand-written: R1 between A (a latch's SP) and B (its SS),
* so the pair the clock holds off keeps a small current and its emitter
* node does not float up; substrate (bn) on VEE.
* Sizes in braces: tcl/sizes.tcl (filled in by tcl/schematic.tcl).
.subckt idx_bleed VCC VEE BIAS A B
XR1 A B VEE rppd w={rb_w}u l={rb_l}u
.ends idx_bleed
