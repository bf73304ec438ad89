# Divide-by-2, current-sharing rival: idx_div2's arrangement
# (idx::lay::div2) with idx_latch_cs (two current paths a latch).
# Pins: CK CKN, OUTP OUTN, VCC VEE BIAS.
idx::lay::div2 idx_div2_cs idx_latch_cs
