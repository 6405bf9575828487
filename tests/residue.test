package require tcltest 2
namespace import -force ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches residue.tcl]
set cases [file join $root tests cases]

# long runs: outputs +-0.36 V, stage-2 plates +-0.27 V, so the attenuation is 0.75
set residue_long {oal 0.36 obl -0.36 sal 0.27 sbl -0.27}

proc residue_mv {short} {
    set errors [residue::errors [dict merge $::residue_long $short]]
    dict map {name value} $errors {format %.3f [expr {1e3 * $value}]}
}

test residue-errors-1 {output errors against the long run, with their signs} -body {
    residue_mv {oa 0.3588 ob -0.3595 sa 0.27 sb -0.27}
} -result {out_a -1.200 out_b 0.500 s2_a 0.000 s2_b 0.000}

test residue-errors-2 {stage-2 errors are scaled back by the attenuation} -body {
    residue_mv {oa 0.36 ob -0.36 sa 0.2685 sb -0.2709}
} -result {out_a 0.000 out_b 0.000 s2_a -2.000 s2_b -1.200}

test residue-worst-1 {the largest magnitude is picked in either order} -body {
    list [residue::worst {out_a -1.2e-3 s2_a -2e-3 out_b 0.5e-3}] [residue::worst {out_b 0.5e-3 s2_a -2e-3 out_a -1.2e-3}]
} -result {0.002 0.002}

test residue-worst-2 {a positive error can be the worst too} -body {
    list [residue::worst {out_a -1e-3 out_b 3e-3}] [residue::worst {out_b 3e-3 out_a -1e-3}]
} -result {0.003 0.003}

test residue-flat-1 {stage-2 plates that do not follow the output fail} -body {
    residue::errors [dict merge $residue_long {oa 0.36 ob -0.36 sa 0.27 sb -0.27 sbl 0.27}]
} -returnCodes error -result {the stage-2 top plates do not follow the output}

test residue-script-1 {the script prints the errors and the worst of a known case} -body {
    exec tclsh [file join $root benches residue.tcl] [file join $cases residue_known]
} -result {out_a_mv = 360
out_b_mv = -360
err_out_a_mv = -1.2
err_out_b_mv = 0.5
err_s2_a_mv = -2
err_s2_b_mv = -1.2
settle_error_mv = 2}

test residue-script-2 {the script exits non-zero on a broken case} -body {
    catch {exec tclsh [file join $root benches residue.tcl] [file join $cases residue_flat]} output options
    list [lindex [dict get $options -errorcode] end] $output
} -result {1 {residue: the stage-2 top plates do not follow the output}}

test residue-script-3 {the script exits non-zero without its values} -body {
    catch {exec tclsh [file join $root benches residue.tcl] [file join $cases ota_gain_known]} output options
    list [lindex [dict get $options -errorcode] end] $output
} -match glob -result {1 {residue: couldn't open*}}
