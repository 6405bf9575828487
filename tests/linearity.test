package require tcltest 2
namespace import -force ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts linearity.tcl]
set cases [file join $root tests cases]

# 64 a code, three codes' worth at each clipped end
proc uniform_counts {} {
    return [concat 192 [lrepeat 1022 64] 192]
}

# ideal quantizer behind a gain and an offset in LSB, through the ramp
proc quantizer_figures {gain offset} {
    lassign [linearity::ramp_span] start step
    set codes {}
    foreach vin [linearity::ramp] {
        set code [expr {int(floor(($gain * $vin + 0.8) / 1.5625e-3 + $offset))}]
        lappend codes [expr {min(max($code, 0), 1023)}]
    }
    return [linearity::figures [linearity::histogram $codes] $start $step]
}

# within the ramp's resolution, 1/64 LSB at each end
proc near {figures key value} {
    expr {abs([dict get $figures $key] - $value) < 0.02}
}

proc rounded {figures keys} {
    lmap key $keys {format %+.3f [dict get $figures $key]}
}

test linearity-ramp-1 {64 steps a code, two codes beyond each end, steps centred} -body {
    set inputs [linearity::ramp]
    list [llength $inputs] [format %.4e [expr {[lindex $inputs 1] - [lindex $inputs 0]}]] \
        [format %.9f [lindex $inputs 0]] [format %.9f [lindex $inputs end]]
} -result {65792 2.4414e-05 -0.803112793 0.803112793}

test linearity-histogram-1 {codes are counted in their bins} -body {
    set counts [linearity::histogram {0 0 5 1023 5 5}]
    list [llength $counts] [lindex $counts 0] [lindex $counts 5] [lindex $counts 1023] \
        [tcl::mathop::+ {*}$counts]
} -result {1024 2 3 1 6}

test linearity-histogram-2 {a code out of range fails} -body {
    linearity::histogram {0 1024}
} -returnCodes error -result {code '1024' out of range}

test linearity-known-1 {equal counts: no DNL, INL, offset or gain error} -body {
    lassign [linearity::ramp_span] start step
    rounded [linearity::figures [uniform_counts] $start $step] \
        {dnl_min dnl_max inl_min inl_max offset_lsb gain_pct}
} -result {+0.000 +0.000 +0.000 +0.000 +0.000 +0.000}

test linearity-known-2 {a wide code 100 and a narrow code 101} -body {
    lassign [linearity::ramp_span] start step
    set counts [lreplace [uniform_counts] 100 101 96 32]
    set figures [linearity::figures $counts $start $step]
    list {*}[rounded $figures {dnl_min dnl_max inl_min inl_max}] \
        [format %+.3f [lindex [dict get $figures dnl] 99]] \
        [format %+.3f [lindex [dict get $figures inl] 100]] [dict get $figures missing]
} -result {-0.500 +0.500 +0.000 +0.500 +0.500 +0.500 0}

test linearity-known-3 {a missing code} -body {
    lassign [linearity::ramp_span] start step
    set figures [linearity::figures [lreplace [uniform_counts] 200 201 0 128] $start $step]
    list {*}[rounded $figures {dnl_min dnl_max inl_min inl_max}] [dict get $figures missing]
} -result {-1.000 +1.000 -1.000 +0.000 1}

test linearity-known-4 {a quantizer 1 % wide and 0.5 LSB high} -body {
    set figures [quantizer_figures 1.01 0.5]
    list [near $figures offset_lsb 0.5] [near $figures gain_pct 1.0]
} -result {1 1}

test linearity-known-5 {a quantizer 0.3 % narrow and 1 LSB low} -body {
    set figures [quantizer_figures 0.997 -1.0]
    list [near $figures offset_lsb -1.0] [near $figures gain_pct -0.3] \
        [expr {[linearity::magnitude $figures dnl] < 0.05}]
} -result {1 1 1}

test linearity-worst-1 {the worst of unequal values, in both orders} -body {
    set small {seed 1 dnl_min -0.1 dnl_max 0.2 inl_min -0.3 inl_max 0.1}
    set large {seed 2 dnl_min -0.4 dnl_max 0.1 inl_min -0.1 inl_max 0.5}
    list [dict get [linearity::worst [list $small $large] dnl] seed] \
        [dict get [linearity::worst [list $large $small] dnl] seed] \
        [dict get [linearity::worst [list $small $large] inl] seed] \
        [dict get [linearity::worst [list $large $small] inl] seed]
} -result {2 2 2 2}

test linearity-worst-2 {a record without the figure fails} -body {
    linearity::worst {{seed 1 dnl_min -0.1 dnl_max 0.2}} inl
} -returnCodes error -result {a record has no inl}

test linearity-bad-1 {a ramp that does not reach the top code fails} -body {
    lassign [linearity::ramp_span] start step
    linearity::figures [lreplace [uniform_counts] end end 0] $start $step
} -returnCodes error -result {the ramp does not reach code 1023}

test linearity-bad-2 {counts of the wrong length fail} -body {
    linearity::figures [lrange [uniform_counts] 1 end] 0.0 1e-5
} -returnCodes error -result {1023 counts for 1024 codes}

test linearity-bad-3 {garbled runner output fails} -body {
    linearity::measure_output [file join $cases linearity_garbled.out]
} -returnCodes error -match glob -result {garbled line in *linearity_garbled.out: 1 *}

test linearity-bad-4 {runner output short of the ramp fails} -body {
    linearity::measure_output [file join $cases linearity_short.out]
} -returnCodes error -match glob -result {*linearity_short.out holds 2 conversions, not 65792}

test linearity-bad-5 {a missing parameter file fails} -body {
    linearity::params_file [file join $cases offset_gain_run] tt 1
} -returnCodes error -match glob -result {no parameter file *spec/model/tt/seed1.params}

test linearity-bad-6 {a run without a folder fails} -body {
    linearity::main {-corners tt}
} -returnCodes error -result {no -run folder}
