* Static divide-by-2, hand-written: master latch (transparent while CK > CKN)
* and slave latch (transparent while CKN > CK), each the first paper's
* unhardened master stage (Fig. 8): rppd loads (two in parallel on each
* output), pass pair, cross-coupled storage pair, clock pair, tail with rsil
* (2.6 mA: a two-emitter tail npn13G2 over an rsil of about the bias reference's
* drop, on the same bias line). The slave's output goes back
* inverted to the master's input (D = SQN, DN = SQ); an emitter follower with
* an rppd sink on each of the master's outputs (idx_ef) buffers MQ/MQN to
* OUTP/OUTN, its collector under VCC by an rppd collector resistor (about
* 0.1 V: the follower's VCE under 1.35 V with its input low); a
* diode-connected npn13G2 fed by rppd makes BIAS. Substrate (bn) on VEE.
.subckt idx_div2 VCC VEE BIAS CK CKN OUTP OUTN
* bias reference
XRB VCC BIAS VEE rppd w=2u l=10.2u
XQB BIAS BIAS EB VEE npn13G2 Nx=1 we=0.07u le=0.9u
XREB EB VEE VEE rsil w=1u l=5u
* master latch: D = SQN, DN = SQ, out MQ/MQN
XMRL1 VCC MQN VEE rppd w=1.4u l=1.24u
XMRL2 VCC MQN VEE rppd w=1.4u l=1.24u
XMRL3 VCC MQ VEE rppd w=1.4u l=1.24u
XMRL4 VCC MQ VEE rppd w=1.4u l=1.24u
XMQP1 MQN SQN MSP VEE npn13G2 Nx=1 we=0.07u le=0.9u
XMQP2 MQ SQ MSP VEE npn13G2 Nx=1 we=0.07u le=0.9u
XMQS1 MQN MQ MSS VEE npn13G2 Nx=1 we=0.07u le=0.9u
XMQS2 MQ MQN MSS VEE npn13G2 Nx=1 we=0.07u le=0.9u
XMQC1 MSP CK MT VEE npn13G2 Nx=1 we=0.07u le=0.9u
XMQC2 MSS CKN MT VEE npn13G2 Nx=1 we=0.07u le=0.9u
* bleed between the emitter nodes: the off pair keeps about 45 uA, so the
* off clock transistor's static VCE stays under 1.35 V (BVCEO 1.4 V)
XMRBL MSP MSS VEE rppd w=0.5u l=4.8u
XMQT MT BIAS MTE VEE npn13G2 Nx=2 we=0.07u le=0.9u
XMRE MTE VEE VEE rsil w=3u l=11.5u
* slave latch: D = MQ, DN = MQN, clocked by CKN, out SQ/SQN
XSRL1 VCC SQN VEE rppd w=1.4u l=1.24u
XSRL2 VCC SQN VEE rppd w=1.4u l=1.24u
XSRL3 VCC SQ VEE rppd w=1.4u l=1.24u
XSRL4 VCC SQ VEE rppd w=1.4u l=1.24u
XSQP1 SQN MQ SSP VEE npn13G2 Nx=1 we=0.07u le=0.9u
XSQP2 SQ MQN SSP VEE npn13G2 Nx=1 we=0.07u le=0.9u
XSQS1 SQN SQ SSS VEE npn13G2 Nx=1 we=0.07u le=0.9u
XSQS2 SQ SQN SSS VEE npn13G2 Nx=1 we=0.07u le=0.9u
XSQC1 SSP CKN ST VEE npn13G2 Nx=1 we=0.07u le=0.9u
XSQC2 SSS CK ST VEE npn13G2 Nx=1 we=0.07u le=0.9u
* bleed (as the master's)
XSRBL SSP SSS VEE rppd w=0.5u l=4.8u
XSQT ST BIAS STE VEE npn13G2 Nx=2 we=0.07u le=0.9u
XSRE STE VEE VEE rsil w=3u l=11.5u
* output emitter followers (idx_ef), each with its collector resistor
XRC1 VCC CF1 VEE rppd w=4u l=0.5u
XRC2 VCC CF2 VEE rppd w=4u l=0.5u
XQF1 CF1 MQ OUTP VEE npn13G2 Nx=1 we=0.07u le=0.9u
XQF2 CF2 MQN OUTN VEE npn13G2 Nx=1 we=0.07u le=0.9u
XRF1 OUTP VEE VEE rppd w=1.4u l=5.25u
XRF2 OUTN VEE VEE rppd w=1.4u l=5.25u
.ends idx_div2
