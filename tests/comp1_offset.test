package require tcltest 2
namespace import -force ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]

# runs the known-answer deck with some of its lines rewritten: {exit code, error and figure lines}
proc offset_run {{rewrites {}}} {
    set channel [open [file join $::cases offset_known.sp]]
    set text [read $channel]
    close $channel
    foreach {pattern replacement} $rewrites {
        if {![regsub -line $pattern $text $replacement text]} {
            error "no line matches $pattern"
        }
    }
    set include [file join $::root benches comp1_offset.inc]
    regsub -line {^\.include .*$} $text ".include $include" text

    set channel [file tempfile deck offset_case.sp]
    puts $channel $text
    close $channel
    set code 0
    if {[catch {exec ngspice -b $deck 2>@1} output options]} {
        set code [lindex [dict get $options -errorcode] end]
    }
    file delete $deck
    set lines [lsearch -all -inline -regexp [split $output \n] {^(error:|offset_mv =)}]
    return [list $code $lines]
}

proc offset_mv {result} {
    lassign $result code lines
    if {$code != 0 || [llength $lines] != 1} {
        error "no figure: $result"
    }
    return [lindex [lindex $lines 0] end]
}

test comp1_offset-known-1 {a switching point of +3.7 mV is found within the last step} -body {
    set found [offset_mv [offset_run]]
    list [expr {abs($found - 3.7) < 0.1}] $found
} -result {1 3.65625}

test comp1_offset-known-2 {a negative switching point keeps its sign} -body {
    set found [offset_mv [offset_run {{^\.param switch = .*$} {.param switch = -10e-3}}]]
    list [expr {abs($found + 10) < 0.1}] $found
} -result {1 -10.0312}

test comp1_offset-known-3 {the deck as written, with its relative include} -body {
    set output [exec ngspice -b [file join $cases offset_known.sp] 2>@1]
    lsearch -all -inline -regexp [split $output \n] {^(error:|offset_mv =)}
} -result {{offset_mv = 3.65625}}

test comp1_offset-polarity-1 {an output high above the switching point, with polarity -1} -body {
    set found [offset_mv [offset_run {{^bcompare .*$} {bcompare raw 0 v = (v(inp) - v(inn)) > switch ? high : low}
        {^\.csparam polarity = .*$} {.csparam polarity = -1}}]]
    list [expr {abs($found - 3.7) < 0.1}] $found
} -result {1 3.65625}

test comp1_offset-polarity-2 {the wrong polarity runs to the end of the range and fails} -body {
    offset_run {{^\.csparam polarity = .*$} {.csparam polarity = -1}}
} -match glob -result {1 {{error: switching point * V}}}

test comp1_offset-range-3 {a wider range finds a point beyond the narrow one} -body {
    set found [offset_mv [offset_run {{^\.param switch = .*$} {.param switch = 30e-3}
        {^\.csparam search_range = .*$} {.csparam search_range = 48e-3}}]]
    list [expr {abs($found - 30) < 0.2}] $found
} -result {1 29.8125}

test comp1_offset-range-1 {a switching point above the range fails} -body {
    offset_run {{^\.param switch = .*$} {.param switch = 30e-3}}
} -match glob -result {1 {{error: switching point above * V}}}

test comp1_offset-range-2 {a switching point below the range fails} -body {
    offset_run {{^\.param switch = .*$} {.param switch = -30e-3}}
} -match glob -result {1 {{error: switching point below * V}}}

test comp1_offset-level-1 {an output at mid supply is no decision and fails} -body {
    offset_run {{^\.param high = .*$} {.param high = 0.9} {^\.param low = .*$} {.param low = 0.9}}
} -result {1 {{error: comparator output at 0.9 V, no decision at vd = 0}}}

test comp1_offset-missing-1 {a missing output node fails} -body {
    offset_run {{^rout raw decision} {rout raw elsewhere} {^cout decision} {cout elsewhere}}
} -result {1 {{error: no comparator output at vd = 0}}}

test comp1_offset-level-2 {a low output slightly below ground is still a decision} -body {
    set found [offset_mv [offset_run {{^\.param low = .*$} {.param low = -0.02}}]]
    list [expr {abs($found - 3.7) < 0.1}] $found
} -result {1 3.65625}
