# Division on the RC-extracted divider at typ and slow, VCC = 3.0 V, with
# the divider's own clock levels (tcl/divider.tcl: common mode VCC -
# ck_off, ck_amp on each input, 20 fF per output, started in a logic
# state): a sine at vce_fin and at 20 GHz, and a square with ck_edge ps
# edges at 2 GHz (a clock with fast edges: a slow sine does not divide
# there, see the sensitivity curve), must each give 30 output periods
# within 10 % of 2/fin, locked to the clock, OUTP swinging at least 0.2 V.
# Then the VCE check of every npn13G2 (tcl/divider.tcl vcecheck): static
# logic states and transients at VCC 2.7/3.0/3.3 V x typ/slow/fast, under
# bvceo - vce_margin.
namespace eval :: { source [file join $idx::root tcl divider.tcl] }
proc idx::bench::run {cell dir} {
    set figs {}
    set runs {}
    set stim [list [idx::p vce_fin] sine 20 sine 2 square]
    foreach corner {typ slow} {
        foreach {g ck} $stim {
            lappend runs [idx::div::tran_run $dir div_${corner}_${g}_$ck $corner ext $cell [expr {$g * 1e9}] -ck $ck]
        }
    }
    idx::spice_par $dir $runs
    foreach corner {typ slow} {
        foreach {g ck} $stim {
            lassign [idx::div::divides [idx::div::tran_data $dir div_${corner}_${g}_$ck] [expr {$g * 1e9}]] ok why
            set how [expr {$ck eq "sine" ? "sine" : "square, [idx::p ck_edge] ps edges"}]
            idx::check "divides at $g GHz ($how), $corner ext" $ok 1 1 ""
            if {!$ok} { lappend ::idx::benchlog "  ($why)" }
        }
    }
    lassign [idx::div::vcecheck $cell] ok wv wn wh fails
    set limit [expr {[idx::p bvceo] - [idx::p vce_margin]}]
    idx::check "worst terminal VCE (static and dividing)" $wv 0 $limit V
    idx::check "VCE check: logic states found, every run divides" [expr {[llength [lsearch -all -inline -not $fails "*VCE*"]] == 0}] 1 1 ""
    foreach f $fails { lappend ::idx::benchlog "  ($f)" }
    lappend figs vce_worst [format %.3f $wv]
    return $figs
}
