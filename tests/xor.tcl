# Device fidelity: every device cell in every library cell's GDS (as our
# flow writes it, after tech/fix_gds.py) XORed against the kit's own KLayout
# PCell of the same parameters (tech/device_xor.py); the parameters are read
# back from the device cell's name (tcl/sizes.tcl idx::devname).
source [file join [file dirname [info script]] .. tcl flow.tcl]
set ::env(KLAYOUT_PATH) [file join [idx::kit] libs.tech klayout]
set d [idx::bdir xor]
set n 0; set bad 0; set done {}
foreach c $argv {
    foreach f [glob -nocomplain -directory [idx::bdir $c mag] *.mag] {
        set dev [file rootname [file tail $f]]
        if {$dev in $done} continue
        set um [list apply {{v} {string cat [string map {p .} $v] u}}]
        if {[regexp {npn13g2_nx(\d+)$} $dev -> nx]} {
            set args [list npn13G2 --align=33/0 Nx=$nx]
        } elseif {[regexp {(rppd|rsil)_w([0-9p]+)_l([0-9p]+)$} $dev -> pc w l]} {
            set args [list $pc --align=5/0 w=[{*}$um $w] l=[{*}$um $l]]
        } elseif {[regexp {cap_cmim_w([0-9p]+)_l([0-9p]+)$} $dev -> w l]} {
            set args [list cmim --align=36/0 w=[{*}$um $w] l=[{*}$um $l]]
        } else continue
        lappend done $dev
        incr n
        set log [file join $d $dev.log]
        set rc [idx::run $log [idx::python] [file join $idx::root tech device_xor.py] \
                    [file join [idx::bdir $c] $c.gds] $dev {*}$args]
        set res [lindex [regexp -all -inline -line {^RESULT:.*$} [idx::slurp $log]] end]
        idx::say "xor $dev (in $c) vs kit PCell [lindex $args 0]: $res"
        if {$rc != 0} { incr bad; puts [idx::slurp $log] }
    }
}
if {$n == 0} { idx::die "xor: no device cell found in [join $argv]" }
if {$bad} { idx::die "xor: FAIL: $bad of $n device cells differ from the kit's PCell" }
idx::say "xor: PASS ($n device cells equal the kit's PCells)"
