# Loop gain of the residue amplifier from the two probe runs of each loop, by Tian's method,
# and its unity-gain frequency and phase margin. benches/ota_loop.sp writes loop_dm.txt and
# loop_cm.txt, each with the voltages on both sides of the probe under voltage injection
# (vplus - vminus = 1) and the probe current under current injection of 1.

source [file join [file dirname [file normalize [info script]]] lib measure.tcl]

namespace eval ota_loop {}

# complex numbers as {re im}
proc ota_loop::add {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar + $br}] [expr {$ai + $bi}]]
}

proc ota_loop::mul {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc ota_loop::div {a b} {
    lassign $a ar ai
    lassign $b br bi
    set norm [expr {$br * $br + $bi * $bi}]
    if {$norm == 0} {
        error "division by zero"
    }
    return [list [expr {($ar * $br + $ai * $bi) / $norm}] [expr {($ai * $br - $ar * $bi) / $norm}]]
}

# loop gain T = (Tv Ti - 1) / (Tv + Ti + 2), with Tv = -vplus/vminus and Ti = -i/(i + 1)
proc ota_loop::tian {vplus vminus current} {
    set tv [mul {-1 0} [div $vplus $vminus]]
    set ti [mul {-1 0} [div $current [add $current {1 0}]]]
    set numerator [add [mul $tv $ti] {-1 0}]
    set denominator [add [add $tv $ti] {2 0}]
    return [div $numerator $denominator]
}

proc ota_loop::loop_gain {table prefix} {
    set gains {}
    foreach vplus [measure::complex $table ${prefix}_vplus] \
            vminus [measure::complex $table ${prefix}_vminus] \
            current [measure::complex $table ${prefix}_current] {
        lappend gains [tian $vplus $vminus $current]
    }
    return $gains
}

# {low-frequency gain in dB, unity-gain frequency, phase margin in degrees}. The crossing is
# the first fall through 0 dB and the phase is continuous from the first point; both are
# interpolated linearly in frequency, as ngspice's meas does.
proc ota_loop::margins {frequencies gains} {
    set pi [expr {acos(-1)}]
    set decibels {}
    set phases {}
    foreach gain $gains {
        lassign $gain re im
        set magnitude [expr {hypot($re, $im)}]
        if {$magnitude == 0} {
            error "loop gain is zero"
        }
        lappend decibels [expr {20 * log10($magnitude)}]
        set phase [expr {atan2($im, $re)}]
        if {[llength $phases] > 0} {
            set previous [lindex $phases end]
            set phase [expr {$phase - 2 * $pi * floor(($phase - $previous) / (2 * $pi) + 0.5)}]
        }
        lappend phases $phase
    }

    set crossing ""
    for {set index 1} {$index < [llength $decibels]} {incr index} {
        set before [lindex $decibels [expr {$index - 1}]]
        set after [lindex $decibels $index]
        if {$before > 0 && $after <= 0} {
            set f0 [lindex $frequencies [expr {$index - 1}]]
            set f1 [lindex $frequencies $index]
            set crossing [expr {$f0 + ($f1 - $f0) * $before / ($before - $after)}]
            break
        }
    }
    if {$crossing eq ""} {
        error "the loop gain never falls through 0 dB"
    }
    set phase [measure::at $frequencies $phases $crossing]
    return [list [lindex $decibels 0] $crossing [expr {180 + $phase * 180 / $pi}]]
}

proc ota_loop::main {folder} {
    set figures {}
    foreach {prefix file} {dm loop_dm.txt cm loop_cm.txt} {
        set table [measure::read_table [file join $folder $file]]
        set frequencies [measure::real $table frequency]
        lassign [margins $frequencies [loop_gain $table $prefix]] low crossing margin
        lappend figures ${prefix}_dc_db $low ${prefix}_ugf_mhz [expr {$crossing / 1e6}] \
            ${prefix}_phase_margin_deg $margin
    }
    foreach {name value} $figures {
        measure::figure $name $value
    }
}

if {[info exists argv0] && [file tail $argv0] eq "ota_loop.tcl"} {
    measure::command ota_loop ota_loop::main
}
