package require tcltest 2
namespace import -force ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts spectrum.tcl]
set cases [file join $root tests cases]

# amplitude 400 in bin 23 of 64 and 4 at its third harmonic, which folds from 69 to bin 5
proc known_sine {count cycles amplitude harmonic level {extra_bin 0} {extra 0.0}} {
    set samples {}
    for {set index 0} {$index < $count} {incr index} {
        set phase [expr {2.0 * acos(-1) * $index / $count}]
        lappend samples [expr {512 + $amplitude * sin($cycles * $phase + 0.3)
            + $level * sin($harmonic * $cycles * $phase + 1.1)
            + $extra * cos($extra_bin * $phase)}]
    }
    return $samples
}

test spectrum-fold-1 {harmonics fold into the first Nyquist zone} -body {
    list [spectrum::fold 23 2 64] [spectrum::fold 23 3 64] [spectrum::fold 491 2 1024]
} -result {18 5 42}

test spectrum-known-1 {a -40 dBc third harmonic sets SNDR, SFDR and HD3} -body {
    set figures [spectrum::figures [known_sine 64 23 400.0 3 4.0] 23]
    list [format %.3f [dict get $figures sndr_db]] [format %.3f [dict get $figures sfdr_db]] \
        [format %.3f [dict get $figures hd3_db]] [expr {[dict get $figures hd2_db] < -200}]
} -result {40.000 40.000 -40.000 1}

test spectrum-known-2 {two equal spurs: SNDR 3.01 dB below SFDR} -body {
    set figures [spectrum::figures [known_sine 64 23 1000.0 2 10.0 9 10.0] 23]
    list [format %.3f [dict get $figures sndr_db]] [format %.3f [dict get $figures sfdr_db]] \
        [format %.3f [dict get $figures hd2_db]]
} -result {36.990 40.000 -40.000}

test spectrum-known-3 {the DFT of a length that is not a power of two agrees} -body {
    set figures [spectrum::figures [known_sine 60 7 400.0 3 4.0] 7]
    list [format %.3f [dict get $figures sndr_db]] [format %.3f [dict get $figures hd3_db]]
} -result {40.000 -40.000}

test spectrum-known-4 {FFT and DFT give the same powers} -body {
    set samples [known_sine 64 23 400.0 3 4.0 11 2.0]
    set fast [spectrum::power $samples]
    set slow {}
    foreach pair [spectrum::dft $samples] {
        lassign $pair re im
        lappend slow [expr {$re * $re + $im * $im}]
    }
    set worst 0.0
    foreach value [lrange $fast 1 end-1] reference [lrange $slow 1 end-1] {
        set worst [expr {max($worst, abs($value - 2.0 * $reference / 64 / 64))}]
    }
    expr {$worst < 1e-9}
} -result 1

test spectrum-worst-1 {the worst of unequal values, in both orders} -body {
    list [spectrum::worst {{sndr_db 57.1} {sndr_db 56.2}} sndr_db] \
        [spectrum::worst {{sndr_db 56.2} {sndr_db 57.1}} sndr_db]
} -result {56.2 56.2}

test spectrum-worst-2 {a record without the figure fails} -body {
    spectrum::worst {{sndr_db 57.1} {sfdr_db 70.0}} sndr_db
} -returnCodes error -result {a record has no sndr_db}

test spectrum-bad-1 {a garbled sample fails} -body {
    spectrum::figures [lreplace [known_sine 64 23 400.0 3 4.0] 5 5 nan] 23
} -returnCodes error -result {garbled sample 'nan'}

test spectrum-bad-2 {a signal bin that is not the largest fails} -body {
    spectrum::figures [known_sine 64 23 400.0 3 4.0] 22
} -returnCodes error -result {bin 23 holds more than the signal in bin 22}

test spectrum-bad-3 {a short record fails} -body {
    spectrum::figures {1 2 3 4} 1
} -returnCodes error -result {record of 4 samples is too short}

test spectrum-read-1 {runner output gives its codes} -body {
    spectrum::read_codes [file join $cases spectrum_run_known] 3
} -result {511 512 1023}

test spectrum-read-2 {a conversion not valid fails} -body {
    spectrum::read_codes [file join $cases spectrum_run_invalid] 3
} -returnCodes error -match glob -result {conversion 1 of * is not valid}

test spectrum-read-3 {a garbled line fails} -body {
    spectrum::read_codes [file join $cases spectrum_run_garbled] 3
} -returnCodes error -match glob -result {garbled line in *}

test spectrum-read-4 {a short file fails} -body {
    spectrum::read_codes [file join $cases spectrum_run_known] 4
} -returnCodes error -match glob -result {* holds 3 conversions, not 4}

test spectrum-read-5 {a missing file fails} -body {
    spectrum::read_codes [file join $cases spectrum_run_absent] 3
} -returnCodes error -match glob -result {no runner output *}
