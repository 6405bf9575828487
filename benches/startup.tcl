# Start-up time of the bias: the last instant at which its current lies more than 1 % from
# the current of a reference copy steered into its working state by an operating point,
# measured from the end of the supply ramp and from the power-down release, and the worse of
# the two. A run that ends outside the band has not settled, and counts until its last sample.

source [file join [file dirname [file normalize [info script]]] lib measure.tcl]

namespace eval startup {
    # stimulus instants of the deck, and where its current counts as final
    variable ramp_end 200e-9
    variable release 1e-6
    variable final 5.9e-6
    variable band 0.01
}

# {final current, settling time after start} of one run against the reference current
proc startup::settle {times currents start reference} {
    variable final
    variable band
    if {$reference <= 0} {
        error "the reference current is not positive"
    }
    if {[lindex $times end] < $final} {
        error "the run ends before [expr {$final * 1e6}] us"
    }
    set outside $start
    foreach time $times current $currents {
        if {$time > $start && abs($current - $reference) > $band * $reference} {
            set outside $time
        }
    }
    return [list [measure::at $times $currents $final] [expr {$outside - $start}]]
}

proc startup::main {folder} {
    variable ramp_end
    variable release
    set reference [dict get [measure::read_values [file join $folder startup_values.txt] \
        {ibias_ref}] ibias_ref]
    set ramp [measure::read_table [file join $folder startup_ramp.txt]]
    set pd [measure::read_table [file join $folder startup_pd.txt]]
    lassign [settle [measure::real $ramp time] [measure::real $ramp bias_current] $ramp_end \
        $reference] -> ramp_time
    lassign [settle [measure::real $pd time] [measure::real $pd bias_current] $release \
        $reference] current pd_time
    measure::figure settle_ramp_us [expr {$ramp_time * 1e6}]
    measure::figure settle_pd_us [expr {$pd_time * 1e6}]
    measure::figure settle_us [expr {max($ramp_time, $pd_time) * 1e6}]
    measure::figure ibias_ua [expr {$current * 1e6}]
    measure::figure ibias_ref_ua [expr {$reference * 1e6}]
}

if {[info exists argv0] && [file tail $argv0] eq "startup.tcl"} {
    measure::command startup startup::main
}
