# tclsh tcl/uses.tcl CELL: the cells CELL instantiates (for make's dependencies);
# tclsh tcl/uses.tcl -all CELL: every cell below CELL, leaves included.
source [file join [file dirname [info script]] pitch.tcl]
source [file join [file dirname [info script]] sizes.tcl]
if {[lindex $argv 0] eq "-all"} { puts [idx::all_uses [lindex $argv 1]] } else { puts [idx::uses [lindex $argv 0]] }
