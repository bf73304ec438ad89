# Divide-by-2, plain, built from the leaf-cell rows: idx_div2's arrangement
# (idx::lay::div2) with idx_latch_row, the baseline the rivals (also built
# from leaf rows) are compared with like for like.
# Pins: CK CKN, OUTP OUTN, VCC VEE BIAS.
idx::lay::div2 idx_div2_row idx_latch_row
