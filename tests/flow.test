package require tcltest 2
namespace import -force ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts flow.tcl]
set cases [file join $root tests cases]

proc flow_script {case} {
    global root cases
    set status [catch {exec tclsh [file join $root scripts flow.tcl] --report [file join $cases $case]} output options]
    if {$status} {
        return [list [lindex [dict get $options -errorcode] end] $output]
    }
    return [list 0 $output]
}

test flow-worst-1 {setup worst at slow_cold, hold worst at fast} -body {
    flow::worst_timing {{slow 0.878 0.771} {fast 1.459 0.096} {slow_cold 0.861 0.692}} $flow::corners
} -result {0.861 slow_cold 0.096 fast}

test flow-worst-2 {setup worst at fast, hold worst at slow, corners in the other order} -body {
    flow::worst_timing {{slow_cold 1.8 0.15} {fast -0.3 0.2} {slow 2.0 -0.05}} $flow::corners
} -result {-0.3 fast -0.05 slow}

test flow-worst-3 {setup worst at slow, hold worst at slow_cold, slow_cold first} -body {
    flow::worst_timing {{slow_cold 0.5 -0.02} {slow 0.4 0.3} {fast 1.0 0.1}} $flow::corners
} -result {0.4 slow -0.02 slow_cold}

test flow-worst-4 {a corner that is not timed fails} -body {
    flow::worst_timing {{slow 0.878 0.771} {fast 1.459 0.096}} $flow::corners
} -returnCodes error -result {corner slow_cold is not timed}

test flow-worst-5 {a corner timed twice fails} -body {
    flow::worst_timing {{slow 0.878 0.771} {slow 0.5 0.5} {fast 1.0 1.0} {slow_cold 0.8 0.7}} $flow::corners
} -returnCodes error -result {corner slow is timed twice}

test flow-timing-1 {a report with two setup lines fails} -setup {
    set path [makeFile "corner slow\ntime unit ns\nworst slack max 1.0\nworst slack max 0.5\nworst slack min 0.2" timing_twice.rpt]
} -body {
    flow::read_timing $path
} -cleanup {
    removeFile timing_twice.rpt
} -returnCodes error -match glob -result {*: 2 lines of setup slack, one expected}

test flow-timing-2 {a report in other time units fails} -setup {
    set path [makeFile "corner slow\ntime unit ps\nworst slack max 878\nworst slack min 771" timing_ps.rpt]
} -body {
    flow::read_timing $path
} -cleanup {
    removeFile timing_ps.rpt
} -returnCodes error -match glob -result {*: the time unit is not ns}

test flow-script-1 {known answer of a clean run, setup worst at slow_cold} -body {
    flow_script flow_known
} -result {0 {corner slow: setup slack 0.878 ns, hold slack 0.771 ns
corner fast: setup slack 1.459 ns, hold slack 0.096 ns
corner slow_cold: setup slack 0.861 ns, hold slack 0.692 ns
logic: 454 cells, 72 of them registers, 4818 um2 of cells on a die of 8549 um2
route: 0 DRC violations, 0 nets with antenna violations
route_violations = 0
setup_slack_ns = 0.861
hold_slack_ns = 0.096}}

test flow-script-2 {negative slacks from opposite corners, DRC and antenna violations added} -body {
    flow_script flow_fast_setup
} -result {0 {corner slow: setup slack 2.000 ns, hold slack -0.050 ns
corner fast: setup slack -0.300 ns, hold slack 0.200 ns
corner slow_cold: setup slack 1.800 ns, hold slack 0.150 ns
logic: 454 cells, 72 of them registers, 4818 um2 of cells on a die of 8549 um2
route: 3 DRC violations, 1 nets with antenna violations
route_violations = 4
setup_slack_ns = -0.300
hold_slack_ns = -0.050}}

test flow-script-3 {a missing corner report fails} -body {
    flow_script flow_missing
} -match glob -result {1 {corner slow: *
flow: couldn't open "*timing_fast.rpt": no such file or directory}}

test flow-script-4 {a garbled slack fails} -body {
    flow_script flow_garbled
} -match glob -result {1 {flow: *timing_slow.rpt: setup slack is '0.87.80', not a number}}

test flow-script-5 {a DRC report that disagrees with the metrics fails} -body {
    flow_script flow_drc_disagree
} -match glob -result {1 {*
flow: *5_route_drc.rpt lists 0 violations, the metrics 2}}

test flow-script-6 {a missing slow_cold report fails} -body {
    flow_script flow_missing_cold
} -match glob -result {1 {corner slow: *
corner fast: *
flow: couldn't open "*timing_slow_cold.rpt": no such file or directory}}

test flow-script-7 {a slow report under the name of slow_cold fails} -body {
    flow_script flow_cold_mislabeled
} -match glob -result {1 {corner slow: *
corner fast: *
flow: timing_slow_cold.rpt is of corner slow}}
