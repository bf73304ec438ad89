# Test of the behavioural models (verilog/idivex.v) in Icarus Verilog:
# the divider divides by two and toggles on the CK fall after the Liberty
# delay, the latch tracks D while CK = 1 and holds while CK = 0, the
# buffer follows; delays seen in simulation equal the typical Liberty's
# table values (and the slow Liberty's under -DIDX_SLOW). Exit 1 otherwise.
#   tclsh tests/verilog.tcl
set ::idx_library 1
source [file join [file dirname [info script]] .. tcl verilog.tcl]

proc fail {msg} { puts stderr "verilog test: FAIL: $msg"; exit 1 }

idx::need iverilog
idx::need vvp
set d [idx::bdir tests verilog]
set tb [file join $d tb.v]
# the CK edge the divider toggles on, from the typical Liberty
set e [idx::vlog::divedge [idx::vlog::libparse [file join $idx::root lib idivex_typ_3p00V_27C.lib]]]
set vedge [expr {$e eq "rise" ? "posedge" : "negedge"}]
set ltype [expr {$e eq "rise" ? "rising_edge" : "falling_edge"}]
idx::spit $tb [string map [list @EDGE@ $vedge] {`timescale 1ps/1fs
module tb;
  reg ck = 1, d = 0, inp = 0;
  wire ckn = ~ck, dn = ~d, inn = ~inp;
  wire op, on, q, qn, bp, bn;
  idx_div2  udiv (.CK(ck), .CKN(ckn), .OUTP(op), .OUTN(on));
  idx_latch ulat (.D(d), .DN(dn), .CK(ck), .CKN(ckn), .Q(q), .QN(qn));
  idx_efbuf ubuf (.INP(inp), .INN(inn), .OUTP(bp), .OUTN(bn));
  integer ckfalls = 0, oprises = 0, opfalls = 0;
  realtime tck = 0, tin = 0;
  always @(@EDGE@ ck) begin ckfalls = ckfalls + 1; tck = $realtime; end
  always @(posedge op) begin oprises = oprises + 1; if (oprises == 3) $display("div_rise %0.4f", $realtime - tck); end
  always @(negedge op) begin opfalls = opfalls + 1; if (opfalls == 3) $display("div_fall %0.4f", $realtime - tck); end
  always @(posedge bp) $display("ef_rise %0.4f", $realtime - tin);
  always @(negedge bp) $display("ef_fall %0.4f", $realtime - tin);
  initial begin
    // latch: CK = 1 (transparent) with D = 0, then D = 1
    #1000 d = 1;
    #1000 $display("lat_track1 %b %b", q, qn);
    ck = 0;                         // hold
    #500 d = 0;
    #500 $display("lat_hold %b %b", q, qn);
    ck = 1; tin = $realtime;        // transparent again: Q must go to 0
    #1000 $display("lat_track0 %b %b", q, qn);
    // divider: 40 clock cycles of 1000 ps
    repeat (80) #500 ck = ~ck;
    $display("div_counts %0d %0d %0d", ckfalls, oprises, opfalls);
    #1000 tin = $realtime; inp = 1;
    #1000 tin = $realtime; inp = 0;
    #1000 $finish;
  end
  // the latch's CK->Q delay at the CK rise at 3000 ps
  always @(negedge q) if ($realtime > 2500) $display("lat_q_fall %0.4f", $realtime - 3000);
endmodule
}]

set libs [dict create typ [idx::vlog::libparse [file join $idx::root lib idivex_typ_3p00V_27C.lib]] \
                      slow [idx::vlog::libparse [file join $idx::root lib idivex_slow_3p00V_27C.lib]]]
set n 0
foreach corner {typ slow} def {{} {-DIDX_SLOW}} {
    set L [dict get $libs $corner]
    set exe [file join $d tb_$corner.vvp]
    if {[catch {exec iverilog -gspecify {*}$def -o $exe [file join $idx::root verilog idivex.v] $tb 2>@1} err]} { fail "iverilog ($corner): $err" }
    if {[catch {exec vvp -n $exe 2>@1} out]} { fail "vvp ($corner): $out" }
    set r [dict create]
    foreach line [split $out \n] { if {[regexp {^(\w+) (.*)$} $line -> k v]} { dict set r $k $v } }
    foreach k {lat_track1 lat_hold lat_track0 div_counts div_rise div_fall ef_rise ef_fall lat_q_fall} {
        if {![dict exists $r $k]} { fail "$corner: no '$k' from the testbench:\n$out" }
    }
    if {[dict get $r lat_track1] ne "1 0"} { fail "$corner: latch does not track D=1 while CK=1 (Q QN = [dict get $r lat_track1])" }
    if {[dict get $r lat_hold] ne "1 0"} { fail "$corner: latch does not hold while CK=0 (Q QN = [dict get $r lat_hold])" }
    if {[dict get $r lat_track0] ne "0 1"} { fail "$corner: latch does not track D=0 (Q QN = [dict get $r lat_track0])" }
    lassign [dict get $r div_counts] falls rises fallsop
    # OUTP has one rise per two CK falls
    if {abs(2 * $rises - $falls) > 2 || abs($rises - $fallsop) > 1} { fail "$corner: divider does not divide by two ($falls active CK edges, $rises OUTP rises, $fallsop OUTP falls)" }
    foreach {k cell pin key kind} [subst -nocommands {
        div_rise idx_div2 OUTP CK,$ltype cell_rise
        div_fall idx_div2 OUTP CK,$ltype cell_fall
        ef_rise idx_efbuf OUTP INP,combinational cell_rise
        ef_fall idx_efbuf OUTP INP,combinational cell_fall
        lat_q_fall idx_latch Q CK,rising_edge cell_fall
    }] {
        set want [idx::vlog::get $L $cell $pin $key $kind]
        set got [dict get $r $k]
        if {abs($got - $want) > 0.001} { fail "$corner: $k is $got ps in simulation, the Liberty says $want ps" }
        incr n
    }
    puts "verilog test $corner: PASS (divides: $falls active CK edges, $rises OUTP rises; latch tracks/holds; 5 delays equal the $corner Liberty)"
}
puts "verilog test: PASS"
