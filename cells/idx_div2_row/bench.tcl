# Same bench as idx_div2 (division at 2/20 GHz typ/slow extracted, VCE check).
source [file join $idx::root cells idx_div2 bench.tcl]
