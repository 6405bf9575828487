# Open-loop DC gain of the residue amplifier from two residues of opposite sign: the change
# of the differential output over the change of the differential summing-node error.

source [file join [file dirname [file normalize [info script]]] lib measure.tcl]

namespace eval ota_gain {}

proc ota_gain::gain_db {output1 output2 error1 error2} {
    if {$error1 == $error2} {
        error "the summing-node error does not change with the residue"
    }
    return [expr {20 * log10(abs(($output1 - $output2) / ($error1 - $error2)))}]
}

proc ota_gain::main {folder} {
    set values [measure::read_values [file join $folder ota_gain_values.txt] {vo1 vo2 ve1 ve2}]
    dict with values {
        measure::figure dc_gain_db [gain_db $vo1 $vo2 $ve1 $ve2]
    }
}

if {[info exists argv0] && [file tail $argv0] eq "ota_gain.tcl"} {
    measure::command ota_gain ota_gain::main
}
