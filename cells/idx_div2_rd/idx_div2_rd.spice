* Static divide-by-2, redundant decoupled rival, hand-written (the first
* paper's Fig. 10 and 12 on npn13G2): master and slave each two
* idx_latch_rd units A and B, the storage bases of each unit on the other
* unit's outputs; dual differential outputs (QB, QNA) and (QA, QNB) of each
* latch; the slave's fed back inverted to the master; two emitter-follower
* buffers on the master's; the bias reference idx_bias. Substrate on VEE.
.subckt idx_div2_rd VCC VEE BIAS CK CKN OUTP OUTN OUT2P OUT2N
XB VCC VEE BIAS idx_bias
* master (transparent while CK > CKN): unit A D/DN = (SQNA, SQB), unit B (SQNB, SQA)
*   pins: VCC VEE BIAS D DN CK CKN Q QN XB1 XB2
XMA VCC VEE BIAS SQNA SQB CK CKN MQA MQNA MQB MQNB idx_latch_rd
XMB VCC VEE BIAS SQNB SQA CK CKN MQB MQNB MQA MQNA idx_latch_rd
* slave (transparent while CKN > CK): unit A D/DN = (MQB, MQNA), unit B (MQA, MQNB)
XSA VCC VEE BIAS MQB MQNA CKN CK SQA SQNA SQB SQNB idx_latch_rd
XSB VCC VEE BIAS MQA MQNB CKN CK SQB SQNB SQA SQNA idx_latch_rd
* buffers (idx_efbuf: OUTP INP OUTN INN): EF1 on (MQB, MQNA), EF2 on (MQA, MQNB)
XEF1 VCC VEE BIAS OUTP MQB OUTN MQNA idx_efbuf
XEF2 VCC VEE BIAS OUT2P MQA OUT2N MQNB idx_efbuf
.ends idx_div2_rd
