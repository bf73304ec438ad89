# OpenSTA on both Liberty files with a small structural netlist: idx_div2
# clocked by ck (and ckn), its outputs buffered by an idx_efbuf to the ports.
# Reports the clock-to-output path (CK -> OUTP -> outp) of each corner into
# build/tests/sta/sta.txt. Fails on any warning or error while reading the
# Liberty or the netlist, when the path is missing, and when the report is
# not the committed reports/sta.txt (the test writes no tracked file).
#   tclsh tests/sta.tcl            the test (make test)
#   tclsh tests/sta.tcl --report   also write reports/sta.txt (make)
set ::idx_library 1
source [file join [file dirname [info script]] .. tcl flow.tcl]

proc fail {msg} { puts stderr "sta test: FAIL: $msg"; exit 1 }
idx::need sta
set d [idx::bdir tests sta]
set v [file join $d top.v]
idx::spit $v {// idx_div2 with an idx_efbuf on its outputs (tests/sta.tcl)
module idx_sta_top (ck, ckn, outp, outn);
  input ck, ckn;
  output outp, outn;
  wire dp, dn;
  idx_div2  u_div (.CK(ck), .CKN(ckn), .OUTP(dp), .OUTN(dn));
  idx_efbuf u_buf (.INP(dp), .INN(dn), .OUTP(outp), .OUTN(outn));
endmodule
}
set report ""
foreach corner {typ slow} {
    set lib [file join $idx::root lib idivex_${corner}_3p00V_27C.lib]
    if {![file exists $lib]} { fail "lib/[file tail $lib] missing (run tclsh tcl/liberty.tcl $corner)" }
    set s [file join $d sta_$corner.tcl]
    idx::spit $s "read_liberty [list $lib]
read_verilog [list $v]
link_design idx_sta_top
create_clock -name ck -period 100 -waveform {0 50} \[get_ports ck\]
create_clock -name ckn -period 100 -waveform {50 100} \[get_ports ckn\]
set_input_transition 20 \[get_ports {ck ckn}\]
set_load 20 \[get_ports {outp outn}\]
set_output_delay 0 -clock ck \[get_ports {outp outn}\]
puts \"IDX-PATHS-BEGIN\"
report_checks -from \[get_pins u_div/CK\] -to \[get_ports outp\] -path_delay max -fields {slew cap input_pins} -digits 2
report_checks -from \[get_pins u_div/CK\] -to \[get_ports outn\] -path_delay max -digits 2
puts \"IDX-PATHS-END\"
"
    set t0 [clock milliseconds]
    set rc [catch {exec sta -no_init -no_splash -exit $s 2>@1} out]
    set ms [expr {[clock milliseconds] - $t0}]
    if {$rc} { fail "sta exited non-zero at $corner:\n$out" }
    set pre [lindex [split $out \uffff] 0]
    if {![regexp {(?s)^(.*)IDX-PATHS-BEGIN(.*)IDX-PATHS-END} $out -> pre paths]} { fail "$corner: sta gave no report:\n$out" }
    foreach line [split $out \n] {
        if {[regexp -nocase {warning|error} $line]} { fail "$corner: sta: [string trim $line]" }
    }
    if {[string match "*No paths found*" $paths] || ![string match "*u_div/OUTP*" $paths] || ![string match "*outp (out)*" $paths]} {
        fail "$corner: no CK -> OUTP -> outp path in the report:\n$paths"
    }
    if {![regexp {([-0-9.]+)\s+data arrival time} $paths -> arr]} { fail "$corner: no arrival time in the report" }
    append report "=== corner $corner: lib/[file tail $lib], OpenSTA [exec sta -version] ===\n[string trim $paths]\n\n"
    puts "sta test $corner: PASS (CK -> outp arrival $arr ps, no warnings)"
}
set txt "OpenSTA on tests/sta.tcl's netlist (idx_div2 -> idx_efbuf), clock ck 100 ps period, 20 ps input transition, 20 fF on the outputs; written by tests/sta.tcl.\n\n$report"
idx::spit [file join $d sta.txt] $txt
set committed [file join $idx::root reports sta.txt]
if {[lindex $argv 0] eq "--report"} {
    file mkdir [file dirname $committed]
    idx::spit $committed $txt
    puts "sta: reports/sta.txt written"
} elseif {![file exists $committed] || [idx::slurp $committed] ne $txt} {
    fail "reports/sta.txt is not the report of the committed Liberty files (build/tests/sta/sta.txt; run make)"
} else {
    puts "sta test: PASS (build/tests/sta/sta.txt equals reports/sta.txt)"
}
