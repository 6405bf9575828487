source [file join [file dirname [file normalize [info script]]] lib measure.tcl]

# Transfer deck of the model bench: the whole converter of the convert benches converts a few
# inputs in test mode and in normal mode, and every comparator decision of both stages is
# compared with the model's on the same inputs.

namespace eval transfer {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable lsb 1.5625e-3
    variable period 400e-9
    variable first_start 50e-9

    # Test mode at stage-1 code 16 on stage-2 transitions 8 and 56 (the tester's gain
    # points), and normal mode at the centres of codes 256 and 257, above the stage-1
    # threshold at code 256. comp1 takes that decision second, after weight 16 decided low,
    # and its kickback has moved its threshold by about 2 LSB by then.
    variable forced_code 16
    variable gain_edges {8 56}
    variable threshold_code 256
    variable threshold_sides {0.5 1.5}

    # Decisions within 1 LSB of their threshold are compared by value, the others by their
    # output alone. Farther off the inputs differ by a share of the distance (1 to 3 % in
    # stage 2 at tt), since the comparator's input capacitance is not linear, and that moves
    # no code.
    variable window_lsb 1.0

    # The deck takes five whole-converter conversions, about 6.5 CPU-minutes, so the model
    # bench runs it at the typical corner and at the slow, cold one, where the residue
    # settles worst; its rows are judged there.
    variable corners {tt ss_cold}
}

# nominal transfer, volts at the input
proc transfer::level {code} {
    return [expr {-0.8 + 0.05 * ($code + 0.5)}]
}

proc transfer::transition_input {code boundary} {
    return [expr {[level $code] + ($boundary - 32) * 12.5e-3 / 8.0}]
}

# the test-mode points as the tester lists its residue points, {vin code}
proc transfer::test_points {} {
    variable forced_code
    variable gain_edges
    return [lmap boundary $gain_edges {list [transition_input $forced_code $boundary] $forced_code}]
}

# {vin test force_code} a judged conversion
proc transfer::points {} {
    variable threshold_code
    variable threshold_sides
    variable lsb
    set points [lmap point [test_points] {list [lindex $point 0] 1 [lindex $point 1]}]
    foreach side $threshold_sides {
        lappend points [list [expr {($threshold_code + $side) * $lsb - 0.8}] 0 0]
    }
    return $points
}

# the residues of the transistor run, one a judged conversion, for the tester's comparison
proc transfer::residues {folder count} {
    set log [measure::spice_log transfer [file join $folder run.log]]
    set records [lrange [read_run $log [expr {$count + 1}]] 1 end]
    return [lmap record $records {dict get $record residue}]
}

# deck

# steps of one source: the value of each conversion, the first repeated for the warm-up,
# changed 37.5 ns after the sampling instant of the conversion before
proc transfer::steps {values} {
    variable period
    variable first_start
    set values [concat [lrange $values 0 0] $values]
    set pairs [list 0 [lindex $values 0]]
    for {set index 1} {$index < [llength $values]} {incr index} {
        set previous [lindex $values [expr {$index - 1}]]
        set value [lindex $values $index]
        if {$value eq $previous} continue
        set change [expr {$first_start + 150e-9 + $period * ($index - 1)}]
        lappend pairs $change $previous [expr {$change + 1e-9}] $value
    }
    return [measure::pwl $pairs]
}

# the harness of the convert benches with test and each force_code bit on a source of its
# own, and the nodes that the decisions are read from saved
proc transfer::harness {} {
    variable root
    set text [measure::read_text [file join $root benches converter.spice]]
    set edits {
        {vtest test 0 0} {vtest test 0 $TEST}
        {vforce force 0 0} {vforce4 force4 0 $FORCE4
vforce3 force3 0 $FORCE3
vforce2 force2 0 $FORCE2
vforce1 force1 0 $FORCE1
vforce0 force0 0 $FORCE0}
        { test force force force force force } { test force4 force3 force2 force1 force0 }
        {save v(vinp) v(vinn)} {save v(xadc.top1p) v(xadc.top1n) v(xadc.top2p) v(xadc.top2n)
+ v(xadc.outp) v(xadc.outn) v(c1_out) v(c2_out) v(vinp) v(vinn)}
    }
    foreach {old new} $edits {
        set at [string first $old $text]
        if {$at < 0 || [string first $old $text [expr {$at + 1}]] >= 0} {
            error "benches/converter.spice does not hold '$old' exactly once"
        }
        set text [string replace $text $at [expr {$at + [string length $old] - 1}] $new]
    }
    return $text
}

proc transfer::deck {points header netlist} {
    variable root
    variable period
    variable first_start
    set conversions [expr {[llength $points] + 1}]
    set stop [expr {$first_start + $period * $conversions + 200e-9}]

    set plus {}
    set minus {}
    set tests {}
    foreach point $points {
        lassign $point vin test force
        lappend plus [format "{vcm%+.9g}" [expr {$vin / 2}]]
        lappend minus [format "{vcm%+.9g}" [expr {-$vin / 2}]]
        lappend tests [expr {$test ? "{vdd}" : 0}]
    }
    set harness [harness]
    set harness [string map [list {$TEST} [steps $tests]] $harness]
    for {set bit 4} {$bit >= 0} {incr bit -1} {
        set levels [lmap point $points {expr {([lindex $point 2] >> $bit) & 1 ? "{vdd}" : 0}}]
        set harness [string map [list "\$FORCE$bit" [steps $levels]] $harness]
    }
    set harness [string map [list {$ROOT/build/rtl/cahow_cosim.vvp} ./cosim.vvp {$ROOT} $root] \
        $harness]

    return "transfer: whole converter, decisions of both stages
.include $header
.include $netlist

vinp_src vinp_src 0 [steps $plus]
vinn_src vinn_src 0 [steps $minus]

$harness
.csparam conversions=$conversions
.include [file join $root benches model_transfer.inc]
.tran 1n [format %.5gn [expr {1e9 * $stop}]] 0 5n
.end
"
}

# the deck in its folder with its own copy of the logic, written but not run
proc transfer::prepare {folder points header netlist} {
    variable root
    measure::cosim_folder $folder $root
    measure::write_text [file join $folder run.sp] [deck $points $header $netlist]
    file delete [file join $folder run.log]
    return $folder
}

# records

proc transfer::check_number {value line} {
    if {![string is double -strict $value] || [string match -nocase *n* $value]} {
        error "garbled line: $line"
    }
    return $value
}

proc transfer::check_integer {value line} {
    if {![string is integer -strict $value]} {
        error "garbled line: $line"
    }
    return $value
}

# A record a conversion: vin, code, stage1, stage2, valid, residue, and for each stage the
# decisions in order as {top threshold scale bit}, with the top-plate difference and the
# threshold in volts and scale in volts of top-plate difference a volt at the input.
proc transfer::empty_record {} {
    return [dict create vin {} code {} stage1 {} stage2 {} valid {} residue {} c1 {} c2 {}]
}

# the records with an empty one at index if none is there
proc transfer::with_record {records index} {
    if {![dict exists $records $index]} {
        dict set records $index [empty_record]
    }
    return $records
}

proc transfer::add_decision {records index stage step value line} {
    set records [with_record $records $index]
    set decisions [dict get $records $index $stage]
    if {[llength $decisions] != $step} {
        error "decision out of order: $line"
    }
    dict set records $index $stage [concat $decisions [list $value]]
    return $records
}

# transistors: the conversion lines of conversions.inc and the lines of model_transfer.inc,
# each decision with a threshold of zero and a scale of one until it takes the model's
proc transfer::read_run {text count} {
    set records [dict create]
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        switch -- [lindex $fields 0] {
            conversion {
                if {[llength $fields] != 7} {
                    error "garbled line: $line"
                }
                lassign [lrange $fields 1 end] index vin code stage1 stage2 valid
                set index [check_integer [expr {int([check_number $index $line])}] $line]
                set records [with_record $records $index]
                if {[dict get $records $index code] ne ""} {
                    error "conversion $index printed twice"
                }
                dict set records $index vin [check_number $vin $line]
                foreach name {code stage1 stage2 valid} {
                    set value [check_number [set $name] $line]
                    if {$value != round($value)} {
                        error "garbled line: $line"
                    }
                    dict set records $index $name [expr {int($value)}]
                }
            }
            residue {
                if {[llength $fields] != 3} {
                    error "garbled line: $line"
                }
                set index [check_integer [lindex $fields 1] $line]
                set records [with_record $records $index]
                if {[dict get $records $index residue] ne ""} {
                    error "residue of conversion $index printed twice"
                }
                dict set records $index residue [check_number [lindex $fields 2] $line]
            }
            decision {
                if {[llength $fields] != 6} {
                    error "garbled line: $line"
                }
                lassign [lrange $fields 1 end] stage index step top bit
                if {$stage ni {1 2}} {
                    error "garbled line: $line"
                }
                check_integer $index $line
                check_integer $step $line
                check_number $top $line
                if {$bit ni {0 1}} {
                    error "garbled line: $line"
                }
                set records [add_decision $records $index c$stage $step \
                    [list $top 0.0 1.0 $bit] $line]
            }
        }
    }
    return [complete $records $count]
}

# model: the trace of +trace, whose samples are numbered from the reset; the listed
# conversions are the last count but one, as the runner converts one more after them
proc transfer::read_trace {text count} {
    set records [dict create]
    set samples {}
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} continue
        switch -- [lindex $fields 0] {
            sample {
                if {[llength $fields] != 3} {
                    error "garbled trace line: $line"
                }
                lappend samples [list [check_integer [lindex $fields 1] $line] \
                    [check_number [lindex $fields 2] $line]]
            }
            residue {
                if {[llength $fields] != 3} {
                    error "garbled trace line: $line"
                }
                set index [check_integer [lindex $fields 1] $line]
                set records [with_record $records $index]
                dict set records $index residue [check_number [lindex $fields 2] $line]
            }
            c1 - c2 {
                if {[llength $fields] != 7} {
                    error "garbled trace line: $line"
                }
                lassign [lrange $fields 1 end] index step top threshold scale bit
                check_integer $index $line
                check_integer $step $line
                foreach value [list $top $threshold $scale] {
                    check_number $value $line
                }
                if {$bit ni {0 1}} {
                    error "garbled trace line: $line"
                }
                if {$index < 0} continue
                set records [add_decision $records $index [lindex $fields 0] $step \
                    [list $top $threshold $scale $bit] $line]
            }
            default {
                error "garbled trace line: $line"
            }
        }
    }
    set first [expr {[llength $samples] - $count - 1}]
    if {$first < 0} {
        error "the trace holds [llength $samples] samples for $count conversions"
    }
    set listed [dict create]
    for {set index 0} {$index < $count} {incr index} {
        lassign [lindex $samples [expr {$first + $index}]] sample vin
        if {$sample != $first + $index} {
            error "samples of the trace out of order at sample $sample"
        }
        if {![dict exists $records $sample]} {
            error "no decisions for sample $sample of the trace"
        }
        dict set listed $index [dict merge [dict get $records $sample] [dict create vin $vin]]
    }
    return [complete $listed $count]
}

# every record from 0 to count - 1 with five and six decisions and a residue
proc transfer::complete {records count} {
    set list {}
    for {set index 0} {$index < $count} {incr index} {
        if {![dict exists $records $index]} {
            error "no record of conversion $index"
        }
        set record [dict get $records $index]
        if {[llength [dict get $record c1]] != 5 || [llength [dict get $record c2]] != 6} {
            error "conversion $index has [llength [dict get $record c1]] stage-1 and\
                [llength [dict get $record c2]] stage-2 decisions"
        }
        if {[dict get $record residue] eq ""} {
            error "conversion $index has no residue"
        }
        lappend list $record
    }
    return $list
}

# comparison

# distance of a decision's input from its threshold, volts at the converter's input
proc transfer::distance {decision} {
    lassign $decision top threshold scale
    if {$scale <= 0} {
        error "scale not positive: $scale"
    }
    return [expr {($top - $threshold) / $scale}]
}

# The decisions of a stage are compared in order. Where both lie within the window of their
# threshold the difference of their inputs counts. Where the decisions differ, each distance
# is first taken to the side of its own decision (an input on the other side counts as on
# the threshold), so that a clear decision taken the other way is an error and a decision
# on the threshold is not, and the rest of the stage follows other levels and is left out.
# A stage-1 decision taken the other way leaves out stage 2 as well.
# Returns {error decisions}: the largest error in volts at the input and the number compared.
proc transfer::compare_stage {model transistor window} {
    set worst 0.0
    set compared 0
    set split 0
    foreach a $model b $transistor {
        set da [distance $a]
        set db [distance $b]
        if {[lindex $a 3] != [lindex $b 3]} {
            set worst [expr {max($worst, abs([sided $da [lindex $a 3]] - [sided $db [lindex $b 3]]))}]
            incr compared
            set split 1
            break
        }
        if {abs($da) <= $window || abs($db) <= $window} {
            set worst [expr {max($worst, abs($da - $db))}]
            incr compared
        }
    }
    return [list $worst $compared $split]
}

proc transfer::sided {distance bit} {
    return [expr {$bit ? max($distance, 0.0) : min($distance, 0.0)}]
}

# largest error over the decisions of every conversion, in LSB at the input
proc transfer::code_error {model transistor} {
    variable lsb
    variable window_lsb
    if {[llength $model] != [llength $transistor] || [llength $model] == 0} {
        error "[llength $model] model conversions against [llength $transistor] transistor conversions"
    }
    set window [expr {$window_lsb * $lsb}]
    set worst 0.0
    set compared 0
    set rows {}
    foreach a $model b $transistor {
        if {abs([dict get $a vin] - [dict get $b vin]) > 1e-5} {
            error "model input [dict get $a vin] against [dict get $b vin]"
        }
        lassign [compare_stage [dict get $a c1] [dict get $b c1] $window] error1 count1 split
        set error2 0.0
        set count2 0
        if {!$split} {
            lassign [compare_stage [dict get $a c2] [dict get $b c2] $window] error2 count2
        }
        set worst [expr {max($worst, $error1, $error2)}]
        incr compared [expr {$count1 + $count2}]
        lappend rows [list [expr {$error1 / $lsb}] [expr {$error2 / $lsb}] $count1 $count2]
    }
    if {$compared == 0} {
        error "no decision lies within the window"
    }
    return [dict create error_lsb [expr {$worst / $lsb}] decisions $compared rows $rows]
}

# input of stage-2 transition boundary from the decision of a conversion that compares
# against it, as the decision's input less its distance from the threshold
proc transfer::transition {record boundary} {
    set step -1
    for {set bit 0} {$bit < 6} {incr bit} {
        if {($boundary >> $bit) & 1} {
            set step [expr {5 - $bit}]
            break
        }
    }
    if {$step <= 0} {
        error "stage-2 transition $boundary is not one that a decision compares against"
    }
    set decisions [dict get $record c2]
    for {set index 0} {$index < $step} {incr index} {
        if {[lindex $decisions $index 3] != (($boundary >> (5 - $index)) & 1)} {
            error "the conversion at [dict get $record vin] V does not compare against transition $boundary"
        }
    }
    return [expr {[dict get $record vin] - [distance [lindex $decisions $step]]}]
}

# transitions 8 and 56 of the forced code and their spacing, model and transistors, in LSB
proc transfer::spacing {model transistor} {
    variable lsb
    variable gain_edges
    lassign $gain_edges low high
    set result [dict create]
    foreach side {model transistor} records [list $model $transistor] {
        set lower [transition [lindex $records 0] $low]
        set upper [transition [lindex $records 1] $high]
        dict set result ${side}_low_v $lower
        dict set result ${side}_high_v $upper
        dict set result ${side}_lsb [expr {($upper - $lower) / $lsb}]
    }
    dict set result error_lsb [expr {[dict get $result transistor_lsb] - [dict get $result model_lsb]}]
    return $result
}

# runs

# the model on the same inputs with its decision trace
proc transfer::model_records {runner params points folder} {
    set stimulus [file join $folder transfer.stim]
    set trace [file join $folder transfer_trace.txt]
    set text ""
    foreach point $points {
        append text [format "%.9g %d %d\n" {*}$point]
    }
    measure::write_text $stimulus $text
    file delete $trace
    if {[catch {exec vvp -n $runner +model_params=$params +stimulus=$stimulus \
            +out=[file join $folder transfer_model.txt] +trace=$trace 2>@1} log]} {
        error "model run failed: [string range $log 0 2000]"
    }
    set records [read_trace [measure::read_text $trace] [llength $points]]
    set lines [split [string trim [measure::read_text [file join $folder transfer_model.txt]]] \n]
    if {[llength $lines] != [llength $points]} {
        error "the model wrote [llength $lines] conversions for [llength $points]"
    }
    set merged {}
    foreach record $records line $lines {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 7} {
            error "garbled model output line: $line"
        }
        foreach name {code stage1 stage2 valid} value [lrange $fields 2 5] {
            dict set record $name [check_integer $value $line]
        }
        lappend merged $record
    }
    return $merged
}

# transistor records without the warm-up conversion, each decision with the threshold and
# scale of the model's decision of the same conversion and step. comp1's threshold moves with
# the weights decided before, so it holds only as long as both have decided alike.
proc transfer::transistor_records {folder model} {
    set log [measure::spice_log transfer [file join $folder run.log]]
    set records [lrange [read_run $log [expr {[llength $model] + 1}]] 1 end]
    set adopted {}
    foreach record $records reference $model {
        foreach stage {c1 c2} {
            dict set record $stage [lmap decision [dict get $record $stage] \
                other [dict get $reference $stage] {
                    lreplace $decision 1 2 [lindex $other 1] [lindex $other 2]
                }]
        }
        lappend adopted $record
    }
    return $adopted
}

# analysis time that ngspice gives for the run, seconds
proc transfer::analysis_seconds {folder} {
    set log [measure::read_text [file join $folder run.log]]
    if {![regexp {Total analysis time \(seconds\) = (\S+)} $log -> seconds]} {
        error "no analysis time in [file join $folder run.log]"
    }
    return [measure::number $seconds "the analysis time"]
}

# the deck's table and figures, once the deck has run in folder
proc transfer::figures {runner params points folder} {
    variable lsb
    set model [model_records $runner $params $points $folder]
    set transistor [transistor_records $folder $model]
    set errors [code_error $model $transistor]
    set spacing [spacing $model $transistor]

    set channel [open [file join $folder transfer.txt] w]
    puts $channel "# vin_v test force code_model code_transistor residue_model_v residue_transistor_v\
        stage1_error_lsb stage2_error_lsb"
    foreach point $points a $model b $transistor row [dict get $errors rows] {
        lassign $point vin test force
        puts $channel [format "%+.6f %d %2d %4d %4d %+.6f %+.6f %.4f %.4f" $vin $test $force \
            [dict get $a code] [dict get $b code] [dict get $a residue] \
            [dict get $b residue] [lindex $row 0] [lindex $row 1]]
    }
    puts $channel "# decisions: conversion stage step, distance from the threshold in volts at the input\
        and output, model and transistors"
    set index 0
    foreach a $model b $transistor {
        foreach stage {c1 c2} {
            set step 0
            foreach x [dict get $a $stage] y [dict get $b $stage] {
                puts $channel [format "%d %s %d %+.6e %+.6e %d %d" $index $stage $step \
                    [distance $x] [distance $y] [lindex $x 3] [lindex $y 3]]
                incr step
            }
        }
        incr index
    }
    puts $channel [format "# transitions %d and %d: model %.6f %.6f V, transistors %.6f %.6f V" \
        {*}$::transfer::gain_edges \
        [dict get $spacing model_low_v] [dict get $spacing model_high_v] \
        [dict get $spacing transistor_low_v] [dict get $spacing transistor_high_v]]
    close $channel

    set residues [lmap a $model b $transistor {list [dict get $a residue] [dict get $b residue]}]
    return [dict create code_error_lsb [dict get $errors error_lsb] \
        decisions [dict get $errors decisions] \
        spacing_model_lsb [dict get $spacing model_lsb] \
        spacing_transistor_lsb [dict get $spacing transistor_lsb] \
        spacing_error_lsb [dict get $spacing error_lsb] residues $residues]
}
