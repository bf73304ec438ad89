* Static divide-by-2, current-sharing rival (two current paths a latch), hand-written:
* idx_div2's circuit with the latch idx_latch_cs, the bias reference idx_bias and
* the emitter-follower buffer idx_efbuf on the master's outputs. Substrate on VEE.
.subckt idx_div2_cs VCC VEE BIAS CK CKN OUTP OUTN
* bias reference
XB VCC VEE BIAS idx_bias
* master (transparent while CK > CKN): D = SQN, DN = SQ
XM VCC VEE BIAS SQN SQ CK CKN MQ MQN idx_latch_cs
* slave (transparent while CKN > CK): D = MQ, DN = MQN
XS VCC VEE BIAS MQ MQN CKN CK SQ SQN idx_latch_cs
* output emitter followers on the master's output
XE VCC VEE BIAS OUTP MQ OUTN MQN idx_efbuf
.ends idx_div2_cs
