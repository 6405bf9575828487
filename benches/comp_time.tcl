# Decision time of both comparators at 1 mV: the slower of a rising and a falling decision,
# each timed from the clock edge to the output at half supply.

source [file join [file dirname [file normalize [info script]]] lib measure.tcl]

namespace eval comp_time {}

proc comp_time::decision {rise fall} {
    if {$rise <= 0 || $fall <= 0} {
        error "an output edge comes before its clock edge (rise $rise s, fall $fall s)"
    }
    return [expr {max($rise, $fall)}]
}

proc comp_time::main {folder} {
    set values [measure::read_values [file join $folder comp_time_values.txt] \
        {t1_rise t1_fall t2_rise t2_fall}]
    dict with values {
        set comp1 [decision $t1_rise $t1_fall]
        set comp2 [decision $t2_rise $t2_fall]
    }
    measure::figure comp1_decision_ns [expr {1e9 * $comp1}]
    measure::figure comp2_decision_ns [expr {1e9 * $comp2}]
}

if {[info exists argv0] && [file tail $argv0] eq "comp_time.tcl"} {
    measure::command comp_time comp_time::main
}
