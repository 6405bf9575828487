# a converter of known transfer for the tests of the tester procedure

namespace eval part {
    variable gain 8.0
    variable offsets {}
    variable stage2_offset 0.0
    variable conversions 0
}

proc part::reset {} {
    variable gain 8.0
    variable offsets {}
    variable stage2_offset 0.0
    variable conversions 0
}

proc part::convert {inputs} {
    variable gain
    variable offsets
    variable stage2_offset
    variable conversions
    set results {}
    foreach input $inputs {
        lassign $input vin test force
        if {$test} {
            set stage1 $force
        } else {
            set stage1 0
            for {set code 1} {$code <= 31} {incr code} {
                set offset [expr {[dict exists $offsets $code] ? [dict get $offsets $code] : 0.0}]
                if {$vin >= -0.8 + 0.05 * $code + $offset} {
                    set stage1 $code
                }
            }
        }
        set residue [expr {$gain * ($vin - (-0.775 + 0.05 * $stage1))}]
        set stage2 [expr {int(floor(32 + $residue / 12.5e-3 + $stage2_offset))}]
        set stage2 [expr {min(max($stage2, 0), 63)}]
        set code [expr {min(max(32 * $stage1 + $stage2 - 16, 0), 1023)}]
        lappend results [list $code $stage1 $stage2 1]
    }
    incr conversions [llength $inputs]
    return $results
}
