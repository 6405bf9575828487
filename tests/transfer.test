package require tcltest 2
namespace import -force ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches model_transfer.tcl]
set cases [file join $root tests cases]

proc case_text {name} {
    return [measure::read_text [file join $::cases $name]]
}

# a decision {top threshold scale bit} that lies the given LSB from its threshold
proc decision {lsb {bit {}} {scale 7.5} {threshold 0.0}} {
    if {$bit eq ""} {
        set bit [expr {$lsb > 0}]
    }
    return [list [expr {$threshold + $lsb * 1.5625e-3 * $scale}] $threshold $scale $bit]
}

# a record whose stage-1 decisions all lie far off and whose stage-2 decisions are given
proc record {vin stage2} {
    set far [lrepeat 5 [decision -40 0 0.95]]
    return [dict create vin $vin code 0 stage1 0 stage2 0 valid 1 residue 0.0 c1 $far c2 $stage2]
}

test transfer-points-1 {forced code 16 on transitions 8 and 56, and the centres of codes 256 and 257} -body {
    lmap point [transfer::points] {format "%.6f %d %d" {*}$point}
} -result {{-0.012500 1 16} {0.062500 1 16} {-0.399219 0 0} {-0.397656 0 0}}

test transfer-steps-1 {a level changes 37.5 ns after the sampling instant before, the first repeated} -body {
    transfer::steps [list 0 "{vdd}" "{vdd}" 0]
} -result {pwl( 0.0000n 0 600.0000n 0 601.0000n {vdd} 1400.0000n {vdd}
+ 1401.0000n 0)}

test transfer-harness-1 {test and each force bit on sources of their own, top plates saved} -body {
    set text [transfer::harness]
    list [regexp {vforce2 force2 0 \$FORCE2} $text] [regexp { test force4 force3 force2 force1 force0 c1_out} $text] \
        [regexp {save v\(xadc.top1p\)} $text] [regexp {force force} $text]
} -result {1 1 1 0}

test transfer-deck-1 {the deck runs to the last code of the warm-up and four conversions} -body {
    set deck [transfer::deck [transfer::points] header.spice cells.spice]
    list [regexp {\.tran 1n 2250n 0 5n} $deck] [regexp {conversions=5} $deck] [regexp {\$} $deck]
} -result {1 1 0}

test transfer-run-1 {decisions, residues and codes of the judged conversions} -body {
    set records [transfer::read_run [case_text transfer_known.log] 3]
    set record [lindex $records 2]
    list [llength $records] [dict get $record code] [dict get $record stage2] [dict get $record residue] \
        [lindex [dict get $record c2] 2] [lindex [dict get $record c1] 4]
} -result {3 552 56 0.301826 {0.0017159 0.0 1.0 1} {0.0120592 0.0 1.0 1}}

test transfer-run-2 {a garbled decision fails} -body {
    transfer::read_run [case_text transfer_garbled.log] 3
} -returnCodes error -result {garbled line: decision 2 2 3 nan 0}

test transfer-run-3 {a missing decision fails} -body {
    transfer::read_run [case_text transfer_short.log] 3
} -returnCodes error -result {conversion 2 has 5 stage-1 and 5 stage-2 decisions}

test transfer-run-4 {a conversion printed twice fails} -body {
    transfer::read_run "[case_text transfer_known.log]conversion 1 -0.0125 503 16 7 1\n" 3
} -returnCodes error -result {conversion 1 printed twice}

test transfer-residues-1 {residues of the judged conversions, the warm-up left out} -body {
    set folder [makeDirectory transfer_run]
    file copy -force [file join $cases transfer_known.log] [file join $folder run.log]
    list [transfer::residues $folder 2] [transfer::analysis_seconds $folder]
} -result {{-0.302356 0.301826} 193.2}

# transfer_known.trace is the model's own trace (+trace) of the two test-mode points on the tt
# parameters of the model bench of commit c684d9e; transfer_known.log holds values of a
# transfer deck run at tt
test transfer-trace-1 {the listed conversions are the last samples but one} -body {
    set records [transfer::read_trace [case_text transfer_known.trace] 2]
    set record [lindex $records 1]
    list [llength $records] [dict get $record vin] [lindex [dict get $record c2] 2 0] \
        [lindex [dict get $record c2] 2 3] [format %.6f [dict get $record residue]]
} -result {2 6.250000000e-02 1.661746854e-03 1 0.301788}

test transfer-trace-2 {a garbled trace line fails} -body {
    transfer::read_trace [case_text transfer_garbled.trace] 2
} -returnCodes error -result {garbled line: c2 9 2 0.0x1 1.742853692e-04 7.489402629e+00 0}

test transfer-trace-3 {a trace with fewer samples than conversions fails} -body {
    transfer::read_trace "sample 0 0.0\nsample 1 0.0\n" 2
} -returnCodes error -result {the trace holds 2 samples for 2 conversions}

test transfer-stage-1 {the decisions near their threshold count by value, 0.05 LSB} -body {
    set model [list [decision -24] [decision -8] [decision 0.20] [decision 4]]
    set transistor [list [decision -23.5] [decision -7.8] [decision 0.25] [decision 4.1]]
    lassign [transfer::compare_stage $model $transistor 1.5625e-3] error count split
    list [format %.3f [expr {$error / 1.5625e-3}]] $count $split
} -result {0.050 1 0}

test transfer-stage-2 {a decision taken the other way adds both distances and ends the stage} -body {
    set model [list [decision -24] [decision 0.5] [decision 0.01]]
    set transistor [list [decision -24] [decision -0.3 0] [decision 0.01]]
    lassign [transfer::compare_stage $model $transistor 1.5625e-3] error count split
    list [format %.3f [expr {$error / 1.5625e-3}]] $count $split
} -result {0.800 1 1}

test transfer-stage-4 {an input on the side of the other decision counts as on the threshold} -body {
    set model [list [decision -0.18 0]]
    set transistor [list [decision -0.18 1]]
    format %.3f [expr {[lindex [transfer::compare_stage $model $transistor 1.5625e-3] 0] / 1.5625e-3}]
} -result 0.180

test transfer-stage-3 {a decision on its threshold taken the other way is no error} -body {
    set model [list [decision 0.01 1]]
    set transistor [list [decision -0.01 0]]
    format %.3f [expr {[lindex [transfer::compare_stage $model $transistor 1.5625e-3] 0] / 1.5625e-3}]
} -result 0.020

test transfer-error-1 {the worst conversion in either order, in LSB} -body {
    set a [record 0.0 [list [decision -24] [decision 0.2]]]
    set b [record 0.0 [list [decision -24] [decision 0.27]]]
    set c [record 0.1 [list [decision 24] [decision -0.4]]]
    set d [record 0.1 [list [decision 24] [decision -0.3]]]
    list [format %.3f [dict get [transfer::code_error [list $a $c] [list $b $d]] error_lsb]] \
        [format %.3f [dict get [transfer::code_error [list $c $a] [list $d $b]] error_lsb]]
} -result {0.100 0.100}

test transfer-error-2 {a stage-1 decision taken the other way leaves stage 2 out} -body {
    set a [record 0.0 [list [decision 0.1] [decision 0.2]]]
    set b [record 0.0 [list [decision 0.9] [decision 0.9]]]
    dict set a c1 [list [decision 0.02 1 0.95]]
    dict set b c1 [list [decision -0.01 0 0.95]]
    format %.3f [dict get [transfer::code_error [list $a] [list $b]] error_lsb]
} -result 0.030

test transfer-error-3 {inputs that differ fail} -body {
    transfer::code_error [list [record 0.0 {}]] [list [record 0.001 {}]]
} -returnCodes error -result {model input 0.0 against 0.001}

test transfer-error-4 {no decision within the window fails} -body {
    transfer::code_error [list [record 0.0 [list [decision -24]]]] [list [record 0.0 [list [decision -24]]]]
} -returnCodes error -result {no decision lies within the window}

# transitions from step 2: the conversion lies 0.2 LSB below transition 8 and 0.1 above 56
test transfer-spacing-1 {transitions 8 and 56 and their spacing, model against transistors} -body {
    set low [record -0.0125 [list [decision -24] [decision -8] [decision -0.2]]]
    set high [record 0.0625 [list [decision 24] [decision 8] [decision 0.1]]]
    set moved [record 0.0625 [list [decision 24] [decision 8] [decision -0.2 0]]]
    set spacing [transfer::spacing [list $low $high] [list $low $moved]]
    lmap name {model_lsb transistor_lsb error_lsb} {format %.3f [dict get $spacing $name]}
} -result {47.700 48.000 0.300}

test transfer-spacing-2 {a conversion that does not reach the transition fails} -body {
    set low [record -0.0125 [list [decision 24] [decision -8] [decision -0.2]]]
    transfer::transition $low 8
} -returnCodes error -result {the conversion at -0.0125 V does not compare against transition 8}

source [file join $root benches model.tcl]
source [file join $root scripts tester.tcl]

test transfer-tester-1 {the tester's residue points hold the transfer deck's test-mode points} -setup {
    set saved $::tester::residue_codes
} -body {
    lmap point [model::residue_points 0] {format "%.6f %d" {*}$point}
} -cleanup {
    set ::tester::residue_codes $saved
} -result {{-0.812500 0} {-0.737500 0} {-0.412500 8} {-0.337500 8} {-0.062500 15} {0.012500 15} {-0.012500 16} {0.062500 16} {0.737500 31} {0.812500 31}}

test transfer-tester-3 {transistor residues in the order of the points, by the deck that ran each} -body {
    model::transistor_residues {{0.1 0} {0.2 16} {0.3 8} {0.4 16}} {0.021 0.022} {0.010 0.030}
} -result {0.010 0.021 0.030 0.022}

test transfer-tester-4 {a residue missing from either deck fails} -body {
    model::transistor_residues {{0.1 0} {0.2 16} {0.3 8} {0.4 16}} {0.021} {0.010 0.030}
} -returnCodes error -result {too few transistor residues for the points}

test transfer-tester-5 {a residue left over fails} -body {
    model::transistor_residues {{0.1 0} {0.2 16}} {0.021} {0.010 0.030}
} -returnCodes error -result {more transistor residues than points}

test transfer-tester-2 {tester points that the deck does not convert fail} -setup {
    set saved $::tester::residue_codes
    set edges $::transfer::gain_edges
    set ::transfer::gain_edges {8 48}
} -body {
    model::residue_points 0
} -cleanup {
    set ::tester::residue_codes $saved
    set ::transfer::gain_edges $edges
} -returnCodes error -match glob -result {the tester's residue point 0.0625* 16 is not the transfer deck's 0.05* 16}

test transfer-kickback-1 {comp1's move with weight 16 low, the first decision's offset cancelled} -body {
    format %.3e [model::comp1_kickback 2.6e-3 -2.8e-3]
} -result 2.700e-03

test transfer-kickback-2 {switching points in the other order give the opposite sign} -body {
    format %.3e [model::comp1_kickback -2.8e-3 2.6e-3]
} -result -2.700e-03

test transfer-kickback-3 {the second decision's deck sets weight 16 and clocks comp1 twice} -body {
    set deck [model::comp1_step_deck 1]
    list [regexp {vbit4 bit4 0 pwl\(0 0 75n 0 75.1n \{vdd\}\)} $deck] \
        [regexp {87.6n \{vdd\} 100n} $deck] [regexp {decide_at = 97e-9} $deck] \
        [regexp {\{vcm \+ \(0.4 \+ vd\)/2\}} $deck] [regexp {set4 lo lo lo lo bit4} $deck] \
        [regexp {outp outn lo s2top s2bot ibias vcm vrefp pd avdd 0 resamp} $deck]
} -result {1 1 1 1 1 1}

test transfer-adopt-1 {transistor decisions take the model's threshold and scale of the same step} -body {
    set folder [makeDirectory transfer_adopt]
    file copy -force [file join $cases transfer_known.log] [file join $folder run.log]
    set model [transfer::read_trace [case_text transfer_known.trace] 2]
    set records [transfer::transistor_records $folder $model]
    list [lindex [dict get [lindex $records 1] c2] 2] [lindex [dict get [lindex $model 1] c2] 2]
} -result {{0.0017159 1.742853692e-04 7.489402629e+00 1} {1.661746854e-03 1.742853692e-04 7.489402629e+00 1}}
