# Damaged copies that the checks must catch (make test):
#   tclsh tests/damage.tcl drc   a Metal1 spacing cut below rule M1.b in a copy
#                                of idx_rload's GDS: run_drc.py must report M1.b
#   tclsh tests/damage.tcl lvs   the only contact of node OP (the polycont of
#                                R1's lower head) erased in a copy of idx_rload:
#                                netgen and KLayout LVS must both fail
# Exit 0 only if the damage was caught.
source [file join [file dirname [info script]] .. tcl flow.tcl]

proc damage_drc {} {
    set src [file join [idx::bdir idx_rload] idx_rload.gds]
    set d [idx::bdir damage_drc]
    set gds [file join $d idx_rload.gds]
    set log [file join $d damage.log]
    if {[idx::run $log [idx::python] [file join $idx::root tests cases damage_m1_space.py] $src $gds]} {
        idx::die "damage drc: could not make the damaged copy (see $log)"
    }
    lassign [idx::klayout_drc $gds idx_rload [file join $d drc] [file join $d drc.log]] n rules
    if {$n > 0 && "M1.b" in $rules} {
        idx::say "damage drc: caught (run_drc.py: $n items, rules $rules)"
        return
    }
    idx::die "damage drc: NOT caught: run_drc.py gave $n items ($rules) on a copy with a 0.10 um Metal1 gap"
}

proc damage_lvs {} {
    set d [idx::bdir damage_lvs]
    set m [idx::bdir damage_lvs mag]
    foreach f [glob -nocomplain -directory $m *.mag] { file delete $f }
    foreach f [glob -directory [idx::bdir idx_rload mag] *.mag] { file copy -force $f $m }
    set dev [idx::devname rppd [list w [idx::s idx_rload rl_w] l [idx::s idx_rload rl_l]]]
    # erase the lower head's contact row of the resistor cell (R1 and R2 share
    # the cell, so both outputs lose their only contact)
    idx::magic damage_lvs [file join $d cut.log] [format {
        if {[catch {
            load %s
            select top cell
            set bb [box values]
            box values [lindex $bb 0] [lindex $bb 1] [lindex $bb 2] 0
            erase polycont
            save %s
        } err]} { puts "IDX-ERR $err" } else { puts IDX-OK }
    } $dev $dev]
    idx::write_gds damage_lvs $m idx_rload $d
    idx::extract damage_lvs $m idx_rload $d
    set s [idx::schematic idx_rload]
    set n [idx::netgen_lvs $d/idx_rload.lvs.spice $s idx_rload $d/lvs_netgen.txt]
    set k [idx::klayout_lvs $d/idx_rload.gds idx_rload $s $d/lvs $d/lvs_klayout.log]
    if {$n eq "FAIL" && $k eq "FAIL"} {
        idx::say "damage lvs: caught (netgen $n, KLayout $k)"
        return
    }
    idx::die "damage lvs: NOT caught: netgen $n, KLayout $k on a copy with the OP contact removed"
}

switch -- [lindex $argv 0] {
    drc { damage_drc }
    lvs { damage_lvs }
    default { idx::die "usage: tclsh tests/damage.tcl drc|lvs" }
}
