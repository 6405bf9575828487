package require tcltest 2
namespace import -force ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches model.tcl]
set cases [file join $root tests cases]

proc case_text {name} {
    return [measure::read_text [file join $::cases $name]]
}

test model-sigma-1 {kit coefficient over the square root of the area: 0.47 % um on a 3.42 um square} -body {
    set capacitance [expr {2e-15 * 3.42 * 3.42}]
    format %.5e [expr {[model::cap_match 4.7e-3 2e-15] * sqrt($capacitance) / $capacitance}]
} -result 1.37427e-03

test model-kit-1 {coefficient and area capacitance of a high-capacitance corner} -body {
    set header [makeFile ".param corner_factor=1\n.include $env(PDK_ROOT)/sky130A/libs.tech/combined/continuous/parameters_cap_high.spice\n" model_header.spice]
    lmap value [model::kit_mismatch $header] {format %.4g $value}
} -result {0.0047 2.23e-15}

test model-kit-2 {a kit that is not there fails} -body {
    set header [makeFile ".param corner_factor=1\n.include /opt/nokit/libs.tech/combined/continuous/parameters_cap_high.spice\n" model_header.spice]
    model::kit_mismatch $header
} -returnCodes error -match glob -result {kit file /opt/nokit/* missing}

# vs = 0.999 x + 0.01 x^2 - 0.02 x^3 at 0.7 V, sine basis: the square lies at -90 degrees
# and a negative cube in phase with the fundamental
test model-sampling-1 {polynomial terms from known harmonics} -body {
    set a 0.7
    set terms [model::sampling_terms $a [list [expr {0.999 * $a - 0.75 * 0.02 * $a ** 3}] \
        [expr {0.01 * $a ** 2 / 2}] [expr {0.02 * $a ** 3 / 4}]] {0 -90 0}]
    lmap name {samp_gain samp_k2 samp_k3} {format %.6f [dict get $terms $name]}
} -result {0.999000 0.010000 -0.020000}

test model-sampling-2 {the phases of both harmonics set their signs} -body {
    set a 0.7
    set terms [model::sampling_terms $a [list $a [expr {0.01 * $a ** 2 / 2}] \
        [expr {0.02 * $a ** 3 / 4}]] {30 -30 270}]
    lmap name {samp_k2 samp_k3} {format %.6f [dict get $terms $name]}
} -result {0.010000 0.020000}

test model-sampling-3 {a garbled magnitude fails} -body {
    model::sampling_terms 0.7 {0.7 nan 0.001} {0 -90 0}
} -returnCodes error -result {garbled value of a sampling-path term: 'nan'}

# residue run made from known terms: C1 1.5 pF, Cp1 50 fF, Cx 180 fF, CF 187.5 fF, OTA gain
# 1e4, offset 1 mV, settling 0.2 %, start 0.5 mV, k2 0.01/V, k3 -0.05/V^2, range 0.6 V
proc known_run {k2 k3} {
    set cf 187.5e-15
    set beta [expr {$cf / ($cf + 1.5e-12 + 50e-15 + 180e-15)}]
    set gain [expr {1.5e-12 / $cf / (1 + 1 / (1e4 * $beta))}]
    set inputs {0.045 -0.045 0.020 -0.020 0.0 0.100 -0.100}
    set ends {}
    set starts {}
    foreach input $inputs {
        set final [expr {$gain * $input + 1e-3 / $beta}]
        set linear [expr {$final + (0.5e-3 - $final) * 0.002}]
        set end [expr {$linear + $k2 * $linear ** 2 + $k3 * $linear ** 3}]
        lappend ends [expr {max(-0.6, min(0.6, $end))}]
        lappend starts 0.5e-3
    }
    set zero_final [expr {1e-3 / $beta}]
    set long_end [expr {$gain * 0.045 + $zero_final}]
    return [dict create inputs $inputs ends $ends starts $starts long_input 0.045 \
        long_end $long_end zero_sum 1e-6 long_sum [expr {1e-6 - ($long_end - $zero_final) / 1e4}]]
}

set known_caps {c1 1.5e-12 cp1 50e-15 csum 367.5e-15}

# weight run made from known arrays: stage-1 halves of 23.4 fF units with weight 2's half a
# on the p side at 95 fF, dummy 23.4 fF, 4 fF from each top plate to vrefp, top-plate node
# 1.55 pF; stage-2 halves of 5.4 fF units, fixed 178.2 fF, node 0.375 pF, and 0.2 % of what
# moves one stage-2 top plate reaching the other, which scales every stage-2 capacitor alike.
# flip names a half whose drive is inverted.
proc known_weights {{flip {}}} {
    set values [dict create]
    set units {0 1 1 2 2 4 3 8 4 16}
    foreach side {p n} sign {1 -1} {
        set total 1.55e-12
        set charge 0.0
        foreach slot [model::weight_slots] {
            lassign $slot name weight bit injected refp refn
            set level 0.0
            if {$injected} {
                set charge [expr {$charge + 20e-15}]
            }
            if {$weight ne ""} {
                set half [expr {($side eq "p") == $bit ? "b" : "a"}]
                set size [expr {[dict get $units $weight] * 23.4e-15}]
                if {"$side$weight$half" eq "p2a"} {
                    set size 95e-15
                }
                set move [expr {$half eq "b" ? 0.8 : -0.8}]
                if {"$side$weight$half" eq $flip} {
                    set move [expr {-$move}]
                }
                set level [expr {$size * $move}]
            }
            set held [expr {$refp * 0.02 * (31 * 23.4e-15 + 1.4e-15 + 23.4e-15 + 4e-15)
                + $refn * 0.02 * (32 * 23.4e-15)}]
            dict set values s1_${name}_$side [expr {1.3 + ($charge + $level + $held) / $total}]
        }
        set sampled [expr {62 * 23.4e-15 + 1.4e-15 + 2 * 23.4e-15}]
        dict set values s1_resampled_$side [expr {1.3 - $sign * 0.01 * $sampled / $total}]

        set total 0.375e-12
        set charge 0.0
        foreach slot [model::weight_slots] {
            lassign $slot name weight bit injected refp refn
            if {$injected} {
                set charge [expr {$charge + 10e-15}]
            }
            set level 0.0
            if {$weight ne ""} {
                set size [expr {[dict get $units $weight] * 5.4e-15 * 0.8}]
                set own [expr {($side eq "n") == $bit}]
                set level [expr {$own ? $size : 0.002 * $size}]
            }
            set held [expr {$refn * 0.02 * 1.002 * (31 * 5.4e-15 + 178.2e-15)}]
            dict set values s2_${name}_$side [expr {1.55 + ($charge + $level + $held) / $total}]
        }
    }
    return $values
}

proc weight_figures {values} {
    lassign [model::weight_terms $values 0.8] terms sampled
    lmap name {c1_p2a_f c1_p2b_f c1_n4a_f c1_p0b_f c1_pda_f c1_top_p_f c2_p4_f c2_n0_f c2_pfixed_f c2_top_n_f} {
        format %.2f [expr {1e15 * [dict get $terms $name]}]
    }
}

test model-weights-1 {halves, dummy and top-plate parasitics of known arrays} -body {
    weight_figures [known_weights]
} -result {95.00 93.60 374.40 23.40 23.40 51.00 86.57 5.41 178.56 28.71}

test model-weights-2 {a half whose drive is inverted comes out negative} -body {
    lindex [weight_figures [known_weights n4a]] 2
} -result -374.40

test model-weights-3 {a missing reading fails} -body {
    weight_figures [dict remove [known_weights] s1_down3_p]
} -returnCodes error -result {no reading s1_down3_p}

test model-weights-4 {a garbled reading fails} -body {
    set values [known_weights]
    dict set values s2_up1_n 1.2x
    weight_figures $values
} -returnCodes error -result {garbled value of s2_up1_n: '1.2x'}

test model-amplifier-1 {linear terms of a known run} -body {
    set terms [model::amplifier_terms [known_run 0 0] $known_caps 0.5]
    list [format %.1f [dict get $terms ota_gain]] [format %.3f [expr {1e15 * [dict get $terms cf]}]] \
        [format %.3f [expr {1e15 * [dict get $terms cx]}]] \
        [format %.5f [dict get $terms amp_settle_frac]] [format %.4f [dict get $terms amp_range_v]] \
        [expr {abs([dict get $terms amp_k3]) < 1e-9}]
} -result {10000.0 187.500 180.000 0.00200 0.6000 1}

test model-amplifier-10 {a summing node smaller than the feedback capacitor fails} -body {
    model::amplifier_terms [known_run 0 0] {c1 1.5e-12 cp1 50e-15 csum 100e-15} 0.5
} -returnCodes error -result {the summing node holds less than the feedback capacitor}

test model-amplifier-2 {output nonlinearity and offset of a known run} -body {
    set terms [model::amplifier_terms [known_run 0.01 -0.05] $known_caps 0.5]
    list [format %.4f [dict get $terms amp_k2]] [format %.4f [dict get $terms amp_k3]] \
        [format %.3f [expr {1e3 * [dict get $terms ota_offset_v]}]] \
        [format %.2f [expr {1e3 * [dict get $terms amp_start_v]}]]
} -result {0.0100 -0.0500 1.000 0.50}

test model-amplifier-3 {a run without its zero point fails} -body {
    set run [known_run 0 0]
    dict set run inputs {0.045 -0.045 0.020 -0.020 0.001 0.100 -0.100}
    model::amplifier_terms $run $known_caps 0.5
} -returnCodes error -result {the residue run lacks its zero point}

test model-amplifier-4 {a summing node that does not move fails} -body {
    set run [known_run 0 0]
    dict set run long_sum [dict get $run zero_sum]
    model::amplifier_terms $run $known_caps 0.5
} -returnCodes error -result {the summing node does not move}

test model-amplifier-5 {a short list of ends fails} -body {
    set run [known_run 0 0]
    dict set run ends [lrange [dict get $run ends] 0 end-1]
    model::amplifier_terms $run $known_caps 0.5
} -returnCodes error -result {the residue run gives 6 ends and 7 starts for 7 points}

test model-amplifier-6 {a garbled end fails} -body {
    set run [known_run 0 0]
    dict set run ends [lreplace [dict get $run ends] 2 2 x]
    model::amplifier_terms $run $known_caps 0.5
} -returnCodes error -result {garbled value of a residue point: 'x'}

test model-amplifier-7 {a residue of the wrong sign fails} -body {
    set run [known_run 0 0]
    dict set run long_end [expr {-[dict get $run long_end]}]
    dict set run long_sum [expr {2e-6 - [dict get $run long_sum]}]
    model::amplifier_terms $run $known_caps 0.5
} -returnCodes error -match glob -result {residue gain not positive: *}

test model-amplifier-8 {an OTA gain from the ota_gain deck stands in for the summing node} -body {
    set run [known_run 0 0]
    dict set run long_sum [dict get $run zero_sum]
    dict set run ota_gain 1e4
    set terms [model::amplifier_terms $run $known_caps 0.5]
    list [format %.1f [dict get $terms ota_gain]] [format %.3f [expr {1e15 * [dict get $terms cf]}]]
} -result {10000.0 187.500}

test model-amplifier-9 {a negative OTA gain from the ota_gain deck fails} -body {
    set run [known_run 0 0]
    dict set run ota_gain -3e5
    model::amplifier_terms $run $known_caps 0.5
} -returnCodes error -match glob -result {OTA gain not positive: *}

test model-pwl-1 {steps with 0.1 ns edges} -body {
    model::pwl vamp amp 0 [list [list 250e-9 "{vdd}"] [list 400e-9 0]]
} -result {vamp amp 0 pwl(0 0 250n 0 250.1n {vdd} 400n {vdd} 400.1n 0)}

test model-fit-1 {least squares of an exact line through three points} -body {
    lmap value [model::least_squares {{1 1 1} {0 1 2}} {1 3 5}] {format %.6f $value}
} -result {1.000000 2.000000}

test model-fit-2 {a singular fit fails} -body {
    model::least_squares {{1 2 3} {2 4 6}} {1 2 3}
} -returnCodes error -result {singular fit}

test model-probes-1 {probes into a flat instance join their path, others stay} -body {
    model::flat_probes "lfo1 xdut.xota.xcore.o1a xdut.xota.xcore.o1b 1g\nlet s = v(xdut.sump) - v(xdac.xw4.xpa.bp)" xdut
} -result "lfo1 xdut.xota_xcore_o1a xdut.xota_xcore_o1b 1g\nlet s = v(xdut.sump) - v(xdac.xw4.xpa.bp)"

test model-probes-2 {an extracted cell is flat, a schematic one is not} -body {
    set text [case_text model_netlist.spice]
    list [model::is_flat $text resamp] [model::is_flat $text sar1_dac]
} -result {1 0}

# the batch runner on the nominal model: code centres, over-range, and test mode with
# stage-1 codes 16 (DAC level +25 mV) and 17 (+75 mV), residue 8 (vin - level)
set runner [file join $root build model cahow_run.vvp]

proc run_model {args} {
    set out [makeFile {} model_run.out]
    exec vvp -n $::runner {*}$args +out=$out
    return [string trim [measure::read_text $out]]
}

test model-runner-1 {codes and residues of the nominal model} -body {
    set lines {}
    foreach line [split [run_model +stimulus=[file join $cases model_levels.stim]] \n] {
        lassign $line index vin code stage1 stage2 valid residue
        lappend lines [list $index $code $stage1 $stage2 $valid [format %.6f $residue]]
    }
    join $lines \n
} -result {0 0 0 16 1 -0.193750
1 512 16 16 1 -0.193750
2 511 15 47 1 0.193750
3 1023 31 47 1 0.193750
4 1023 31 54 1 0.280000
5 556 16 60 1 0.360000
6 556 17 28 1 -0.040000}

test model-runner-2 {nominal.params gives what the model takes without a file} -body {
    string equal [run_model +stimulus=[file join $cases model_levels.stim]] \
        [run_model +stimulus=[file join $cases model_levels.stim] \
            +model_params=[file join $root model nominal.params]]
} -result 1

test model-runner-3 {an unknown parameter stops the run} -body {
    run_model +stimulus=[file join $cases model_levels.stim] \
        +model_params=[file join $cases model_unknown.params]
} -returnCodes error -match glob -result {*line 3 unknown name ota_gain_db*}

test model-runner-6 {capacitor names outside the arrays stop the run} -body {
    set failed {}
    foreach name {c1_p5a_f c1_q0a_f c1_p0c_f c2_pd_f c2_p0a_f c1_top_q_f} {
        set file [makeFile "$name 1e-15\n" capacitor.params]
        if {[catch {run_model +stimulus=[file join $cases model_levels.stim] +model_params=$file} message]
                && [string match "*unknown name $name*" $message]} {
            lappend failed $name
        }
    }
    set failed
} -result {c1_p5a_f c1_q0a_f c1_p0c_f c2_pd_f c2_p0a_f c1_top_q_f}

test model-runner-7 {each array capacitor reaches the codes under its own name} -body {
    set nominal [run_model +stimulus=[file join $cases model_levels.stim]]
    set moved {}
    foreach {name value} {c1_n4a_f 23.4e-14 c1_p0b_f 23.4e-15 c2_pfixed_f 1e-12 c2_n1_f 10.8e-15} {
        set file [makeFile "$name $value\n" capacitor.params]
        lappend moved [expr {[run_model +stimulus=[file join $cases model_levels.stim] \
            +model_params=$file] ne $nominal}]
    }
    set moved
} -result {1 0 1 0}

test model-runner-4 {a garbled stimulus stops the run} -body {
    run_model +stimulus=[file join $cases model_garbled.stim]
} -returnCodes error -match glob -result {*model_garbled.stim line 2 unparsable*}

test model-runner-5 {a missing parameter file stops the run} -body {
    run_model +stimulus=[file join $cases model_levels.stim] +model_params=[file join $cases nokit.params]
} -returnCodes error -match glob -result {*cannot open*}
