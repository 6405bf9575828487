package require tcltest 2
namespace import -force ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches switch_ron.tcl]
set cases [file join $root tests cases]

test switch_ron-resistance-1 {10 mV at 1 mA is 10 ohm, whatever the current's sign} -body {
    list [switch_ron::resistance 0.01 1e-3] [switch_ron::resistance 0.01 -1e-3]
} -result {10.0 10.0}

test switch_ron-resistance-2 {no current fails} -body {
    switch_ron::resistance 0.01 0.0
} -returnCodes error -result {no current through the switch}

test switch_ron-script-1 {every switch of a known case, 10 to 140 ohm in steps of 10} -body {
    set output [exec tclsh [file join $root benches switch_ron.tcl] [file join $cases switch_ron_known]]
    lmap line [split $output \n] {lindex $line end}
} -result {10 20 30 40 50 60 70 80 90 100 110 120 130 140}

test switch_ron-script-2 {the names of the figures} -body {
    set output [exec tclsh [file join $root benches switch_ron.tcl] [file join $cases switch_ron_known]]
    lmap line [split $output \n] {lindex $line 0}
} -result {ron_s1_top_ohm ron_vrefp_ohm ron_vrefn_ohm ron_boot_0v5_ohm ron_boot_0v9_ohm ron_boot_1v3_ohm ron_sample16_0v5_ohm ron_sample16_0v9_ohm ron_sample16_1v3_ohm ron_s2_top_ohm ron_isolation_ohm ron_sum_reset_ohm ron_cmfb_ohm ron_ota_short_ohm}

test switch_ron-script-3 {the script prints nothing and exits non-zero on an open switch} -body {
    catch {exec tclsh [file join $root benches switch_ron.tcl] [file join $cases switch_ron_open]} output options
    list [lindex [dict get $options -errorcode] end] $output
} -result {1 {switch_ron: cmfb: no current through the switch}}
