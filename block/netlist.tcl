# Expand the block's structural Verilog into a SPICE netlist for LVS: the
# top subckt calls each cell's hand-written schematic (cells/CELL/CELL.spice),
# which follows it. VCC, VEE and BIAS join every cell's pins of those names
# (OpenROAD's global connections do the same).
#   idx::block_spice VERILOG TOP OUT [SWAP]
# SWAP {INST PIN1 PIN2}: a damaged copy with the nets on two pins of one
# instance exchanged (a differential pair swapped at a cell input).

proc idx::verilog_read {file top} {
    set txt [regsub -all {//[^\n]*} [slurp $file] ""]
    if {![regexp "module\\s+$top\\s*\\((\[^)\]*)\\)\\s*;(.*?)endmodule" $txt -> ports body]} {
        die "block: $file has no module $top"
    }
    set ports [lmap p [split $ports ,] {string trim $p}]
    set insts {}
    foreach {- cell inst conns} [regexp -all -inline {(idx_\w+)\s+(\w+)\s*\(([^;]*)\)\s*;} $body] {
        set c [dict create]
        foreach {- pin net} [regexp -all -inline {\.(\w+)\s*\(\s*(\w*)\s*\)} $conns] { dict set c $pin $net }
        lappend insts [list $cell $inst $c]
    }
    return [list $ports $insts]
}

proc idx::block_spice {vfile top out {swap {}}} {
    lassign [verilog_read $vfile $top] ports insts
    set global {VCC VEE BIAS}
    set s "* $top: [file tail $vfile] expanded with the cells' hand-written schematics\n"
    append s ".subckt $top $global [join $ports]\n"
    set used {}
    set swapped 0
    foreach i $insts {
        lassign $i cell inst conns
        if {[llength $swap] && [lindex $swap 0] eq $inst} {
            lassign $swap - a b
            if {![dict exists $conns $a] || ![dict exists $conns $b]} { die "block: swap: $inst has no pins $a and $b" }
            set na [dict get $conns $a]
            dict set conns $a [dict get $conns $b]
            dict set conns $b $na
            set swapped 1
        }
        set sch [schematic $cell]
        if {![regexp -line "^\\.subckt\\s+$cell\\s+(.*)$" [slurp $sch] -> pins]} { die "block: $sch has no .subckt $cell" }
        set nets {}
        foreach p $pins {
            if {$p in $global} { lappend nets $p; continue }
            if {![dict exists $conns $p] || [dict get $conns $p] eq ""} {
                # an unconnected pin gets a net of its own
                lappend nets ${inst}_$p
            } else { lappend nets [dict get $conns $p] }
        }
        foreach p [dict keys $conns] {
            if {$p ni $pins} { die "block: $vfile: $inst ($cell) has no pin $p (pins: $pins)" }
        }
        append s "X$inst [join $nets] $cell\n"
        lappend used $cell
    }
    if {[llength $swap] && !$swapped} { die "block: swap: no instance [lindex $swap 0] in $vfile" }
    append s ".ends $top\n"
    foreach c [lsort -unique $used] {
        append s "\n[string trim [slurp [schematic $c]]]\n"
    }
    spit $out $s
    return [lsort -unique $used]
}

# block_flat HIER TOP OUT: the expanded netlist flattened to devices (the
# kit's KLayout LVS then compares devices and nets; the cells' pin lists,
# which differ between layout and schematic for pins a cell does not use,
# play no part).
proc idx::block_flat {hier top out} {
    set els [flatten $hier $top]
    if {![regexp -line "^\\.subckt\\s+$top\\s+(.*)$" [slurp $hier] -> ports]} { die "block: $hier has no .subckt $top" }
    write_flat $els $out $top $ports
    return [llength $els]
}
