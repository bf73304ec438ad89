# One unit of the redundant, decoupled hardened latch (the first paper's
# Fig. 10): idx_latch's row and tracks, but the storage pair's bases are
# not tied to this unit's outputs: they are pins XB1 XB2, which the divider
# (cells/idx_div2_rd) ties to the other unit's Q and QN. Two units in
# parallel make one hardened latch. The bleed (idx_bleed, SP to SS) as in
# idx::lay::row_latch. Pins: D DN CK CKN, Q QN (the loads),
# XB1 XB2 (storage bases), VCC VEE BIAS.
idx::lay::rowcell idx_latch_rd {
    idx_rload RL 0  idx_pair PASS 0  idx_pair STORE 0  idx_bleed BLEED 0  idx_pair CLK 0  idx_tail TAIL 0
} {
    T    0 {CLK E  TAIL T}
    Q    1 {RL OP  PASS C2  STORE C2}
    SP   2 {PASS E  BLEED A  CLK C1}
    QN   3 {RL ON  PASS C1  STORE C1}
    SS   4 {STORE E  BLEED B  CLK C2}
} {D PASS B1  DN PASS B2  CK CLK B1  CKN CLK B2  Q RL OP  QN RL ON  XB1 STORE B1  XB2 STORE B2}
