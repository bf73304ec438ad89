# Test of the single emitter follower: two of them as a differential
# buffer (X1 on INP/OUTP, X2 on INN/OUTN), through the idx_efbuf test on
# the RC-extracted netlist, typ and slow (cells/idx_efbuf/bench.tcl: level
# shift, swing, follower VCE, delay into 20 fF; the supply current of one).
source [file join $idx::root cells idx_efbuf bench.tcl]
proc idx::bench::run {cell dir} {
    return [follower_run $cell $dir "X1 vcc 0 0 outp inp $cell\nX2 vcc 0 0 outn inn $cell" 2]
}
