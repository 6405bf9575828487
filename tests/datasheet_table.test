package require tcltest 2
namespace import -force ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts datasheet_table.tcl]

test datasheet-spread-1 {least, typical and greatest, in either order} -body {
    list [datasheet_table::spread {{tt 2.0} {ss_hot 3.5} {ff_cold -1.0}}] [datasheet_table::spread {{ff_cold -1.0} {ss_hot 3.5} {tt 2.0}}]
} -result {{-1.0 2.0 3.5} {-1.0 2.0 3.5}}

test datasheet-spread-2 {the larger of two typical runs} -body {
    datasheet_table::spread {{{tt c1skew=0.77} 1.0} {{tt c1skew=-0.77} 0.0}}
} -result {0.0 1.0 1.0}

test datasheet-spread-3 {a row without figures fails} -body {
    datasheet_table::spread {}
} -returnCodes error -result {no figures}

test datasheet-read-1 {a garbled value fails} -body {
    datasheet_table::read_values [file join $root tests cases values_garbled.csv]
} -returnCodes error -match glob -result {garbled value in *}

test datasheet-read-2 {a missing file fails} -body {
    datasheet_table::read_values [file join $root tests cases no_such_values.csv]
} -returnCodes error -match glob -result {* is missing}

