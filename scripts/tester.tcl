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

    # test mode: stage-2 transitions 8 and 56, 75 mV apart at the input
    # A coarse level reads the stage-2 code to come within a code of the transition, and
    # seven halvings from one code either side leave 12 uV without noise. A clipped code
    # moves the level by 7.5 codes at most, and a part with one stage-1 weight a unit off
    # takes five coarse levels, so eight are allowed.
    variable gain_edges {8 56}
    variable gain_conversions 4
    variable gain_rounds 7
    variable gain_tries 8

    # thresholds, with test low
    # The first window is the redundancy. A threshold beyond it is searched in the window
    # next to it, so that it gives a negative margin, and it is not found past 50 mV.
    variable threshold_conversions 16
    variable threshold_rounds 10
    variable threshold_half_width 25e-3
    variable threshold_limit 50e-3

    variable conversions 0
    variable levels 0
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

proc tester::code_step {} {
    variable residue_step
    variable nominal_gain
    return [expr {$residue_step / $nominal_gain}]
}

proc tester::millivolts {volts} {
    return [format %.1f [expr {1e3 * $volts}]]
}

proc tester::fraction_above {values boundary} {
    if {[llength $values] == 0} {
        error "no conversions at a level"
    }
    set above 0
    foreach value $values {
        if {$value >= $boundary} {
            incr above
        }
    }
    return [expr {double($above) / [llength $values]}]
}

# each input converted count times, in one batch; the results of each input as a list
proc tester::levels_of {callback inputs count} {
    variable levels
    set batch {}
    foreach input $inputs {
        lappend batch {*}[lrepeat $count $input]
    }
    set results [convert $callback $batch]
    incr levels [llength $inputs]
    set groups {}
    for {set offset 0} {$offset < [llength $results]} {incr offset $count} {
        lappend groups [lrange $results $offset [expr {$offset + $count - 1}]]
    }
    return $groups
}

# Every task is searched by successive halving, all of them side by side in one batch a
# round. A task is a dict of key, name, test, force, field (stage1 or stage2), boundary,
# centre and half_width of its first window, limit (the farthest the transition may lie
# from that centre) and check (empty, or a command given the task, the level and the
# field's values there).
# Each level moves the next by the step times one less twice the fraction of conversions
# at or above the boundary. Where all of them agree this is plain halving; inside the noise
# the move is in proportion to the fraction, and the last move gives the transition.
proc tester::search {callback tasks rounds count} {
    set found [dict create]
    set active {}
    foreach task $tasks {
        dict set task window [dict get $task centre]
        dict set task at [dict get $task centre]
        lappend active $task
    }

    while {[llength $active] > 0} {
        for {set round 1} {$round <= $rounds} {incr round} {
            set inputs [lmap task $active {
                list [dict get $task at] [dict get $task test] [dict get $task force]
            }]
            set moved {}
            foreach task $active own [levels_of $callback $inputs $count] {
                set column [expr {[dict get $task field] eq "stage1" ? 1 : 2}]
                set values [lmap result $own {lindex $result $column}]
                if {[dict get $task check] ne ""} {
                    {*}[dict get $task check] $task [dict get $task at] $values
                }
                set above [fraction_above $values [dict get $task boundary]]
                set step [expr {[dict get $task half_width] / 2.0 ** $round}]
                dict set task at [expr {[dict get $task at] + $step * (1 - 2 * $above)}]
                lappend moved $task
            }
            set active $moved
        }

        # a walk that ends at its window's end goes on in the window beyond
        set again {}
        foreach task $active {
            set window [dict get $task window]
            set half_width [dict get $task half_width]
            set distance [expr {[dict get $task at] - $window}]
            if {abs($distance) < $half_width * (1 - 2.0 ** (1 - $rounds))} {
                dict set found [dict get $task key] [dict get $task at]
                continue
            }
            set window [expr {$window + ($distance > 0 ? $half_width : -$half_width)}]
            if {abs($window - [dict get $task centre]) + $half_width
                    > [dict get $task limit] * (1 + 1e-9)} {
                error "[dict get $task name] not found within\
                    [millivolts [dict get $task limit]] mV of its expected place"
            }
            dict set task window $window
            dict set task at $window
            lappend again $task
        }
        set active $again
    }
    return $found
}

# Coarse levels of the gain step: the mean stage-2 code read at a level moves the level
# onto the transition, until a level reads within one code of it. guesses holds the first
# level of each {code boundary}.
proc tester::coarse {callback guesses count tries} {
    set pending [dict keys $guesses]
    set means [dict create]
    for {set try 0} {[llength $pending] > 0} {incr try} {
        if {$try == $tries} {
            lassign [lindex $pending 0] code boundary
            error "stage-2 transition $boundary of forced code $code not found: stage-2 code\
                [format %.2f [dict get $means [lindex $pending 0]]] after $tries levels"
        }
        set inputs [lmap key $pending {list [dict get $guesses $key] 1 [lindex $key 0]}]
        set still {}
        foreach key $pending own [levels_of $callback $inputs $count] {
            set sum 0.0
            foreach result $own {
                set sum [expr {$sum + [lindex $result 2]}]
            }
            set mean [expr {$sum / $count}]
            dict set means $key $mean
            set away [expr {[lindex $key 1] - 0.5 - $mean}]
            dict set guesses $key [expr {[dict get $guesses $key] + $away * [code_step]}]
            if {abs($away) > 1} {
                lappend still $key
            }
        }
        set pending $still
    }
    return $guesses
}

# gain of each forced code from stage-2 transitions 8 and 56
# The mean over the codes is reported, since one amplifier serves them all.
proc tester::gain_test {callback} {
    variable top_stage1
    variable gain_edges
    variable gain_conversions
    variable gain_rounds
    variable gain_tries
    variable residue_step

    set guesses [dict create]
    for {set code 0} {$code <= $top_stage1} {incr code} {
        foreach boundary $gain_edges {
            dict set guesses [list $code $boundary] [transition_input $code $boundary]
        }
    }
    set guesses [coarse $callback $guesses $gain_conversions $gain_tries]

    set tasks {}
    dict for {key vin} $guesses {
        lassign $key code boundary
        lappend tasks [dict create key $key name "stage-2 transition $boundary of forced code $code" \
            test 1 force $code field stage2 boundary $boundary centre $vin \
            half_width [code_step] limit [expr {2 * [code_step]}] check {}]
    }
    set found [search $callback $tasks $gain_rounds $gain_conversions]

    lassign $gain_edges low high
    set codes [dict create]
    set sum 0.0
    for {set code 0} {$code <= $top_stage1} {incr code} {
        set low_input [dict get $found [list $code $low]]
        set high_input [dict get $found [list $code $high]]
        set gain [expr {($high - $low) * $residue_step / ($high_input - $low_input)}]
        dict set codes $code [dict create gain $gain low $low_input high $high_input]
        set sum [expr {$sum + $gain}]
    }
    return [dict create gain [expr {$sum / ($top_stage1 + 1)}] codes $codes]
}

# inputs at which a forced code's stage-2 code would leave its range (0 and 64), carried
# out from its transitions 8 and 56
proc tester::range_ends {figures} {
    variable gain_edges
    variable stage2_codes
    lassign $gain_edges first last
    set low [dict get $figures low]
    set per_code [expr {([dict get $figures high] - $low) / ($last - $first)}]
    return [list [expr {$low - $first * $per_code}] \
        [expr {$low + ($stage2_codes - $first) * $per_code}]]
}

# only the codes either side of a threshold may come up in its search
proc tester::neighbours {task vin values} {
    set code [dict get $task boundary]
    foreach value $values {
        if {$value != $code - 1 && $value != $code} {
            error "stage-1 code $value at [format %+.6f $vin] V in the search of stage-1\
                threshold $code"
        }
    }
}

# stage-1 thresholds, with test low, and the margin each leaves either side
# Below a threshold the part converts as forced code - 1 does, above it as the code itself,
# so each side's margin is the distance to where that forced code leaves the stage-2 range.
proc tester::margin_test {callback codes} {
    variable top_stage1
    variable threshold_conversions
    variable threshold_rounds
    variable threshold_half_width
    variable threshold_limit

    set tasks {}
    for {set code 1} {$code <= $top_stage1} {incr code} {
        lappend tasks [dict create key $code name "stage-1 threshold $code" test 0 force 0 \
            field stage1 boundary $code centre [threshold $code] \
            half_width $threshold_half_width limit $threshold_limit check tester::neighbours]
    }
    set found [search $callback $tasks $threshold_rounds $threshold_conversions]

    set thresholds [dict create]
    for {set code 1} {$code <= $top_stage1} {incr code} {
        set position [dict get $found $code]
        set top [lindex [range_ends [dict get $codes [expr {$code - 1}]]] 1]
        set bottom [lindex [range_ends [dict get $codes $code]] 0]
        set low [expr {$top - $position}]
        set high [expr {$position - $bottom}]
        dict set thresholds $code [dict create position $position low $low high $high \
            margin [expr {min($low, $high)}]]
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
    variable levels
    set conversions 0
    set levels 0
    set gain [gain_test $callback]
    set margins [margin_test $callback [dict get $gain codes]]
    return [dict create gain [dict get $gain gain] codes [dict get $gain codes] \
        thresholds [dict get $margins thresholds] worst [dict get $margins worst] \
        margin [dict get $margins margin] levels $levels conversions $conversions]
}

# runs on the model and against the transistors, for the model bench
source [file join [file dirname [file dirname [file normalize [info script]]]] benches tester_model.tcl]
