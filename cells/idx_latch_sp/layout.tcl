# CML latch of the spaced rival: idx_latch's row and tracks with the
# storage pair drawn as idx_pair_sp (its two npn13G2 farther apart).
# Pins: D DN CK CKN Q QN, VCC VEE BIAS.
idx::lay::rowcell idx_latch_sp {
    idx_rload RL 0  idx_pair PASS 0  idx_pair_sp STORE 0  idx_pair CLK 0  idx_tail TAIL 0
} {
    T    0 {CLK E  TAIL T}
    Q    1 {RL OP  PASS C2  STORE C2  STORE B1}
    SP   2 {PASS E  CLK C1}
    QN   3 {RL ON  PASS C1  STORE C1  STORE B2}
    SS   4 {STORE E  CLK C2}
} {D PASS B1  DN PASS B2  CK CLK B1  CKN CLK B2  Q RL OP  QN RL ON}
