# Offset and gain error of the whole converter on transistors, from the conversion lines of
# a sign-off run's convert_dc at each corner. The line through the codes of the lowest and
# highest levels gives both: the gain error is its slope over the ideal slope less one, in
# percent, and the offset error its distance from the ideal code at zero input (511.5), in
# LSB. Each level lies at a code centre, so a code is right to within half an LSB and the
# figures move in steps of half an LSB and of one LSB over the span of the end levels.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches lib measure.tcl]
source [file join $root benches code_error.tcl]

namespace eval offset_gain {
    variable corners {tt ss_hot ss_cold ff_cold ff_hot}
    variable middle 511.5
    # farthest a level may lie from a code centre, LSB
    variable centre_tolerance 0.05
    variable least_span 512
}

# {ideal code, mean code} of each level, lowest first
proc offset_gain::levels {records} {
    variable centre_tolerance
    set codes [dict create]
    foreach record $records {
        lassign $record index vin code
        set ideal [code_error::ideal $vin]
        set centre [expr {round($ideal)}]
        if {abs($ideal - $centre) > $centre_tolerance} {
            error [format "conversion %d at %.6f V lies %.3f LSB from a code centre" \
                $index $vin [expr {$ideal - $centre}]]
        }
        if {$centre <= 0 || $centre >= $code_error::top_code} {
            error "conversion $index at $vin V lies at an end code, which clips"
        }
        dict lappend codes $centre $code
    }
    set levels {}
    foreach centre [lsort -integer [dict keys $codes]] {
        set list [dict get $codes $centre]
        lappend levels [list $centre [expr {[tcl::mathop::+ {*}$list] / double([llength $list])}]]
    }
    return $levels
}

# offset_lsb, gain_pct, the end levels, and the largest distance of another level from the line
proc offset_gain::figures {records} {
    variable middle
    variable least_span
    set levels [levels $records]
    lassign [lindex $levels 0] low low_code
    lassign [lindex $levels end] high high_code
    set span [expr {$high - $low}]
    if {$span < $least_span} {
        error "the end levels span $span codes, less than $least_span"
    }

    set low_error [expr {$low_code - $low}]
    set high_error [expr {$high_code - $high}]
    set slope [expr {($high_error - $low_error) / double($span)}]
    set deviation 0.0
    foreach level $levels {
        lassign $level centre code
        set line [expr {$centre + $low_error + $slope * ($centre - $low)}]
        if {abs($code - $line) > abs($deviation)} {
            set deviation [expr {$code - $line}]
        }
    }
    return [dict create \
        offset_lsb [expr {$low_error + $slope * ($middle - $low)}] \
        gain_pct [expr {100.0 * $slope}] \
        low $low high $high levels [llength $levels] deviation_lsb $deviation]
}

proc offset_gain::read_run {path} {
    if {![file isfile $path]} {
        error "no convert_dc log $path"
    }
    set records [code_error::parse [measure::read_text $path]]
    code_error::check_valid $records
    return [code_error::valid_records $records]
}

# record of the largest magnitude of a figure, the first of equals
proc offset_gain::worst {records key} {
    return [measure::largest $records $key offset_gain::magnitude]
}

proc offset_gain::magnitude {record key} {
    if {![dict exists $record $key]} {
        error "a record has no $key"
    }
    return [expr {abs([dict get $record $key])}]
}

proc offset_gain::main {arguments} {
    variable corners
    set options [measure::options $arguments [dict create -corners [join $corners ,] -name ""] -run]
    set run [dict get $options -run]

    puts "convert_dc of [file normalize $run], [dict get $options -name]"
    puts "corner levels low high offset_lsb gain_pct deviation_lsb"
    set results {}
    foreach corner [split [dict get $options -corners] ,] {
        set record [figures [read_run [file join $run spec convert_dc $corner run.log]]]
        dict set record corner $corner
        lappend results $record
        puts [format "%-7s %d %d %d %+.2f %+.3f %+.2f" $corner [dict get $record levels] \
            [dict get $record low] [dict get $record high] [dict get $record offset_lsb] \
            [dict get $record gain_pct] [dict get $record deviation_lsb]]
    }
    set span [expr {[dict get [lindex $results 0] high] - [dict get [lindex $results 0] low]}]
    puts [format "resolution 0.5 LSB of offset, %.3f %% of gain (one LSB over %d codes)" \
        [expr {100.0 / $span}] $span]
    foreach key {offset_lsb gain_pct} {
        set record [worst $results $key]
        puts [format "worst_%s = %+.3f (%s)" $key [dict get $record $key] [dict get $record corner]]
    }
}

if {[info exists argv0] && [file tail $argv0] eq "offset_gain.tcl"} {
    if {[catch {offset_gain::main $argv} message]} {
        puts stderr "offset_gain: $message"
        exit 1
    }
}
