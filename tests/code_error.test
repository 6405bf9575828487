package require tcltest 2
namespace import -force ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches code_error.tcl]
set cases [file join $root tests cases]

proc read_case {name} {
    set channel [open [file join $::cases $name]]
    set text [read $channel]
    close $channel
    return $text
}

test code_error-ideal-1 {a code-centre input has no error} -body {
    code_error::error_lsb {2 0.00078125 512 16 16 1}
} -result 0.0

test code_error-sign-1 {a code above its ideal gives a positive error} -body {
    format %.3f [code_error::error_lsb {3 -0.4 257 8 18 1}]
} -result 1.500

test code_error-scale-1 {one LSB of input is one code} -body {
    set low [code_error::ideal -0.1]
    set high [code_error::ideal [expr {-0.1 + 1.5625e-3}]]
    format %.6f [expr {$high - $low}]
} -result 1.000000

test code_error-clip-1 {inputs beyond full scale clip to the end codes} -body {
    list [code_error::ideal -0.9] [code_error::ideal 0.9]
} -result {0.0 1023.0}

test code_error-case-1 {known answer from a case log, its warm-up conversion not judged} -body {
    set records [code_error::parse [read_case convert_known.log]]
    code_error::check_valid $records
    set judged [code_error::valid_records $records]
    lassign [code_error::worst $judged] worst where
    list [llength $records] [llength $judged] [format %.3f $worst] $where
} -result {5 4 2.000 3}

test code_error-valid-1 {valid still low after the reset warm-up fails} -body {
    code_error::check_valid [code_error::parse [read_case convert_valid_late.log]]
} -returnCodes error -result {conversion 1 has valid 0, the reset warm-up gives 1}

test code_error-valid-2 {valid high during the reset warm-up fails} -body {
    code_error::check_valid [code_error::parse [read_case convert_valid_early.log]]
} -returnCodes error -result {conversion 0 has valid 1, the reset warm-up gives 0}

test code_error-valid-3 {a run without a valid conversion fails} -body {
    code_error::valid_records {{0 0.0 512 16 16 0}}
} -returnCodes error -result {no conversion with valid high}

test code_error-span-1 {highest and lowest stage-2 codes in either order} -body {
    set low {1 0.0 512 16 3 1}
    set high {2 0.0 512 16 60 1}
    list [code_error::stage2_span [list $low $high]] [code_error::stage2_span [list $high $low]]
} -result {{60 3} {60 3}}

test code_error-order-1 {the worst is found in either order} -body {
    set small {1 0.00078125 513 16 17 1}
    set large {2 0.00078125 509 16 13 1}
    list [code_error::worst [list $small $large]] [code_error::worst [list $large $small]]
} -result {{3.0 2} {3.0 2}}

test code_error-stage1-1 {ideal stage-1 codes either side of mid-scale and of a threshold} -body {
    list [code_error::ideal_stage1 -0.013] [code_error::ideal_stage1 0.013] \
        [code_error::ideal_stage1 0.049] [code_error::ideal_stage1 0.051]
} -result {15 16 16 17}

test code_error-stage1-2 {ideal stage-1 codes clip at both ends} -body {
    list [code_error::ideal_stage1 -0.9] [code_error::ideal_stage1 0.9] \
        [code_error::ideal_stage1 -0.799] [code_error::ideal_stage1 0.799]
} -result {0 31 0 31}

test code_error-moved-1 {moved stage-1 decisions counted from a case log} -body {
    code_error::moved [code_error::parse [read_case convert_moved.log]]
} -result 2

test code_error-moved-2 {a converter without moved decisions counts none among its valid conversions} -body {
    code_error::moved [code_error::valid_records [code_error::parse [read_case convert_known.log]]]
} -result 0

test code_error-garbled-1 {a garbled conversion line fails} -body {
    code_error::parse [read_case convert_garbled.log]
} -returnCodes error -match glob -result {garbled conversion line*}

test code_error-empty-1 {a log without conversion lines fails} -body {
    code_error::parse "no figures here\n"
} -returnCodes error -result {no conversion lines}

test code_error-missing-1 {a missing log fails} -body {
    code_error::main [file join $cases no_such_run.log]
} -returnCodes error -match glob -result {couldn't open*}

test code_error-script-1 {the script exits non-zero on a garbled log} -body {
    set script [file join $root benches code_error.tcl]
    catch {exec tclsh $script [file join $cases convert_garbled.log]} output options
    dict get $options -errorcode
} -match glob -result {CHILDSTATUS * 1}

test code_error-script-2 {the script prints the figure for a good log} -body {
    set script [file join $root benches code_error.tcl]
    lindex [split [string trim [exec tclsh $script [file join $cases convert_known.log]]] \n] end
} -result {max_error_lsb = 2.000}

test code_error-script-3 {the script prints both figures for a log with moved decisions} -body {
    set script [file join $root benches code_error.tcl]
    lrange [split [string trim [exec tclsh $script [file join $cases convert_moved.log]]] \n] end-1 end
} -result {{stage1_moved = 2} {max_error_lsb = 0.000}}
