# The committed timing views equal the ones regenerated from source.
#   tclsh tests/libeq.tcl --gen     characterise typ and slow afresh (every
#                                   deck rerun) from the extracted netlists of
#                                   this build into build/tests/libeq/, and
#                                   write the Verilog from those two files
#   tclsh tests/libeq.tcl           lib/idivex_{typ,slow}_3p00V_27C.lib and
#                                   verilog/idivex.v must equal them, text for
#                                   text (ngspice gives the same digits for the
#                                   same deck and netlist); a difference is
#                                   named: cell, pin, arc, table entry, both
#                                   values
#   tclsh tests/libeq.tcl --damage  a copy of the committed typ file with one
#                                   table value changed, and a copy of the
#                                   Verilog with one delay changed, must each
#                                   be reported (the cell, pin and value named)
# The committed files are only read: nothing under lib/ or verilog/ is written.
source [file join [file dirname [info script]] .. tcl liberty.tcl]
source [file join [file dirname [info script]] .. tcl libdiff.tcl]
source [file join [file dirname [info script]] .. tcl verilog.tcl]

set out [file join $idx::root build tests libeq]
proc regen {corner} { return [file join $::out idivex_${corner}_3p00V_27C.lib] }
proc committed {corner} { return [file join $idx::root lib idivex_${corner}_3p00V_27C.lib] }

# same_lib NAME A B -> list of lines naming every difference (empty: equal);
# A is the committed file (or its damaged copy), B the regenerated one
proc same_lib {name a b} {
    if {[idx::slurp $a] eq [idx::slurp $b]} { return {} }
    set out {}
    foreach e [idx::libdiff::compare $a $b] {
        lassign $e k va vb rd
        if {$va ne $vb} { lappend out "$name: $k: $va, regenerated $vb" }
    }
    if {![llength $out]} { lappend out {*}[same_text $name $a $b] }
    return $out
}

# same_text NAME A B -> the first differing line, or nothing
proc same_text {name a b} {
    set la [split [idx::slurp $a] \n]; set lb [split [idx::slurp $b] \n]
    set n [expr {max([llength $la], [llength $lb])}]
    for {set i 0} {$i < $n} {incr i} {
        if {[lindex $la $i] ne [lindex $lb $i]} {
            return [list "$name line [expr {$i + 1}]: \"[string trim [lindex $la $i]]\", regenerated \"[string trim [lindex $lb $i]]\""]
        }
    }
    return {}
}

proc need_regen {} {
    foreach f [list [regen typ] [regen slow] [file join $::out idivex.v]] {
        if {![file exists $f]} { idx::die "libeq: [string map [list $idx::root/ ""] $f] missing (run tclsh tests/libeq.tcl --gen)" }
    }
}

switch -- [lindex $argv 0] {
    --gen {
        # every deck rerun, into a fresh folder: nothing read back
        set ::env(IDX_LIB_FRESH) 1
        file delete -force $out
        file mkdir $out
        set t0 [clock milliseconds]
        idx::kit
        foreach corner {typ slow} {
            idx::say "libeq: characterising $corner afresh ([expr {[lsearch {typ slow} $corner] + 1}] of 2)"
            set idx::lib::decks [file join $out decks]
            set idx::lib::cache ""
            idx::lib::write $corner [idx::lib::characterise $corner] [regen $corner]
        }
        idx::vlog::write [regen typ] [regen slow] [file join $out idivex.v]
        idx::say [format "libeq: regenerated both Liberty files and the Verilog in %.1f s (%d ngspice runs at a time)" \
            [expr {([clock milliseconds] - $t0) / 1000.0}] [idx::cores]]
    }
    --damage {
        need_regen
        # one table value: idx_efbuf OUTP (INP->OUTP) cell_rise, middle entry
        set txt [idx::slurp [committed typ]]
        set i [string first "cell (idx_efbuf)" $txt]
        set i [string first "pin (OUTP)" $txt $i]
        set i [string first "cell_rise" $txt $i]
        # values ("r1", \ "r2", \ "r3"): the second row's second entry
        if {![regexp -start $i -indices {values \("[^"]*", \\\s*"[^,"]*, ([^,"]*),} $txt -> r]} {
            idx::die "libeq --damage: no idx_efbuf OUTP cell_rise table in lib/[file tail [committed typ]]"
        }
        lassign $r j k
        set old [string range $txt $j $k]
        set new [format %.3f [expr {$old + 0.5}]]
        set dam [file join $out damaged_typ.lib]
        idx::spit $dam [string replace $txt $j $k $new]
        set rep [same_lib "damaged copy" $dam [regen typ]]
        set hit [lsearch -all -inline $rep "*idx_efbuf OUTP INP combinational cell_rise \\\[2,2\\\]: $new, regenerated $old"]
        foreach l [lrange $rep 0 9] { puts "  $l" }
        if {[llength $rep] > 10} { puts "  ... [expr {[llength $rep] - 10}] more" }
        if {![llength $hit]} { idx::die "libeq --damage: NOT caught: idx_efbuf OUTP cell_rise \[2,2\] changed $old -> $new ps was not reported" }
        idx::say "libeq --damage: caught the Liberty copy (idx_efbuf OUTP INP->OUTP cell_rise \[2,2\] $old -> $new ps)"

        # one Verilog delay
        set v [idx::slurp [file join $idx::root verilog idivex.v]]
        if {![regexp -indices {`define IDX_LAT_CK_Q_R ([0-9.]+)} $v -> r]} { idx::die "libeq --damage: no IDX_LAT_CK_Q_R in verilog/idivex.v" }
        set old [string range $v {*}$r]
        set new [format %.3f [expr {$old * 2}]]
        set dam [file join $out damaged.v]
        idx::spit $dam [string replace $v {*}$r $new]
        set rep [same_text "damaged Verilog" $dam [file join $out idivex.v]]
        foreach l $rep { puts "  $l" }
        if {![string match "*IDX_LAT_CK_Q_R $new*" [join $rep]]} { idx::die "libeq --damage: NOT caught: IDX_LAT_CK_Q_R $old -> $new in a Verilog copy was not reported" }
        idx::say "libeq --damage: caught the Verilog copy (IDX_LAT_CK_Q_R $old -> $new ps)"
    }
    "" {
        need_regen
        set bad {}
        foreach corner {typ slow} {
            set rep [same_lib lib/[file tail [committed $corner]] [committed $corner] [regen $corner]]
            if {[llength $rep]} { lappend bad {*}$rep } else {
                idx::say "libeq: lib/[file tail [committed $corner]] equals the regenerated file ([dict size [idx::libdiff::figures [committed $corner]]] figures)"
            }
        }
        set rep [same_text verilog/idivex.v [file join $idx::root verilog idivex.v] [file join $out idivex.v]]
        if {[llength $rep]} { lappend bad {*}$rep } else { idx::say "libeq: verilog/idivex.v equals the one written from the regenerated files" }
        if {[llength $bad]} {
            foreach l [lrange $bad 0 19] { puts stderr "  $l" }
            if {[llength $bad] > 20} { puts stderr "  ... [expr {[llength $bad] - 20}] more" }
            idx::die "libeq: FAIL: [llength $bad] differences between the committed timing views and the regenerated ones (rerun make, commit lib/ and verilog/)"
        }
        idx::say "libeq: PASS"
    }
    default { idx::die "usage: tclsh tests/libeq.tcl \[--gen|--damage\] (got '[lindex $argv 0]')" }
}
