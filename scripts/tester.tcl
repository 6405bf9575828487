# The converter is reached through a callback, a command prefix that takes a list of
# {vin test force_code} and returns {code stage1 stage2 valid} for each.

namespace eval tester {
    # nominal transfer, volts at the input unless named as residue
    variable full_scale 0.8
    variable stage1_step 0.05
    variable residue_step 12.5e-3
    variable nominal_gain 8.0
    variable stage2_codes 64
    variable top_stage1 31

    # test mode: stage-2 transitions 8 and 56 lie 48 codes (75 mV) apart. Steps of 25 uV
    # place each transition within 12.5 uV, so the two together leave at most 25 uV of
    # 75 mV, 0.033 % of gain and a fifteenth of the 0.5 % that the gain must be known to.
    # The count also averages the input noise, 150 uV rms, to about 50 uV a transition.
    variable gain_edges {8 56}
    variable gain_step 25e-6
    variable gain_half_width 2e-3

    # thresholds, with test low
    # The window reaches 6 mV either side, so that beyond the 1 mV rms of comp1 noise
    # each side keeps more than one stage-2 step of conversions clear of the threshold.
    variable search_half_width 40e-3
    variable search_rounds 6
    variable margin_step 50e-6
    variable margin_half_width 6e-3

    variable retries 6
    variable conversions 0
}

proc tester::level {code} {
    variable full_scale
    variable stage1_step
    return [expr {-$full_scale + $stage1_step * ($code + 0.5)}]
}

proc tester::threshold {code} {
    variable full_scale
    variable stage1_step
    return [expr {-$full_scale + $stage1_step * $code}]
}

# input that puts the nominal residue of a stage-1 code on a stage-2 transition
proc tester::transition_input {code boundary} {
    variable residue_step
    variable nominal_gain
    variable stage2_codes
    return [expr {[level $code]
        + ($boundary - $stage2_codes / 2) * $residue_step / $nominal_gain}]
}

proc tester::convert {callback inputs} {
    variable conversions
    variable stage2_codes
    variable top_stage1
    set results [{*}$callback $inputs]
    if {[llength $results] != [llength $inputs]} {
        error "[llength $results] results for [llength $inputs] conversions"
    }
    foreach result $results input $inputs {
        if {[llength $result] != 4} {
            error "garbled result '$result' at input '$input'"
        }
        foreach value $result {
            if {![string is integer -strict $value]} {
                error "garbled result '$result' at input '$input'"
            }
        }
        lassign $result code stage1 stage2 valid
        if {$valid != 1} {
            error "no valid code at input '$input'"
        }
        if {$stage1 < 0 || $stage1 > $top_stage1 || $stage2 < 0 || $stage2 >= $stage2_codes} {
            error "stage code out of range in '$result' at input '$input'"
        }
    }
    incr conversions [llength $inputs]
    return $results
}

proc tester::ramp {centre half_width step} {
    set count [expr {int(round(2.0 * $half_width / $step))}]
    set start [expr {$centre - 0.5 * $count * $step}]
    set inputs {}
    for {set index 0} {$index <= $count} {incr index} {
        lappend inputs [expr {$start + $index * $step}]
    }
    return $inputs
}

# transition on a ramp of equal steps, from the count of values below the boundary
proc tester::edge {inputs values boundary} {
    if {[llength $inputs] < 2 || [llength $inputs] != [llength $values]} {
        error "no ramp to find transition $boundary on"
    }
    if {[lindex $values 0] >= $boundary || [lindex $values end] < $boundary} {
        error "ramp from [lindex $inputs 0] to [lindex $inputs end] does not cross $boundary"
    }
    set step [expr {([lindex $inputs end] - [lindex $inputs 0]) / ([llength $inputs] - 1)}]
    set below 0
    foreach value $values {
        if {$value < $boundary} {
            incr below
        }
    }
    return [expr {[lindex $inputs 0] + ($below - 0.5) * $step}]
}

# boundary nearest the middle of the values
proc tester::balanced_boundary {values} {
    set best ""
    set best_split 0
    set lowest [tcl::mathfunc::min {*}$values]
    set highest [tcl::mathfunc::max {*}$values]
    for {set boundary [expr {$lowest + 1}]} {$boundary <= $highest} {incr boundary} {
        set below 0
        foreach value $values {
            if {$value < $boundary} {
                incr below
            }
        }
        set split [expr {min($below, [llength $values] - $below)}]
        if {$split > $best_split} {
            set best $boundary
            set best_split $split
        }
    }
    if {$best_split < 4} {
        error "no stage-2 transition inside the ramp"
    }
    return $best
}

# input still to go past a ramp that missed, from the stage-2 codes between its end and
# the transition; a stage-1 ramp moves by its own width alone
proc tester::shortfall {field upper lower} {
    variable residue_step
    variable nominal_gain
    if {$field ne "stage2"} {
        return 0.0
    }
    return [expr {max(0, $upper - $lower - 0.5) * $residue_step / $nominal_gain}]
}

# one ramp a task {key centre test force field boundary}, moved where it missed
proc tester::locate {callback tasks half_width step} {
    variable retries
    set found [dict create]
    for {set round 0} {[llength $tasks] > 0} {incr round} {
        if {$round > $retries} {
            error "no transition found for [lmap task $tasks {lindex $task 0}]"
        }
        set batch {}
        set ramps [dict create]
        foreach task $tasks {
            lassign $task key centre test force
            set inputs [ramp $centre $half_width $step]
            dict set ramps $key $inputs
            foreach vin $inputs {
                lappend batch [list $vin $test $force]
            }
        }
        set results [convert $callback $batch]

        set missed {}
        set offset 0
        foreach task $tasks {
            lassign $task key centre test force field boundary
            set inputs [dict get $ramps $key]
            set count [llength $inputs]
            set own [lrange $results $offset [expr {$offset + $count - 1}]]
            incr offset $count
            set column [expr {$field eq "stage1" ? 1 : 2}]
            set values [lmap result $own {lindex $result $column}]
            if {[lindex $values 0] >= $boundary} {
                lappend missed [lreplace $task 1 1 [expr {$centre - $half_width
                    - [shortfall $field [lindex $values 0] $boundary]}]]
            } elseif {[lindex $values end] < $boundary} {
                lappend missed [lreplace $task 1 1 [expr {$centre + $half_width
                    + [shortfall $field $boundary [lindex $values end]]}]]
            } else {
                dict set found $key [list [edge $inputs $values $boundary] $inputs $own]
            }
        }
        set tasks $missed
    }
    return $found
}

# gain of each forced code from stage-2 transitions 8 and 56
# The mean over the codes is reported, since one amplifier serves them all.
proc tester::gain_test {callback} {
    variable top_stage1
    variable gain_edges
    variable gain_step
    variable gain_half_width
    variable residue_step
    variable nominal_gain

    # coarse: two corrections from the stage-2 code at the guess
    set guesses [dict create]
    for {set code 0} {$code <= $top_stage1} {incr code} {
        foreach boundary $gain_edges {
            dict set guesses [list $code $boundary] [transition_input $code $boundary]
        }
    }
    for {set pass 0} {$pass < 2} {incr pass} {
        set batch {}
        dict for {key vin} $guesses {
            lappend batch [list $vin 1 [lindex $key 0]]
        }
        set results [convert $callback $batch]
        foreach {key vin} $guesses result $results {
            set stage2 [lindex $result 2]
            set boundary [lindex $key 1]
            dict set guesses $key [expr {$vin
                + ($boundary - $stage2 - 0.5) * $residue_step / $nominal_gain}]
        }
    }

    # fine ramps
    set tasks {}
    dict for {key vin} $guesses {
        lappend tasks [list $key $vin 1 [lindex $key 0] stage2 [lindex $key 1]]
    }
    set found [locate $callback $tasks $gain_half_width $gain_step]

    lassign $gain_edges low high
    set codes [dict create]
    set sum 0.0
    for {set code 0} {$code <= $top_stage1} {incr code} {
        set low_input [lindex [dict get $found [list $code $low]] 0]
        set high_input [lindex [dict get $found [list $code $high]] 0]
        set gain [expr {($high - $low) * $residue_step / ($high_input - $low_input)}]
        dict set codes $code [dict create gain $gain low $low_input high $high_input]
        set sum [expr {$sum + $gain}]
    }
    return [dict create gain [expr {$sum / ($top_stage1 + 1)}] codes $codes found $found]
}

# margins below and above one threshold, volts at the input
# Each side takes a stage-2 transition from the conversions clear of comparator noise and
# carries the stage-2 code from there to the threshold along the recovered gain.
proc tester::threshold_margins {code position inputs results gain} {
    variable residue_step
    variable stage2_codes
    set codes_per_volt [expr {$gain / $residue_step}]

    set first_high -1
    set last_low -1
    for {set index 0} {$index < [llength $results]} {incr index} {
        set stage1 [lindex $results $index 1]
        if {$stage1 != $code - 1 && $stage1 != $code} {
            error "stage-1 code $stage1 on the ramp across threshold $code"
        }
        if {$stage1 == $code && $first_high < 0} {
            set first_high $index
        }
        if {$stage1 == $code - 1} {
            set last_low $index
        }
    }

    set low_inputs [lrange $inputs 0 [expr {$first_high - 1}]]
    set low_values [lmap result [lrange $results 0 [expr {$first_high - 1}]] {lindex $result 2}]
    set high_inputs [lrange $inputs [expr {$last_low + 1}] end]
    set high_values [lmap result [lrange $results [expr {$last_low + 1}] end] {lindex $result 2}]
    foreach side {low high} {
        if {[llength [set ${side}_values]] < 8} {
            error "too few conversions clear of threshold $code on its $side side"
        }
    }

    set boundary [balanced_boundary $low_values]
    set at [expr {$boundary + ($position - [edge $low_inputs $low_values $boundary]) * $codes_per_volt}]
    set low [expr {($stage2_codes - $at) / $codes_per_volt}]

    set boundary [balanced_boundary $high_values]
    set at [expr {$boundary + ($position - [edge $high_inputs $high_values $boundary]) * $codes_per_volt}]
    set high [expr {$at / $codes_per_volt}]
    return [list $low $high]
}

# stage-1 thresholds and their margins, with test low
proc tester::margin_test {callback gain} {
    variable top_stage1
    variable search_half_width
    variable search_rounds
    variable margin_step
    variable margin_half_width

    # bisection
    set low [dict create]
    set high [dict create]
    for {set code 1} {$code <= $top_stage1} {incr code} {
        dict set low $code [expr {[threshold $code] - $search_half_width}]
        dict set high $code [expr {[threshold $code] + $search_half_width}]
    }
    set batch {}
    for {set code 1} {$code <= $top_stage1} {incr code} {
        lappend batch [list [dict get $low $code] 0 0] [list [dict get $high $code] 0 0]
    }
    set results [convert $callback $batch]
    for {set code 1} {$code <= $top_stage1} {incr code} {
        set below [lindex $results [expr {2 * ($code - 1)}] 1]
        set above [lindex $results [expr {2 * ($code - 1) + 1}] 1]
        if {$below >= $code || $above < $code} {
            error "threshold $code lies beyond [format %.0f [expr {1e3 * $search_half_width}]] mV of its place"
        }
    }
    for {set round 0} {$round < $search_rounds} {incr round} {
        set batch {}
        for {set code 1} {$code <= $top_stage1} {incr code} {
            lappend batch [list [expr {0.5 * ([dict get $low $code] + [dict get $high $code])}] 0 0]
        }
        set results [convert $callback $batch]
        for {set code 1} {$code <= $top_stage1} {incr code} {
            set vin [lindex $batch [expr {$code - 1}] 0]
            if {[lindex $results [expr {$code - 1}] 1] >= $code} {
                dict set high $code $vin
            } else {
                dict set low $code $vin
            }
        }
    }

    # fine ramps, centred again once on the threshold if a side came out short
    set tasks {}
    for {set code 1} {$code <= $top_stage1} {incr code} {
        set centre [expr {0.5 * ([dict get $low $code] + [dict get $high $code])}]
        lappend tasks [list $code $centre 0 0 stage1 $code]
    }
    set thresholds [dict create]
    for {set pass 0} {[llength $tasks] > 0} {incr pass} {
        set found [locate $callback $tasks $margin_half_width $margin_step]
        set again {}
        foreach task $tasks {
            set code [lindex $task 0]
            lassign [dict get $found $code] position inputs results
            if {[catch {threshold_margins $code $position $inputs $results $gain} margins]} {
                if {$pass > 0} {
                    error "threshold $code: $margins"
                }
                lappend again [lreplace $task 1 1 $position]
                continue
            }
            lassign $margins low_margin high_margin
            dict set thresholds $code [dict create position $position \
                low $low_margin high $high_margin margin [expr {min($low_margin, $high_margin)}]]
        }
        set tasks $again
    }

    set worst [worst_threshold $thresholds]
    return [dict create thresholds $thresholds worst $worst \
        margin [dict get $thresholds $worst margin]]
}

# threshold with the least margin
proc tester::worst_threshold {thresholds} {
    set worst ""
    dict for {code figures} $thresholds {
        if {$worst eq "" || [dict get $figures margin] < [dict get $thresholds $worst margin]} {
            set worst $code
        }
    }
    if {$worst eq ""} {
        error "no thresholds"
    }
    return $worst
}

proc tester::run {callback} {
    variable conversions
    set conversions 0
    set gain [gain_test $callback]
    set margins [margin_test $callback [dict get $gain gain]]
    return [dict create gain [dict get $gain gain] codes [dict get $gain codes] \
        thresholds [dict get $margins thresholds] worst [dict get $margins worst] \
        margin [dict get $margins margin] conversions $conversions]
}

# runs on the model and against the transistors, for the model bench
source [file join [file dirname [file dirname [file normalize [info script]]]] benches tester_model.tcl]
