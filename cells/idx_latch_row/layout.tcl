# CML latch built from the leaf-cell row, as the rivals' latches are: the
# plain storage pair (idx_pair). The comparison's like-for-like baseline: it
# differs from idx_latch_sp only by the storage pair's spacing, and from
# idx_latch only by the construction (idx_latch draws its four upper
# npn13G2 for a small output capacitance).
# Pins: D DN CK CKN Q QN, VCC VEE BIAS.
idx::lay::row_latch idx_latch_row idx_pair
