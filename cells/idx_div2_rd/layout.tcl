# Divide-by-2, redundant decoupled rival (the first paper's Fig. 10 and
# 12): master and slave each two idx_latch_rd units A and B in parallel;
# a unit's storage bases are driven by the other unit's outputs (XB1 = the
# other's Q, XB2 = its QN). The latch's two differential outputs are
# (Q of B, QN of A) and (Q of A, QN of B): the first feeds the other
# latch's unit A and the buffer EF1 (OUTP/OUTN), the second unit B and EF2
# (OUT2P/OUT2N); the slave's outputs return inverted to the master.
# Masters mirrored, the buffers between master and slave. Ten nets: six on
# the band's Metal5 tracks, four on the tracks over the devices.
# Pins: CK CKN, OUTP OUTN, OUT2P OUT2N, VCC VEE BIAS.
idx::lay::block idx_div2_rd {
    idx_tap TL 0  idx_bias BIAS 0  idx_latch_rd MA 1  idx_latch_rd MB 1
    idx_efbuf EF1 0  idx_efbuf EF2 0  idx_latch_rd SA 0  idx_latch_rd SB 0  idx_tap TR 0
} {
    CK     0 {MA CK   MB CK   SA CKN  SB CKN}
    MQA    1 {MA Q    MB XB1  SB D    EF2 INP}
    MQB    2 {MB Q    MA XB1  SA D    EF1 INP}
    MQNA   3 {MA QN   MB XB2  SA DN   EF1 INN}
    MQNB   4 {MB QN   MA XB2  SB DN   EF2 INN}
    CKN    5 {MA CKN  MB CKN  SA CK   SB CK}
    SQA    6 {SA Q    SB XB1  MB DN}
    SQNA   7 {SA QN   SB XB2  MA D}
    SQB    8 {SB Q    SA XB1  MA DN}
    SQNB   9 {SB QN   SA XB2  MB D}
} {CK MA CK  CKN MA CKN  OUTP EF1 OUTP  OUTN EF1 OUTN  OUT2P EF2 OUTP  OUT2N EF2 OUTN}
