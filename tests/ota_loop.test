package require tcltest 2
namespace import -force ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches ota_loop.tcl]
source [file join $root tests cases two_pole_loop.tcl]
set cases [file join $root tests cases]

proc loop_answer {loop} {
    set gains {}
    foreach frequency [two_pole::frequencies] {
        lappend gains [ota_loop::tian {*}[two_pole::probes $loop $frequency]]
    }
    lassign [ota_loop::margins [two_pole::frequencies] $gains] low crossing margin
    lassign [two_pole::answer $loop] exact_crossing exact_margin
    list [expr {abs($crossing / $exact_crossing - 1) < 1e-3}] [expr {abs($margin - $exact_margin) < 0.02}]
}

test ota_loop-tian-1 {known return ratios give the known loop gain} -body {
    # Tv = Ti = 7 gives T = 48/16 = 3
    lmap part [ota_loop::tian {0.875 0} {-0.125 0} {-0.875 0}] {format %.9f $part}
} -result {3.000000000 0.000000000}

test ota_loop-tian-2 {a complex loop gain is recovered from unequal return ratios} -body {
    set loop {a0 100 f1 1e6 f2 1e8 fr 3e6}
    lassign [two_pole::gain $loop 5e6] re im
    lassign [ota_loop::tian {*}[two_pole::probes $loop 5e6]] found_re found_im
    list [expr {abs($found_re - $re) < 1e-9}] [expr {abs($found_im - $im) < 1e-9}] [expr {$im < 0}]
} -result {1 1 1}

test ota_loop-margins-1 {two-pole differential loop: crossing within 0.1 %, margin within 0.02 degree} -body {
    loop_answer $two_pole::dm
} -result {1 1}

test ota_loop-margins-2 {two-pole common-mode loop} -body {
    loop_answer $two_pole::cm
} -result {1 1}

test ota_loop-margins-3 {a phase past -180 degrees is followed, not folded} -body {
    # three equal poles at 1 MHz and a gain of 8 cross at sqrt(3) MHz with -180 degrees
    set frequencies {}
    set gains {}
    for {set step 0} {$step <= 160} {incr step} {
        set frequency [expr {1e4 * 10 ** ($step / 40.0)}]
        set pole [list 1.0 [expr {$frequency / 1e6}]]
        set cube [two_pole::multiply [two_pole::multiply $pole $pole] $pole]
        lappend frequencies $frequency
        lappend gains [two_pole::divide {8.0 0.0} $cube]
    }
    lassign [ota_loop::margins $frequencies $gains] low crossing margin
    list [format %.1f $low] [format %.3f [expr {$crossing / 1e6}]] [expr {abs($margin) < 0.05}]
} -result {18.1 1.732 1}

test ota_loop-margins-4 {a loop gain that never falls through 0 dB fails} -body {
    ota_loop::margins {1e3 1e6 1e9} {{10.0 0.0} {10.0 -1.0} {5.0 -5.0}}
} -returnCodes error -result {the loop gain never falls through 0 dB}

test ota_loop-script-1 {the script prints both loops' figures from probe data} -body {
    set output [exec tclsh [file join $root benches ota_loop.tcl] [file join $cases ota_loop_two_pole]]
    lmap line [split $output \n] {lindex $line 0}
} -result {dm_dc_db dm_ugf_mhz dm_phase_margin_deg cm_dc_db cm_ugf_mhz cm_phase_margin_deg}

test ota_loop-script-2 {the figures of the case data} -body {
    set output [exec tclsh [file join $root benches ota_loop.tcl] [file join $cases ota_loop_two_pole]]
    set figures [dict create {*}[string map {= {}} $output]]
    lassign [two_pole::answer $two_pole::dm] dm_crossing dm_margin
    lassign [two_pole::answer $two_pole::cm] cm_crossing cm_margin
    list [format %.2f [dict get $figures dm_dc_db]] \
        [expr {abs([dict get $figures dm_ugf_mhz] * 1e6 / $dm_crossing - 1) < 1e-3}] \
        [expr {abs([dict get $figures dm_phase_margin_deg] - $dm_margin) < 0.02}] \
        [format %.2f [dict get $figures cm_dc_db]] \
        [expr {abs([dict get $figures cm_ugf_mhz] * 1e6 / $cm_crossing - 1) < 1e-3}] \
        [expr {abs([dict get $figures cm_phase_margin_deg] - $cm_margin) < 0.02}]
} -result {76.99 1 1 29.54 1 1}

test ota_loop-script-3 {the script exits non-zero on a garbled table} -body {
    catch {exec tclsh [file join $root benches ota_loop.tcl] [file join $cases ota_loop_garbled]} output options
    list [lindex [dict get $options -errorcode] end] $output
} -match glob -result {1 {ota_loop: garbled row in *}}

test ota_loop-script-4 {the script exits non-zero without its data} -body {
    catch {exec tclsh [file join $root benches ota_loop.tcl] [file join $cases no_such_run]} output options
    list [lindex [dict get $options -errorcode] end] $output
} -match glob -result {1 {ota_loop: couldn't open*}}
