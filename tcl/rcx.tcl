# RC extraction: the netlist the benches simulate (build/CELL/CELL.rc.spice),
# written from Magic's own results in three parts:
#   devices      Magic's C-only extraction (ext2spice, hierarchical), the
#                device cells as they are: the kit's npn13G2/rppd/rsil models
#                already hold their contact resistance (a head counted again
#                cut the tail current by 10 %), and the rppd/rsil bulk keeps
#                its port;
#   resistance   extresist's network per net of every cell that places other
#                cells (CELL.res.ext), each subcell terminal INST/PORT its
#                own node on it;
#   capacitance  Magic's C-only extraction, flat (ext2spice folds the
#                hierarchical corrections into one value a net pair), spread
#                over each net's network nodes in proportion to the
#                capacitance extresist gives them.
# Why not Magic's own RC netlist (ext2spice extresist on, Magic 8.3.629):
# there every subcell terminal lands on its net's root node, so the
# resistors hang off as dead ends, and each net's lumped capacitance is kept
# beside its subnodes' (counted twice); nets that join subcells only have no
# drive point and get no network at all (label_nets below gives them one).
# ../shared/notes/sg13g2-facts.md, "RC extraction", has the measurements.
#
# Two halves: label_nets runs inside Magic (between the C-only and the RC
# extraction); write runs in tclsh on the files Magic left.

namespace eval idx::rcx {
    # the kit devices a cell may hold (a cell holding one is a device cell)
    variable kitdev {npn13G2 rppd rsil rhigh cap_cmim}
    # the supply nets: capacitance to them is spread over the signal net's
    # network only, their own side on their port node
    variable supplies {VCC VEE}
    # the least share of a capacitor that gets a node of its own (farad)
    variable cmin 1e-17
}

# --------------------------------------------------------------- in Magic

# ext_cells TOP -> the cells of TOP's hierarchy, from the .ext files in the
# current folder (written by `extract all`).
proc idx::rcx::ext_cells {top} {
    set todo [list $top]; set seen {}
    while {[llength $todo]} {
        set todo [lassign $todo c]
        if {$c in $seen} continue
        lappend seen $c
        set h [open $c.ext]; set t [read $h]; close $h
        foreach {- u} [regexp -all -inline -line {^use (\S+) } $t] { lappend todo $u }
    }
    return $seen
}

# label_nets TOP: in every cell of TOP that places other cells and holds no
# device, put a res:drive attribute label (and, on a net with no name of its
# own, a name label) on each net that is not a port, at the corner of its
# first tile as the .ext gives it: extresist builds a network only from a
# drive point (a port or a device of the same cell), and the nets that join
# subcells only (a latch's SP, SS, T, TE) have none. The labels live in
# memory only (no cell is saved). Returns the number of nets labelled.
proc idx::rcx::label_nets {top} {
    set n 0
    foreach c [ext_cells $top] {
        set h [open $c.ext]; set t [read $h]; close $h
        if {[regexp -line {^device } $t]} continue
        # .ext coordinates: internal units, `scale R C L` with L in centimicrons
        if {![regexp -line {^scale \S+ \S+ (\S+)} $t -> l]} { error "rcx: no scale line in $c.ext" }
        set u [expr {$l * 0.01}]
        set ports {}
        foreach {- p} [regexp -all -inline -line {^port "([^"]+)"} $t] { lappend ports $p }
        set labs {}
        foreach {- nm x y ty} [regexp -all -inline -line {^node "([^"]+)" \S+ \S+ (-?\d+) (-?\d+) (\S+) } $t] {
            if {$nm ni $ports} { lappend labs [list $nm $x $y $ty] }
        }
        if {![llength $labs]} continue
        load $c
        foreach lb $labs {
            lassign $lb nm x y ty
            # one unit inside the tile's lower left corner: a label on the
            # corner itself lands on the space beside it
            set p [list [expr {($x + 1) * $u}]um [expr {($y + 1) * $u}]um]
            box values {*}$p {*}$p
            label res:drive@ c $ty
            if {[string index $nm end] eq "#"} { label [string range $nm 0 end-1] c $ty }
            incr n
        }
    }
    load $top
    select top cell
    # no .ext of the plain run is left for the labelled run to keep: each
    # is written afresh, and tcl/flow.tcl counts the labels in them
    foreach f [glob -nocomplain *.ext] { file delete $f }
    return $n
}

# --------------------------------------------------------------- in tclsh

# parse FILE -> dict of the .subckt definitions of a Magic netlist:
# NAME {ports {...} devs {{name model nodes params} ...} insts {{id sub
# nodes} ...} caps {...}}.
proc idx::rcx::parse {file} {
    variable kitdev
    set subs [dict create]
    set cur ""
    foreach l [idx::spice_lines $file] {
        set w [regexp -all -inline {\S+} $l]
        set k [string tolower [lindex $w 0]]
        if {$k eq ".subckt"} {
            set cur [lindex $w 1]
            dict set subs $cur [dict create ports [lrange $w 2 end] devs {} insts {}]
            continue
        }
        if {$k eq ".ends"} { set cur ""; continue }
        if {$cur eq "" || [string index $k 0] ne "x"} continue
        set pos {}; set params {}
        foreach t [lrange $w 1 end] { if {[string first = $t] >= 0} { lappend params $t } else { lappend pos $t } }
        set model [lindex $pos end]
        if {$model in $kitdev} {
            dict with subs $cur { lappend devs [list [lindex $w 0] $model [lrange $pos 0 end-1] $params] }
        } else {
            # Magic names an instance X<id>; its nets inside are <id>/NET
            dict with subs $cur { lappend insts [list [string range [lindex $w 0] 1 end] $model [lrange $pos 0 end-1]] }
        }
    }
    return $subs
}

# resext FILE -> {nodes {NAME cap_aF ...} edges {{a b ohm} ...} kills {...}
# at {"x y" NAME ...}}
# from extresist's CELL.res.ext (an rnode named twice is one node: a subcell
# terminal reached at two points of the same subcell net; its capacitance is
# summed, and a negative sum, a hierarchical correction, weighs nothing).
proc idx::rcx::resext {file} {
    set nodes [dict create]; set edges {}; set kills {}; set at [dict create]
    if {![file exists $file]} { return [dict create nodes $nodes edges $edges kills $kills at $at] }
    foreach l [split [idx::slurp $file] \n] {
        if {[regexp {^rnode "([^"]+)" \S+ (\S+) (-?\d+) (-?\d+)} $l -> n c x y]} {
            # (to 0.1 aF: Magic's last digit moves between two runs)
            set c [expr {round($c * 10) / 10.0}]
            dict set nodes $n [expr {([dict exists $nodes $n] ? [dict get $nodes $n] : 0.0) + $c}]
            dict set at "$x $y" $n
        } elseif {[regexp {^resist "([^"]+)" "([^"]+)" (\S+)} $l -> a b r]} {
            lappend edges [list $a $b $r]
        } elseif {[regexp {^killnode "([^"]+)"} $l -> n]} {
            lappend kills $n
        } elseif {[regexp {^device } $l]} {
            error "rcx: $file holds a device beside a wire network (a cell with both wires and devices of its own): not supported"
        }
    }
    return [dict create nodes $nodes edges $edges kills $kills at $at]
}

# drive_point EXT NET -> "x y": where extresist started NET's network: its
# res:drive label (label_nets) or its port label.
proc idx::rcx::drive_point {ext net} {
    set q [string map {\\ \\\\ . \\. [ \\[ ] \\] ( \\( ) \\) * \\* + \\+ ? \\? $ \\$ ^ \\^ | \\|} $net]
    if {[regexp -line "^attr \"?$q\"? (-?\\d+) (-?\\d+) .*\"res:drive\"" $ext -> x y]} { return "$x $y" }
    if {[regexp -line "^port \"$q\" \\d+ (-?\\d+) (-?\\d+) " $ext -> x y]} { return "$x $y" }
    return ""
}

# union-find over flat node names
proc idx::rcx::find {n} {
    variable up
    if {![info exists up($n)]} { set up($n) $n; return $n }
    set r $n
    while {$up($r) ne $r} { set r $up($r) }
    while {$up($n) ne $r} { set nx $up($n); set up($n) $r; set n $nx }
    return $r
}
proc idx::rcx::union {a b} {
    variable up
    set a [find $a]; set b [find $b]
    if {$a ne $b} { set up($b) $a }
}

# nets: a second union-find over the nodes, through the resistors
proc idx::rcx::nf {n} {
    variable netup
    if {![info exists netup($n)]} { set netup($n) $n; return $n }
    while {$netup($n) ne $n} { set n $netup($n) }
    return $n
}
proc idx::rcx::nunion {a b} {
    variable netup
    set a [nf $a]; set b [nf $b]
    if {$a ne $b} { set netup($b) $a }
}

# better A B: the name a merged node keeps: a port of the top cell, then
# the fewest hierarchy levels, then the first in dictionary order.
proc idx::rcx::better {a b ports} {
    foreach x [list $a $b] { if {$x in $ports} { return $x } }
    set la [regexp -all / $a]; set lb [regexp -all / $b]
    if {$la != $lb} { return [expr {$la < $lb ? $a : $b}] }
    return [lindex [lsort -dictionary [list $a $b]] 0]
}

# walk SUBS CELL PATH DIR: every instance of the hierarchy, top down: its
# devices, its resistor networks and the merges that tie each subcell
# terminal to its net where no network separates them. extresist follows a
# net's wires down through the cells that place cells, to the device
# cells' terminals (idx_div2's CK network ends at M/CQ1/B, a base inside
# the latch M): a subcell's own network of a net its parent's network
# already reaches is the same wire again, and is left out (kept, it would
# be a second path in parallel). Nets inside a subcell only come from its
# own .res.ext.
proc idx::rcx::walk {subs cell path dir} {
    variable devs; variable edges; variable weight; variable covered
    set s [dict get $subs $cell]
    set local [expr {$path eq "" ? "" : "$path/"}]
    set container [expr {![llength [dict get $s devs]]}]
    if {$container} {
        set r [resext [file join $dir $cell.res.ext]]
        # the networks of this .res.ext, one a net (a local union-find)
        array set lu {}
        set lf [list apply {{uv n} {
            upvar 1 $uv u
            if {![info exists u($n)]} { set u($n) $n }
            while {$u($n) ne $n} { set n $u($n) }
            return $n
        }}]
        foreach n [dict keys [dict get $r nodes]] { {*}$lf lu $n }
        foreach e [dict get $r edges] {
            set x [{*}$lf lu [lindex $e 0]]; set y [{*}$lf lu [lindex $e 1]]
            if {$x ne $y} { set lu($y) $x }
        }
        # a net whose start point fell on another node of its network (a
        # subcell terminal) lost its own node: it is that node
        set kills [dict get $r kills]
        if {[llength $kills]} { set ext [idx::slurp [file join $dir $cell.ext]] }
        set alias [dict create]
        foreach k $kills {
            set p [drive_point $ext $k]
            if {$p eq "" || ![dict exists $r at $p]} { error "rcx: $cell.res.ext removed node $k, and no node of its network sits at its start point" }
            dict set alias $k [dict get $r at $p]
        }
        # the networks this instance keeps: all at the top; in a subcell,
        # those of nets no parent's network reaches (none of its nodes is
        # a node there: a parent reaching a net may pass its port label or
        # not, but it ends at the device terminals)
        set skip [dict create]
        foreach n [dict keys [dict get $r nodes]] {
            if {[info exists covered($local$n)]} { dict set skip [{*}$lf lu $n] 1 }
        }
        dict for {n c} [dict get $r nodes] {
            if {[dict exists $skip [{*}$lf lu $n]]} continue
            set f $local$n
            find $f
            set covered($f) 1
            set weight($f) [expr {([info exists weight($f)] ? $weight($f) : 0.0) + max($c, 0.0)}]
        }
        foreach e [dict get $r edges] {
            lassign $e a b ohm
            if {[dict exists $skip [{*}$lf lu $a]]} continue
            lappend edges [list $local$a $local$b $ohm]
        }
        dict for {k n} $alias {
            if {![dict exists $skip [{*}$lf lu $n]]} { union $local$n $local$k }
        }
    }
    foreach i [dict get $s insts] { foreach n [lindex $i 2] { find $local$n } }
    foreach p [dict get $s ports] { find $local$p }
    foreach d [dict get $s devs] {
        lassign $d name model nodes params
        lappend devs [list $path $name $model [lmap n $nodes { string cat $local $n }] $params]
    }
    foreach i [dict get $s insts] {
        lassign $i id sub nodes
        if {![dict exists $subs $sub]} { error "rcx: instance $local$id calls $sub, not defined in the netlist" }
        set sports [dict get $subs $sub ports]
        if {[llength $sports] != [llength $nodes]} { error "rcx: instance $local$id of $sub has [llength $nodes] nodes for [llength $sports] ports" }
        foreach p $sports n $nodes {
            set pin $local$id/$p
            # a terminal on a network (this level's or a parent's) is its
            # own node; else it is its net
            if {[info exists covered($pin)]} { find $pin; continue }
            union $local$n $pin
        }
    }
    foreach i [dict get $s insts] { walk $subs [lindex $i 1] $local[lindex $i 0] $dir }
}

# write DIR TOP OUT: the RC netlist of TOP from DIR's TOP.hier.spice (the
# hierarchy and its devices, from the run with the labels), TOP.conly.spice
# (the flat C-only netlist of the plain run: Magic's resistance mode moves
# capacitance between the resistor bodies and the supplies, +8 % on
# idx_latch, so it is not the one taken) and the .res.ext files; OUT
# written through a temporary file. Returns a dict of counts.
proc idx::rcx::write {dir top out} {
    variable up; variable devs; variable edges; variable weight; variable supplies; variable covered
    array unset up; array unset weight; array unset covered
    set devs {}; set edges {}
    set subs [parse [file join $dir $top.hier.spice]]
    if {![dict exists $subs $top]} { error "rcx: no .subckt $top in $top.hier.spice" }
    set ports [dict get $subs $top ports]
    foreach p $ports { find $p }
    walk $subs $top "" $dir
    if {![regexp -line {^substrate "([^"]+)"} [idx::slurp [file join $dir $top.ext]] -> subst]} { error "rcx: no substrate line in $top.ext" }
    find $subst
    # the supplies are ideal, as a cell is characterised: every node of a
    # supply's network (through its resistors, at every level) is one node
    array unset ::idx::rcx::netup
    foreach e $edges { lassign $e a b; nunion [find $a] [find $b] }
    foreach s $supplies {
        set rs [nf [find $s]]
        foreach n [array names up] { if {[nf [find $n]] eq $rs} { union $s $n } }
    }
    # resistors join the merged nodes; a resistor whose ends merged is gone
    set rs [dict create]
    foreach e $edges {
        lassign $e a b ohm
        set a [find $a]; set b [find $b]
        if {$a eq $b} continue
        lassign [lsort [list $a $b]] a b
        dict lappend rs "$a $b" $ohm
    }
    # the name every node keeps, and the nets (nodes joined by resistors)
    set name [dict create]
    foreach n [array names up] {
        set r [find $n]
        dict set name $r [expr {[dict exists $name $r] ? [better [dict get $name $r] $n $ports] : $n}]
    }
    array unset ::idx::rcx::netup
    dict for {k v} $rs { nunion {*}$k }
    # weights per node (summed over the names merged into it) and per net
    set w [dict create]
    foreach n [lsort [array names weight]] {
        set r [find $n]
        dict set w $r [expr {([dict exists $w $r] ? [dict get $w $r] : 0.0) + $weight($n)}]
    }
    set members [dict create]
    foreach r [lsort [dict keys $name]] { dict lappend members [nf $r] $r }
    # capacitance from the flat C-only netlist
    set caps [dict create]
    set ctotal 0.0
    set sup [lmap s $supplies { find $s }]
    # (in one order: Magic writes them in the order of its hash tables)
    foreach l [lsort [idx::spice_lines [file join $dir $top.conly.spice]]] {
        if {![regexp -nocase {^C\S*\s+(\S+)\s+(\S+)\s+(\S+)} $l -> a b v]} continue
        set f [idx::rcx::farads $v]
        set ctotal [expr {$ctotal + $f}]
        foreach x [list a b] {
            set n [set $x]
            # the substrate: its node in the top cell's .ext (VEE where a
            # cell ties it; a fill cell's floats)
            if {$n in {0 sub} || [string tolower $n] eq "gnd"} { set n $subst }
            # a net Magic named after its first tile is named by the label
            # label_nets put there (the same name without the #)
            if {![info exists up($n)] && [string index $n end] eq "#" && [info exists up([string range $n 0 end-1])]} { set n [string range $n 0 end-1] }
            if {![info exists up($n)]} { error "rcx: capacitor node $n of $top.conly.spice is no node of the hierarchy" }
            set $x [find $n]
        }
        if {$f < 0} { error "rcx: negative capacitance $v between $a and $b in $top.conly.spice" }
        set sa [expr {$a in $sup}]
        set sb [expr {$b in $sup}]
        if {$sa && $sb} {
            addcap caps $a $b $f
        } elseif {$sb} {
            spread caps $members $w $a $b $f
        } elseif {$sa} {
            spread caps $members $w $b $a $f
        } else {
            spread caps $members $w $a $b [expr {$f / 2}]
            spread caps $members $w $b $a [expr {$f / 2}]
        }
    }
    # the netlist
    set o [list "* RC netlist of $top, written by tcl/rcx.tcl from Magic's extraction:" \
        "* devices and capacitance from the C-only run, wire and via resistance" \
        "* from extresist, every subcell terminal on its net's network." \
        ".subckt $top [join $ports]"]
    foreach d [lsort -dictionary -index 1 [lmap d $devs { list [lindex $d 0] [devname [lindex $d 0] [lindex $d 1]] {*}[lrange $d 2 end] }]] {
        lassign $d path dn model nodes params
        lappend o "$dn [join [lmap n $nodes { dict get $name [find $n] }]] $model [join $params]"
    }
    set i 0
    foreach k [lsort -dictionary [dict keys $rs]] {
        lassign $k a b
        set g 0.0
        foreach ohm [dict get $rs $k] { set g [expr {$g + 1.0 / max($ohm, 1e-6)}] }
        lappend o "R$i [dict get $name $a] [dict get $name $b] [format %.6g [expr {1.0 / $g}]]"
        incr i
    }
    set j 0
    set csum 0.0
    foreach k [lsort -dictionary [dict keys $caps]] {
        lassign $k a b
        set f [dict get $caps $k]
        if {$f == 0} continue
        set csum [expr {$csum + $f}]
        lappend o "C$j [dict get $name $a] [dict get $name $b] [format %.6gf [expr {$f * 1e15}]]"
        incr j
    }
    lappend o ".ends"
    set tmp $out.tmp[pid]
    idx::spit $tmp "[join $o \n]\n"
    file rename -force $tmp $out
    return [dict create devices [llength $devs] resistors $i capacitors $j c_fF [expr {$csum * 1e15}] cflat_fF [expr {$ctotal * 1e15}]]
}

# devname PATH NAME: a device's flat instance name as tcl/spiceflat.tcl
# names it (XM/XCQ1/Xnpn13g2_base_0/X0): the benches name HBTs by it.
proc idx::rcx::devname {path name} {
    if {$path eq ""} { return $name }
    return "[join [lmap p [split $path /] { string cat X $p }] /]/$name"
}

proc idx::rcx::farads {v} {
    if {![regexp -nocase {^([-+0-9.e]+)([a-z]*)$} $v -> num unit]} { error "rcx: capacitance '$v' not understood" }
    set m [dict create {} 1.0 f 1e-15 p 1e-12 a 1e-18 n 1e-9 u 1e-6]
    set unit [string tolower $unit]
    if {![dict exists $m $unit]} { error "rcx: capacitance '$v' not understood" }
    return [expr {$num * [dict get $m $unit]}]
}

proc idx::rcx::addcap {var a b f} {
    upvar 1 $var caps
    lassign [lsort [list $a $b]] a b
    set k "$a $b"
    dict set caps $k [expr {([dict exists $caps $k] ? [dict get $caps $k] : 0.0) + $f}]
}

# spread VAR MEMBERS W A B F: F farad from net A to node B, over the nodes
# of A's net in proportion to their extresist capacitance (all on A where
# the net has none); a share under cmin goes to the net's heaviest node
# (the same total in far fewer capacitors).
proc idx::rcx::spread {var members w a b f} {
    variable cmin
    upvar 1 $var caps
    set nodes [dict get $members [nf $a]]
    set tot 0.0; set top ""; set wt 0.0
    foreach n $nodes {
        if {![dict exists $w $n]} continue
        set x [dict get $w $n]
        set tot [expr {$tot + $x}]
        if {$x > $wt} { set wt $x; set top $n }
    }
    if {$tot <= 0} { addcap caps $a $b $f; return }
    set rest 0.0
    foreach n $nodes {
        if {![dict exists $w $n] || [dict get $w $n] <= 0} continue
        set part [expr {$f * [dict get $w $n] / $tot}]
        if {$part < $cmin && $n ne $top} { set rest [expr {$rest + $part}]; continue }
        addcap caps $n $b $part
    }
    if {$rest > 0} { addcap caps $top $b $rest }
}

# --------------------------------------------------------------- readers
# (for the tests and the benches: the RC netlist as written above)

# netlist FILE TOP -> dict {ports {...} devs {{name model nodes params} ...}
# rs {{a b ohm} ...} cs {{a b farad} ...}} of the flat .subckt TOP.
proc idx::rcx::netlist {file top} {
    variable kitdev
    set d [dict create ports {} devs {} rs {} cs {}]
    set cur ""
    foreach l [idx::spice_lines $file] {
        set w [regexp -all -inline {\S+} $l]
        set k [string tolower [lindex $w 0]]
        if {$k eq ".subckt"} { set cur [lindex $w 1]; if {$cur eq $top} { dict set d ports [lrange $w 2 end] }; continue }
        if {$k eq ".ends"} { set cur ""; continue }
        if {$cur ne $top} continue
        switch -- [string index $k 0] {
            r { dict lappend d rs [list [lindex $w 1] [lindex $w 2] [lindex $w 3]] }
            c { dict lappend d cs [list [lindex $w 1] [lindex $w 2] [farads [lindex $w 3]]] }
            x {
                set pos {}; set params {}
                foreach t [lrange $w 1 end] { if {[string first = $t] >= 0} { lappend params $t } else { lappend pos $t } }
                dict lappend d devs [list [lindex $w 0] [lindex $pos end] [lrange $pos 0 end-1] $params]
            }
        }
    }
    if {![llength [dict get $d ports]]} { error "rcx: no .subckt $top in $file" }
    return $d
}

# nets D -> dict node -> net (the name of the node of the net a port,
# else the first in dictionary order): the nodes joined by resistors.
proc idx::rcx::nets {d} {
    variable netup
    array unset netup
    foreach r [dict get $d rs] { nunion [lindex $r 0] [lindex $r 1] }
    foreach x [dict get $d devs] { foreach n [lindex $x 2] { nf $n } }
    foreach c [dict get $d cs] { nf [lindex $c 0]; nf [lindex $c 1] }
    set best [dict create]
    foreach n [lsort -dictionary [array names netup]] {
        set r [nf $n]
        if {![dict exists $best $r] || ($n in [dict get $d ports] && [dict get $best $r] ni [dict get $d ports])} { dict set best $r $n }
    }
    set out [dict create]
    foreach n [array names netup] { dict set out $n [dict get $best [nf $n]] }
    return $out
}

# shorted D [caps] -> D with every resistor shorted (each net one node,
# named as nets names it); caps 0 drops the capacitors too.
proc idx::rcx::shorted {d {caps 1}} {
    set m [nets $d]
    set o [dict create ports [dict get $d ports] rs {} cs {}]
    dict set o devs [lmap x [dict get $d devs] { lset x 2 [lmap n [lindex $x 2] { dict get $m $n }]; set x }]
    if {$caps} {
        foreach c [dict get $d cs] {
            lassign $c a b f
            set a [dict get $m $a]; set b [dict get $m $b]
            if {$a ne $b} { dict lappend o cs [list $a $b $f] }
        }
    }
    return $o
}

# emit D TOP FILE [head]: D as a netlist (through a temporary file).
proc idx::rcx::emit {d top file {head ""}} {
    set o {}
    if {$head ne ""} { lappend o "* $head" }
    lappend o ".subckt $top [join [dict get $d ports]]"
    foreach x [dict get $d devs] { lassign $x n model nodes params; lappend o "$n [join $nodes] $model [join $params]" }
    set i 0
    foreach r [dict get $d rs] { lappend o "R$i [join $r]"; incr i }
    set i 0
    foreach c [dict get $d cs] { lassign $c a b f; lappend o "C$i $a $b [format %.6gf [expr {$f * 1e15}]]"; incr i }
    lappend o ".ends"
    set tmp $file.tmp[pid]
    idx::spit $tmp "[join $o \n]\n"
    file rename -force $tmp $file
}

# rpath D A B -> the resistance (ohm) between nodes A and B through the
# resistors of D (nodal analysis: 1 A into A, B held at 0 V).
proc idx::rcx::rpath {d a b} {
    set m [nets $d]
    foreach x [list $a $b] { if {![dict exists $m $x]} { error "rcx: no node $x in the netlist" } }
    if {[dict get $m $a] ne [dict get $m $b]} { error "rcx: $a and $b are on different nets" }
    if {$a eq $b} { return 0.0 }
    set net [dict get $m $a]
    set idx [dict create]
    foreach n [lsort [dict keys $m]] { if {[dict get $m $n] eq $net && $n ne $b} { dict set idx $n [dict size $idx] } }
    set N [dict size $idx]
    set G [lrepeat $N [lrepeat $N 0.0]]
    foreach r [dict get $d rs] {
        lassign $r p q ohm
        if {[dict get $m $p] ne $net} continue
        set g [expr {1.0 / $ohm}]
        set ip [expr {[dict exists $idx $p] ? [dict get $idx $p] : -1}]
        set iq [expr {[dict exists $idx $q] ? [dict get $idx $q] : -1}]
        if {$ip >= 0} { lset G $ip $ip [expr {[lindex $G $ip $ip] + $g}] }
        if {$iq >= 0} { lset G $iq $iq [expr {[lindex $G $iq $iq] + $g}] }
        if {$ip >= 0 && $iq >= 0} {
            lset G $ip $iq [expr {[lindex $G $ip $iq] - $g}]
            lset G $iq $ip [expr {[lindex $G $iq $ip] - $g}]
        }
    }
    set I [lrepeat $N 0.0]
    lset I [dict get $idx $a] 1.0
    # Gaussian elimination with partial pivoting
    for {set k 0} {$k < $N} {incr k} {
        set p $k
        for {set i [expr {$k + 1}]} {$i < $N} {incr i} { if {abs([lindex $G $i $k]) > abs([lindex $G $p $k])} { set p $i } }
        if {abs([lindex $G $p $k]) < 1e-15} { error "rcx: the network of $net is singular (a node joined by nothing)" }
        if {$p != $k} {
            set t [lindex $G $k]; lset G $k [lindex $G $p]; lset G $p $t
            set t [lindex $I $k]; lset I $k [lindex $I $p]; lset I $p $t
        }
        for {set i [expr {$k + 1}]} {$i < $N} {incr i} {
            set f [expr {[lindex $G $i $k] / [lindex $G $k $k]}]
            if {$f == 0} continue
            for {set j $k} {$j < $N} {incr j} { lset G $i $j [expr {[lindex $G $i $j] - $f * [lindex $G $k $j]}] }
            lset I $i [expr {[lindex $I $i] - $f * [lindex $I $k]}]
        }
    }
    set v [lrepeat $N 0.0]
    for {set i [expr {$N - 1}]} {$i >= 0} {incr i -1} {
        set s [lindex $I $i]
        for {set j [expr {$i + 1}]} {$j < $N} {incr j} { set s [expr {$s - [lindex $G $i $j] * [lindex $v $j]}] }
        lset v $i [expr {$s / [lindex $G $i $i]}]
    }
    return [lindex $v [dict get $idx $a]]
}

# pin_nodes D -> dict net -> {node ...}: the distinct nodes the device
# terminals of each net sit on (the supplies, ideal, are left out).
proc idx::rcx::pin_nodes {d} {
    variable supplies
    set m [nets $d]
    set out [dict create]
    foreach x [dict get $d devs] {
        foreach n [lindex $x 2] {
            set net [dict get $m $n]
            if {$net in $supplies} continue
            dict lappend out $net $n
        }
    }
    dict for {k v} $out { dict set out $k [lsort -unique $v] }
    return $out
}

# ckq D DIR -> {rc shorted}: idx_latch's CK->Q delay (ps, typ) on the
# netlist D and on D with its resistors shorted, as the latch bench drives
# it (idx::latch_drive) at a 0.1 ps maximum step; decks in DIR.
proc idx::rcx::ckq {d dir} {
    set rc [file join $dir rc.spice]; set sh [file join $dir shorted.spice]
    emit $d idx_latch $rc "idx_latch, RC"
    emit [shorted $d] idx_latch $sh "idx_latch, resistors shorted"
    set deck {
.control
tran 0.1p 300p 0 0.1p
let dq = v(q) - v(qn)
let dck = v(ck) - v(ckn)
meas tran tck when dck=0 rise=1
meas tran tq when dq=0 fall=1
let tcq = (tq - tck) * 1e12
echo tcq = $&tcq
.endc
}
    set runs {}
    foreach n {rc shorted} f [list $rc $sh] { lappend runs [list $n typ [string cat ".include $f\n" [idx::latch_drive idx_latch] $deck]] }
    set out {}
    foreach m [idx::spice_par $dir $runs] {
        if {![dict exists $m tcq]} { idx::die "rcx ckq: no CK->Q figure (Q never switched?): $dir" }
        lappend out [dict get $m tcq]
    }
    return $out
}

# report_text CELLS -> {md block}: reports/rcx.md and README's rcx block
# from this build's RC netlists: per cell the counts and the capacitance
# against the C-only run, the stated paths, the latch's CK->Q with and
# without its resistors.
proc idx::rcx::report_text {cells {dir ""}} {
    if {$dir eq ""} { set dir [idx::bdir idx_latch rcx] }
    set rows [list "| cell | devices | resistors | capacitors | nets | capacitance (fF) | C-only run (fF) |" "|---|---|---|---|---|---|---|"]
    foreach c $cells {
        set b [idx::bdir $c]
        set d [netlist $b/$c.rc.spice $c]
        set cs 0.0
        foreach x [dict get $d cs] { set cs [expr {$cs + [lindex $x 2]}] }
        set c0 0.0
        foreach l [idx::spice_lines $b/$c.conly.spice] {
            if {[regexp -nocase {^C\S*\s+\S+\s+\S+\s+(\S+)} $l -> v]} { set c0 [expr {$c0 + [farads $v]}] }
        }
        set nn [llength [lsort -unique [dict values [nets $d]]]]
        lappend rows [format "| %s | %d | %d | %d | %d | %.2f | %.2f |" $c [llength [dict get $d devs]] [llength [dict get $d rs]] [llength [dict get $d cs]] $nn [expr {$cs * 1e15}] [expr {$c0 * 1e15}]]
    }
    set pr [list "| cell | path | from | to | resistance (ohm) | stated range (ohm) |" "|---|---|---|---|---|---|"]
    set nl [dict create]
    foreach {c a b lo hi what} [idx::p rc_paths] {
        if {![dict exists $nl $c]} { dict set nl $c [netlist [file join [idx::bdir $c] $c.rc.spice] $c] }
        lappend pr [format "| %s | %s | %s | %s | %.1f | %g..%g |" $c $what $a $b [rpath [dict get $nl $c] $a $b] $lo $hi]
    }
    lassign [ckq [netlist [file join [idx::bdir idx_latch] idx_latch.rc.spice] idx_latch] $dir] t1 t2
    set ck [format "idx_latch CK->Q, typ, VCC %g V, 10 fF (the latch bench's circuit, 0.1 ps maximum step): %.2f ps on the RC netlist, %.2f ps with its resistors shorted (%+.1f %%; \`tclsh tests/rcx.tcl ckq\` requires at least +%g %%)." \
        [idx::p vcc] $t1 $t2 [expr {100.0 * ($t1 - $t2) / $t2}] [idx::p rc_ckq_min]]
    set blk "Written by \`make\` (\`tclsh tcl/rcx.tcl report\`) from this build's netlists, build/CELL/CELL.rc.spice (tcl/rcx.tcl says how each is made).\n\n[join $rows \n]\n\nResistance between two nodes (a pin, or a device terminal INST/PIN), every resistor of the net in the path (nodal analysis; tcl/pitch.tcl rc_paths states the ranges \`tclsh tests/rcx.tcl paths\` holds):\n\n[join $pr \n]\n\n$ck\n"
    return [list "# RC-extracted netlists\n\n$blk" $blk]
}

# report CELLS: write them. same MD README BLK -> 1 when the committed
# report MD and README text README hold what this build gives (BLK).
proc idx::rcx::report {cells} {
    lassign [report_text $cells] md blk
    idx::spit [file join $idx::root reports rcx.md] $md
    idx::readme_block rcx $blk
}
proc idx::rcx::same {md readme want} {
    lassign $want wmd wblk
    if {$md ne $wmd} { return 0 }
    return [expr {[regexp {<!-- rcx:begin -->\n(.*?)<!-- rcx:end -->} $readme -> cur] && $cur eq $wblk}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]] && ![info exists ::idx_rcx_main]} {
    set ::idx_rcx_main 1
    set ::idx_library 1
    source [file join [file dirname [info script]] flow.tcl]
    set args [lassign $argv what]
    set f [file join $idx::root reports rcx.md]
    set rm [file join $idx::root README.md]
    switch -- $what {
        report { idx::rcx::report $args; idx::say "rcx report: reports/rcx.md and README's rcx block written" }
        check {
            # the committed report and README block as this build gives them
            set want [idx::rcx::report_text $args [idx::bdir tests rcx check]]
            if {![file exists $f] || ![idx::rcx::same [idx::slurp $f] [idx::slurp $rm] $want]} {
                idx::die "rcx check: reports/rcx.md or README's rcx block is not what this build gives (run make)"
            }
            idx::say "rcx check: reports/rcx.md and README's rcx block equal this build's"
        }
        damage {
            # a copy of the committed report with its first path
            # resistance one unit off in its last digit must be refused
            set want [idx::rcx::report_text $args [idx::bdir tests rcx damage]]
            set md [idx::slurp $f]
            if {![regexp -indices {\| (\d+\.\d) \| \d} $md -> ix]} { idx::die "rcx damage: no path resistance in reports/rcx.md" }
            lassign $ix i j
            set v [string range $md $i $j]
            set md2 [string replace $md $i $j [format %.1f [expr {$v + 0.1}]]]
            if {[idx::rcx::same $md2 [idx::slurp $rm] $want]} { idx::die "rcx damage: NOT caught: reports/rcx.md with $v ohm read as [format %.1f [expr {$v + 0.1}]] passed" }
            idx::say "rcx damage: caught: reports/rcx.md with a path's $v ohm read as [format %.1f [expr {$v + 0.1}]] is refused"
        }
        default { idx::die "usage: tclsh tcl/rcx.tcl report|check|damage CELL..." }
    }
}
