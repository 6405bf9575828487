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

# one transition, stage-1 code 1 above x, with the input blurred by sigma
proc step_part {x sigma inputs} {
    lmap input $inputs {
        set vin [expr {[lindex $input 0] + $sigma * [part::gauss]}]
        list 0 [expr {$vin >= $x}] 0 1
    }
}

proc step_task {centre half_width limit} {
    dict create key edge name "the edge" test 0 force 0 field stage1 boundary 1 \
        centre $centre half_width $half_width limit $limit check {}
}

proc step_search {x sigma centre {half_width 1e-3} {limit 2e-3}} {
    dict get [tester::search [list step_part $x $sigma] \
        [list [step_task $centre $half_width $limit]] 7 4] edge
}

test tester-search-1 {a sharp transition is placed within the last step of the halving} -body {
    part::reset
    set found [step_search 0.0123456 0.0 0.0120]
    list [expr {abs($found - 0.0123456) <= 1e-3 / 128}] [expr {abs($found - 0.0120) > 1e-4}]
} -result {1 1}

test tester-search-2 {a transition blurred by 160 uV rms is placed to about 50 uV rms, without bias} -body {
    part::reset
    set sum 0.0
    set squares 0.0
    for {set trial 0} {$trial < 200} {incr trial} {
        set error [expr {[step_search 0.0 160e-6 [expr {0.5e-3 * (2 * rand() - 1)}]]}]
        set sum [expr {$sum + $error}]
        set squares [expr {$squares + $error ** 2}]
    }
    set rms [expr {sqrt($squares / 200)}]
    list [expr {$rms > 30e-6 && $rms < 70e-6}] [expr {abs($sum / 200) < 10e-6}]
} -result {1 1}

test tester-search-3 {a transition beyond the first window is found in the next} -body {
    part::reset
    expr {abs([step_search 1.6e-3 0.0 0.0] - 1.6e-3) <= 1e-3 / 128}
} -result 1

test tester-search-4 {a transition beyond the limit fails} -body {
    part::reset
    step_search -2.5e-3 0.0 0.0
} -returnCodes error -result {the edge not found within 2.0 mV of its expected place}

test tester-fraction-1 {the fraction counts the values at or above the boundary} -body {
    list [tester::fraction_above {3 4 5 4} 4] [tester::fraction_above {5 4 3 3} 5]
} -result {0.75 0.25}

test tester-fraction-2 {a level without conversions fails} -body {
    tester::fraction_above {} 4
} -returnCodes error -result {no conversions at a level}

test tester-ends-1 {the stage-2 range ends are carried out from transitions 8 and 56} -body {
    lmap end [tester::range_ends {low -0.0375 high 0.0375}] {format %.4f $end}
} -result {-0.0500 0.0500}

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
        [expr {abs([dict get $codes 16 low] - (0.025 - 0.3 / 7.9)) < 8e-6}] \
        [expr {abs([dict get $codes 16 high] - (0.025 + 0.3 / 7.9)) < 8e-6}]
} -result {7.90 7.90 1 1}

test tester-gain-4 {input noise of 150 uV rms costs under 0.05 % of gain} -body {
    part::reset
    set part::gain 8.06
    set part::input_noise 150e-6
    set gain [dict get [tester::gain_test part::convert] gain]
    list [format %.2f $gain] [expr {abs($gain / 8.06 - 1) < 5e-4}]
} -result {8.06 1}

test tester-gain-5 {a residue clipped short of transition 8 fails} -body {
    part::reset
    set part::range 0.25
    tester::gain_test part::convert
} -returnCodes error -result {stage-2 transition 8 of forced code 0 not found: stage-2 code 12.00 after 8 levels}

test tester-gain-6 {a part takes one coarse level and seven halvings a transition} -body {
    set result [part_run 8.0 {}]
    list [dict get $result levels] [dict get $result conversions]
} -result {822 7008}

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

test tester-margin-6 {a threshold beyond the search limit fails} -body {
    part_run 8.0 {31 0.06}
} -returnCodes error -result {stage-1 threshold 31 not found within 50.0 mV of its expected place}

test tester-margin-7 {a threshold moved past its neighbour fails} -body {
    part_run 8.0 {7 0.06}
} -returnCodes error -result {stage-1 code 6 at -0.412500 V in the search of stage-1 threshold 8}

test tester-margin-8 {comp1 noise of 1 mV rms costs under 0.3 mV of margin} -body {
    part::reset
    set part::offsets {5 0.020 20 -0.022}
    set part::input_noise 150e-6
    set part::comp1_noise 1e-3
    set thresholds [dict get [tester::run part::convert] thresholds]
    set errors [lmap {code side expected} {5 low 5.0 20 high 3.0 10 low 25.0} {
        expr {abs(1e3 * [dict get $thresholds $code $side] - $expected) < 0.3}
    }]
} -result {1 1 1}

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
    tester::bench_figures [file join $root model nominal.params] \
        [list 1 [file join $root model nominal.params]]
} -cleanup {
    array set env $saved
} -returnCodes error -result {SIGNOFF_DIR is not set}

test tester-bench-2 {the bench side needs parts to run on} -setup {
    set saved [array get env SIGNOFF_*]
    set env(SIGNOFF_DIR) [set env(SIGNOFF_HEADER) [set env(SIGNOFF_NETLIST) none]]
} -body {
    tester::bench_figures [file join $root model nominal.params] {}
} -cleanup {
    array unset env SIGNOFF_*
    array set env $saved
} -returnCodes error -result {no seeds to run the tester on: ''}

test tester-bench-3 {a part whose transitions cannot be found leaves the gain out and keeps the residues} -setup {
    set saved [array get env SIGNOFF_*]
    set folder [makeDirectory tester_bench_3]
    set env(SIGNOFF_DIR) $folder
    set env(SIGNOFF_HEADER) [set env(SIGNOFF_NETLIST) none]
} -body {
    set bad [makeFile "samp_gain 0.01\n" tester_bad.params]
    set figures [tester::bench_figures [file join $root model nominal.params] [list 3 $bad] \
        [lrepeat [llength [tester::residue_points]] 0.0]]
    list [dict exists $figures gain_error_pct] [dict exists $figures residue_error_mv] \
        [string match "seed 3: *" [lindex [dict get $figures failed] 0]]
} -cleanup {
    removeDirectory tester_bench_3
    array unset env SIGNOFF_*
    array set env $saved
} -result {0 1 1}

test tester-seed-1 {a part's recovered gain is held against its own DC-transfer gain} -setup {
    part::reset
    set folder [makeDirectory tester_seed_1]
} -body {
    set part [tester::seed_gain [list tclsh [file join $cases tester_fake_runner.tcl] ideal] \
        none.params $folder]
    list [format %.3f [dict get $part gain]] [format %.3f [dict get $part dc_gain]] \
        [expr {[dict get $part error_pct] < 0.01}] [dict get $part levels] [dict get $part conversions]
} -cleanup {
    removeDirectory tester_seed_1
} -result {8.000 8.000 1 512 2048}

test tester-seed-2 {the worst seed is picked in either order} -body {
    list [tester::worst_seed {3 {error_pct 0.01} 7 {error_pct 0.05}}] \
        [tester::worst_seed {7 {error_pct 0.05} 3 {error_pct 0.01}}]
} -result {7 7}

test tester-seed-3 {no seeds, no worst} -body {
    tester::worst_seed {}
} -returnCodes error -result {no seeds}

test tester-order-1 {each call converts in an order of its own, the same for the same call} -body {
    set first [tester::shuffled 8 1]
    list [lsort -integer $first] [expr {$first eq [tester::shuffled 8 1]}] \
        [expr {$first ne [tester::shuffled 8 2]}]
} -result {{0 1 2 3 4 5 6 7} 1 1}
