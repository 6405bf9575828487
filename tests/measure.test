package require tcltest 2
namespace import -force ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches lib measure.tcl]
set cases [file join $root tests cases]

test measure-values-1 {named values are read, others are ignored} -body {
    measure::read_values [file join $cases ota_gain_known ota_gain_values.txt] {ve2 vo1}
} -result {vo1 0.4 ve2 -4e-5}

test measure-values-2 {a missing name fails} -body {
    measure::read_values [file join $cases ota_gain_known ota_gain_values.txt] {vo1 vo3}
} -returnCodes error -match glob -result {no value of vo3 in *}

test measure-values-3 {a garbled number fails} -body {
    measure::read_values [file join $cases values_garbled.txt] {vo1 vo2}
} -returnCodes error -match glob -result {garbled value of vo2*}

test measure-values-4 {a name printed twice fails} -body {
    measure::read_values [file join $cases values_twice.txt] {vo1}
} -returnCodes error -match glob -result {vo1 printed twice*}

test measure-values-5 {nan fails} -body {
    measure::read_values [file join $cases values_nan.txt] {vo1}
} -returnCodes error -match glob -result {garbled value of vo1*}

test measure-values-6 {a missing file fails} -body {
    measure::read_values [file join $cases no_such_file.txt] {vo1}
} -returnCodes error -match glob -result {couldn't open*}

test measure-table-1 {real and complex columns} -body {
    set table [measure::read_table [file join $cases table_complex.txt]]
    list [measure::real $table frequency] [measure::complex $table x] [measure::real $table y]
} -result {{1000.0 2000.0} {{1.0 -2.0} {3.0 -4.0}} {0.5 0.25}}

test measure-table-2 {a complex vector is not taken as real, nor the reverse} -body {
    set table [measure::read_table [file join $cases table_complex.txt]]
    list [catch {measure::real $table x} one] $one [catch {measure::complex $table y} two] $two
} -result {1 {x is not a real vector} 1 {y is not a complex vector}}

test measure-table-3 {a short row fails} -body {
    measure::read_table [file join $cases table_garbled.txt]
} -returnCodes error -match glob -result {garbled row in *}

test measure-table-4 {a table without data fails} -body {
    measure::read_table [file join $cases table_header_only.txt]
} -returnCodes error -match glob -result {no data rows in *}

test measure-table-5 {a missing column fails} -body {
    measure::real [measure::read_table [file join $cases table_complex.txt]] time
} -returnCodes error -result {no column time}

test measure-at-1 {linear interpolation inside and at the ends} -body {
    set xs {0.0 1.0 3.0}
    set ys {0.0 10.0 -10.0}
    list [measure::at $xs $ys 0.5] [measure::at $xs $ys 2.0] [measure::at $xs $ys 0.0] [measure::at $xs $ys 3.0]
} -result {5.0 0.0 0.0 -10.0}

test measure-at-2 {a point outside the data fails} -body {
    measure::at {0.0 1.0} {0.0 1.0} 1.5
} -returnCodes error -result {1.5 lies outside the data}
