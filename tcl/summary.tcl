# tclsh tcl/summary.tcl STAMP...: one line per check, then "N passed, N failed".
# A check passed only if its stamp file exists (make creates it on success).
set pass 0
set fail 0
foreach s $argv {
    set name [string map {build/ "" .ok ""} $s]
    if {[file exists $s]} { incr pass; puts "PASS $name" } else { incr fail; puts "FAIL $name" }
}
puts "$pass passed, $fail failed"
exit [expr {$fail > 0}]
