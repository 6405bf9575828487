# a converter of known transfer for the tests of the tester procedure

namespace eval part {
    variable gain 8.0
    variable offsets {}
    variable stage2_offset 0.0
    variable input_noise 0.0
    variable comp1_noise 0.0
    variable range 0.8
    variable conversions 0
}

# noise draws start again from a fixed seed
proc part::reset {} {
    variable gain 8.0
    variable offsets {}
    variable stage2_offset 0.0
    variable input_noise 0.0
    variable comp1_noise 0.0
    variable range 0.8
    variable conversions 0
    expr {srand(1)}
}

proc part::gauss {} {
    return [expr {sqrt(-2.0 * log(1.0 - rand())) * cos(2.0 * acos(-1) * rand())}]
}

proc part::convert {inputs} {
    variable gain
    variable offsets
    variable stage2_offset
    variable input_noise
    variable comp1_noise
    variable range
    variable conversions
    set results {}
    foreach input $inputs {
        lassign $input vin test force
        set vin [expr {$vin + $input_noise * [gauss]}]
        if {$test} {
            set stage1 $force
        } else {
            set stage1 0
            for {set code 1} {$code <= 31} {incr code} {
                set offset [expr {[dict exists $offsets $code] ? [dict get $offsets $code] : 0.0}]
                if {$vin >= -0.8 + 0.05 * $code + $offset + $comp1_noise * [gauss]} {
                    set stage1 $code
                }
            }
        }
        set residue [expr {$gain * ($vin - (-0.775 + 0.05 * $stage1))}]
        set residue [expr {min(max($residue, -$range), $range)}]
        set stage2 [expr {int(floor(32 + $residue / 12.5e-3 + $stage2_offset))}]
        set stage2 [expr {min(max($stage2, 0), 63)}]
        set code [expr {min(max(32 * $stage1 + $stage2 - 16, 0), 1023)}]
        lappend results [list $code $stage1 $stage2 1]
    }
    incr conversions [llength $inputs]
    return $results
}
