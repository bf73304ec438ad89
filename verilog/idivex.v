// Idivex behavioural models, written by tcl/verilog.tcl from
// lib/idivex_typ_3p00V_27C.lib (default) and lib/idivex_slow_3p00V_27C.lib
// (compile with -DIDX_SLOW); do not edit, rerun tclsh tcl/verilog.tcl.
// Path delays (ps) are the Liberty table values at input transition
// 20.000 ps and load 20.000 fF per output wire. A differential pair is two
// wires; logic 1 on a pair means P > N (CK = 1: CK > CKN). A pair whose
// wires are equal reads as x. The latch's D->Q delay while transparent is
// not characterised (no arc in the Liberty), so that path has no delay here.
// idx_div2 starts at OUTP = 0 (silicon starts in either state).
`timescale 1ps/1fs
`ifdef IDX_SLOW
`define IDX_LAT_CK_Q_R 5.718
`define IDX_LAT_CK_Q_F 7.487
`define IDX_LAT_CK_QN_R 5.932
`define IDX_LAT_CK_QN_F 7.780
`define IDX_LAT_CKN_Q_R 5.718
`define IDX_LAT_CKN_Q_F 7.487
`define IDX_LAT_CKN_QN_R 5.932
`define IDX_LAT_CKN_QN_F 7.780
`define IDX_LAT_SETUP_R 2.930
`define IDX_LAT_SETUP_F 2.930
`define IDX_LAT_HOLD_R -2.637
`define IDX_LAT_HOLD_F -2.637
`define IDX_EF_P_R 1.739
`define IDX_EF_P_F 1.883
`define IDX_EF_N_R 1.736
`define IDX_EF_N_F 1.881
`define IDX_EF1_R 1.384
`define IDX_EF1_F 1.407
`define IDX_DIV_CK_P_R 6.137
`define IDX_DIV_CK_P_F 9.731
`define IDX_DIV_CK_N_R 6.413
`define IDX_DIV_CK_N_F 9.928
`define IDX_DIV_CKN_P_R 6.137
`define IDX_DIV_CKN_P_F 9.731
`define IDX_DIV_CKN_N_R 6.413
`define IDX_DIV_CKN_N_F 9.928
`else
`define IDX_LAT_CK_Q_R 4.874
`define IDX_LAT_CK_Q_F 6.375
`define IDX_LAT_CK_QN_R 5.083
`define IDX_LAT_CK_QN_F 6.651
`define IDX_LAT_CKN_Q_R 4.874
`define IDX_LAT_CKN_Q_F 6.375
`define IDX_LAT_CKN_QN_R 5.083
`define IDX_LAT_CKN_QN_F 6.651
`define IDX_LAT_SETUP_R 2.930
`define IDX_LAT_SETUP_F 2.637
`define IDX_LAT_HOLD_R -2.637
`define IDX_LAT_HOLD_F -2.344
`define IDX_EF_P_R 1.491
`define IDX_EF_P_F 1.609
`define IDX_EF_N_R 1.488
`define IDX_EF_N_F 1.606
`define IDX_EF1_R 1.168
`define IDX_EF1_F 1.182
`define IDX_DIV_CK_P_R 4.959
`define IDX_DIV_CK_P_F 8.216
`define IDX_DIV_CK_N_R 5.213
`define IDX_DIV_CK_N_F 8.405
`define IDX_DIV_CKN_P_R 4.959
`define IDX_DIV_CKN_P_F 8.216
`define IDX_DIV_CKN_N_R 5.213
`define IDX_DIV_CKN_N_F 8.405
`endif

module idx_latch (
`ifdef USE_POWER_PINS
  inout VCC, inout VEE, inout BIAS,
`endif
  input D, input DN, input CK, input CKN, output Q, output QN);
  reg q;
  wire en = (CK ^ CKN) ? CK : 1'bx;
  wire d  = (D ^ DN) ? D : 1'bx;
  always @* if (en === 1'b1) q = d; else if (en !== 1'b0) q = 1'bx;
  assign Q = q;
  assign QN = ~q;
  specify
    (CK => Q) = (`IDX_LAT_CK_Q_R, `IDX_LAT_CK_Q_F);
    (CK => QN) = (`IDX_LAT_CK_QN_R, `IDX_LAT_CK_QN_F);
    (CKN => Q) = (`IDX_LAT_CKN_Q_R, `IDX_LAT_CKN_Q_F);
    (CKN => QN) = (`IDX_LAT_CKN_QN_R, `IDX_LAT_CKN_QN_F);
    $setuphold(negedge CK, posedge D, `IDX_LAT_SETUP_R, `IDX_LAT_HOLD_R);
    $setuphold(negedge CK, negedge D, `IDX_LAT_SETUP_F, `IDX_LAT_HOLD_F);
  endspecify
endmodule

module idx_efbuf (
`ifdef USE_POWER_PINS
  inout VCC, inout VEE, inout BIAS,
`endif
  input INP, input INN, output OUTP, output OUTN);
  assign OUTP = INP;
  assign OUTN = INN;
  specify
    (INP => OUTP) = (`IDX_EF_P_R, `IDX_EF_P_F);
    (INN => OUTN) = (`IDX_EF_N_R, `IDX_EF_N_F);
  endspecify
endmodule

module idx_ef (
`ifdef USE_POWER_PINS
  inout VCC, inout VEE, inout BIAS,
`endif
  input IN, output OUT);
  assign OUT = IN;
  specify
    (IN => OUT) = (`IDX_EF1_R, `IDX_EF1_F);
  endspecify
endmodule

module idx_div2 (
`ifdef USE_POWER_PINS
  inout VCC, inout VEE, inout BIAS,
`endif
  input CK, input CKN, output OUTP, output OUTN);
  // the output toggles on the CK edge that the Liberty's arcs name, as
  // measured on the extracted netlist by tcl/liberty.tcl
  reg q;
  initial q = 1'b0;
  wire ck = (CK ^ CKN) ? CK : 1'bx;
  always @(posedge ck) q <= ~q;
  assign OUTP = q;
  assign OUTN = ~q;
  specify
    (CK => OUTP) = (`IDX_DIV_CK_P_R, `IDX_DIV_CK_P_F);
    (CK => OUTN) = (`IDX_DIV_CK_N_R, `IDX_DIV_CK_N_F);
    (CKN => OUTP) = (`IDX_DIV_CKN_P_R, `IDX_DIV_CKN_P_F);
    (CKN => OUTN) = (`IDX_DIV_CKN_N_R, `IDX_DIV_CKN_N_F);
  endspecify
endmodule
