* CML latch, hand-written (the first paper's master stage, Fig. 8, on npn13G2),
* sized for speed: a 2.6 mA tail (npn13G2 peak fT is near 2.7 mA at Nx = 1)
* and two rppd loads in parallel on each output (one over each collector).
* Transparent while CK > CKN: the pass pair copies D to Q; holding while
* CK < CKN: the cross-coupled storage pair keeps Q. Substrate (bn) on VEE.
* Sizes in braces: tcl/sizes.tcl (filled in by tcl/schematic.tcl).
.subckt idx_latch VCC VEE BIAS D DN CK CKN Q QN
* rppd loads, two per output
XRL1 VCC QN VEE rppd w={rl_w}u l={rl_l}u
XRL2 VCC QN VEE rppd w={rl_w}u l={rl_l}u
XRL3 VCC Q VEE rppd w={rl_w}u l={rl_l}u
XRL4 VCC Q VEE rppd w={rl_w}u l={rl_l}u
* pass pair: D high pulls QN down
XPQ1 QN D SP VEE npn13G2 Nx={nx} we=0.07u le=0.9u
XPQ2 Q DN SP VEE npn13G2 Nx={nx} we=0.07u le=0.9u
* storage pair, cross-coupled: Q high pulls QN down
XSQ1 QN Q SS VEE npn13G2 Nx={nx} we=0.07u le=0.9u
XSQ2 Q QN SS VEE npn13G2 Nx={nx} we=0.07u le=0.9u
* clock pair steers the tail current to the pass (CK) or storage (CKN) pair
XCQ1 SP CK T VEE npn13G2 Nx={nx} we=0.07u le=0.9u
XCQ2 SS CKN T VEE npn13G2 Nx={nx} we=0.07u le=0.9u
* bleed: keeps about 45 uA in the pair the clock holds off, so its emitter
* node stays about 0.1 V above the other and the off clock transistor's
* static VCE under 1.35 V (BVCEO 1.4 V)
XRBL SP SS VEE rppd w={idx_bleed.rb_w}u l={idx_bleed.rb_l}u
* tail source on the shared bias line: two emitters and an rsil with about the
* bias reference's emitter current density and drop, so the tail follows the
* reference in proportion (2.6 mA)
XTQ T BIAS TE VEE npn13G2 Nx={nx_tail} we=0.07u le=0.9u
XRE TE VEE VEE rsil w={re_w}u l={re_l}u
.ends idx_latch
