# Start-up time of the bias: the last instant at which its current lies more than 1 % from
# the final current, measured from the end of the supply ramp and from the power-down release,
# and the worse of the two.

source [file join [file dirname [file normalize [info script]]] lib measure.tcl]

namespace eval startup {
    # stimulus instants of the deck, and where its current counts as final
    variable ramp_end 200e-9
    variable release 1e-6
    variable final 5.9e-6
    variable band 0.01
}

# {final current, settling time after start} of one run
proc startup::settle {times currents start} {
    variable final
    variable band
    if {[lindex $times end] < $final} {
        error "the run ends before [expr {$final * 1e6}] us"
    }
    set settled [measure::at $times $currents $final]
    if {$settled == 0} {
        error "the final current is zero"
    }
    set outside $start
    foreach time $times current $currents {
        if {$time > $start && $time < $final && abs($current - $settled) > $band * abs($settled)} {
            set outside $time
        }
    }
    return [list $settled [expr {$outside - $start}]]
}

proc startup::main {folder} {
    variable ramp_end
    variable release
    set ramp [measure::read_table [file join $folder startup_ramp.txt]]
    set pd [measure::read_table [file join $folder startup_pd.txt]]
    lassign [settle [measure::real $ramp time] [measure::real $ramp bias_current] $ramp_end] \
        -> ramp_time
    lassign [settle [measure::real $pd time] [measure::real $pd bias_current] $release] \
        current pd_time
    measure::figure settle_ramp_us [expr {$ramp_time * 1e6}]
    measure::figure settle_pd_us [expr {$pd_time * 1e6}]
    measure::figure settle_us [expr {max($ramp_time, $pd_time) * 1e6}]
    measure::figure ibias_ua [expr {$current * 1e6}]
}

if {[info exists argv0] && [file tail $argv0] eq "startup.tcl"} {
    measure::command startup startup::main
}
