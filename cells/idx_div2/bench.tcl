# Division on the RC-extracted divider at typ and slow, VCC = 3.0 V: a
# 20 GHz and a 2 GHz sine clock (tcl/divider.tcl: common mode VCC - 1.25 V,
# 0.2 V amplitude, 20 fF per output) must each give 30 output periods within
# 10 % of 2/fin with OUTP swinging at least 0.2 V; then the operating-point
# check of every npn13G2's VCE (tcl/divider.tcl opcheck).
namespace eval :: { source [file join $idx::root tcl divider.tcl] }
proc idx::bench::run {cell dir} {
    set figs {}
    set runs {}
    foreach corner {typ slow} {
        foreach f {2e9 20e9} {
            lappend runs [idx::div::tran_run $dir div_${corner}_[expr {int($f / 1e9)}] $corner ext $cell $f]
        }
    }
    idx::spice_par $dir $runs
    foreach corner {typ slow} {
        foreach f {2e9 20e9} {
            set g [expr {int($f / 1e9)}]
            lassign [idx::div::divides [idx::div::tran_data $dir div_${corner}_$g] $f] ok why
            idx::check "divides at $g GHz, $corner ext" $ok 1 1 ""
            if {!$ok} { lappend ::idx::benchlog "  ($why)" }
        }
    }
    idx::div::opcheck $cell
    set r [string trim [idx::slurp [file join [idx::bdir $cell div] opcheck.result]]]
    idx::check "worst terminal VCE (all corners, VCC +10 %)" [dict get $r vce_worst] 0 1.4 V
    lappend figs vce_worst [dict get $r vce_worst]
    return $figs
}
