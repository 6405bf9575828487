package require tcltest 2
namespace import -force ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches ota_gain.tcl]
set cases [file join $root tests cases]

test ota_gain-known-1 {0.8 V of output over 80 uV of error is 80 dB} -body {
    format %.4f [ota_gain::gain_db 0.4 -0.4 40e-6 -40e-6]
} -result 80.0000

test ota_gain-known-2 {unequal steps: 0.5 V over 25 uV is 86.0206 dB} -body {
    format %.4f [ota_gain::gain_db 0.3 -0.2 -5e-6 20e-6]
} -result 86.0206

test ota_gain-order-1 {the two residues may come in either order} -body {
    list [format %.4f [ota_gain::gain_db 0.4 -0.4 40e-6 -40e-6]] [format %.4f [ota_gain::gain_db -0.4 0.4 -40e-6 40e-6]]
} -result {80.0000 80.0000}

test ota_gain-flat-1 {an error that does not change fails} -body {
    ota_gain::gain_db 0.4 -0.4 3e-6 3e-6
} -returnCodes error -result {the summing-node error does not change with the residue}

test ota_gain-script-1 {the script prints the gain of a known case} -body {
    exec tclsh [file join $root benches ota_gain.tcl] [file join $cases ota_gain_known]
} -result {dc_gain_db = 80}

test ota_gain-script-2 {the script exits non-zero on a garbled value} -body {
    catch {exec tclsh [file join $root benches ota_gain.tcl] [file join $cases ota_gain_garbled]} output options
    list [lindex [dict get $options -errorcode] end] $output
} -match glob -result {1 {ota_gain: garbled value of ve1*}}

test ota_gain-script-3 {the script exits non-zero when a value is missing} -body {
    catch {exec tclsh [file join $root benches ota_gain.tcl] [file join $cases ota_gain_missing]} output options
    list [lindex [dict get $options -errorcode] end] $output
} -match glob -result {1 {ota_gain: no value of ve2 in *}}
