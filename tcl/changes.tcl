# tclsh tcl/changes.tcl BASE: the README block between the changes markers:
# each headline figure as README.md stated it at commit BASE and as it
# states it now (both read from the README's generated blocks, so neither
# is typed), for the figures that moved.
source [file join [file dirname [info script]] flow.tcl]
namespace eval idx::chg {
    # block -> {key columns} {figure columns}, each a header prefix
    variable figs {
        divider {{netlist} {corner}} {{OUTP swing} {CK to OUT delay} {max toggle} {self-oscillation} {power} {area}}
        rivals {{cell}} {{area} {worst terminal VCE} {max toggle typ} {max toggle slow}}
        compare {{divider}} {{power typ} {max toggle typ / slow} {worst HBT} {Qcrit worst HBT} {area per fC (um2/fC)}}
    }
}

# table TEXT BLOCK -> {header rows}: the first markdown table in the block.
proc idx::chg::table {text block} {
    if {![regexp "<!-- $block:begin -->(.*?)<!-- $block:end -->" $text -> b]} { return {} }
    set rows {}
    foreach l [split $b \n] {
        if {![string match |* $l]} { if {[llength $rows]} break; continue }
        if {[string match {|---*} $l]} continue
        lappend rows [lmap c [lrange [split $l |] 1 end-1] { string trim $c }]
    }
    return [list [lindex $rows 0] [lrange $rows 1 end]]
}

# col HEADER PREFIX -> index of the first column whose name starts with PREFIX
proc idx::chg::col {header prefix} {
    set i 0
    foreach h $header { if {[string match "$prefix*" $h]} { return $i }; incr i }
    return -1
}

# rows TEXT BLOCK KEYS FIGS -> dict key -> dict figure -> value
proc idx::chg::rows {text block keys figs} {
    lassign [table $text $block] h rows
    set out [dict create]
    set last ""
    foreach r $rows {
        set k {}
        foreach kc $keys {
            set i [col $h $kc]
            lappend k [expr {$i < 0 ? "" : [lindex $r $i]}]
        }
        foreach f $figs {
            set i [col $h $f]
            if {$i >= 0} { dict set out [join $k ", "] $f [lindex $r $i] }
        }
    }
    return $out
}

proc idx::chg::run {base} {
    variable figs
    set now [idx::slurp [file join $idx::root README.md]]
    if {[catch {exec git -C $idx::root show $base:README.md} old]} { idx::die "changes: git cannot show README.md at $base ($old)" }
    set t [list "| figure | row | at $base | now |" "|---|---|---|---|"]
    set n 0
    foreach {block keys fl} $figs {
        set a [rows $old $block $keys $fl]
        set b [rows $now $block $keys $fl]
        dict for {k fs} $b {
            dict for {f v} $fs {
                set w [expr {[dict exists $a $k $f] ? [dict get $a $k $f] : "-"}]
                if {$w eq $v} continue
                lappend t "| $f ($block table) | $k | $w | $v |"
                incr n
            }
        }
    }
    idx::readme_block changes "What changed in the headline figures since commit $base, read from this README's generated blocks then and now (\`tclsh tcl/changes.tcl $base\`; rows that did not move are left out):\n\n[join $t \n]\n"
    idx::say "changes: $n figures moved since $base"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} { idx::die "usage: tclsh tcl/changes.tcl BASE (a commit)" }
    idx::chg::run [lindex $argv 0]
}
