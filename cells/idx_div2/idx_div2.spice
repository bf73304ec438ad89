* Static divide-by-2, hand-written: master latch (transparent while CK > CKN)
* and slave latch (transparent while CKN > CK), each idx_latch (the first
* paper's unhardened master stage, Fig. 8). The slave's output goes back
* inverted to the master's input (D = SQN, DN = SQ); an emitter follower
* (idx_ef) on each of the master's outputs buffers MQ/MQN to OUTP/OUTN;
* idx_bias makes BIAS. Substrate (bn) on VEE.
.subckt idx_div2 VCC VEE BIAS CK CKN OUTP OUTN
* bias reference
XB VCC VEE BIAS idx_bias
* master latch: D = SQN, DN = SQ, out MQ/MQN
XM VCC VEE BIAS SQN SQ CK CKN MQ MQN idx_latch
* slave latch: D = MQ, DN = MQN, clocked by CKN, out SQ/SQN
XS VCC VEE BIAS MQ MQN CKN CK SQ SQN idx_latch
* output emitter followers
XEP VCC VEE BIAS OUTP MQ idx_ef
XEN VCC VEE BIAS OUTN MQN idx_ef
.ends idx_div2
