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

test measure-parallel-1 {runs side by side, each in its folder with its log, words quoted} -setup {
    set folder [makeDirectory parallel_one]
} -body {
    set jobs [list [list $folder {sh -c {echo "it's one" > one.txt}} one.log 0] \
        [list $folder {sh -c {echo two; echo three >&2}} two.log 0]]
    measure::finish_parallel [measure::start_parallel $jobs] $jobs
    list [measure::read_text [file join $folder one.txt]] [measure::read_text [file join $folder two.log]]
} -cleanup {
    removeDirectory parallel_one
} -result [list "it's one\n" "two\nthree\n"]

test measure-parallel-2 {a run that exits non-zero fails, whichever it is} -setup {
    set folder [makeDirectory parallel_two]
} -body {
    set results {}
    foreach pair {{0 3} {3 0}} {
        set jobs [lmap code $pair {list $folder [list sh -c "exit $code"] run$code.log 0}]
        catch {measure::finish_parallel [measure::start_parallel $jobs] $jobs} message
        lappend results $message
    }
    set results
} -cleanup {
    removeDirectory parallel_two
} -match glob -result {{sh exited with 3 in */parallel_two, see */parallel_two/run3.log} {sh exited with 3 in *}}

test measure-parallel-3 {a missing program fails} -setup {
    set folder [makeDirectory parallel_three]
} -body {
    set jobs [list [list $folder {no_such_program_here} run.log 0]]
    measure::finish_parallel [measure::start_parallel $jobs] $jobs
} -cleanup {
    removeDirectory parallel_three
} -returnCodes error -match glob -result {no_such_program_here exited with 127 *}

test measure-pool-1 {a pool of two lanes runs every job, never more than two at once} -setup {
    set folder [makeDirectory pool_one]
} -body {
    set jobs {}
    foreach name {a b c d e} {
        lappend jobs [list $folder [list sh -c "echo + >> trace; sleep 0.2; echo - >> trace;\
            echo $name > $name.txt"] $name.log 0]
    }
    measure::run_pool $jobs 2
    set running 0
    set most 0
    foreach mark [split [string trim [measure::read_text [file join $folder trace]]] \n] {
        incr running [expr {$mark eq "+" ? 1 : -1}]
        set most [expr {max($most, $running)}]
    }
    list $most [lmap name {a b c d e} {string trim [measure::read_text [file join $folder $name.txt]]}]
} -cleanup {
    removeDirectory pool_one
} -result {2 {a b c d e}}

test measure-pool-2 {a job that exits non-zero fails the pool once every job has ended} -setup {
    set folder [makeDirectory pool_two]
} -body {
    set jobs [list [list $folder {sh -c {exit 3}} three.log 0] \
        [list $folder {sh -c {sleep 0.2; echo done > late.txt}} late.log 0]]
    catch {measure::run_pool $jobs 1} message
    list $message [file exists [file join $folder late.txt]]
} -cleanup {
    removeDirectory pool_two
} -match glob -result {{sh exited with 3 in */pool_two, see */pool_two/three.log} 1}

test measure-pool-3 {a missing program fails the pool} -setup {
    set folder [makeDirectory pool_three]
} -body {
    measure::run_pool [list [list $folder {no_such_program_here} run.log 0]] 2
} -cleanup {
    removeDirectory pool_three
} -returnCodes error -match glob -result {no_such_program_here exited with 127 *}

test measure-spice-log-1 {a clean log is returned, an error, failed measure or aborted run fails} -body {
    set results {}
    foreach text {
        "tclk = 1.05e-09\n"
        "Error: no such vector x\n"
        "meas tran tint_end failed!\n"
        "doAnalyses: TRAN:  Timestep too small\n"
        "simulation aborted\n"
    } {
        set path [makeFile $text spice_log.txt]
        lappend results [catch {measure::spice_log deck $path}]
        removeFile spice_log.txt
    }
    set results
} -result {0 1 1 1 1}
