package require json

namespace eval flow {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable corners {slow fast slow_cold}
}
source [file join $flow::root benches lib measure.tcl]

# the one value that a pattern finds in a report, which must be a number
proc flow::single {text pattern what path} {
    set values [regexp -all -inline -line -- $pattern $text]
    if {[llength $values] != 2} {
        error "$path: [expr {[llength $values] / 2}] lines of $what, one expected"
    }
    set value [lindex $values 1]
    if {![string is double -strict $value]} {
        error "$path: $what is '$value', not a number"
    }
    return $value
}

# {corner setup hold} from one corner's timing report, in ns
proc flow::read_timing {path} {
    set text [measure::read_text $path]
    if {![regexp -line {^corner (\S+)$} $text -> corner]} {
        error "$path: no corner line"
    }
    if {![regexp -line {^time unit ns$} $text]} {
        error "$path: the time unit is not ns"
    }
    set setup [single $text {^worst slack max (\S+)$} "setup slack" $path]
    set hold [single $text {^worst slack min (\S+)$} "hold slack" $path]
    return [list $corner $setup $hold]
}

# worst setup and hold over the corners: {setup setup_corner hold hold_corner}
proc flow::worst_timing {records corners} {
    set seen {}
    foreach record $records {
        lassign $record corner setup hold
        if {$corner in $seen} {
            error "corner $corner is timed twice"
        }
        lappend seen $corner
        if {![info exists worst_setup] || $setup < $worst_setup} {
            set worst_setup $setup
            set setup_corner $corner
        }
        if {![info exists worst_hold] || $hold < $worst_hold} {
            set worst_hold $hold
            set hold_corner $corner
        }
    }
    foreach corner $corners {
        if {$corner ni $seen} {
            error "corner $corner is not timed"
        }
    }
    return [list $worst_setup $setup_corner $worst_hold $hold_corner]
}

# {drc antenna_nets} after detailed routing, from the route stage's metrics and its DRC report,
# which must agree
proc flow::read_routing {metrics_path drc_path} {
    set metrics [json::json2dict [measure::read_text $metrics_path]]
    set counts {}
    foreach key {detailedroute__route__drc_errors detailedroute__antenna__violating__nets} {
        if {![dict exists $metrics $key]} {
            error "$metrics_path: no $key"
        }
        set value [dict get $metrics $key]
        if {![string is integer -strict $value] || $value < 0} {
            error "$metrics_path: $key is '$value'"
        }
        lappend counts $value
    }
    set listed [regexp -all -line {^\s*violation type:} [measure::read_text $drc_path]]
    if {$listed != [lindex $counts 0]} {
        error "$drc_path lists $listed violations, the metrics [lindex $counts 0]"
    }
    return $counts
}

# {cells registers cell_area die_area} of the final layout, tap cells left out (the flow's
# count of standard cells holds no fill)
proc flow::read_size {metrics_path} {
    set metrics [json::json2dict [measure::read_text $metrics_path]]
    set values {}
    foreach key {
        finish__design__instance__count__stdcell
        finish__design__instance__count__class:tap_cell
        finish__design__instance__count__class:sequential_cell
        finish__design__instance__area__stdcell
        finish__design__instance__area__class:tap_cell
        finish__design__die__area
    } {
        if {![dict exists $metrics $key] || ![string is double -strict [dict get $metrics $key]]} {
            error "$metrics_path: no number for $key"
        }
        lappend values [dict get $metrics $key]
    }
    lassign $values cells taps registers area tap_area die_area
    return [list [expr {$cells - $taps}] $registers [expr {$area - $tap_area}] $die_area]
}

proc flow::report {reports logs} {
    variable corners
    set records {}
    foreach corner $corners {
        set record [read_timing [file join $reports timing_$corner.rpt]]
        if {[lindex $record 0] ne $corner} {
            error "timing_$corner.rpt is of corner [lindex $record 0]"
        }
        lappend records $record
        puts [format "corner %s: setup slack %.3f ns, hold slack %.3f ns" {*}$record]
    }
    lassign [worst_timing $records $corners] setup setup_corner hold hold_corner
    lassign [read_routing [file join $logs 5_2_route.json] [file join $reports 5_route_drc.rpt]] drc antenna
    lassign [read_size [file join $logs 6_report.json]] cells registers area die_area
    puts [format "logic: %d cells, %d of them registers, %.0f um2 of cells on a die of %.0f um2" \
        $cells $registers $area $die_area]
    puts "route: $drc DRC violations, $antenna nets with antenna violations"
    puts "route_violations = [expr {$drc + $antenna}]"
    puts [format "setup_slack_ns = %.3f" $setup]
    puts [format "hold_slack_ns = %.3f" $hold]
}

proc flow::make_args {work} {
    variable root
    if {![info exists ::env(FLOW_HOME)]} {
        error "FLOW_HOME is not set"
    }
    return [list -f [file join $::env(FLOW_HOME) Makefile] DESIGN_CONFIG=[file join $root flow config.mk] \
        WORK_HOME=$work CAHOW_ROOT=$root]
}

proc flow::make_variable {work name} {
    set output [exec make -s {*}[make_args $work] print-$name]
    if {![regexp -line "^$name: (\\S.*)\$" $output -> value]} {
        error "the flow does not set $name"
    }
    return [string trim $value]
}

# the stock flow, then one timing session a corner; {reports logs}
proc flow::run {work} {
    variable root
    variable corners
    file delete -force $work
    file mkdir $work
    set log [file join $work flow.log]
    if {[catch {exec make {*}[make_args $work] >& $log}]} {
        error "the flow failed, see $log"
    }
    set results [make_variable $work RESULTS_DIR]
    set reports [make_variable $work REPORTS_DIR]
    set logs [make_variable $work LOG_DIR]
    foreach corner $corners {
        set upper [string toupper $corner]
        set ::env(TIMING_CORNER) $corner
        set ::env(TIMING_RESULTS) $results
        set ::env(TIMING_REPORT) [file join $reports timing_$corner.rpt]
        set ::env(TIMING_LIB) [make_variable $work ${upper}_LIB_FILES]
        set ::env(TIMING_RULES) [make_variable $work ${upper}_RCX_RULES]
        set ::env(TIMING_SDC) [file join $root flow cahow_ctrl.sdc]
        set timing_log [file join $logs timing_$corner.log]
        if {[catch {exec openroad -exit -no_init -threads 1 [file join $root flow timing.tcl] >& $timing_log}]} {
            error "the timing of corner $corner failed, see $timing_log"
        }
    }
    return [list $reports $logs]
}

proc flow::main {argv} {
    variable root
    if {[lindex $argv 0] eq "--report" && [llength $argv] == 2} {
        set folder [lindex $argv 1]
        report $folder $folder
        return
    }
    # the run of make all, whose routed netlist the power and converter benches simulate
    if {$argv eq "--built"} {
        set work [file join $root build flow]
        report [make_variable $work REPORTS_DIR] [make_variable $work LOG_DIR]
        return
    }
    if {[llength $argv] != 0} {
        error "usage: tclsh scripts/flow.tcl \[--report FOLDER | --built\]"
    }
    report {*}[run [file join $root build flow]]
}

if {[info exists argv0] && [file tail $argv0] eq "flow.tcl"} {
    if {[catch {flow::main $argv} message]} {
        puts stderr "flow: $message"
        exit 1
    }
}
