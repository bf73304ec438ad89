# Bad input: each case must end the flow with exit 1 and one clear line on
# stderr naming the value (and its allowed range), and leave the cell's built
# views untouched.
source [file join [file dirname [info script]] .. tcl flow.tcl]
set cases {
    {IDX_SIZES {idx_tail nx 11}        layout idx_tail  {nx=11 out of range (npn13G2 emitter count allowed 1..10)}}
    {IDX_SIZES {idx_tail nx 0}         layout idx_tail  {nx=0 out of range}}
    {IDX_SIZES {idx_latch nx_tail 1.5} layout idx_latch {nx_tail=1.5 out of range (npn13G2 emitter count allowed 1..10)}}
    {IDX_SIZES {idx_rload rl_w 0.3}    layout idx_rload {rl_w=0.3 out of range (rppd width allowed 0.5..100)}}
    {IDX_SIZES {idx_tail re_w 0.2}     layout idx_tail  {re_w=0.2 out of range (rsil width allowed 0.5..100)}}
    {IDX_SIZES {idx_tail re_l -2}      layout idx_tail  {re_l=-2 out of range}}
    {PDK_ROOT  {}                      layout idx_tap   {PDK_ROOT is not set}}
    {PATH      /nonexistent            layout idx_tap   {is not on PATH}}
    {-         {}                      layout idx_nope  {unknown cell 'idx_nope'}}
}
proc snapshot {cell} {
    lmap f [lsort [glob -nocomplain -directory [idx::bdir $cell] -tails mag/*.mag]] {
        list $f [file mtime [file join [idx::bdir $cell] $f]]
    }
}
set tclsh [info nameofexecutable]
set bad 0
foreach c $cases {
    lassign $c var val step cell want
    set before [expr {$cell ne "idx_nope" ? [snapshot $cell] : {}}]
    # the case's environment through env(1), so this process keeps its own
    set envargs [expr {$var eq "-" ? {} : ($val eq "" ? [list -u $var] : [list $var=$val])}]
    set rc [catch {exec env {*}$envargs $tclsh [file join $idx::root tcl flow.tcl] $step $cell 2>@1} out]
    regsub {\n?child process exited abnormally$} $out {} out
    set lines [split [string trim $out] \n]
    set ok [expr {$rc != 0 && [llength $lines] == 1 && [string first $want $out] >= 0}]
    if {$cell ne "idx_nope" && [snapshot $cell] ne $before} { set ok 0; append out " (views changed)" }
    puts [format "%-4s %-28s -> %s" [expr {$ok ? "ok" : "FAIL"}] "$var=$val $cell" [string trim $out]]
    if {!$ok} { incr bad }
}
if {$bad} { idx::die "badinput: FAIL: $bad of [llength $cases] cases" }
idx::say "badinput: PASS ([llength $cases] cases, one line each, no view touched)"
