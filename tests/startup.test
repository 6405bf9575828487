package require tcltest 2
namespace import -force ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches startup.tcl]
set cases [file join $root tests cases]

test startup-settle-1 {the last sample outside 1 % after the start counts} -body {
    # 10.2 and 9.85 uA lie outside 1 % of 10 uA, 10.05 and 9.95 uA inside
    set times {0 1e-7 2e-7 3e-7 3.5e-7 4e-7 4.5e-7 5e-6 6e-6}
    set currents {0 5e-6 9e-6 10.2e-6 10.05e-6 9.85e-6 9.95e-6 10e-6 10e-6}
    lmap value [startup::settle $times $currents 2e-7 10e-6] {format %.3f [expr {$value * 1e6}]}
} -result {10.000 0.200}

test startup-settle-2 {samples before the start do not count} -body {
    lmap value [startup::settle {0 1e-6 2e-6 6e-6} {0 10e-6 10e-6 10e-6} 1e-6 10e-6] {format %.3f [expr {$value * 1e6}]}
} -result {10.000 0.000}

test startup-settle-3 {a run that ends outside the band counts until its last sample} -body {
    # 10 uA at 5.8 us, 12 uA at 6 us against 10 uA: final 11 uA at 5.9 us, unsettled to 6 us
    lassign [startup::settle {0 1e-6 5.8e-6 6e-6} {0 10e-6 10e-6 12e-6} 1e-6 10e-6] current time
    list [format %.3f [expr {$current * 1e6}]] [format %.3f [expr {$time * 1e6}]]
} -result {11.000 5.000}

test startup-settle-4 {a run that ends early fails} -body {
    startup::settle {0 1e-6 5e-6} {0 10e-6 10e-6} 1e-6 10e-6
} -returnCodes error -result {the run ends before 5.9 us}

test startup-settle-5 {a dead bias never settles} -body {
    lmap value [startup::settle {0 1e-6 6e-6} {0 0 0} 1e-6 10e-6] {format %.3f [expr {$value * 1e6}]}
} -result {0.000 5.000}

test startup-settle-6 {a bias locked at 0.26 uA never settles, however flat} -body {
    lmap value [startup::settle {0 1e-6 2e-6 6e-6} {0 0.26e-6 0.26e-6 0.26e-6} 1e-6 10e-6] {format %.3f [expr {$value * 1e6}]}
} -result {0.260 5.000}

test startup-settle-7 {a reference current that is not positive fails} -body {
    startup::settle {0 1e-6 6e-6} {0 10e-6 10e-6} 1e-6 0.0
} -returnCodes error -result {the reference current is not positive}

test startup-script-1 {the worse of the two runs, power-down release worse} -body {
    exec tclsh [file join $root benches startup.tcl] [file join $cases startup_pd_worse]
} -result {settle_ramp_us = 0.2
settle_pd_us = 0.5
settle_us = 0.5
ibias_ua = 10
ibias_ref_ua = 10}

test startup-script-2 {the worse of the two runs, supply ramp worse} -body {
    exec tclsh [file join $root benches startup.tcl] [file join $cases startup_ramp_worse]
} -result {settle_ramp_us = 0.8
settle_pd_us = 0.3
settle_us = 0.8
ibias_ua = 10
ibias_ref_ua = 10}

test startup-script-5 {a bias locked in the wrong state fails the row} -body {
    exec tclsh [file join $root benches startup.tcl] [file join $cases startup_wrong_lock]
} -result {settle_ramp_us = 0
settle_pd_us = 5
settle_us = 5
ibias_ua = 0.26
ibias_ref_ua = 10}

test startup-script-3 {the script exits non-zero on a short run} -body {
    catch {exec tclsh [file join $root benches startup.tcl] [file join $cases startup_short]} output options
    list [lindex [dict get $options -errorcode] end] $output
} -result {1 {startup: the run ends before 5.9 us}}

test startup-script-4 {the script exits non-zero without its tables} -body {
    catch {exec tclsh [file join $root benches startup.tcl] [file join $cases no_such_run]} output options
    list [lindex [dict get $options -errorcode] end] $output
} -match glob -result {1 {startup: couldn't open*}}
