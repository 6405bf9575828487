# Largest code error of the whole-converter benches.
# Reads the "conversion" lines that benches/conversions.inc prints into run.log, checks that
# valid is low exactly for the reset warm-up, and judges the valid conversions alone.
# Prints max_error_lsb, the largest distance of a code from the ideal code of its
# sampled input, in LSB; the ideal code of a code-centre input is exact.
# Also prints stage1_moved, the number of conversions whose stage-1 code differs from
# that of an ideal first comparator, which only the redundancy can have corrected, and the
# highest and lowest stage-2 codes reached.

namespace eval code_error {
    variable lsb 1.5625e-3
    variable half_scale 0.8
    variable top_code 1023
    variable stage1_step 0.05
    variable top_stage1 31
    # samples after the release of rst_n whose code the logic marks invalid
    variable reset_warmup 1
}

# one record a conversion: {index vin code stage1 stage2 valid}
proc code_error::parse {text} {
    set records {}
    foreach line [split $text \n] {
        if {![regexp {^conversion\M} $line]} continue
        set fields [lrange [regexp -all -inline {\S+} $line] 1 end]
        if {[llength $fields] != 6} {
            error "garbled conversion line: $line"
        }
        foreach value $fields {
            if {![string is double -strict $value]} {
                error "garbled conversion line: $line"
            }
        }
        lassign $fields index vin code stage1 stage2 valid
        foreach value [list $index $code $stage1 $stage2 $valid] {
            if {$value != round($value)} {
                error "garbled conversion line: $line"
            }
        }
        lappend records [list [expr {int($index)}] $vin [expr {int($code)}] \
            [expr {int($stage1)}] [expr {int($stage2)}] [expr {int($valid)}]]
    }
    if {[llength $records] == 0} {
        error "no conversion lines"
    }
    return $records
}

# ideal code of a differential input, as a real number, clipped to the code range
proc code_error::ideal {vin} {
    variable lsb
    variable half_scale
    variable top_code
    set code [expr {($vin + $half_scale) / $lsb - 0.5}]
    return [expr {min(max($code, 0.0), double($top_code))}]
}

# stage-1 code of an ideal comparator, thresholds every 50 mV from -0.75 V
proc code_error::ideal_stage1 {vin} {
    variable half_scale
    variable stage1_step
    variable top_stage1
    set code [expr {int(floor(($vin + $half_scale) / $stage1_step))}]
    return [expr {min(max($code, 0), $top_stage1)}]
}

proc code_error::moved {records} {
    set count 0
    foreach record $records {
        lassign $record index vin code stage1
        if {$stage1 != [ideal_stage1 $vin]} {
            incr count
        }
    }
    return $count
}

proc code_error::error_lsb {record} {
    lassign $record index vin code
    return [expr {$code - [ideal $vin]}]
}

# {largest absolute error, index of its conversion}
proc code_error::worst {records} {
    set worst -1.0
    set where {}
    foreach record $records {
        set magnitude [expr {abs([error_lsb $record])}]
        if {$magnitude > $worst} {
            set worst $magnitude
            set where [lindex $record 0]
        }
    }
    return [list $worst $where]
}

# valid must be low for the samples of the reset warm-up and high for every later one
proc code_error::check_valid {records} {
    variable reset_warmup
    foreach record $records {
        lassign $record index vin code stage1 stage2 valid
        set expected [expr {$index >= $reset_warmup}]
        if {$valid != $expected} {
            error "conversion $index has valid $valid, the reset warm-up gives $expected"
        }
    }
}

proc code_error::valid_records {records} {
    set judged [lmap record $records {
        expr {[lindex $record 5] ? $record : [continue]}
    }]
    if {[llength $judged] == 0} {
        error "no conversion with valid high"
    }
    return $judged
}

# {highest lowest} stage-2 code
proc code_error::stage2_span {records} {
    set codes [lmap record $records {lindex $record 4}]
    return [list [tcl::mathfunc::max {*}$codes] [tcl::mathfunc::min {*}$codes]]
}

proc code_error::report {records} {
    foreach record $records {
        lassign $record index vin code stage1 stage2 valid
        set note [expr {$valid ? "" : ", warm-up, not judged"}]
        puts [format "conversion %d vin %+.6f V code %4d ideal %7.2f error %+.2f LSB (stage1 %d ideal %d, stage2 %d%s)" \
            $index $vin $code [ideal $vin] [error_lsb $record] $stage1 [ideal_stage1 $vin] $stage2 $note]
    }
    set judged [valid_records $records]
    lassign [worst $judged] worst where
    lassign [stage2_span $judged] highest lowest
    puts "judged_conversions = [llength $judged]"
    puts "worst_conversion = $where"
    puts "stage2_max = $highest"
    puts "stage2_min = $lowest"
    puts "stage1_moved = [moved $judged]"
    puts [format "max_error_lsb = %.3f" $worst]
}

proc code_error::main {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    set records [parse $text]
    check_valid $records
    report $records
}

if {[info exists argv0] && [file tail $argv0] eq "code_error.tcl"} {
    if {[llength $argv] == 1} {
        set path [lindex $argv 0]
    } elseif {[info exists env(SIGNOFF_DIR)]} {
        set path [file join $env(SIGNOFF_DIR) run.log]
    } else {
        puts stderr "usage: tclsh benches/code_error.tcl RUN_LOG"
        exit 2
    }
    if {[catch {code_error::main $path} message]} {
        puts stderr "code_error: $message"
        exit 1
    }
}
