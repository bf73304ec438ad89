* Differential pair, hand-written: Q1 (B1, C1), Q2 (B2, C2), emitters joined
* at E; substrate (bn) on VEE.
* Sizes in braces: tcl/sizes.tcl (filled in by tcl/schematic.tcl).
.subckt idx_pair VCC VEE BIAS B1 C1 E C2 B2
XQ1 C1 B1 E VEE npn13G2 Nx={nx} we=0.07u le=0.9u
XQ2 C2 B2 E VEE npn13G2 Nx={nx} we=0.07u le=0.9u
.ends idx_pair
