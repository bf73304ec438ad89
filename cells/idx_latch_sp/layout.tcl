# CML latch of the spaced rival: idx_latch_row's row and tracks with the
# storage pair drawn as idx_pair_sp (its two npn13G2 farther apart).
# Pins: D DN CK CKN Q QN, VCC VEE BIAS.
idx::lay::row_latch idx_latch_sp idx_pair_sp
