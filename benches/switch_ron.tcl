# On-resistance of each switch from the voltage across it and the current through it.

source [file join [file dirname [file normalize [info script]]] lib measure.tcl]

namespace eval switch_ron {
    variable switches {
        s1_top vrefp vrefn boot_0v5 boot_0v9 boot_1v3 sample16_0v5 sample16_0v9 sample16_1v3
        s2_top isolation sum_reset cmfb ota_short
    }
}

proc switch_ron::resistance {voltage current} {
    if {$current == 0} {
        error "no current through the switch"
    }
    return [expr {abs($voltage / $current)}]
}

proc switch_ron::main {folder} {
    variable switches
    set names {}
    foreach switch $switches {
        lappend names v_$switch i_$switch
    }
    set values [measure::read_values [file join $folder switch_ron_values.txt] $names]
    set resistances {}
    foreach switch $switches {
        if {[catch {resistance [dict get $values v_$switch] [dict get $values i_$switch]} result]} {
            error "$switch: $result"
        }
        lappend resistances $result
    }
    foreach switch $switches resistance $resistances {
        measure::figure ron_${switch}_ohm $resistance
    }
}

if {[info exists argv0] && [file tail $argv0] eq "switch_ron.tcl"} {
    measure::command switch_ron switch_ron::main
}
