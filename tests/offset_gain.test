package require tcltest 2
namespace import -force ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts offset_gain.tcl]
set cases [file join $root tests cases]

proc endpoint_case {name} {
    set figures [offset_gain::figures [offset_gain::read_run [file join $::cases $name]]]
    list [format %+.3f [dict get $figures offset_lsb]] [format %+.3f [dict get $figures gain_pct]]
}

test offset_gain-known-1 {one code low at the bottom and one high at the top: gain, no offset} -body {
    set figures [offset_gain::figures [offset_gain::read_run [file join $cases offset_gain_wide.log]]]
    list [format %+.3f [dict get $figures offset_lsb]] [format %+.3f [dict get $figures gain_pct]] \
        [dict get $figures low] [dict get $figures high] [dict get $figures levels] \
        [format %+.2f [dict get $figures deviation_lsb]]
} -result {+0.000 +0.197 3 1020 7 -1.07}

test offset_gain-sign-1 {every code one high is an offset of +1 LSB} -body {
    endpoint_case offset_gain_up.log
} -result {+1.000 +0.000}

test offset_gain-sign-2 {every code one low is an offset of -1 LSB} -body {
    endpoint_case offset_gain_down.log
} -result {-1.000 +0.000}

test offset_gain-sign-3 {a span one code short at each end is a negative gain error} -body {
    endpoint_case offset_gain_narrow.log
} -result {+0.000 -0.197}

test offset_gain-worst-1 {the worst of unequal values, in both orders} -body {
    set small {corner tt offset_lsb 0.5 gain_pct 0.1}
    set large {corner ff_cold offset_lsb -1.0 gain_pct -0.2}
    list [dict get [offset_gain::worst [list $small $large] offset_lsb] corner] \
        [dict get [offset_gain::worst [list $large $small] offset_lsb] corner] \
        [dict get [offset_gain::worst [list $small $large] gain_pct] corner] \
        [dict get [offset_gain::worst [list $large $small] gain_pct] corner]
} -result {ff_cold ff_cold ff_cold ff_cold}

test offset_gain-worst-2 {a record without the figure fails} -body {
    offset_gain::worst {{corner tt offset_lsb 0.5}} gain_pct
} -returnCodes error -result {a record has no gain_pct}

test offset_gain-run-1 {a run folder gives each corner and the worst} -body {
    set output [exec tclsh [file join $root scripts offset_gain.tcl] \
        -run [file join $cases offset_gain_run] -corners tt,ff_cold -name "test case"]
    lrange [split $output \n] end-1 end
} -result {{worst_offset_lsb = +1.000 (tt)} {worst_gain_pct = +0.197 (ff_cold)}}

test offset_gain-bad-1 {a level away from a code centre fails} -body {
    offset_gain::figures [offset_gain::read_run [file join $cases offset_gain_off_centre.log]]
} -returnCodes error -result {conversion 2 at -0.400000 V lies -0.500 LSB from a code centre}

test offset_gain-bad-2 {a level at an end code fails} -body {
    offset_gain::figures [offset_gain::read_run [file join $cases offset_gain_end_code.log]]
} -returnCodes error -result {conversion 1 at -0.79921875 V lies at an end code, which clips}

test offset_gain-bad-3 {end levels closer than half the scale fail} -body {
    offset_gain::figures [offset_gain::read_run [file join $cases offset_gain_short.log]]
} -returnCodes error -result {the end levels span 445 codes, less than 512}

test offset_gain-bad-4 {a garbled conversion line fails} -body {
    offset_gain::read_run [file join $cases convert_garbled.log]
} -returnCodes error -match glob -result {garbled conversion line: *}

test offset_gain-bad-5 {valid out of step with the reset fails} -body {
    offset_gain::read_run [file join $cases convert_valid_early.log]
} -returnCodes error -match glob -result {conversion 0 has valid 1*}

test offset_gain-bad-6 {a missing corner fails} -body {
    exec tclsh [file join $root scripts offset_gain.tcl] \
        -run [file join $cases offset_gain_run] -corners tt,ss_hot
} -returnCodes error -match glob -result {*offset_gain: no convert_dc log *ss_hot*run.log}

test offset_gain-bad-7 {a log without conversion lines fails} -body {
    offset_gain::read_run [file join $cases tester_residue_known.log]
} -returnCodes error -result {no conversion lines}
