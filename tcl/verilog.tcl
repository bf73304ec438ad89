# Behavioural Verilog models of the Idivex logic cells with specify delays
# taken from the Liberty files, so the two stay in step.
#   tclsh tcl/verilog.tcl        -> verilog/idivex.v
# Delays: the typical Liberty (lib/idivex_typ_3p00V_27C.lib) by default; the
# slow Liberty's figures when compiled with +define+IDX_SLOW (iverilog
# -DIDX_SLOW). Each path delay is the table value at the middle index point
# (input transition and load given in the file header), rise and fall
# separately. Power pins (VCC, VEE, BIAS) only with `define USE_POWER_PINS.

if {[info procs ::idx::step_bench] eq ""} { source [file join [file dirname [info script]] flow.tcl] }

namespace eval idx::vlog {}

# libparse FILE -> dict {cell {pin {related,type {cell_rise v cell_fall v ...}}}}
# with the table value at the middle index point; index points in "index".
proc idx::vlog::libparse {f} {
    set txt [idx::slurp $f]
    set out [dict create]
    regexp {lu_table_template \(delay_3x3\) \{[^\}]*index_1 \("([^"]*)"\);\s*index_2 \("([^"]*)"\);} $txt -> i1 i2
    dict set out index [list [lindex [split $i1 ,] 1] [lindex [split $i2 ,] 1]]
    regexp {lu_table_template \(constraint_3x3\) \{[^\}]*index_1 \("([^"]*)"\);\s*index_2 \("([^"]*)"\);} $txt -> c1 c2
    set cell ""; set pin ""; set rel ""; set type ""
    foreach line [split $txt \n] {
        if {[regexp {^\s*cell \((\S+)\)} $line -> cell]} continue
        if {[regexp {^\s*pin \((\S+)\)} $line -> pin]} { set rel ""; set type ""; continue }
        if {[regexp {related_pin : "(\S+)"} $line -> rel]} { set type combinational; continue }
        if {[regexp {timing_type : (\S+);} $line -> type]} continue
        if {[regexp {^\s*(cell_rise|cell_fall|rise_transition|fall_transition|rise_constraint|fall_constraint) \(} $line -> kind]} {
            set want $kind; set rows {}; continue
        }
        if {[info exists want] && [regexp {"([^"]*)"} $line]} {
            foreach {- r} [regexp -all -inline {"([^"]*)"} $line] { lappend rows [lmap x [split $r ,] {string trim $x}] }
            if {[string match {*);} $line]} {
                dict set out $cell $pin "$rel,$type" $want [lindex $rows 1 1]
                unset want
            }
        }
    }
    return $out
}

proc idx::vlog::get {L cell pin key kind} {
    if {![dict exists $L $cell $pin $key $kind]} { idx::die "verilog: $cell $pin $key $kind not in the Liberty" }
    return [dict get $L $cell $pin $key $kind]
}

proc idx::vlog::specparams {L} {
    set s ""
    foreach {name cell pin key kind} {
        lat_ck_q_r idx_latch Q CK,rising_edge cell_rise
        lat_ck_q_f idx_latch Q CK,rising_edge cell_fall
        lat_ck_qn_r idx_latch QN CK,rising_edge cell_rise
        lat_ck_qn_f idx_latch QN CK,rising_edge cell_fall
        lat_ckn_q_r idx_latch Q CKN,falling_edge cell_rise
        lat_ckn_q_f idx_latch Q CKN,falling_edge cell_fall
        lat_ckn_qn_r idx_latch QN CKN,falling_edge cell_rise
        lat_ckn_qn_f idx_latch QN CKN,falling_edge cell_fall
        lat_setup_r idx_latch D CK,setup_falling rise_constraint
        lat_setup_f idx_latch D CK,setup_falling fall_constraint
        lat_hold_r idx_latch D CK,hold_falling rise_constraint
        lat_hold_f idx_latch D CK,hold_falling fall_constraint
        ef_p_r idx_efbuf OUTP INP,combinational cell_rise
        ef_p_f idx_efbuf OUTP INP,combinational cell_fall
        ef_n_r idx_efbuf OUTN INN,combinational cell_rise
        ef_n_f idx_efbuf OUTN INN,combinational cell_fall
        ef1_r idx_ef OUT IN,combinational cell_rise
        ef1_f idx_ef OUT IN,combinational cell_fall
    } {
        dict set s $name [get $L $cell $pin $key $kind]
    }
    set e [divedge $L]
    set ea [expr {$e eq "rise" ? "rising_edge" : "falling_edge"}]
    set eb [expr {$e eq "rise" ? "falling_edge" : "rising_edge"}]
    foreach {name pin rel kind} [list div_ck_p_r OUTP CK,$ea cell_rise div_ck_p_f OUTP CK,$ea cell_fall \
            div_ck_n_r OUTN CK,$ea cell_rise div_ck_n_f OUTN CK,$ea cell_fall \
            div_ckn_p_r OUTP CKN,$eb cell_rise div_ckn_p_f OUTP CKN,$eb cell_fall \
            div_ckn_n_r OUTN CKN,$eb cell_rise div_ckn_n_f OUTN CKN,$eb cell_fall] {
        dict set s $name [get $L idx_div2 $pin $rel $kind]
    }
    return $s
}

# divedge L -> rise|fall: the CK edge idx_div2's outputs follow in the Liberty
proc idx::vlog::divedge {L} {
    if {[dict exists $L idx_div2 OUTP CK,rising_edge]} { return rise }
    if {[dict exists $L idx_div2 OUTP CK,falling_edge]} { return fall }
    idx::die "verilog: idx_div2 has no CK edge arc in the Liberty"
}

proc idx::vlog::defines {sp} {
    set t ""
    dict for {k v} $sp { append t "`define IDX_[string toupper $k] $v\n" }
    return $t
}

proc idx::vlog::write {{typ ""} {slow ""} {out ""}} {
    if {$typ eq ""} { set typ [file join $idx::root lib idivex_typ_3p00V_27C.lib] }
    if {$slow eq ""} { set slow [file join $idx::root lib idivex_slow_3p00V_27C.lib] }
    if {$out eq ""} { set out [file join $idx::root verilog idivex.v] }
    foreach f [list $typ $slow] { if {![file exists $f]} { idx::die "verilog: $f missing: run tclsh tcl/liberty.tcl" } }
    set Lt [libparse $typ]; set Ls [libparse $slow]
    lassign [dict get $Lt index] tr ld
    set pt [specparams $Lt]; set ps [specparams $Ls]
    set e [divedge $Lt]
    if {[divedge $Ls] ne $e} { idx::die "verilog: typ and slow Liberty disagree on idx_div2's clock edge" }
    set vedge [expr {$e eq "rise" ? "posedge" : "negedge"}]
    set V "// Idivex behavioural models, written by tcl/verilog.tcl from
// lib/idivex_typ_3p00V_27C.lib (default) and lib/idivex_slow_3p00V_27C.lib
// (compile with -DIDX_SLOW); do not edit, rerun tclsh tcl/verilog.tcl.
// Path delays (ps) are the Liberty table values at input transition
// [string trim $tr] ps and load [string trim $ld] fF per output wire. A differential pair is two
// wires; logic 1 on a pair means P > N (CK = 1: CK > CKN). A pair whose
// wires are equal reads as x. The latch's D->Q delay while transparent is
// not characterised (no arc in the Liberty), so that path has no delay here.
// idx_div2 starts at OUTP = 0 (silicon starts in either state).
`timescale 1ps/1fs
`ifdef IDX_SLOW
[defines $ps]`else
[defines $pt]`endif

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
    \$setuphold(negedge CK, posedge D, `IDX_LAT_SETUP_R, `IDX_LAT_HOLD_R);
    \$setuphold(negedge CK, negedge D, `IDX_LAT_SETUP_F, `IDX_LAT_HOLD_F);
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
  always @($vedge ck) q <= ~q;
  assign OUTP = q;
  assign OUTN = ~q;
  specify
    (CK => OUTP) = (`IDX_DIV_CK_P_R, `IDX_DIV_CK_P_F);
    (CK => OUTN) = (`IDX_DIV_CK_N_R, `IDX_DIV_CK_N_F);
    (CKN => OUTP) = (`IDX_DIV_CKN_P_R, `IDX_DIV_CKN_P_F);
    (CKN => OUTN) = (`IDX_DIV_CKN_N_R, `IDX_DIV_CKN_N_F);
  endspecify
endmodule
"
    file mkdir [file dirname $out]
    idx::spit $out $V
    puts "verilog: wrote [string map [list $idx::root/ ""] $out] ([dict size $pt] delays from the typical Liberty, slow under -DIDX_SLOW)"
}

# tclsh tcl/verilog.tcl [TYP.lib SLOW.lib OUT.v]: by default from lib/ into
# verilog/idivex.v (tests/libeq.tcl writes a copy from regenerated files)
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] ni {0 3}} { idx::die "usage: tclsh tcl/verilog.tcl \[TYP.lib SLOW.lib OUT.v\] (got [llength $argv] arguments)" }
    idx::vlog::write {*}[lmap f $argv {file normalize $f}]
}
