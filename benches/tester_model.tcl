source [file join [file dirname [file normalize [info script]]] lib measure.tcl]

# sourced by scripts/tester.tcl; the model bench calls tester::bench_figures

namespace eval tester {
    variable residue_codes {0 8 15 16 31}
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable model_rows {}
    variable residue_repeats 64
    variable residue_warmup 1
    variable period 400e-9
    variable model_calls 0
}

# callback on the model's batch runner
proc tester::model_callback {command params folder} {
    return [list tester::model_convert $command $params $folder]
}

# The runner starts its noise draws afresh in every run, so each call converts its list in
# an order of its own and puts the results back. In the order given, a level would meet
# the same draws in every round of a search.
proc tester::model_convert {command params folder inputs} {
    variable model_rows
    variable model_calls
    set order [shuffled [llength $inputs] [incr model_calls]]
    set ordered [lmap index $order {lindex $inputs $index}]
    set stimulus [file join $folder tester_stimulus.txt]
    set output [file join $folder tester_model_out.txt]
    set channel [open $stimulus w]
    foreach input $ordered {
        lassign $input vin test force
        puts $channel [format "%.9g %d %d" $vin $test $force]
    }
    close $channel
    file delete $output

    if {[catch {exec {*}$command +model_params=$params +stimulus=$stimulus +out=$output \
            2>@1} log]} {
        error "model run failed: [string range $log 0 2000]"
    }
    set rows [lrepeat [llength $inputs] {}]
    foreach row [read_model_output $output $ordered] index $order {
        lset rows $index $row
    }
    foreach row $rows input $inputs {
        lappend model_rows [concat [lrange $input 1 2] $row]
    }
    return [lmap row $rows {lrange $row 2 5}]
}

# the same permutation of 0 to count - 1 for the same seed
proc tester::shuffled {count seed} {
    set order [lseq_indices $count]
    set state [expr {(2654435761 * $seed) % 4294967296}]
    for {set index [expr {$count - 1}]} {$index > 0} {incr index -1} {
        set state [expr {(1664525 * $state + 1013904223) % 4294967296}]
        set other [expr {($state >> 8) % ($index + 1)}]
        set swap [lindex $order $index]
        lset order $index [lindex $order $other]
        lset order $other $swap
    }
    return $order
}

# runner output, {index vin code stage1 stage2 valid residue} a conversion
proc tester::read_model_output {path inputs} {
    if {![file exists $path]} {
        error "the model wrote no output $path"
    }
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {[llength $lines] != [llength $inputs] || [lindex $lines 0] eq ""} {
        error "the model wrote [llength $lines] lines for [llength $inputs] conversions"
    }
    set rows {}
    foreach line $lines input $inputs index [lseq_indices [llength $inputs]] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 7} {
            error "garbled model output line: $line"
        }
        foreach position {0 2 3 4 5} {
            if {![string is integer -strict [lindex $fields $position]]} {
                error "garbled model output line: $line"
            }
        }
        foreach position {1 6} {
            if {![string is double -strict [lindex $fields $position]]
                    || [string match -nocase *n* [lindex $fields $position]]} {
                error "garbled model output line: $line"
            }
        }
        if {[lindex $fields 0] != $index
                || abs([lindex $fields 1] - [lindex $input 0]) > 1e-6} {
            error "model output out of step with its stimulus at line: $line"
        }
        lappend rows $fields
    }
    return $rows
}

proc tester::lseq_indices {count} {
    set indices {}
    for {set index 0} {$index < $count} {incr index} {
        lappend indices $index
    }
    return $indices
}

# DC-transfer gain: residue slope at each forced code, mean over the codes
proc tester::dc_gain {rows} {
    set sums [dict create]
    foreach row $rows {
        lassign $row test force index vin code stage1 stage2 valid residue
        if {$test != 1} continue
        dict lappend sums $force [list $vin $residue]
    }
    if {[dict size $sums] == 0} {
        error "no test-mode conversions to take the DC-transfer gain from"
    }
    set total 0.0
    dict for {force points} $sums {
        set slope [slope $points]
        set total [expr {$total + abs($slope)}]
    }
    return [expr {$total / [dict size $sums]}]
}

proc tester::slope {points} {
    set count [llength $points]
    set mean_x 0.0
    set mean_y 0.0
    foreach point $points {
        lassign $point x y
        set mean_x [expr {$mean_x + $x / $count}]
        set mean_y [expr {$mean_y + $y / $count}]
    }
    set sxx 0.0
    set sxy 0.0
    foreach point $points {
        lassign $point x y
        set sxx [expr {$sxx + ($x - $mean_x) ** 2}]
        set sxy [expr {$sxy + ($x - $mean_x) * ($y - $mean_y)}]
    }
    if {$count < 2 || $sxx == 0} {
        error "no spread of inputs to take a slope from"
    }
    return [expr {$sxy / $sxx}]
}

# The transistor deck runs the nominal stage-2 transitions 8 and 56 of five forced codes,
# where the tester's gain step starts: both ends of the array (all bits low and all
# high), both sides of the MSB carry (15 and 16) and code 8, whose weight 8 moves alone.
# All 64 such points would take about 15 minutes of one thread at tt, against under 3
# minutes for these 10, so every code is run by make model-residue instead.
proc tester::residue_points {} {
    variable residue_codes
    set points {}
    foreach code $residue_codes {
        foreach boundary $::tester::gain_edges {
            lappend points [list [transition_input $code $boundary] $code]
        }
    }
    return $points
}

# logic source high between pairs of times
proc tester::pulses {intervals} {
    if {[llength $intervals] == 0} {
        return 0
    }
    set pairs {0 0}
    foreach {rise fall} $intervals {
        lappend pairs $rise 0 [expr {$rise + 0.1e-9}] "{vdd}" $fall "{vdd}" [expr {$fall + 0.1e-9}] 0
    }
    return [measure::pwl $pairs]
}

# real sequence, P0 of the first conversion at time zero
proc tester::residue_deck {points header netlist} {
    variable root
    variable period
    variable residue_warmup
    set conversions [concat [lrepeat $residue_warmup [lindex $points 0]] $points]

    set input [list 0 [lindex $conversions 0 0]]
    set smp {}
    set amp {}
    set clock {}
    set sets [dict create]
    set bits [dict create]
    set previous [lindex $conversions 0 0]
    set start 0.0
    foreach conversion $conversions {
        lassign $conversion vin code

        # input 37.5 ns after the sampling instant before
        set change [expr {$start - $period + 150e-9}]
        if {$vin != $previous && $change > 0} {
            lappend input $change $previous [expr {$change + 1e-9}] $vin
        }
        set previous $vin

        # smp from P0 to P4 falling, amp from P10 to P15
        lappend smp [expr {$start + 12.5e-9}] [expr {$start + 112.5e-9}]
        lappend amp [expr {$start + 250e-9}] [expr {$start + 400e-9}]

        # comp1 clocked in P5 to P9, each bit set at its falling edge, cleared at P1 falling
        for {set bit 4} {$bit >= 0} {incr bit -1} {
            set rise [expr {$start + 125e-9 + 25e-9 * (4 - $bit)}]
            lappend clock $rise [expr {$rise + 12.5e-9}]
            set clear [expr {$start + $period + 37.5e-9}]
            dict lappend sets $bit [expr {$rise + 12.5e-9}] $clear
            if {($code >> $bit) & 1} {
                dict lappend bits $bit [expr {$rise + 12.5e-9}] $clear
            }
        }
        set start [expr {$start + $period}]
    }
    set plus {}
    set minus {}
    foreach {time vin} $input {
        lappend plus $time [format "{vcm%+.9g}" [expr {$vin / 2}]]
        lappend minus $time [format "{vcm%+.9g}" [expr {-$vin / 2}]]
    }

    set deck "tester_residue: stage-1 residue at the tester's test-mode points\n"
    append deck ".include $header\n.include $netlist\n"
    append deck ".include [file join $root cells cahow_analog.spice]\n\n"
    append deck "vinp_src vinp_src 0 [measure::pwl $plus]\n"
    append deck "vinn_src vinn_src 0 [measure::pwl $minus]\n"
    append deck "vsmp smp 0 [pulses $smp]\n"
    append deck "vamp amp 0 [pulses $amp]\n"
    append deck "vc1 c1_clk 0 [pulses $clock]\n"
    for {set bit 4} {$bit >= 0} {incr bit -1} {
        append deck "vset$bit set$bit 0 [pulses [dict get $sets $bit]]\n"
        set intervals [expr {[dict exists $bits $bit] ? [dict get $bits $bit] : {}}]
        append deck "vbit$bit bit$bit 0 [pulses $intervals]\n"
    }
    append deck "\n.csparam points=[llength $points] warmup=$residue_warmup\n"
    append deck ".include [file join $root benches tester_residue.inc]\n"
    append deck [format ".tran 1n %.1fn 0 5n\n.end\n" [expr {1e9 * $start}]]
    return $deck
}

# residues of the deck's point lines, exactly count of them
proc tester::read_points {path count} {
    if {![file exists $path]} {
        error "no transistor log $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set residues {}
    foreach line [split $text \n] {
        if {![regexp {^point\M} $line]} continue
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 3 || [lindex $fields 1] ne [llength $residues]} {
            error "garbled point line: $line"
        }
        set value [lindex $fields 2]
        if {![string is double -strict $value] || [string match -nocase *n* $value]
                || abs($value) > 1.8} {
            error "garbled point line: $line"
        }
        lappend residues $value
    }
    if {[llength $residues] != $count} {
        error "[llength $residues] of $count points in $path"
    }
    return $residues
}

proc tester::transistor_residues {points folder header netlist} {
    set decks [transistor_decks $points $folder $header $netlist 1]
    set deck [lindex $decks 0]
    if {[catch {exec sh -c "cd '$folder' && exec ngspice -b '[lindex $deck 0]' > '[lindex $deck 1]' 2>&1"}]} {
        error "ngspice failed on [file join $folder [lindex $deck 0]], see [file join $folder [lindex $deck 1]]"
    }
    return [transistor_read $folder $decks]
}

# The points split into parts that run side by side, each after its own warm-up: one
# {deck log count} for each part, written into the folder.
proc tester::transistor_decks {points folder header netlist parts} {
    set size [expr {int(ceil([llength $points] / double($parts)))}]
    set decks {}
    for {set part 0} {$part * $size < [llength $points]} {incr part} {
        set slice [lrange $points [expr {$part * $size}] [expr {($part + 1) * $size - 1}]]
        set name [expr {$parts == 1 ? "tester_residue" : "tester_residue_$part"}]
        set channel [open [file join $folder $name.sp] w]
        puts -nonewline $channel [residue_deck $slice $header $netlist]
        close $channel
        file delete [file join $folder $name.log]
        lappend decks [list $name.sp $name.log [llength $slice]]
    }
    return $decks
}

proc tester::transistor_read {folder decks} {
    set residues {}
    foreach deck $decks {
        lassign $deck name log count
        set path [file join $folder $log]
        if {![file exists $path]} {
            error "ngspice left no log $path"
        }
        measure::spice_log [file join $folder $name] $path
        lappend residues {*}[read_points $path $count]
    }
    return $residues
}

# largest model-transistor difference, volts
proc tester::residue_error {model transistor} {
    if {[llength $model] != [llength $transistor] || [llength $model] == 0} {
        error "[llength $model] model residues against [llength $transistor] transistor residues"
    }
    set worst 0.0
    foreach a $model b $transistor {
        set worst [expr {max($worst, abs($a - $b))}]
    }
    return $worst
}

proc tester::model_residues {callback points} {
    variable model_rows
    variable residue_repeats
    set batch {}
    foreach point $points {
        lassign $point vin code
        foreach repeat [lrepeat $residue_repeats {}] {
            lappend batch [list $vin 1 $code]
        }
    }
    set model_rows {}
    convert $callback $batch
    set residues {}
    set index 0
    foreach point $points {
        set sum 0.0
        for {set repeat 0} {$repeat < $residue_repeats} {incr repeat} {
            set sum [expr {$sum + [lindex $model_rows $index end]}]
            incr index
        }
        lappend residues [expr {$sum / $residue_repeats}]
    }
    return $residues
}

# gain step on one part, against that part's own DC-transfer gain
proc tester::seed_gain {command params folder} {
    variable model_rows
    variable model_calls
    variable conversions
    variable levels
    set model_rows {}
    set model_calls 0
    set conversions 0
    set levels 0
    set start [clock milliseconds]
    set gain [dict get [gain_test [model_callback $command [file normalize $params] $folder]] gain]
    set dc [dc_gain $model_rows]
    return [dict create gain $gain dc_gain $dc error_pct [expr {100.0 * abs($gain - $dc) / $dc}] \
        levels $levels conversions $conversions \
        seconds [expr {([clock milliseconds] - $start) / 1000.0}]]
}

proc tester::worst_seed {parts} {
    set worst ""
    dict for {seed part} $parts {
        if {$worst eq "" || [dict get $part error_pct] > [dict get $parts $worst error_pct]} {
            set worst $seed
        }
    }
    if {$worst eq ""} {
        error "no seeds"
    }
    return $worst
}

# seeds: {seed params} of each part with mismatch and noise
# transistor: the residues of the test-mode points when the caller has run their decks
proc tester::bench_figures {params seeds {transistor {}}} {
    global env
    variable root
    if {[llength $seeds] == 0 || [llength $seeds] % 2} {
        error "no seeds to run the tester on: '$seeds'"
    }
    measure::signoff_env
    set folder $env(SIGNOFF_DIR)
    set command [list vvp -n [file join $root build model cahow_run.vvp]]

    # gain step on every seed; a part whose transitions the search cannot find leaves the
    # gain figures out, which fails their row, and the residues are still compared
    set parts [dict create]
    set failed {}
    foreach {seed file} $seeds {
        if {[catch {seed_gain $command $file $folder} part]} {
            lappend failed "seed $seed: $part"
            continue
        }
        dict set parts $seed $part
    }

    # residues of the corner's part
    set start [clock milliseconds]
    set points [residue_points]
    set model [model_residues [model_callback $command [file normalize $params] $folder] $points]
    set model_seconds [expr {([clock milliseconds] - $start) / 1000.0}]

    set start [clock milliseconds]
    if {$transistor eq ""} {
        set transistor [transistor_residues $points $folder $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST)]
    } elseif {[llength $transistor] != [llength $points]} {
        error "[llength $transistor] transistor residues for [llength $points] points"
    }
    set transistor_seconds [expr {([clock milliseconds] - $start) / 1000.0}]

    # tables
    set channel [open [file join $folder tester_seeds.txt] w]
    puts $channel "# seed recovered_gain dc_gain error_pct levels conversions seconds"
    foreach message $failed {
        puts $channel "# $message"
    }
    dict for {seed part} $parts {
        dict with part {
            puts $channel [format "%2d %.5f %.5f %.4f %d %d %.1f" $seed $gain $dc_gain \
                $error_pct $levels $conversions $seconds]
        }
    }
    close $channel
    set channel [open [file join $folder tester_residues.txt] w]
    puts $channel "# code vin_v model_v transistor_v"
    foreach point $points a $model b $transistor {
        lassign $point vin code
        puts $channel [format "%2d %+.6f %+.6f %+.6f" $code $vin $a $b]
    }
    puts $channel [format "# model %.1f s, transistor deck %.1f s" $model_seconds $transistor_seconds]
    close $channel

    set figures [dict create residue_error_mv [expr {1e3 * [residue_error $model $transistor]}]]
    if {[llength $failed]} {
        dict set figures failed $failed
        return $figures
    }
    set worst [worst_seed $parts]
    dict set figures gain_error_pct [dict get $parts $worst error_pct]
    dict set figures gain_error_worst_seed $worst
    dict for {seed part} $parts {
        dict set figures gain_error_seed${seed}_pct [dict get $part error_pct]
    }
    return $figures
}
