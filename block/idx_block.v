// Idivex block for issue 6: a static divide-by-2 built in rows and placed
// and routed by OpenROAD (block/block.tcl).
//   master latch: built from row cells (idx_rload, three idx_pair, idx_tail,
//     idx_bleed), wired by the router as inside idx_latch (cells/idx_latch),
//     with the rival latches' bleed resistor between MSP and MSS;
//     transparent while CK > CKN, D = SQN, DN = SQ, out MQ/MQN
//   slave latch: idx_latch clocked by CKN, D = MQ, DN = MQN, out SQ/SQN
//   output: idx_efbuf on MQ/MQN, OUTP/OUTN
//   bias: idx_bias drives BIAS (a special net on its own track and straps)
// VCC, VEE and BIAS are connected by OpenROAD's global connections.
// idx_tap and the fill cells: one of each here; the flow adds the taps at
// the row ends and between cells, and fills the gaps.
module idx_block (CK, CKN, OUTP, OUTN);
  input CK, CKN;
  output OUTP, OUTN;
  wire MQ, MQN, SQ, SQN, MSP, MSS, MT;

  // master latch from row cells
  idx_rload ml_load  (.OP(MQ), .ON(MQN));
  idx_pair  ml_pass  (.B1(SQN), .C1(MQN), .B2(SQ),  .C2(MQ),  .E(MSP));
  idx_pair  ml_store (.B1(MQ),  .C1(MQN), .B2(MQN), .C2(MQ),  .E(MSS));
  idx_pair  ml_clock (.B1(CK),  .C1(MSP), .B2(CKN), .C2(MSS), .E(MT));
  // bleed: keeps a small current in the pair the clock holds off, so its
  // emitter node does not float up (cells/idx_bleed)
  idx_bleed ml_bleed (.A(MSP), .B(MSS));
  idx_tail  ml_tail  (.T(MT));

  // slave latch
  idx_latch sl (.D(MQ), .DN(MQN), .CK(CKN), .CKN(CK), .Q(SQ), .QN(SQN));

  // output buffer
  idx_efbuf buf_out (.INP(MQ), .INN(MQN), .OUTP(OUTP), .OUTN(OUTN));

  // bias reference
  idx_bias bias ();

  // substrate tie and fill, one of each named here
  idx_tap    tap_0 ();
  idx_fill_4 fill4_0 ();
  idx_fill_1 fill1_0 ();
endmodule
