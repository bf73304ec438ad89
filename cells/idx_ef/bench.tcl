# Test of the single emitter follower: two of them as a differential
# buffer (X1 on INP/OUTP, X2 on INN/OUTN), through the idx_efbuf test on
# the RC-extracted netlist, typ and slow (cells/idx_efbuf/bench.tcl: level
# shift, swing, follower VCE, delay into 20 fF; the supply current of one).
# The VCE is read at the npn13G2's own collector, below the collector
# resistor: the node is found in the extracted netlist (flattened), so a
# renamed net or a collector back on VCC is still read right.
source [file join $idx::root cells idx_efbuf bench.tcl]
proc idx::bench::run {cell dir} {
    set f [file join [idx::bdir $cell] $cell.rc.spice]
    # (the emitter has its own node on OUT's network: the net, not the node)
    set d [idx::rcx::netlist $f $cell]
    set net [idx::rcx::nets $d]
    set c {}
    foreach x [dict get $d devs] {
        lassign $x name type nodes
        if {$type eq "npn13G2" && [dict get $net [lindex $nodes 2]] eq "OUT"} { lappend c [lindex $nodes 0] }
    }
    if {[llength $c] != 1} { idx::die "bench $cell: $f has [llength $c] npn13G2 with its emitter on OUT (allowed 1)" }
    # X2 drives outn; ngspice names a node inside it x2.NODE (lower case)
    set vc [expr {$c eq "VCC" ? "v(vcc)" : "v(\"x2.[string tolower $c]\")"}]
    lappend ::idx::benchlog "follower collector node: $c ($vc)"
    return [follower_run $cell $dir "X1 vcc 0 0 outp inp $cell\nX2 vcc 0 0 outn inn $cell" 2 $vc]
}
