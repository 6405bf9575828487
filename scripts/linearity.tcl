# Code-density test of the real-number model: a slow ramp through the batch runner for each
# parameter file of the model bench, DNL and endpoint INL from the histogram of its codes.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts plots.tcl]

namespace eval linearity {
    variable runner [file join $::root build model cahow_run.vvp]
    variable lsb 1.5625e-3
    variable half_scale 0.8
    variable code_count 1024

    # ramp steps a code, and codes overdriven beyond each end
    variable hits 64
    variable overrange 2

    variable corners {tt ss_hot ss_cold ff_cold ff_hot}
    variable seeds {1 2 3 4 5 6 7 8 9 10}
    variable jobs 3
}

# ramp

# lower edge of the ramp and its step, volts
proc linearity::ramp_span {} {
    variable lsb
    variable half_scale
    variable hits
    variable overrange
    return [list [expr {-$half_scale - $overrange * $lsb}] [expr {$lsb / $hits}]]
}

# one input a step, each at the middle of its step
proc linearity::ramp {} {
    variable code_count
    variable hits
    variable overrange
    lassign [ramp_span] start step
    set inputs {}
    set count [expr {($code_count + 2 * $overrange) * $hits}]
    for {set index 0} {$index < $count} {incr index} {
        lappend inputs [expr {$start + ($index + 0.5) * $step}]
    }
    return $inputs
}

proc linearity::write_stimulus {path inputs} {
    set channel [open $path w]
    foreach vin $inputs {
        puts $channel [format "%.9e 0 0" $vin]
    }
    close $channel
}

# histogram and figures

proc linearity::histogram {codes} {
    variable code_count
    set counts [lrepeat $code_count 0]
    foreach code $codes {
        if {![string is integer -strict $code] || $code < 0 || $code >= $code_count} {
            error "code '$code' out of range"
        }
        lset counts $code [expr {[lindex $counts $code] + 1}]
    }
    return $counts
}

# DNL of codes 1 to 1022 and endpoint INL of transitions 1 to 1023, in LSB of the mean
# width, from the counts of a ramp that starts at start and moves step a conversion. The
# transition into code k lies where the ramp has passed the counts of codes 0 to k-1. The
# endpoint line also gives the offset error (LSB at zero input, positive for codes above
# ideal) and the gain error (%, positive for a span of codes wider than ideal).
proc linearity::figures {counts start step} {
    variable code_count
    variable lsb
    if {[llength $counts] != $code_count} {
        error "[llength $counts] counts for $code_count codes"
    }
    foreach end {0 end} {
        if {[lindex $counts $end] == 0} {
            error "the ramp does not reach code [expr {$end eq "end" ? $code_count - 1 : 0}]"
        }
    }

    set transitions {}
    set passed 0
    foreach count [lrange $counts 0 end-1] {
        incr passed $count
        lappend transitions [expr {$start + $passed * $step}]
    }
    set first [lindex $transitions 0]
    set last [lindex $transitions end]
    set width [expr {($last - $first) / ($code_count - 2)}]
    if {$width <= 0} {
        error "no codes between the end codes"
    }

    set dnl {}
    set missing 0
    foreach count [lrange $counts 1 end-1] {
        lappend dnl [expr {$count * $step / $width - 1.0}]
        if {$count == 0} {
            incr missing
        }
    }
    set inl {}
    set index 0
    foreach transition $transitions {
        lappend inl [expr {($transition - $first) / $width - $index}]
        incr index
    }

    return [dict create dnl $dnl inl $inl missing $missing \
        dnl_min [tcl::mathfunc::min {*}$dnl] dnl_max [tcl::mathfunc::max {*}$dnl] \
        inl_min [tcl::mathfunc::min {*}$inl] inl_max [tcl::mathfunc::max {*}$inl] \
        offset_lsb [expr {-$first / $width - ($code_count / 2 - 1)}] \
        gain_pct [expr {100.0 * ($lsb / $width - 1.0)}]]
}

proc linearity::magnitude {record key} {
    if {![dict exists $record ${key}_min] || ![dict exists $record ${key}_max]} {
        error "a record has no $key"
    }
    set low [dict get $record ${key}_min]
    set high [dict get $record ${key}_max]
    return [expr {max(abs($low), abs($high))}]
}

# record of the largest magnitude of dnl or inl, the first of equals
proc linearity::worst {records key} {
    return [measure::largest $records $key linearity::magnitude]
}

# runs

proc linearity::params_file {run corner seed} {
    set path [file join $run spec model $corner seed$seed.params]
    if {![file isfile $path]} {
        error "no parameter file $path"
    }
    return $path
}

# every seed of every corner through the runner, at most jobs at a time; {corner seed output}
proc linearity::convert {run out corners} {
    variable runner
    variable seeds
    variable jobs
    if {![file isfile $runner]} {
        error "no model runner $runner, make model first"
    }
    file mkdir $out
    set stimulus [file join [file normalize $out] ramp.stim]
    write_stimulus $stimulus [ramp]

    set pending {}
    foreach corner $corners {
        set folder [file normalize [file join $out $corner]]
        file mkdir $folder
        foreach seed $seeds {
            set params [file normalize [params_file $run $corner $seed]]
            set output [file join $folder seed$seed.out]
            file delete $output
            lappend pending [list $corner $seed $output \
                [list $folder [list vvp -n $runner +model_params=$params +stimulus=$stimulus \
                    +out=$output] seed$seed.log 0]]
        }
    }

    for {set first 0} {$first < [llength $pending]} {incr first $jobs} {
        set batch [lrange $pending $first [expr {$first + $jobs - 1}]]
        set runs [lmap entry $batch {lindex $entry 3}]
        measure::finish_parallel [measure::start_parallel $runs] $runs
    }
    return [lmap entry $pending {lrange $entry 0 2}]
}

proc linearity::measure_output {path} {
    set inputs [llength [ramp]]
    lassign [ramp_span] start step
    return [figures [histogram [spectrum::read_codes $path $inputs]] $start $step]
}

# plot

# DNL of each code above, INL of the transition into each code below
proc linearity::plot {record title path} {
    variable code_count
    set panels {}
    foreach key {dnl inl} label {"DNL (LSB)" "endpoint INL (LSB)"} {
        set values [dict get $record $key]
        set limit [expr {max(0.25, ceil(4 * [magnitude $record $key]) / 4.0)}]
        set ticks [list [expr {-$limit}] [expr {-$limit / 2}] 0 [expr {$limit / 2}] $limit]
        lassign [plots::frame [expr {$key eq "dnl" ? $title : ""}] "code" $label \
            [list 0 $code_count] [list [expr {-$limit}] $limit] {0 256 512 768 1024} \
            $ticks] mvg map
        set points {}
        set code 1
        foreach value $values {
            lappend points [join [plots::pixel $map $code $value] ,]
            incr code
        }
        append mvg "stroke navy stroke-width 1 fill none polyline [join $points { }]\n"
        lappend panels [regsub {^viewbox[^\n]*\n} $mvg "stroke none\n"]
    }

    lassign $plots::geometry width height
    set text "viewbox 0 0 $width [expr {2 * $height}]\n"
    append text [lindex $panels 0]
    append text "push graphic-context\ntranslate 0,$height\n[lindex $panels 1]pop graphic-context\n"
    set source [file rootname $path].mvg
    measure::write_text $source $text
    exec convert mvg:$source -colors 16 -define png:exclude-chunks=date,time \
        -set comment "generated by make linearity from scripts/linearity.tcl" PNG8:$path
    file delete $source
}

# report

proc linearity::report {results} {
    puts "corner seed dnl_min_lsb dnl_max_lsb inl_min_lsb inl_max_lsb missing_codes offset_lsb gain_pct"
    foreach record $results {
        puts [format "%-7s %2d %+.3f %+.3f %+.3f %+.3f %d %+.3f %+.4f" \
            [dict get $record corner] [dict get $record seed] \
            [dict get $record dnl_min] [dict get $record dnl_max] \
            [dict get $record inl_min] [dict get $record inl_max] \
            [dict get $record missing] [dict get $record offset_lsb] [dict get $record gain_pct]]
    }
    foreach corner [lsort -unique [lmap record $results {dict get $record corner}]] {
        set own [lmap record $results {
            expr {[dict get $record corner] eq $corner ? $record : [continue]}
        }]
        set dnl [worst $own dnl]
        set inl [worst $own inl]
        puts [format "corner %s: worst DNL %.3f LSB (seed %d), worst INL %.3f LSB (seed %d)" \
            $corner [magnitude $dnl dnl] [dict get $dnl seed] \
            [magnitude $inl inl] [dict get $inl seed]]
    }
    set dnl [worst $results dnl]
    set inl [worst $results inl]
    puts [format "worst_dnl_lsb = %.3f (%s seed %d)" [magnitude $dnl dnl] \
        [dict get $dnl corner] [dict get $dnl seed]]
    puts [format "worst_inl_lsb = %.3f (%s seed %d)" [magnitude $inl inl] \
        [dict get $inl corner] [dict get $inl seed]]
    set missing 0
    foreach record $results {
        incr missing [dict get $record missing]
    }
    puts "missing_codes = $missing"
    return $inl
}

proc linearity::main {arguments} {
    variable corners
    variable hits
    set options [measure::options $arguments \
        [dict create -corners [join $corners ,] -out build/linearity -name "" -plot ""] -run]
    set run [dict get $options -run]
    set chosen [split [dict get $options -corners] ,]

    set begin [clock milliseconds]
    puts "model code density: ramp of $hits conversions a code, [llength [ramp]] conversions a seed"
    puts "parameters from [file normalize $run], [dict get $options -name]"
    set results {}
    foreach entry [convert $run [dict get $options -out] $chosen] {
        lassign $entry corner seed output
        lappend results [dict merge [measure_output $output] [dict create corner $corner seed $seed]]
    }
    set seconds [expr {([clock milliseconds] - $begin) / 1000.0}]
    set inl [report $results]
    puts [format "run time %.0f s" $seconds]

    if {[dict get $options -plot] ne ""} {
        set title [format "model, %s, %s seed %d: DNL %+.2f/%+.2f, INL %+.2f/%+.2f LSB" \
            [dict get $options -name] [dict get $inl corner] [dict get $inl seed] \
            [dict get $inl dnl_min] [dict get $inl dnl_max] \
            [dict get $inl inl_min] [dict get $inl inl_max]]
        plot $inl $title [dict get $options -plot]
        puts "plot [dict get $options -plot] from [dict get $inl corner] seed [dict get $inl seed]"
    }
}

if {[info exists argv0] && [file tail $argv0] eq "linearity.tcl"} {
    if {[catch {linearity::main $argv} message]} {
        puts stderr "linearity: $message"
        exit 1
    }
}
