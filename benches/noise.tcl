# Input-referred noise estimate: the kT/C and .noise terms that benches/noise.sp simulates,
# each referred to the converter input and summed in power.

source [file join [file dirname [file normalize [info script]]] lib measure.tcl]

namespace eval noise {
    # half units: 64 in each array, 8 in each feedback capacitor
    variable array_halves 64
    variable feedback_halves 8
}

# terms in volts rms at the input, as a dict
proc noise::terms {values} {
    variable array_halves
    variable feedback_halves
    dict for {name value} $values {
        if {$value <= 0} {
            error "$name is not positive: $value"
        }
    }
    dict with values {
        set c1 [expr {$array_halves * $chalf1_f}]
        set cf [expr {$feedback_halves * $chalf1_f}]
        set c2 [expr {$array_halves * $chalf2_f}]
        if {$ctop1_f < $c1 || $ctop2_f < $c2} {
            error "a top-plate node holds less than its array"
        }
        set gain [expr {$c1 / $cf}]
        return [dict create \
            s1 [expr {sqrt(2 * $kt_j * $ctop1_f) / $c1}] \
            ota [expr {$ota_noise_v / $gain}] \
            reset [expr {sqrt(2 * $kt_j * $csum_f) / $cf / $gain}] \
            s2 [expr {sqrt(2 * $kt_j * $ctop2_f) / $c2 / $gain}] \
            comp2 [expr {$comp2_noise_v * $ctop2_f / $c2 / $gain}]]
    }
}

# comp1 referred to the converter input; stage 2 corrects its decisions, so it stays out of
# the sum
proc noise::comp1 {values} {
    variable array_halves
    dict with values {
        return [expr {$comp1_noise_v * $ctop1_f / ($array_halves * $chalf1_f)}]
    }
}

proc noise::total {terms} {
    set power 0.0
    dict for {name value} $terms {
        set power [expr {$power + $value * $value}]
    }
    return [expr {sqrt($power)}]
}

proc noise::main {folder} {
    variable feedback_halves
    variable array_halves
    set values [measure::read_values [file join $folder noise_values.txt] \
        {kt_j chalf1_f chalf2_f csum_f ctop1_f ctop2_f ota_noise_v comp1_noise_v comp2_noise_v}]
    set terms [noise::terms $values]
    foreach name {s1 ota reset} {
        measure::figure ${name}_uv [expr {1e6 * [dict get $terms $name]}]
    }
    dict with values {
        measure::figure cx_ff [expr {1e15 * ($csum_f - $feedback_halves * $chalf1_f)}]
        measure::figure top1_ratio [expr {$ctop1_f / ($array_halves * $chalf1_f)}]
        measure::figure top2_ratio [expr {$ctop2_f / ($array_halves * $chalf2_f)}]
    }
    foreach name {s2 comp2} {
        measure::figure ${name}_uv [expr {1e6 * [dict get $terms $name]}]
    }
    measure::figure input_noise_uv [expr {1e6 * [total $terms]}]
    measure::figure comp1_uv [expr {1e6 * [comp1 $values]}]
}

if {[info exists argv0] && [file tail $argv0] eq "noise.tcl"} {
    measure::command noise noise::main
}
