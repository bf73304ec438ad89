# Divide-by-2, spaced rival: idx_div2's arrangement (idx::lay::div2) with
# idx_latch_sp, whose storage pair's npn13G2 stand farther apart.
# Pins: CK CKN, OUTP OUTN, VCC VEE BIAS.
idx::lay::div2 idx_div2_sp idx_latch_sp
