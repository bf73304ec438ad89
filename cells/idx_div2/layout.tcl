# Static divide-by-2: master and slave idx_latch (the first paper's
# unhardened master stage, Fig. 8, twice), the slave's output fed back
# inverted to the master's input, an idx_efbuf output buffer on the
# master's output and the idx_bias reference, between two taps
# (idx::lay::div2 in tcl/layout.tcl draws it). Pins: CK CKN, OUTP OUTN,
# VCC VEE BIAS.
idx::lay::div2 idx_div2 idx_latch
