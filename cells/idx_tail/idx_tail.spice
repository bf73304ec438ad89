* Tail source, hand-written: Q1 collector T, base BIAS, emitter through the
* rsil degeneration RE to VEE; substrate (bn) on VEE.
* Sizes in braces: tcl/sizes.tcl (filled in by tcl/schematic.tcl).
.subckt idx_tail VCC VEE BIAS T
XQ1 T BIAS E VEE npn13G2 Nx={nx} we=0.07u le=0.9u
XRE E VEE VEE rsil w={re_w}u l={re_l}u
.ends idx_tail
