# Residue settling error, the worst of both residue signs, read at the ota outputs just before
# stage 2 samples and on the stage-2 top plates scaled back by that array's attenuation, each
# against the run with 2 us of amplify.

source [file join [file dirname [file normalize [info script]]] lib measure.tcl]

namespace eval residue {}

# errors in volts, as a dict: out_a out_b at the ota outputs, s2_a s2_b referred to them
proc residue::errors {values} {
    dict with values {
        if {$oal == $obl} {
            error "the long runs give the same output for both residues"
        }
        set attenuation [expr {($sal - $sbl) / ($oal - $obl)}]
        if {$attenuation == 0} {
            error "the stage-2 top plates do not follow the output"
        }
        return [dict create \
            out_a [expr {$oa - $oal}] \
            out_b [expr {$ob - $obl}] \
            s2_a [expr {($sa - $sal) / $attenuation}] \
            s2_b [expr {($sb - $sbl) / $attenuation}]]
    }
}

proc residue::worst {errors} {
    set worst 0.0
    dict for {name value} $errors {
        set worst [expr {max($worst, abs($value))}]
    }
    return $worst
}

proc residue::main {folder} {
    set values [measure::read_values [file join $folder residue_values.txt] \
        {oa ob sa sb oal obl sal sbl}]
    set errors [errors $values]
    measure::figure out_a_mv [expr {1e3 * [dict get $values oal]}]
    measure::figure out_b_mv [expr {1e3 * [dict get $values obl]}]
    foreach {name key} {err_out_a_mv out_a err_out_b_mv out_b err_s2_a_mv s2_a err_s2_b_mv s2_b} {
        measure::figure $name [expr {1e3 * [dict get $errors $key]}]
    }
    measure::figure settle_error_mv [expr {1e3 * [worst $errors]}]
}

if {[info exists argv0] && [file tail $argv0] eq "residue.tcl"} {
    measure::command residue residue::main
}
