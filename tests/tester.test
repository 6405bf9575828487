package require tcltest 2
namespace import -force ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts tester.tcl]
set cases [file join $root tests cases]
source [file join $cases tester_part.tcl]

proc part_run {gain offsets {stage2_offset 0.0}} {
    part::reset
    set part::gain $gain
    set part::offsets $offsets
    set part::stage2_offset $stage2_offset
    return [tester::run part::convert]
}

proc mv {volts} {
    format %.2f [expr {1e3 * $volts}]
}

test tester-edge-1 {a transition is placed halfway between the steps that straddle it} -body {
    tester::edge {0.0 1.0 2.0 3.0 4.0 5.0} {3 3 3 4 4 4} 4
} -result 2.5

test tester-edge-2 {noise that spreads a transition is averaged} -body {
    tester::edge {0.0 1.0 2.0 3.0 4.0 5.0 6.0} {3 3 4 3 4 4 4} 4
} -result 2.5

test tester-edge-3 {a ramp that does not cross the boundary fails} -body {
    tester::edge {0.0 1.0 2.0} {4 4 5} 4
} -returnCodes error -result {ramp from 0.0 to 2.0 does not cross 4}

test tester-gain-1 {a known gain of 7.9 is recovered within 0.05 %} -body {
    set gain [dict get [part_run 7.9 {}] gain]
    list [format %.2f $gain] [expr {abs($gain / 7.9 - 1) < 5e-4}]
} -result {7.90 1}

test tester-gain-2 {a gain above 8 with a stage-2 offset} -body {
    set gain [dict get [part_run 8.1 {} -0.4] gain]
    list [format %.2f $gain] [expr {abs($gain / 8.1 - 1) < 5e-4}]
} -result {8.10 1}

test tester-gain-3 {every forced code gives the same gain, from transitions 8 and 56} -body {
    set codes [dict get [part_run 7.9 {}] codes]
    list [format %.2f [dict get $codes 0 gain]] [format %.2f [dict get $codes 31 gain]] \
        [mv [dict get $codes 16 low]] [mv [dict get $codes 16 high]]
} -result {7.90 7.90 -12.96 62.96}

# margins to 0.05 mV, against steps of 50 uV
proc near {values expected} {
    set near 1
    foreach value $values target $expected {
        if {abs(1e3 * $value - $target) > 0.05} {
            set near 0
        }
    }
    return $near
}

test tester-margin-1 {a nominal threshold leaves 25 mV either side} -body {
    set figures [dict get [part_run 8.0 {}] thresholds 10]
    near [lmap key {low high position} {dict get $figures $key}] {25.0 25.0 -300.0}
} -result 1

test tester-margin-2 {an offset up takes from the low side, one down from the high side} -body {
    set thresholds [dict get [part_run 8.0 {5 0.020 20 -0.022}] thresholds]
    near [list [dict get $thresholds 5 low] [dict get $thresholds 5 high] \
        [dict get $thresholds 20 low] [dict get $thresholds 20 high]] {5.0 45.0 47.0 3.0}
} -result 1

test tester-margin-3 {the smaller margin is reported, in either order} -body {
    set first [part_run 8.0 {5 0.020 20 -0.022}]
    set second [part_run 8.0 {5 -0.022 20 0.020}]
    list [dict get $first worst] [near [dict get $first margin] 3.0] \
        [dict get $second worst] [near [dict get $second margin] 3.0]
} -result {20 1 5 1}

test tester-margin-4 {the margin is counted to the end of the stage-2 range at the recovered gain} -body {
    set result [part_run 7.9 {12 0.024}]
    list [dict get $result worst] [near [dict get $result margin] [expr {400 / 7.9 - 49}]]
} -result {12 1}

test tester-margin-5 {a threshold beyond the redundancy gives a negative margin} -body {
    set result [part_run 8.0 {7 -0.0265}]
    list [dict get $result worst] [near [dict get $result margin] -1.5]
} -result {7 1}

test tester-worst-1 {the least margin is picked in either order} -body {
    list [tester::worst_threshold {3 {margin 0.004} 9 {margin 0.002}}] \
        [tester::worst_threshold {9 {margin 0.002} 3 {margin 0.004}}]
} -result {9 9}

test tester-convert-1 {a conversion without valid fails} -body {
    tester::convert {apply {{inputs} {return {{512 16 16 0}}}}} {{0.0 0 0}}
} -returnCodes error -result {no valid code at input '0.0 0 0'}

test tester-convert-2 {a missing result fails} -body {
    tester::convert {apply {{inputs} {return {{512 16 16 1}}}}} {{0.0 0 0} {0.1 0 0}}
} -returnCodes error -result {1 results for 2 conversions}

test tester-convert-3 {a garbled result fails} -body {
    tester::convert {apply {{inputs} {return {{512 16 x 1}}}}} {{0.0 0 0}}
} -returnCodes error -result {garbled result '512 16 x 1' at input '0.0 0 0'}

test tester-slope-1 {the DC-transfer gain is the magnitude of the residue slope, averaged over codes} -body {
    set rows {}
    foreach force {3 4} gain {7.9 8.1} {
        foreach vin {-0.1 -0.05 0.0} {
            set residue [expr {-$gain * ($vin - (-0.775 + 0.05 * $force))}]
            lappend rows [list 1 $force 0 $vin 0 $force 32 1 $residue]
        }
    }
    lappend rows [list 0 0 0 0.0 0 16 32 1 5.0]
    format %.4f [tester::dc_gain $rows]
} -result 8.0000

test tester-slope-2 {no test-mode conversion, no DC-transfer gain} -body {
    tester::dc_gain {{0 0 0 0.0 0 16 32 1 0.1}}
} -returnCodes error -result {no test-mode conversions to take the DC-transfer gain from}

test tester-model-1 {the model callback returns the runner's codes and keeps its residues} -setup {
    part::reset
    set folder [makeDirectory tester_model_1]
} -body {
    set callback [tester::model_callback [list tclsh [file join $cases tester_fake_runner.tcl] ideal] \
        none.params $folder]
    set tester::model_rows {}
    set results [tester::convert $callback {{0.1007 1 17} {0.21 0 0}}]
    list $results [lrange [lindex $tester::model_rows 0] 0 1] \
        [format %.4f [lindex $tester::model_rows 0 end]]
} -cleanup {
    removeDirectory tester_model_1
} -result {{{576 17 48 1} {646 20 22 1}} {1 17} -0.2056}

test tester-model-2 {a garbled runner output fails} -setup {
    part::reset
    set folder [makeDirectory tester_model_2]
} -body {
    set callback [tester::model_callback [list tclsh [file join $cases tester_fake_runner.tcl] garbled] \
        none.params $folder]
    tester::convert $callback {{0.0 1 16} {0.01 1 16} {0.02 1 16} {0.03 1 16}}
} -cleanup {
    removeDirectory tester_model_2
} -returnCodes error -match glob -result {garbled model output line: 3 0.03 *nan}

test tester-model-3 {a runner that writes nothing fails} -setup {
    part::reset
    set folder [makeDirectory tester_model_3]
} -body {
    set callback [tester::model_callback [list tclsh [file join $cases tester_fake_runner.tcl] silent] \
        none.params $folder]
    tester::convert $callback {{0.0 1 16}}
} -cleanup {
    removeDirectory tester_model_3
} -returnCodes error -result {the model wrote 0 lines for 1 conversions}

test tester-model-4 {a runner that exits non-zero fails} -setup {
    part::reset
    set folder [makeDirectory tester_model_4]
} -body {
    set callback [tester::model_callback [list tclsh [file join $cases tester_fake_runner.tcl] failing] \
        none.params $folder]
    tester::convert $callback {{0.0 1 16}}
} -cleanup {
    removeDirectory tester_model_4
} -returnCodes error -match glob -result {model run failed: FATAL: cannot read *none.params*}

test tester-points-1 {the transistor residues are read in order} -body {
    tester::read_points [file join $cases tester_residue_known.log] 3
} -result {0.302345 -0.301879 0.3021}

test tester-points-2 {a garbled transistor residue fails} -body {
    tester::read_points [file join $cases tester_residue_garbled.log] 3
} -returnCodes error -result {garbled point line: point 1 nan}

test tester-points-3 {a missing transistor residue fails} -body {
    tester::read_points [file join $cases tester_residue_short.log] 3
} -returnCodes error -match glob -result {2 of 3 points in *tester_residue_short.log}

test tester-points-4 {a missing transistor log fails} -body {
    tester::read_points [file join $cases tester_residue_none.log] 3
} -returnCodes error -match glob -result {no transistor log *}

test tester-residue-1 {the largest residue difference is picked in either order} -body {
    list [format %.4f [tester::residue_error {0.3 -0.3 0.1} {0.3005 -0.2980 0.1}]] \
        [format %.4f [tester::residue_error {0.1 -0.3 0.3} {0.1 -0.2980 0.3005}]]
} -result {0.0020 0.0020}

test tester-residue-2 {a model residue of the wrong sign is caught} -body {
    format %.4f [tester::residue_error {-0.3 0.3} {0.3 -0.3}]
} -result 0.6000

test tester-deck-1 {the deck forces the stage-1 code in the real sequence} -body {
    set deck [tester::residue_deck {{0.0 16} {0.1 15}} header.spice cells.spice]
    list [regexp {vset4 set4 0 pwl\( 0.0000n 0 137.5000n 0 137.6000n \{vdd\} 437.5000n \{vdd\}} $deck] \
        [regexp {vbit4 bit4 0 pwl\( 0.0000n 0 137.5000n 0 137.6000n \{vdd\} 437.5000n \{vdd\}\n\+ 437.6000n 0 537.5000n 0 537.6000n \{vdd\} 837.5000n \{vdd\}\n\+ 837.6000n 0\)} $deck] \
        [regexp {vbit0 bit0 0 pwl\( 0.0000n 0 1037.5000n 0 1037.6000n \{vdd\} 1237.5000n} $deck] \
        [regexp {vinp_src vinp_src 0 pwl\( 0.0000n \{vcm\+0\} 550.0000n \{vcm\+0\} 551.0000n \{vcm\+0.05\}\)} $deck] \
        [regexp {warmup=1} $deck] [regexp {\.tran 1n 1200.0n 0 5n} $deck]
} -result {1 1 1 1 1 1}


# the model in Icarus, from make model
proc model_run {params folder} {
    set command [list vvp [file join $::root build model cahow_run.vvp]]
    set callback [tester::model_callback $command [file join $::cases $params] $folder]
    return [tester::run $callback]
}

test tester-offset-1 {comp1 24 mV up leaves 1 mV on the low side of its thresholds} -setup {
    set folder [makeDirectory tester_offset_1]
} -body {
    set result [model_run tester_offset_up.params $folder]
    set worst [dict get $result thresholds [dict get $result worst]]
    list [near [dict get $result margin] 1.0] [expr {[dict get $worst low] < [dict get $worst high]}] \
        [near [dict get $worst position] [expr {1e3 * [tester::threshold [dict get $result worst]] + 24}]]
} -cleanup {
    removeDirectory tester_offset_1
} -result {1 1 1}

test tester-offset-2 {comp1 24 mV down leaves 1 mV on the high side of its thresholds} -setup {
    set folder [makeDirectory tester_offset_2]
} -body {
    set result [model_run tester_offset_down.params $folder]
    set worst [dict get $result thresholds [dict get $result worst]]
    list [near [dict get $result margin] 1.0] [expr {[dict get $worst high] < [dict get $worst low]}] \
        [near [dict get $worst position] [expr {1e3 * [tester::threshold [dict get $result worst]] - 24}]]
} -cleanup {
    removeDirectory tester_offset_2
} -result {1 1 1}

test tester-deck-2 {a deck that ngspice cannot run fails} -setup {
    set folder [makeDirectory tester_deck_2]
} -body {
    tester::transistor_residues {{0.0 16}} $folder [file join $folder none.spice] [file join $folder none.spice]
} -cleanup {
    removeDirectory tester_deck_2
} -returnCodes error -match glob -result {ngspice failed on *tester_residue.sp*}

test tester-bench-1 {the bench side needs the run folder of signoff} -setup {
    set saved [array get env SIGNOFF_*]
    array unset env SIGNOFF_*
} -body {
    tester::bench_figures [file join $root model nominal.params]
} -cleanup {
    array set env $saved
} -returnCodes error -result {SIGNOFF_DIR is not set}
