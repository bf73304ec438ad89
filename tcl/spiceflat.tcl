# Flatten a hierarchical SPICE netlist (Magic's ext2spice output or a
# hand-written schematic) so that every device has one full name and every
# node one name: the op check prints VCE per device from it and the speed
# report sums capacitance per node.
#   idx::flatten FILE TOP -> list of {name type nodes params} (type: the
#   element letter, or for an X line calling a kit device, the device name)

namespace eval idx { variable kitdev {npn13G2 rppd rsil rhigh cap_cmim} }

proc idx::spice_lines {file} {
    set out {}
    foreach raw [split [string map {"\r" ""} [slurp $file]] \n] {
        set l [string trim $raw]
        if {$l eq "" || [string index $l 0] eq "*"} continue
        if {[string index $l 0] eq "+" && [llength $out]} {
            lset out end "[lindex $out end] [string range $l 1 end]"
        } else { lappend out $l }
    }
    return $out
}

proc idx::flatten {file top} {
    variable kitdev
    set subs [dict create]
    set cur ""
    foreach l [spice_lines $file] {
        set w [regexp -all -inline {\S+} $l]
        set k [string tolower [lindex $w 0]]
        if {$k eq ".subckt"} {
            set cur [lindex $w 1]
            dict set subs $cur ports [lrange $w 2 end]
            dict set subs $cur body {}
        } elseif {$k eq ".ends"} {
            set cur ""
        } elseif {$cur ne "" && [string index $k 0] ne "."} {
            dict with subs $cur { lappend body $w }
        }
    }
    if {![dict exists $subs $top]} { die "flatten: $file has no .subckt $top" }
    set out {}
    _flat $subs $top "" [dict create] out
    return $out
}

proc idx::_flat {subs cell prefix map outvar} {
    variable kitdev
    upvar $outvar out
    set ports [dict get $subs $cell ports]
    foreach w [dict get $subs $cell body] {
        set name [lindex $w 0]
        set letter [string toupper [string index $name 0]]
        set nodes {}; set params {}; set model ""
        if {$letter eq "X"} {
            set rest [lrange $w 1 end]
            set pos {}
            foreach t $rest { if {[string first = $t] >= 0} { lappend params $t } else { lappend pos $t } }
            set model [lindex $pos end]
            set nodes [lrange $pos 0 end-1]
        } elseif {$letter in {R C}} {
            set nodes [lrange $w 1 2]
            set params [lrange $w 3 end]
        } else continue
        set full [lmap n $nodes {
            if {$n eq "0" || [string tolower $n] eq "gnd"} { set n 0 } elseif {[dict exists $map $n]} { dict get $map $n } else { string cat $prefix $n }
        }]
        if {$letter eq "X" && [dict exists $subs $model] && $model ni $kitdev} {
            set cm [dict create]
            foreach p [dict get $subs $model ports] n $full { if {$p ne ""} { dict set cm $p $n } }
            _flat $subs $model "$prefix$name/" $cm out
        } else {
            lappend out [list $prefix$name [expr {$letter eq "X" ? $model : $letter}] $full $params]
        }
    }
}

# rnets ELEMENTS -> dict node -> its net's root node, for every node of an
# R element: the nodes an RC netlist joins through its wire resistors are
# one net (rnet NETS NODE: the root; a node on no R element is its own).
proc idx::rnets {els} {
    set p [dict create]
    foreach e $els {
        lassign $e name type nodes
        if {$type ne "R"} continue
        set ra [rfind p [lindex $nodes 0]]; set rb [rfind p [lindex $nodes 1]]
        if {$ra ne $rb} { dict set p $ra $rb }
    }
    set out [dict create]
    foreach n [dict keys $p] { dict set out $n [rfind p $n] }
    return $out
}
proc idx::rfind {pv n} {
    upvar $pv p
    if {![dict exists $p $n]} { dict set p $n $n; return $n }
    set r $n
    while {[dict get $p $r] ne $r} { set r [dict get $p $r] }
    # path compression: the next look-up of any node on the way is direct
    while {$n ne $r} { set nx [dict get $p $n]; dict set p $n $r; set n $nx }
    return $r
}
proc idx::rnet {nets n} { expr {[dict exists $nets $n] ? [dict get $nets $n] : $n} }

# node_caps ELEMENTS: dict node -> total capacitance (fF) from C elements.
proc idx::node_caps {els} {
    set c [dict create]
    foreach e $els {
        lassign $e name type nodes params
        if {$type ne "C"} continue
        set v [string tolower [lindex $params 0]]
        if {![regexp {^([-0-9.e+]+)(f|p|a|n)?} $v -> num unit]} continue
        set f [expr {$num * [dict get {f 1.0 p 1000.0 a 0.001 n 1e6 {} 1e15} $unit]}]
        foreach n $nodes {
            if {$n eq "0"} continue
            dict set c $n [expr {([dict exists $c $n] ? [dict get $c $n] : 0.0) + $f}]
        }
    }
    return $c
}

# write_flat ELEMENTS FILE TOP PORTS: a flat .subckt that ngspice runs.
proc idx::write_flat {els file top ports} {
    set o [list "* flattened by tcl/spiceflat.tcl" ".subckt $top [join $ports]"]
    set i 0
    foreach e $els {
        lassign $e name type nodes params
        set nn [lmap n $nodes { string map {/ _ # _h} $n }]
        incr i
        switch -- $type {
            R - C { lappend o "$type$i [join $nn] [join $params]" }
            default { lappend o "X$i [join $nn] $type [join $params]" }
        }
    }
    lappend o ".ends $top"
    spit $file "[join $o \n]\n"
}
