# Storage pair of the spaced rival: idx_pair's drawing with the two npn13G2
# guard rings gap um apart (tcl/sizes.tcl idx_pair_sp gap; why there).
idx::lay::diffpair idx_pair_sp [idx::s idx_pair_sp nx] [idx::s idx_pair_sp gap]
