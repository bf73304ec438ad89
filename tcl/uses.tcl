# tclsh tcl/uses.tcl CELL: the cells CELL instantiates (for make's dependencies).
source [file join [file dirname [info script]] pitch.tcl]
source [file join [file dirname [info script]] sizes.tcl]
puts [idx::uses [lindex $argv 0]]
