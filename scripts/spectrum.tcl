# Coherent spectrum of a converter record: no window, so the signal must complete a whole
# number of cycles in the record and falls into one bin.

namespace eval spectrum {}

# one-sided power of bins 0 .. N/2, radix-2 FFT where N is a power of two, plain DFT otherwise
proc spectrum::power {samples} {
    set count [llength $samples]
    if {$count < 16} {
        error "record of $count samples is too short"
    }
    foreach value $samples {
        if {![string is double -strict $value] || [string match -nocase *nan* $value]
                || [string match -nocase *inf* $value]} {
            error "garbled sample '$value'"
        }
    }
    if {($count & ($count - 1)) == 0} {
        set bins [fft $samples]
    } else {
        set bins [dft $samples]
    }

    set half [expr {$count / 2}]
    set result {}
    for {set bin 0} {$bin <= $half} {incr bin} {
        lassign [lindex $bins $bin] re im
        set magnitude [expr {($re * $re + $im * $im) / double($count) / $count}]
        if {$bin != 0 && 2 * $bin != $count} {
            set magnitude [expr {2.0 * $magnitude}]
        }
        lappend result $magnitude
    }
    return $result
}

proc spectrum::dft {samples} {
    set count [llength $samples]
    set half [expr {$count / 2}]
    set bins {}
    for {set bin 0} {$bin <= $half} {incr bin} {
        set re 0.0
        set im 0.0
        set index 0
        foreach value $samples {
            set angle [expr {-2.0 * acos(-1) * (($bin * $index) % $count) / $count}]
            set re [expr {$re + $value * cos($angle)}]
            set im [expr {$im + $value * sin($angle)}]
            incr index
        }
        lappend bins [list $re $im]
    }
    return $bins
}

# iterative radix-2, decimation in time
proc spectrum::fft {samples} {
    set count [llength $samples]
    set bits 0
    while {(1 << $bits) < $count} {
        incr bits
    }

    # bit-reversed order
    set re [lrepeat $count 0.0]
    set im [lrepeat $count 0.0]
    for {set index 0} {$index < $count} {incr index} {
        set reversed 0
        for {set bit 0} {$bit < $bits} {incr bit} {
            if {$index & (1 << $bit)} {
                set reversed [expr {$reversed | (1 << ($bits - 1 - $bit))}]
            }
        }
        lset re $reversed [expr {double([lindex $samples $index])}]
    }

    for {set size 2} {$size <= $count} {set size [expr {2 * $size}]} {
        set step [expr {$size / 2}]
        set angle [expr {-2.0 * acos(-1) / $size}]
        for {set start 0} {$start < $count} {incr start $size} {
            for {set offset 0} {$offset < $step} {incr offset} {
                set wr [expr {cos($angle * $offset)}]
                set wi [expr {sin($angle * $offset)}]
                set top [expr {$start + $offset}]
                set bottom [expr {$top + $step}]
                set br [lindex $re $bottom]
                set bi [lindex $im $bottom]
                set tr [expr {$wr * $br - $wi * $bi}]
                set ti [expr {$wr * $bi + $wi * $br}]
                set ar [lindex $re $top]
                set ai [lindex $im $top]
                lset re $top [expr {$ar + $tr}]
                lset im $top [expr {$ai + $ti}]
                lset re $bottom [expr {$ar - $tr}]
                lset im $bottom [expr {$ai - $ti}]
            }
        }
    }

    set bins {}
    for {set bin 0} {$bin <= $count / 2} {incr bin} {
        lappend bins [list [lindex $re $bin] [lindex $im $bin]]
    }
    return $bins
}

# bin of harmonic h of the signal in bin cycles, folded into 0 .. N/2
proc spectrum::fold {cycles harmonic count} {
    set bin [expr {($cycles * $harmonic) % $count}]
    if {$bin > $count / 2} {
        set bin [expr {$count - $bin}]
    }
    return $bin
}

# SNDR, SFDR (against the largest other bin) and HD2 to HD9 in dB, as a dict; DC is left out
proc spectrum::figures {samples cycles} {
    set count [llength $samples]
    if {![string is integer -strict $cycles] || $cycles < 1 || 2 * $cycles >= $count} {
        error "signal bin $cycles lies outside 1 .. [expr {$count / 2 - 1}]"
    }
    set powers [power $samples]
    set signal [lindex $powers $cycles]
    if {$signal <= 0} {
        error "no signal in bin $cycles"
    }

    set rest 0.0
    set spur 0.0
    set bin 0
    foreach value $powers {
        if {$bin != 0 && $bin != $cycles} {
            set rest [expr {$rest + $value}]
            set spur [expr {max($spur, $value)}]
        }
        incr bin
    }
    if {$spur > $signal} {
        error "bin [lsearch -exact $powers $spur] holds more than the signal in bin $cycles"
    }

    # a floor far below any converter keeps an ideal record finite
    set floor [expr {1e-30 * $signal}]
    set result [dict create \
        sndr_db [expr {10 * log10($signal / max($rest, $floor))}] \
        sfdr_db [expr {10 * log10($signal / max($spur, $floor))}]]
    for {set harmonic 2} {$harmonic <= 9} {incr harmonic} {
        set bin [fold $cycles $harmonic $count]
        set value [expr {$bin == 0 || $bin == $cycles ? 0.0 : [lindex $powers $bin]}]
        dict set result hd${harmonic}_db [expr {10 * log10(max($value, $floor) / $signal)}]
    }
    return $result
}

# the lowest value of key over a list of figure dicts
proc spectrum::worst {records key} {
    if {[llength $records] == 0} {
        error "no records"
    }
    set worst {}
    foreach record $records {
        if {![dict exists $record $key]} {
            error "a record has no $key"
        }
        set value [dict get $record $key]
        if {$worst eq "" || $value < $worst} {
            set worst $value
        }
    }
    return $worst
}

# codes of a runner output file (index vin code stage1 stage2 valid residue), each valid
proc spectrum::read_codes {path expected} {
    if {![file exists $path]} {
        error "no runner output $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel

    set codes {}
    set number 0
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} continue
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 7} {
            error "garbled line in $path: $line"
        }
        lassign $fields index vin code stage1 stage2 valid residue
        foreach value [list $index $code $stage1 $stage2 $valid] {
            if {![string is integer -strict $value]} {
                error "garbled line in $path: $line"
            }
        }
        if {$index != $number} {
            error "conversion $number missing from $path"
        }
        if {$valid != 1} {
            error "conversion $index of $path is not valid"
        }
        if {$code < 0 || $code > 1023} {
            error "code $code out of range in $path"
        }
        lappend codes $code
        incr number
    }
    if {$number != $expected} {
        error "$path holds $number conversions, not $expected"
    }
    return $codes
}
