package require tcltest 2
namespace import -force ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches comp_time.tcl]
set cases [file join $root tests cases]

test comp_time-decision-1 {the slower edge is picked in either order} -body {
    list [comp_time::decision 1.2e-9 1.5e-9] [comp_time::decision 1.5e-9 1.2e-9]
} -result {1.5e-9 1.5e-9}

test comp_time-decision-2 {an output edge before its clock edge fails} -body {
    comp_time::decision 1.2e-9 -3e-10
} -returnCodes error -match glob -result {an output edge comes before its clock edge*}

test comp_time-script-1 {both comparators from a known case, in ns} -body {
    exec tclsh [file join $root benches comp_time.tcl] [file join $cases comp_time_known]
} -result {comp1_decision_ns = 1.5
comp2_decision_ns = 0.8}

test comp_time-script-2 {the script prints nothing and exits non-zero on an early edge} -body {
    catch {exec tclsh [file join $root benches comp_time.tcl] [file join $cases comp_time_early]} output options
    list [lindex [dict get $options -errorcode] end] $output
} -match glob -result {1 {comp_time: an output edge comes before its clock edge*}}

test comp_time-script-3 {the script exits non-zero without its values} -body {
    catch {exec tclsh [file join $root benches comp_time.tcl] [file join $cases no_such_run]} output options
    list [lindex [dict get $options -errorcode] end] $output
} -match glob -result {1 {comp_time: couldn't open*}}
