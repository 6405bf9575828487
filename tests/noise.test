package require tcltest 2
namespace import -force ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches noise.tcl]
set cases [file join $root tests cases]

# kT 4e-21 J, C1 1 pF, CF 125 fF (gain 8), C2 0.32 pF, summing node 250 fF in reset,
# top-plate nodes 1.25 times their arrays, 400 uV at the output, 1 mV at comp1's input and
# 240 uV at comp2's
set noise_case {kt_j 4e-21 chalf1_f 15.625e-15 chalf2_f 5e-15 csum_f 250e-15 ctop1_f 1.25e-12
    ctop2_f 0.4e-12 ota_noise_v 400e-6 comp1_noise_v 1e-3 comp2_noise_v 240e-6}

test noise-terms-1 {each term of the known case, in uV} -body {
    dict map {name value} [noise::terms $noise_case] {format %.4f [expr {1e6 * $value}]}
} -result {s1 100.0000 ota 50.0000 reset 44.7214 s2 22.0971 comp2 37.5000}

test noise-terms-2 {bare arrays give 2kT/C and comp2 without attenuation} -body {
    set bare [dict replace $noise_case ctop1_f 1e-12 ctop2_f 0.32e-12]
    dict map {name value} [noise::terms $bare] {format %.4f [expr {1e6 * $value}]}
} -result {s1 89.4427 ota 50.0000 reset 44.7214 s2 19.7642 comp2 30.0000}

test noise-total-1 {terms add in power: 10000 + 2500 + 2000 + 488.28 + 1406.25 uV^2} -body {
    format %.4f [expr {1e6 * [noise::total [noise::terms $noise_case]]}]
} -result 128.0411

test noise-total-2 {the sum does not depend on the order of the terms} -body {
    list [noise::total {a 3.0 b 4.0}] [noise::total {b 4.0 a 3.0}]
} -result {5.0 5.0}

test noise-comp1-1 {comp1 scaled up by the top-plate attenuation, and left out of the sum} -body {
    list [format %.1f [expr {1e6 * [noise::comp1 $noise_case]}]] \
        [format %.1f [expr {1e6 * [noise::comp1 [dict replace $noise_case ctop1_f 1e-12]]}]] \
        [dict exists [noise::terms $noise_case] comp1]
} -result {1250.0 1000.0 0}

test noise-bad-1 {a capacitance that is not positive fails} -body {
    noise::terms [dict replace $noise_case chalf2_f 0.0]
} -returnCodes error -result {chalf2_f is not positive: 0.0}

test noise-bad-3 {a top-plate node smaller than its array fails} -body {
    noise::terms [dict replace $noise_case ctop1_f 0.9e-12]
} -returnCodes error -result {a top-plate node holds less than its array}

test noise-bad-2 {a noise of zero fails} -body {
    noise::terms [dict replace $noise_case ota_noise_v 0.0]
} -returnCodes error -result {ota_noise_v is not positive: 0.0}

test noise-script-1 {the script prints every term and the sum} -body {
    exec tclsh [file join $root benches noise.tcl] [file join $cases noise_known]
} -result {s1_uv = 100
ota_uv = 50
reset_uv = 44.7214
cx_ff = 125
top1_ratio = 1.25
top2_ratio = 1.25
s2_uv = 22.0971
comp2_uv = 37.5
input_noise_uv = 128.041
comp1_uv = 1250}

test noise-script-2 {the script exits non-zero when a value is missing} -body {
    catch {exec tclsh [file join $root benches noise.tcl] [file join $cases noise_missing]} output options
    list [lindex [dict get $options -errorcode] end] $output
} -match glob -result {1 {noise: no value of comp2_noise_v in *}}
