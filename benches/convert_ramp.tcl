# convert_ramp: convert_dc's nine levels and the slow ramp of convert_ramp.sp, each a whole
# converter run from reset, run side by side on one thread each and judged together.
# The ramp alone sets the bench's length, which would otherwise set the length of CI.

set here [file dirname [file normalize [info script]]]
source [file join $here lib measure.tcl]
source [file join $here code_error.tcl]

namespace eval convert_ramp {
    variable root [file dirname $::here]
    variable runs {levels benches/convert_dc.sp ramp benches/convert_ramp.sp}
}

# deck text with every .include under $ROOT inlined and $ROOT made absolute
proc convert_ramp::expand {path} {
    variable root
    set lines {}
    foreach line [split [measure::read_text $path] \n] {
        if {[regexp {^\s*\.include\s+"?\$ROOT/([^"\s]+)"?\s*$} $line -> relative]} {
            lappend lines "* $line" [expand [file join $root $relative]]
        } else {
            lappend lines [string map [list {$ROOT} $root] $line]
        }
    }
    return [join $lines \n]
}

# run folder with the corner's header and netlist ahead of the deck's body
proc convert_ramp::prepare {folder deck} {
    global env
    variable root
    set vvp [measure::cosim_folder $folder $root]

    set text [expand [file join $root $deck]]
    set text [string map [list $vvp ./cosim.vvp] $text]
    set body [split $text \n]
    measure::write_text [file join $folder run.sp] [join [concat \
        [list [lindex $body 0] ".include $env(SIGNOFF_HEADER)" ".include $env(SIGNOFF_NETLIST)"] \
        [lrange $body 1 end]] \n]\n
}

proc convert_ramp::main {} {
    global env
    variable runs
    measure::signoff_env

    # both runs at once
    set jobs {}
    foreach {name deck} $runs {
        set folder [file join $env(SIGNOFF_DIR) $name]
        prepare $folder $deck
        lappend jobs [list $folder run.sp run.log 0]
    }
    measure::run_parallel $jobs

    # levels first, then the ramp, numbered on
    set records {}
    set offset 0
    foreach {name deck} $runs {
        set log [measure::spice_log $name [file join $env(SIGNOFF_DIR) $name run.log]]
        set last -1
        set run_records [code_error::parse $log]
        code_error::check_valid $run_records
        foreach record $run_records {
            lset record 0 [expr {[lindex $record 0] + $offset}]
            lappend records $record
            set last [lindex $record 0]
        }
        set offset [expr {$last + 1}]
    }
    code_error::report $records
}

if {[info exists argv0] && [file tail $argv0] eq "convert_ramp.tcl"} {
    if {[catch {convert_ramp::main} message]} {
        puts stderr "convert_ramp: $message"
        exit 1
    }
}
