# Model bench: block runs at the corner that signoff gives, the corner's model parameters,
# then the real-number model with fixed-seed capacitor mismatch and noise.

set model_root [file dirname [file dirname [file normalize [info script]]]]
source [file join $model_root benches lib measure.tcl]
source [file join $model_root benches noise.tcl]
source [file join $model_root scripts spectrum.tcl]
source [file join $model_root benches ota_gain.tcl]
source [file join $model_root benches model_transfer.tcl]

namespace eval model {
    variable root $::model_root
    variable runner [file join $::model_root build model cahow_run.vvp]

    # coherent sine: 491 cycles in 1024 conversions at 2.5 MS/s (1.1987 MHz), -1 dBFS
    variable rate 2.5e6
    variable samples 1024
    variable cycles 491
    variable amplitude [expr {0.8 * pow(10.0, -1.0 / 20)}]
    variable seeds {1 2 3 4 5 6 7 8 9 10}

    # residue run: differential inputs in volts, the last one held for a long amplify
    variable warm_conversions 1
    variable residue_points {0.045 -0.045 0.020 0.0 0.100 -0.100}
    variable long_point 0.045
    variable long_amplify 400e-9

    # Block runs at once, a bench. Every ngspice run with the kit's models takes 0.6 to
    # 0.7 GB, and in the CI run of commit 905d32d twelve block runs at each of five corners
    # beside the other benches ran the machine's 24 GB out, so the kernel killed them.
    variable block_lanes 2

    # weight run: slot length, charges into the stage-1 and stage-2 top plates, reference
    # step and the differential step of the second sampled input
    variable weight_slot 20e-9
    variable weight_charge {20e-15 10e-15}
    variable weight_delta 20e-3
    variable weight_input 20e-3
}

# netlist

# lines of one subcircuit with continuations joined, or an error naming it
proc model::subckt_lines {text name} {
    set joined [regsub -all {\n\+} $text " "]
    set inside 0
    set lines {}
    foreach line [split $joined \n] {
        set line [string trim $line]
        if {[regexp -nocase "^\\.subckt\\s+$name\\s" "$line "]} {
            set inside 1
            continue
        }
        if {$inside && [regexp -nocase {^\.ends} $line]} {
            return $lines
        }
        if {$inside && $line ne "" && ![string match "\\**" $line]} {
            lappend lines $line
        }
    }
    error "no subcircuit $name in the netlist"
}

# An extracted cell is flat, with its inner nets named by their schematic paths joined by
# underscores, so probes below the first level of such an instance are renamed to match.
proc model::flat_probes {body instance} {
    while {[regsub -all -nocase "\\m($instance)\\.(\\w+)\\.(\\w)" $body {\1.\2_\3} body]} {}
    return $body
}

proc model::is_flat {text cell} {
    foreach line [subckt_lines $text $cell] {
        set fields [regexp -all -inline {\S+} $line]
        if {[string match -nocase x* [lindex $fields 0]]
                && ![string match -nocase "*sky130_fd_pr__*" $line]} {
            return 0
        }
    }
    return 1
}

# kit

# mismatch of a kit capacitor of C farads at the corner: sigma(C) = cap_match sqrt(C), from
# the kit's sw_mm_cmim over the square root of the area, the area being C over sw_cap_mim_ca
proc model::cap_match {coefficient area_cap} {
    return [expr {$coefficient * sqrt($area_cap)}]
}

proc model::kit_value {path pattern what} {
    if {![file exists $path]} {
        error "kit file $path missing"
    }
    if {![regexp $pattern [measure::read_text $path] -> value]} {
        error "no $what in $path"
    }
    return [measure::number $value $what]
}

# sw_mm_cmim of the kit and sw_cap_mim_ca of the corner, in F/um2; the header names the
# file of the corner's capacitor parameters and its corner_factor
proc model::kit_mismatch {header} {
    set text [measure::read_text $header]
    if {![regexp {\.include\s+(\S*parameters_cap_\w+\.spice)} $text -> cap_file]} {
        error "the header includes no capacitor parameters"
    }
    if {![regexp {\.param\s+corner_factor\s*=\s*(\S+)} $text -> factor]} {
        error "the header sets no corner_factor"
    }
    set global [file join [file dirname $cap_file] models_global.spice]
    set coefficient [kit_value $global {sw_mm_cmim\s*=\s*([0-9.eE+-]+)} sw_mm_cmim]
    set cap_text [measure::read_text $cap_file]
    if {![regexp {sw_cap_mim_ca\s*=\s*\{([0-9.eE+-]+)\+corner_factor\*([0-9.eE+-]+)\}} \
            $cap_text -> base step]} {
        error "no sw_cap_mim_ca in $cap_file"
    }
    return [list $coefficient [expr {$base + $factor * $step}]]
}

# fits

# sampling path from the tracked bottom plates: Fourier magnitudes and phases (sine basis,
# degrees) of harmonics 1 to 3, against a source of the given differential amplitude
proc model::sampling_terms {amplitude magnitudes phases} {
    lassign $magnitudes a1 a2 a3
    lassign $phases p1 p2 p3
    foreach value [concat $magnitudes $phases [list $amplitude]] {
        measure::number $value "a sampling-path term"
    }
    if {$a1 <= 0 || $amplitude <= 0} {
        error "no fundamental on the sampling path"
    }
    set degree [expr {acos(-1) / 180}]
    set k2 [expr {2.0 * $a2 * cos(($p2 - 2 * $p1 + 90) * $degree) / ($amplitude ** 2)}]
    set k3 [expr {4.0 * $a3 * cos(($p3 - 3 * $p1 - 180) * $degree) / ($amplitude ** 3)}]
    set gain [expr {($a1 - 0.75 * $k3 * $amplitude ** 3) / $amplitude}]
    return [dict create samp_gain $gain samp_k2 $k2 samp_k3 $k3 \
        hd2_db [expr {20 * log10(max($a2, 1e-30) / $a1)}] \
        hd3_db [expr {20 * log10(max($a3, 1e-30) / $a1)}]]
}

# least squares of y on the given columns (lists of equal length), by normal equations
proc model::least_squares {columns ys} {
    set count [llength $columns]
    set matrix {}
    set vector {}
    for {set row 0} {$row < $count} {incr row} {
        set line {}
        for {set column 0} {$column < $count} {incr column} {
            set sum 0.0
            foreach a [lindex $columns $row] b [lindex $columns $column] {
                set sum [expr {$sum + $a * $b}]
            }
            lappend line $sum
        }
        lappend matrix $line
        set sum 0.0
        foreach a [lindex $columns $row] y $ys {
            set sum [expr {$sum + $a * $y}]
        }
        lappend vector $sum
    }

    # gaussian elimination with partial pivoting
    for {set pivot 0} {$pivot < $count} {incr pivot} {
        set best $pivot
        for {set row $pivot} {$row < $count} {incr row} {
            if {abs([lindex $matrix $row $pivot]) > abs([lindex $matrix $best $pivot])} {
                set best $row
            }
        }
        if {abs([lindex $matrix $best $pivot]) < 1e-300} {
            error "singular fit"
        }
        set swap [lindex $matrix $pivot]
        lset matrix $pivot [lindex $matrix $best]
        lset matrix $best $swap
        set swap [lindex $vector $pivot]
        lset vector $pivot [lindex $vector $best]
        lset vector $best $swap
        for {set row [expr {$pivot + 1}]} {$row < $count} {incr row} {
            set factor [expr {[lindex $matrix $row $pivot] / [lindex $matrix $pivot $pivot]}]
            for {set column $pivot} {$column < $count} {incr column} {
                lset matrix $row $column [expr {[lindex $matrix $row $column]
                    - $factor * [lindex $matrix $pivot $column]}]
            }
            lset vector $row [expr {[lindex $vector $row] - $factor * [lindex $vector $pivot]}]
        }
    }
    set solution [lrepeat $count 0.0]
    for {set row [expr {$count - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $vector $row]
        for {set column [expr {$row + 1}]} {$column < $count} {incr column} {
            set sum [expr {$sum - [lindex $matrix $row $column] * [lindex $solution $column]}]
        }
        lset solution $row [expr {$sum / [lindex $matrix $row $row]}]
    }
    return $solution
}

# residue amplifier from the residue run. run: inputs (volts at the input), ends and starts
# (differential output at the end and the start of each amplify), long_input, long_end,
# long_sum (summing node at the end of the long amplify) and zero_sum (at the end of the
# point with zero input), or ota_gain in their place. caps: c1, cp1 and csum (the summing node
# in reset, CF with the rest of the node) in farads a side. Returns the model's terms.
proc model::amplifier_terms {run caps range_limit {range_gain 8.0}} {
    dict with run {}
    dict with caps {}
    foreach name {long_input long_end long_sum zero_sum} {
        measure::number [set $name] $name
    }
    foreach list [list $inputs $ends $starts] {
        if {[llength $list] != [llength $inputs]} {
            error "the residue run gives [llength $ends] ends and [llength $starts] starts for [llength $inputs] points"
        }
        foreach value $list {
            measure::number $value "a residue point"
        }
    }

    set zero [lsearch -exact -real $inputs 0.0]
    if {$zero < 0} {
        error "the residue run lacks its zero point"
    }

    # settling and output nonlinearity over the points inside the range, about the settled
    # line through the zero point and the long point; the range from the points beyond it
    set inside {}
    set high {}
    set low {}
    foreach input $inputs end $ends start $starts {
        if {abs($input) * $range_gain <= $range_limit} {
            lappend inside [list $input $end $start]
        } elseif {$input > 0} {
            lappend high $end
        } else {
            lappend low $end
        }
    }
    if {[llength $inside] < 4 || $high eq "" || $low eq ""} {
        error "the residue run lacks points inside or beyond the range"
    }
    set zero_end [lindex $ends $zero]
    set zero_start [lindex $starts $zero]
    set zero_final $zero_end
    set settle 0.0
    set k2 0.0
    set k3 0.0
    for {set pass 0} {$pass < 6} {incr pass} {
        set static_gain [expr {($long_end - $zero_final) / $long_input}]
        if {$static_gain <= 0} {
            error "residue gain not positive: $static_gain"
        }
        set steps {}
        set squares {}
        set cubes {}
        set errors {}
        foreach point $inside {
            lassign $point input end start
            set final [expr {$static_gain * $input + $zero_final}]
            set linear [expr {$final + ($start - $final) * $settle}]
            lappend steps [expr {$start - $final}]
            lappend squares [expr {$linear * $linear}]
            lappend cubes [expr {$linear * $linear * $linear}]
            lappend errors [expr {$end - $final}]
        }
        lassign [least_squares [list $steps $squares $cubes] $errors] settle k2 k3
        set linear [expr {$zero_final + ($zero_start - $zero_final) * $settle}]
        set zero_final [expr {($zero_end - $k2 * $linear ** 2 - $k3 * $linear ** 3
            - $settle * $zero_start) / (1 - $settle)}]
    }

    # static: OTA gain from the summing node unless a run of the ota_gain deck gives it, then
    # the feedback capacitor from the settled gain
    if {[dict exists $run ota_gain]} {
        set ota_gain [dict get $run ota_gain]
        measure::number $ota_gain ota_gain
    } elseif {$long_sum == $zero_sum} {
        error "the summing node does not move"
    } else {
        set ota_gain [expr {-($long_end - $zero_final) / ($long_sum - $zero_sum)}]
    }
    if {$ota_gain <= 0} {
        error "OTA gain not positive: $ota_gain"
    }
    set cf [expr {$c1 / $static_gain}]
    for {set pass 0} {$pass < 4} {incr pass} {
        set beta [expr {$cf / ($csum + $c1 + $cp1)}]
        set cf [expr {$c1 / ($static_gain * (1 + 1 / ($ota_gain * $beta)))}]
    }
    set beta [expr {$cf / ($csum + $c1 + $cp1)}]
    if {$csum < $cf} {
        error "the summing node holds less than the feedback capacitor"
    }
    set offset [expr {$zero_final * $beta}]
    set range [expr {min([tcl::mathfunc::min {*}$high], -[tcl::mathfunc::max {*}$low])}]
    if {$range <= 0} {
        error "output range not positive: $range"
    }
    set start_sum 0.0
    foreach start $starts {
        set start_sum [expr {$start_sum + $start}]
    }
    return [dict create ota_gain $ota_gain cf $cf cx [expr {$csum - $cf}] beta $beta \
        amp_settle_frac $settle \
        ota_offset_v $offset amp_k2 $k2 amp_k3 $k3 amp_range_v $range \
        amp_start_v [expr {$start_sum / [llength $starts]}] static_gain $static_gain]
}

# decks

# one deck in its own folder, written but not run
proc model::prepare_deck {name body} {
    global env
    set folder [file join $env(SIGNOFF_DIR) $name]
    file mkdir $folder
    measure::spiceinit $folder
    measure::write_text [file join $folder run.sp] "$name: block run of the model bench
.include $env(SIGNOFF_HEADER)
.include $env(SIGNOFF_NETLIST)
$body
.end
"
    file delete [file join $folder run.log]
    return $folder
}

# the log of a deck that has run; an error line or a failed measure fails
proc model::check_deck {name} {
    global env
    set folder [file join $env(SIGNOFF_DIR) $name]
    measure::spice_log $name [file join $folder run.log]
    return $folder
}

proc model::timing {name seconds} {
    global env
    set channel [open [file join $env(SIGNOFF_DIR) timing.txt] a]
    puts $channel [format "%-16s %8.1f s" $name $seconds]
    close $channel
}

# references, as the other benches feed them
proc model::references {} {
    return {
vdda avdd 0 {vdd}
vrp vrp_s 0 {vrefp}
rrp vrp_s vrp_l 10
lrp vrp_l vrefp 1n
xdrp vrefp 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100
vrn vrn_s 0 {vrefn}
rrn vrn_s vrn_l 10
lrn vrn_l vrefn 1n
xdrn vrefn 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100
vcmx vcm_s 0 {vcm}
rcm vcm_s vcm_l 10
lcm vcm_l vcm 1n
xdcm vcm 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100
vlo lo 0 0
}
}

# sampling path with a -1 dBFS sine at the test frequency
proc model::sampling_deck {} {
    variable rate
    variable samples
    variable cycles
    variable amplitude
    set frequency [expr {$rate * $cycles / $samples}]
    set side [expr {$amplitude / 2}]
    return "[references]
vinp_src inp_ext 0 sin({vcm} $side $frequency 20n)
vinn_src inn_ext 0 sin({vcm} -$side $frequency 20n)
rinp inp_ext inp 50
rinn inn_ext inn 50
vsmp smp 0 pwl(0 0 10n 0 10.1n {vdd})
xbootp inp vsp vgp trk avdd 0 bootstrap
xbootn inn vsn vgn trk avdd 0 bootstrap
xdac vsp vsn vgp vgn topp topn smp trk lo lo lo lo lo lo lo lo lo lo vrefp vrefn avdd 0 sar1_dac
xcomp topn topp lo decision avdd 0 comp1

.control
save v(xdac.xw4.xpa.bp) v(xdac.xw4.xna.bp)
tran 0.2n [expr {20e-9 + 1.05 / $frequency}]
let bottom = v(xdac.xw4.xpa.bp) - v(xdac.xw4.xna.bp)
set fourgridsize=4096
fourier $frequency bottom
let harmonics = fourier11
let a1 = harmonics\[1\]\[1\]
let a2 = harmonics\[1\]\[2\]
let a3 = harmonics\[1\]\[3\]
let p1 = harmonics\[2\]\[1\]
let p2 = harmonics\[2\]\[2\]
let p3 = harmonics\[2\]\[3\]
print a1 a2 a3 p1 p2 p3 > sampling_values.txt
.endc"
}

# pwl source from its value at zero and a list of {time value} steps, 0.1 ns edges
proc model::pwl {name node initial steps} {
    set points "0 $initial"
    set previous $initial
    foreach step $steps {
        lassign $step time value
        set at [expr {$time * 1e9}]
        append points [format " %.5gn %s %.5gn %s" $at $previous [expr {$at + 0.1}] $value]
        set previous $value
    }
    return "$name $node 0 pwl($points)"
}

# residue run: neutral stage-1 weights, so that the residue is the sampled input whatever
# the weights hold; warm-up conversions at zero, the points, then one long amplify
proc model::residue_deck {} {
    variable warm_conversions
    variable residue_points
    variable long_point
    variable long_amplify
    set period 400e-9
    set inputs [concat [lrepeat $warm_conversions 0.0] $residue_points [list $long_point]]
    set smp {}
    set amp {}
    set inp {}
    set measures {}
    set conversion 0
    foreach input $inputs {
        set start [expr {$conversion * $period}]
        lappend inp [list [expr {$start + 1e-9}] $input]
        lappend smp [list [expr {$start + 12.5e-9}] "{vdd}"] [list [expr {$start + 112.5e-9}] 0]
        set rise [expr {$start + 250e-9}]
        set fall [expr {$conversion == [llength $inputs] - 1 ? $rise + $long_amplify : $start + $period}]
        lappend amp [list $rise "{vdd}"] [list $fall 0]
        if {$conversion >= $warm_conversions} {
            set index [expr {$conversion - $warm_conversions}]
            lappend measures "meas tran start$index find vod at=[format %.5gn [expr {$rise * 1e9 - 0.1}]]"
            lappend measures "meas tran end$index find vod at=[format %.5gn [expr {$fall * 1e9 - 0.1}]]"
            lappend measures "meas tran sum$index find vsum at=[format %.5gn [expr {$fall * 1e9 - 0.1}]]"
        }
        incr conversion
    }
    set stop [expr {[lindex $amp end 0] + 5e-9}]
    set inp_p [lmap step $inp {list [lindex $step 0] [format "{vcm%+.6g}" [expr {[lindex $step 1] / 2}]]}]
    set inp_n [lmap step $inp {list [lindex $step 0] [format "{vcm%+.6g}" [expr {-[lindex $step 1] / 2}]]}]
    set names {}
    for {set index 0} {$index < $conversion - $warm_conversions} {incr index} {
        lappend names start$index end$index sum$index
    }

    return "[references]
vpd pd 0 0
xbias ibias pd avdd 0 bias
[pwl vip vip_s "{vcm}" $inp_p]
[pwl vin vin_s "{vcm}" $inp_n]
rip vip_s vinp 50
rin vin_s vinn 50
[pwl vsmp smp 0 $smp]
[pwl vamp amp 0 $amp]
xbs1p vinp vsp vgp trk avdd 0 bootstrap
xbs1n vinn vsn vgn trk avdd 0 bootstrap
xdac1 vsp vsn vgp vgn topp topn smp trk lo lo lo lo lo lo lo lo lo lo vrefp vrefn avdd 0 sar1_dac
xcomp1 topn topp lo c1out avdd 0 comp1
xdut topp topn outp outn outp outn amp s2top s2bot ibias vcm vrefp pd avdd 0 resamp
xbs2p outp s2vsp s2vgp s2bot avdd 0 bootstrap
xbs2n outn s2vsn s2vgn s2bot avdd 0 bootstrap
xdac2 s2vsp s2vsn s2vgp s2vgn s2topp s2topn s2top s2bot lo lo lo lo lo lo lo lo lo lo vrefp vrefn avdd 0
+ sar2_dac
xcomp2 s2topp s2topn lo c2out avdd 0 comp2

.control
save v(outp) v(outn) v(xdut.sump) v(xdut.sumn)
tran 2n [format %.5gn [expr {$stop * 1e9}]]
let vod = v(outn)-v(outp)
let vsum = v(xdut.sump)-v(xdut.sumn)
[join $measures \n]
print [join $names] > residue_values.txt
.endc"
}

# comparator offsets on their arrays, wired as in the converter, by the bisection of
# comp1_offset.inc; both are referred to their own input (stage-1 input, residue)
proc model::comp1_deck {} {
    variable root
    return "[references]
.param vd=0
vinp_src inp_ext 0 {vcm + vd/2}
vinn_src inn_ext 0 {vcm - vd/2}
rinp inp_ext inp 50
rinn inn_ext inn 50
vsmp smp 0 pwl(0 0 10n 0 10.1n {vdd} 110n {vdd} 110.1n 0)
vclk clk 0 pwl(0 0 122.5n 0 122.6n {vdd} 135n {vdd} 135.1n 0)
xbootp inp vsp vgp trk avdd 0 bootstrap
xbootn inn vsn vgn trk avdd 0 bootstrap
xdac vsp vsn vgp vgn topp topn smp trk lo lo lo lo lo lo lo lo lo lo vrefp vrefn avdd 0 sar1_dac
xcomp topn topp clk decision avdd 0 comp1
cregister decision 0 5f
.csparam polarity = -1
.csparam search_range = 24e-3
.csparam decide_at = 132e-9
.include [file join $root benches comp1_offset.inc]"
}

# comp1's switching point at the second decision, once weight 16 is decided low (bit 0) or
# high (bit 1), about the DAC level of -0.4 V or +0.4 V. resamp in reset loads the top plates
# as in the converter, which moves the point by 0.2 mV at tt. A sampling phase of 40 ns in
# place of 100 ns left the point as it was at tt and saves a quarter of the run. The point
# is sought within 24 mV, as for the first decision: with one unit too many in weight 8 the
# DAC level itself lies 12 mV from 0.4 V, and a 12 mV search stopped the bench.
proc model::comp1_step_deck {bit} {
    set level [expr {$bit ? 0.4 : -0.4}]
    set body [comp1_deck]
    foreach {old new} [list \
            "{vcm + vd/2}" "{vcm + ($level + vd)/2}" \
            "{vcm - vd/2}" "{vcm - ($level + vd)/2}" \
            "smp trk lo lo lo lo lo lo lo lo lo lo vrefp" "smp trk set4 lo lo lo lo bit4 lo lo lo lo vrefp" \
            "vsmp smp 0 pwl(0 0 10n 0 10.1n {vdd} 110n {vdd} 110.1n 0)" \
            "vsmp smp 0 pwl(0 0 10n 0 10.1n {vdd} 50n {vdd} 50.1n 0)" \
            "vclk clk 0 pwl(0 0 122.5n 0 122.6n {vdd} 135n {vdd} 135.1n 0)" \
            "vclk clk 0 pwl(0 0 62.5n 0 62.6n {vdd} 75n {vdd} 75.1n 0 87.5n 0 87.6n {vdd} 100n {vdd} 100.1n 0)" \
            "decide_at = 132e-9" "decide_at = 97e-9"] {
        if {[string first $old $body] < 0} {
            error "the comp1 deck holds no '$old'"
        }
        set body [string map [list $old $new] $body]
    }
    set high [expr {$bit ? "{vdd}" : 0}]
    return "$body
vset4 set4 0 pwl(0 0 75n 0 75.1n {vdd})
vbit4 bit4 0 pwl(0 0 75n 0 75.1n $high)
vpd pd 0 0
xbias ibias pd avdd 0 bias
xdut topp topn outp outn outp outn lo s2top s2bot ibias vcm vrefp pd avdd 0 resamp"
}

# the move of comp1's threshold with weight 16 decided low, from the switching points of both
# decisions, so that the offset of the first decision cancels
proc model::comp1_kickback {low high} {
    return [expr {($low - $high) / 2.0}]
}

proc model::comp2_deck {} {
    variable root
    return "[references]
.param vd=0
vinp_src inp_ext 0 {vcm - vd/2}
vinn_src inn_ext 0 {vcm + vd/2}
rinp inp_ext inp 50
rinn inn_ext inn 50
vs2top s2top 0 pwl(0 0 10n 0 10.1n {vdd} 160n {vdd} 160.1n 0)
vs2bot s2bot 0 pwl(0 0 10n 0 10.1n {vdd} 161n {vdd} 161.1n 0)
vclk clk 0 pwl(0 0 185n 0 185.1n {vdd} 197.5n {vdd} 197.6n 0)
xbootp inp vsp vgp s2bot avdd 0 bootstrap
xbootn inn vsn vgn s2bot avdd 0 bootstrap
xdac vsp vsn vgp vgn topp topn s2top s2bot lo lo lo lo lo lo lo lo lo lo vrefp vrefn avdd 0 sar2_dac
xcomp topp topn clk decision avdd 0 comp2
cregister decision 0 5f
.csparam polarity = -1
.csparam search_range = 48e-3
.csparam decide_at = 197e-9
.include [file join $root benches comp1_offset.inc]"
}

# Weight deck: the analog core with both arrays stepped from neutral, every weight in both
# polarities through its own drivers and rails, then a known charge into each top plate and
# a step of each reference. Stage 1 then samples a second input, which gives the capacitance
# that samples the input, and stage 2 samples at the fall of amp before its own steps. The
# top plates are read at the end of every slot.
proc model::weight_slots {} {
    set slots {{base {} 0 0 0 0} {inject {} 0 1 0 0}}
    foreach weight {4 3 2 1 0} {
        lappend slots [list up$weight $weight 1 0 0 0] [list upback$weight {} 1 0 0 0] \
            [list down$weight $weight 0 0 0 0] [list downback$weight {} 0 0 0 0]
    }
    lappend slots {refp {} 0 0 1 0} {refpback {} 0 0 0 0} {refn {} 0 0 0 1} {refnback {} 0 0 0 0}
    return $slots
}

proc model::weight_deck {} {
    variable root
    variable weight_slot
    variable weight_charge
    variable weight_delta
    variable weight_input
    set slots [weight_slots]
    set length [expr {[llength $slots] * $weight_slot}]

    # stage 1 after its sampling instant; a second sampling; stage 2 after the fall of amp
    set resample [expr {130e-9 + $length + 10e-9}]
    set amp_rise [expr {$resample + 150e-9}]
    set starts [list 130e-9 [expr {$amp_rise + 170e-9}]]
    set stop [expr {[lindex $starts 1] + $length}]
    set sources {}
    set measures {}
    set names {}
    set refp [list 0 "{vrefp}"]
    set refn [list 0 "{vrefn}"]
    foreach stage {1 2} start $starts charge $weight_charge {
        set sets [dict create]
        set bits [dict create]
        set inject {}
        set index 0
        foreach slot $slots {
            lassign $slot name weight bit charged high_p high_n
            set begin [expr {$start + $index * $weight_slot}]
            foreach level {4 3 2 1 0} {
                dict lappend sets $level [expr {$level eq $weight}]
                dict lappend bits $level [expr {$level eq $weight ? $bit : 0}]
            }
            if {$charged} {
                set current [expr {$charge / 10e-9}]
                lappend inject $begin 0 [expr {$begin + 0.1e-9}] $current \
                    [expr {$begin + 10e-9}] $current [expr {$begin + 10.1e-9}] 0
            }
            foreach reference {p n} high [list $high_p $high_n] {
                set level [expr {$high ? "{vref$reference+$weight_delta}" : "{vref$reference}"}]
                set previous [lindex [set ref$reference] end]
                if {$level ne $previous} {
                    lappend ref$reference $begin $previous [expr {$begin + 1e-9}] $level
                }
            }
            incr index
            lappend measures {*}[top_reads $stage $name [expr {$start + $index * $weight_slot}]]
            lappend names s${stage}_${name}_p s${stage}_${name}_n
        }
        foreach level {4 3 2 1 0} {
            foreach kind {set bit} {
                append sources "vd${stage}$kind$level d${stage}_$kind$level 0\
                    [slot_levels [dict get [set ${kind}s] $level] $start]\n"
            }
        }
        foreach side {p n} {
            append sources "iq$stage$side 0 xadc.top$stage$side [measure::pwl [concat {0 0} $inject]]\n"
        }
    }
    lappend measures {*}[top_reads 1 resampled [expr {$resample + 140e-9}]]
    lappend names s1_resampled_p s1_resampled_n

    set smp [list 0 0 10e-9 0 10.1e-9 "{vdd}" 110e-9 "{vdd}" 110.1e-9 0 \
        $resample 0 [expr {$resample + 0.1e-9}] "{vdd}" \
        [expr {$resample + 100e-9}] "{vdd}" [expr {$resample + 100.1e-9}] 0]
    set amp [list 0 0 $amp_rise 0 [expr {$amp_rise + 0.1e-9}] "{vdd}" \
        [expr {$amp_rise + 150e-9}] "{vdd}" [expr {$amp_rise + 150.1e-9}] 0]
    set hold [list 0 0 $amp_rise 0 [expr {$amp_rise + 0.1e-9}] "{vdd}" \
        [expr {$amp_rise + 160e-9}] "{vdd}" [expr {$amp_rise + 160.1e-9}] 0]
    set change [expr {$resample - 5e-9}]
    foreach side {p n} sign {+ -} {
        set input($side) [measure::pwl [list 0 "{vcm}" $change "{vcm}" [expr {$change + 1e-9}] \
            "{vcm$sign[expr {$weight_input / 2}]}"]]
    }

    return ".include [file join $root cells cahow_analog.spice]
vavdd avdd 0 {vdd}
vrefp_src vrefp_ext 0 [measure::pwl $refp]
rrefp vrefp_ext vrefp_l 10
lrefp vrefp_l vrefp 1n
vrefn_src vrefn_ext 0 [measure::pwl $refn]
rrefn vrefn_ext vrefn_l 10
lrefn vrefn_l vrefn 1n
vcm_src vcm_ext 0 {vcm}
rcm vcm_ext vcm_l 10
lcm vcm_l vcm 1n
vinp_src vinp_src 0 $input(p)
vinn_src vinn_src 0 $input(n)
rinp vinp_src vinp 50
rinn vinn_src vinn 50
vpd pd 0 0
vc1 c1_clk 0 0
vc2 c2_clk 0 0
vsmp smp 0 [measure::pwl $smp]
vamp amp 0 [measure::pwl $amp]
$sources
xadc vinp vinn vrefp vrefn vcm smp c1_clk d1_set4 d1_set3 d1_set2 d1_set1 d1_set0
+ d1_bit4 d1_bit3 d1_bit2 d1_bit1 d1_bit0 amp c2_clk d2_set4 d2_set3 d2_set2 d2_set1 d2_set0
+ d2_bit4 d2_bit3 d2_bit2 d2_bit1 d2_bit0 pd c1_out c2_out avdd 0 cahow_analog

* Stage 2 samples vcm on both sides, so that its top plates sit near 0.93 V as in a
* conversion. Left to the amplifier, whose common mode takes eight conversions to settle
* from power-up, it sampled about 0.3 V, its top plates stood at 1.53 V and rose to 1.72 V
* with weight 16, and at the hot corners its steps came out up to 0.7 % short.
vhold hold 0 [measure::pwl $hold]
vheld held 0 {vcm}
sholdp xadc.outp held hold 0 hold_switch
sholdn xadc.outn held hold 0 hold_switch
.model hold_switch sw vt={vdd/2} vh=0 ron=1 roff=1e12

* Gear integration: with the trapezoidal rule the floating top plates rang by 0.3 mV from one
* time point to the next, a hundredth of the smallest step read here.
.option klu method=gear
.control
tran 0.5n [format %.4fn [expr {1e9 * $stop}]] 0 2n
[join $measures \n]
print [join $names] > weight_values.txt
.endc"
}

# both top plates of a stage half a nanosecond before the given time
proc model::top_reads {stage name time} {
    set reads {}
    foreach side {p n} {
        lappend reads [format "meas tran s%s_%s_%s find v(xadc.top%s%s) at=%.4fn" \
            $stage $name $side $stage $side [expr {1e9 * $time - 0.5}]]
    }
    return $reads
}

# logic levels of one net, a value a slot from the given start
proc model::slot_levels {levels start} {
    variable weight_slot
    set pairs [list 0 0]
    set previous 0
    set index 0
    foreach level $levels {
        if {$level != $previous} {
            set at [expr {$start + $index * $weight_slot}]
            lappend pairs $at [expr {$previous ? "{vdd}" : 0}] [expr {$at + 0.1e-9}] \
                [expr {$level ? "{vdd}" : 0}]
            set previous $level
        }
        incr index
    }
    return [measure::pwl $pairs]
}

# Capacitances from the top-plate steps, as the model's parameters. values: the top plates
# at the end of each slot; vref: vrefp - vrefn. Each weight's step is the mean of its
# step and its return. The injected charge gives each top-plate node, the reference steps
# the plates held at each reference, and the second sampling the plates that sample the
# input; what remains of those is the dummy unit, taken as two equal halves because only its
# sum shows. A stage-2 step lifts one side alone, and part of it reaches the other top
# plate through comp2's input pair. The reference step, which gives the whole array, reaches
# both sides in the same way, so each stage-2 half is the sum of what its step moves on both
# sides, which keeps every ratio to the array.
proc model::weight_terms {values vref} {
    variable weight_charge
    variable weight_delta
    variable weight_input
    foreach name [dict keys $values] {
        measure::number [dict get $values $name] $name
    }
    lassign $weight_charge charge1 charge2
    set terms [dict create]
    set sampling [dict create]
    foreach side {p n} sign {1 -1} {
        set total [expr {$charge1 / [step $values s1 $side inject base]}]
        set switched 0.0
        foreach weight {0 1 2 3 4} {
            set up [expr {$total / $vref * [balanced $values s1 $side up$weight]}]
            set down [expr {$total / $vref * [balanced $values s1 $side down$weight]}]
            # p side: up lifts half b, down drops half a; the n side the reverse
            if {$side eq "p"} {
                dict set terms c1_p${weight}a_f [expr {-$down}]
                dict set terms c1_p${weight}b_f $up
            } else {
                dict set terms c1_n${weight}a_f [expr {-$up}]
                dict set terms c1_n${weight}b_f $down
            }
            set switched [expr {$switched + [dict get $terms c1_$side${weight}a_f]
                + [dict get $terms c1_$side${weight}b_f]}]
        }
        set sampled [expr {-$sign * $total * [step $values s1 $side resampled base] \
            / ($weight_input / 2)}]
        dict set terms c1_${side}da_f [expr {($sampled - $switched) / 2}]
        dict set terms c1_${side}db_f [expr {($sampled - $switched) / 2}]
        dict set terms c1_top_${side}_f [expr {$total - $sampled}]
        dict set sampling c1_$side $sampled

        set total [expr {$charge2 / [step $values s2 $side inject base]}]
        set other [expr {$side eq "p" ? "n" : "p"}]
        set slot [expr {$side eq "p" ? "down" : "up"}]
        set switched 0.0
        foreach weight {0 1 2 3 4} {
            set both [expr {[balanced $values s2 $side $slot$weight]
                + [balanced $values s2 $other $slot$weight]}]
            dict set terms c2_$side${weight}_f [expr {$total / $vref * $both}]
            set switched [expr {$switched + [dict get $terms c2_$side${weight}_f]}]
        }
        set held [expr {$total / $weight_delta * [balanced $values s2 $side refn]}]
        dict set terms c2_${side}fixed_f [expr {$held - $switched}]
        dict set terms c2_top_${side}_f [expr {$total - $held}]
        dict set sampling c2_$side $held
    }
    return [list $terms $sampling]
}

# change of one top plate from one slot to another
proc model::step {values stage side to from} {
    set change [expr {[dict get $values ${stage}_${to}_$side] - [dict get $values ${stage}_${from}_$side]}]
    if {$change == 0} {
        error "no step of ${stage} $side from $from to $to"
    }
    return $change
}

# a step from the slot before and its return, averaged
proc model::balanced {values stage side slot} {
    set slots [lmap entry [weight_slots] {lindex $entry 0}]
    set index [lsearch -exact $slots $slot]
    set before [lindex $slots [expr {$index - 1}]]
    set after [lindex $slots [expr {$index + 1}]]
    foreach name [list $before $slot $after] {
        if {![dict exists $values ${stage}_${name}_$side]} {
            error "no reading ${stage}_${name}_$side"
        }
    }
    set there [expr {[dict get $values ${stage}_${slot}_$side] - [dict get $values ${stage}_${before}_$side]}]
    set back [expr {[dict get $values ${stage}_${slot}_$side] - [dict get $values ${stage}_${after}_$side]}]
    return [expr {($there + $back) / 2}]
}

proc model::weight_names {} {
    set names {}
    foreach stage {1 2} {
        foreach slot [weight_slots] {
            lappend names s${stage}_[lindex $slot 0]_p s${stage}_[lindex $slot 0]_n
        }
    }
    return [concat $names s1_resampled_p s1_resampled_n]
}

# a bench's own deck, title line and .end dropped
proc model::bench_body {file} {
    variable root
    set text [measure::read_text [file join $root benches $file]]
    set body [join [lrange [split $text \n] 1 end] \n]
    if {![regsub {\n\.end\s*$} $body "\n" body]} {
        error "benches/$file does not end with .end"
    }
    return $body
}

proc model::noise_deck {} {
    return [bench_body noise.sp]
}

proc model::ota_gain_deck {} {
    return [bench_body ota_gain.sp]
}

proc model::offset_of {folder} {
    set log [measure::read_text [file join $folder run.log]]
    if {![regexp {offset_mv = (\S+)} $log -> value]} {
        error "no offset in [file join $folder run.log]"
    }
    return [expr {1e-3 * [measure::number $value offset_mv]}]
}

# model runs

proc model::write_params {path values} {
    set text ""
    dict for {name value} $values {
        append text [format "%s %.10g\n" $name $value]
    }
    measure::write_text $path $text
}

proc model::write_stimulus {path} {
    variable samples
    variable cycles
    variable amplitude
    set text ""
    for {set index 0} {$index < $samples} {incr index} {
        set phase [expr {2.0 * acos(-1) * $cycles * $index / $samples + 0.1}]
        append text [format "%.9f 0 0\n" [expr {$amplitude * sin($phase)}]]
    }
    measure::write_text $path $text
}

# The tester's residue points, both transitions of forced codes 0, 8, 15, 16 and 31 or of
# every code. The transfer deck converts those of its own forced code, and the tester's
# decks the others.
proc model::residue_points {every_code} {
    if {$every_code} {
        set ::tester::residue_codes {}
        for {set code 0} {$code < 32} {incr code} {
            lappend ::tester::residue_codes $code
        }
    }
    set points [::tester::residue_points]
    set own [lsearch -all -inline -index 1 -exact $points $::transfer::forced_code]
    set expected [transfer::test_points]
    if {[llength $own] != [llength $expected]} {
        error "the tester lists [llength $own] residue points at code $::transfer::forced_code, the transfer deck [llength $expected]"
    }
    foreach point $own other $expected {
        if {abs([lindex $point 0] - [lindex $other 0]) > 1e-9} {
            error "the tester's residue point $point is not the transfer deck's $other"
        }
    }
    return $points
}

# transistor residues in the order of the points, from the transfer deck at its forced code
# and from the tester's decks elsewhere
proc model::transistor_residues {points transfer_residues deck_residues} {
    set residues {}
    foreach point $points {
        if {[lindex $point 1] == $::transfer::forced_code} {
            set transfer_residues [lassign $transfer_residues residue]
        } else {
            set deck_residues [lassign $deck_residues residue]
        }
        if {$residue eq ""} {
            error "too few transistor residues for the points"
        }
        lappend residues $residue
    }
    if {[llength $transfer_residues] || [llength $deck_residues]} {
        error "more transistor residues than points"
    }
    return $residues
}

# decisions of the transfer deck against the model's on the corner's parameters
proc model::transfer_figures {params folder} {
    variable runner
    set start [clock milliseconds]
    set figures [transfer::figures $runner $params [transfer::points] $folder]
    timing "transfer deck" [transfer::analysis_seconds $folder]
    timing "transfer model" [expr {([clock milliseconds] - $start) / 1000.0}]
    measure::figure model_code_error_lsb [dict get $figures code_error_lsb]
    measure::figure spacing_lsb [dict get $figures spacing_transistor_lsb]
    measure::figure spacing_error_lsb [dict get $figures spacing_error_lsb]
}

proc model::main {{every_code 0}} {
    global env
    variable root
    variable seeds
    variable samples
    variable cycles
    variable amplitude
    measure::signoff_env
    set dir $env(SIGNOFF_DIR)
    file delete [file join $dir timing.txt]
    set begin [clock milliseconds]

    # an extracted resamp is probed by its flat names; the kit gives the capacitor mismatch
    set flat [is_flat [measure::read_text $env(SIGNOFF_NETLIST)] resamp]
    lassign [kit_mismatch $env(SIGNOFF_HEADER)] coefficient area_cap

    # tester procedure, whose transistor residues come from its own decks and the transfer deck
    set tester [file join $root scripts tester.tcl]
    if {![file exists $tester]} {
        error "the tester procedure $tester is missing"
    }
    uplevel #0 [list source $tester]
    if {[info commands ::tester::bench_figures] eq ""} {
        error "$tester has no tester::bench_figures"
    }
    measure::spiceinit $dir
    set points [residue_points $every_code]
    if {![info exists env(SIGNOFF_CORNER)]} {
        error "SIGNOFF_CORNER is not set"
    }
    set deck_points $points
    set transfer_folder {}
    if {$env(SIGNOFF_CORNER) in $::transfer::corners} {
        set transfer_folder [transfer::prepare [file join $dir transfer] [transfer::points] \
            $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST)]
        set deck_points [lsearch -all -inline -not -index 1 -exact $points $::transfer::forced_code]
    }
    set parts [expr {min(4, int(ceil([llength $deck_points] / 5.0)))}]
    set tester_decks [::tester::transistor_decks $deck_points $dir $env(SIGNOFF_HEADER) \
        $env(SIGNOFF_NETLIST) $parts]

    # block runs, side by side at a lower priority, so that in a full sign-off run they
    # take the cores that the other benches leave and the whole-converter runs go first; the
    # longest first, two at a time
    set jobs {}
    if {$transfer_folder ne ""} {
        lappend jobs [list $transfer_folder run.sp run.log 5]
    }
    foreach deck $tester_decks {
        lappend jobs [list $dir [lindex $deck 0] [lindex $deck 1] 5]
    }
    set decks [dict create residue [residue_deck] noise [noise_deck] \
        comp1_low [comp1_step_deck 0] comp1_high [comp1_step_deck 1] weight [weight_deck] \
        ota_gain [ota_gain_deck] sampling [sampling_deck] comp1 [comp1_deck] comp2 [comp2_deck]]
    dict for {name body} $decks {
        if {$flat} {
            set body [flat_probes $body xdut]
        }
        lappend jobs [list [prepare_deck $name $body] run.sp run.log 5]
    }
    set start [clock milliseconds]
    variable block_lanes
    measure::run_parallel $jobs $block_lanes
    timing "block runs" [expr {([clock milliseconds] - $start) / 1000.0}]
    set transistor [::tester::transistor_read $dir $tester_decks]
    if {$transfer_folder ne ""} {
        set own [lrange [transfer::residues $transfer_folder [llength [transfer::points]]] \
            0 [expr {[llength $points] - [llength $deck_points] - 1}]]
        set transistor [transistor_residues $points $own $transistor]
    }

    set folder [check_deck sampling]
    set values [measure::read_values [file join $folder sampling_values.txt] \
        {a1 a2 a3 p1 p2 p3}]
    dict with values {}
    set sampling [sampling_terms $amplitude [list $a1 $a2 $a3] [list $p1 $p2 $p3]]

    set folder [check_deck noise]
    set noise_values [measure::read_values [file join $folder noise_values.txt] \
        {kt_j chalf1_f chalf2_f csum_f ctop1_f ctop2_f ota_noise_v comp1_noise_v comp2_noise_v}]
    set terms [noise::terms $noise_values]

    set folder [check_deck weight]
    set weight_values [measure::read_values [file join $folder weight_values.txt] [weight_names]]
    lassign [weight_terms $weight_values [expr {$env(SIGNOFF_VREFP) - $env(SIGNOFF_VREFN)}]] \
        capacitors sampled
    set c1 [expr {([dict get $sampled c1_p] + [dict get $sampled c1_n]) / 2}]
    set cp1 [expr {([dict get $capacitors c1_top_p_f] + [dict get $capacitors c1_top_n_f]) / 2}]
    foreach name {c1_top_p_f c1_top_n_f c2_top_p_f c2_top_n_f} {
        if {[dict get $capacitors $name] < 0} {
            error "$name comes out negative: [dict get $capacitors $name]"
        }
    }

    set folder [check_deck residue]
    variable residue_points
    variable long_point
    set count [llength $residue_points]
    set names {}
    for {set index 0} {$index <= $count} {incr index} {
        lappend names start$index end$index sum$index
    }
    set residue [measure::read_values [file join $folder residue_values.txt] $names]
    set ends {}
    set starts {}
    for {set index 0} {$index < $count} {incr index} {
        lappend ends [dict get $residue end$index]
        lappend starts [dict get $residue start$index]
    }
    set run [dict create inputs $residue_points ends $ends starts $starts \
        long_input $long_point long_end [dict get $residue end$count] \
        long_sum [dict get $residue sum$count] \
        zero_sum [dict get $residue sum[lsearch -exact -real $residue_points 0.0]]]
    # At the slow, cold corner the summing node moves about 2 uV over the whole output swing,
    # below what the residue run's tolerances resolve, so the OTA gain comes from a run of
    # the ota_gain deck at its own tight tolerances.
    set folder [check_deck ota_gain]
    set gain_values [measure::read_values [file join $folder ota_gain_values.txt] {vo1 vo2 ve1 ve2}]
    dict with gain_values {
        dict set run ota_gain [expr {10 ** ([ota_gain::gain_db $vo1 $vo2 $ve1 $ve2] / 20.0)}]
    }
    set amplifier [amplifier_terms $run \
        [dict create c1 $c1 cp1 $cp1 csum [dict get $noise_values csum_f]] 0.5]

    set comp1_offset [offset_of [check_deck comp1]]
    set comp1_kickback [comp1_kickback [offset_of [check_deck comp1_low]] \
        [offset_of [check_deck comp1_high]]]
    set comp2_offset [offset_of [check_deck comp2]]

    # corner parameters, no mismatch and no noise
    set params [dict create seed 1 \
        vrefp $env(SIGNOFF_VREFP) vrefn $env(SIGNOFF_VREFN) vcm $env(SIGNOFF_VCM) \
        samp_gain [dict get $sampling samp_gain] samp_k2 [dict get $sampling samp_k2] \
        samp_k3 [dict get $sampling samp_k3] input_noise_v 0.0 \
        {*}$capacitors cf_f [dict get $amplifier cf] sum_parasitic_f [dict get $amplifier cx] \
        cap_match 0.0 \
        comp1_offset_v $comp1_offset comp1_kickback_v $comp1_kickback comp1_noise_v 0.0 \
        comp2_offset_v $comp2_offset comp2_noise_v 0.0 \
        ota_gain [dict get $amplifier ota_gain] ota_offset_v [dict get $amplifier ota_offset_v] \
        amp_start_v [dict get $amplifier amp_start_v] \
        amp_settle_frac [dict get $amplifier amp_settle_frac] \
        amp_k2 [dict get $amplifier amp_k2] amp_k3 [dict get $amplifier amp_k3] \
        amp_range_v [dict get $amplifier amp_range_v]]
    set params_file [file join $dir cahow.params]
    write_params $params_file $params

    # figures of the block runs
    measure::figure hd2_db [dict get $sampling hd2_db]
    measure::figure hd3_db [dict get $sampling hd3_db]
    measure::figure ota_gain_db [expr {20 * log10([dict get $amplifier ota_gain])}]
    measure::figure residue_gain [dict get $amplifier static_gain]
    measure::figure settle_ppm [expr {1e6 * [dict get $amplifier amp_settle_frac]}]
    measure::figure range_mv [expr {1e3 * [dict get $amplifier amp_range_v]}]
    measure::figure comp1_offset_mv [expr {1e3 * $comp1_offset}]
    measure::figure comp1_kickback_mv [expr {1e3 * $comp1_kickback}]
    measure::figure comp2_offset_mv [expr {1e3 * $comp2_offset}]
    measure::figure noise_uv [expr {1e6 * [noise::total $terms]}]
    measure::figure comp1_noise_uv [expr {1e6 * [noise::comp1 $noise_values]}]

    # spectra over the seeds, with mismatch and noise, side by side with the tester
    # procedure on the same parts
    variable runner
    if {![file exists $runner]} {
        error "$runner is not built (make model)"
    }
    set stimulus [file join $dir sine.stim]
    write_stimulus $stimulus
    set stage1_noise 0.0
    foreach name {s1 ota reset s2} {
        set stage1_noise [expr {$stage1_noise + [dict get $terms $name] ** 2}]
    }
    set statistics [dict create cap_match [cap_match $coefficient $area_cap] \
        input_noise_v [expr {sqrt($stage1_noise)}] \
        comp1_noise_v [noise::comp1 $noise_values] \
        comp2_noise_v [expr {[dict get $terms comp2] * $noise::array_halves / $noise::feedback_halves}]]
    set runs {}
    set parts {}
    foreach seed $seeds {
        set file [file join $dir seed$seed.params]
        write_params $file [dict merge $params $statistics [dict create seed $seed]]
        lappend runs [list $dir [list vvp -n $runner +model_params=$file +stimulus=$stimulus \
            +out=[file join $dir seed$seed.out]] seed$seed.log 5]
        lappend parts $seed $file
    }
    set start [clock milliseconds]
    set spectra [measure::start_parallel $runs]
    if {[catch {::tester::bench_figures $params_file $parts $transistor} tested options]} {
        catch {measure::finish_parallel $spectra $runs}
        return -options $options $tested
    }
    timing tester [expr {([clock milliseconds] - $start) / 1000.0}]
    measure::finish_parallel $spectra $runs
    timing "spectra (with tester)" [expr {([clock milliseconds] - $start) / 1000.0}]

    set records {}
    foreach seed $seeds {
        set codes [spectrum::read_codes [file join $dir seed$seed.out] $samples]
        set record [spectrum::figures $codes $cycles]
        lappend records $record
        measure::figure sndr_seed${seed}_db [dict get $record sndr_db]
    }

    if {$transfer_folder ne "" && [catch {transfer_figures $params_file $transfer_folder} message]} {
        puts stderr "model: the transfer comparison failed, so its figures are left out: $message"
    }
    measure::figure sndr_db [spectrum::worst $records sndr_db]
    measure::figure sfdr_db [spectrum::worst $records sfdr_db]
    set names {residue_error_mv}
    if {[dict exists $tested failed]} {
        puts stderr "model: the tester procedure found no gain, so gain_error_pct is left out:\
            [join [dict get $tested failed] {; }]"
    } else {
        lappend names gain_error_pct
        foreach seed $seeds {
            lappend names gain_error_seed${seed}_pct
        }
    }
    foreach name $names {
        if {![dict exists $tested $name]} {
            error "the tester procedure gives no $name"
        }
        measure::figure $name [measure::number [dict get $tested $name] $name]
    }
    timing total [expr {([clock milliseconds] - $begin) / 1000.0}]
}

# "every_code" compares the residue at both points of all 32 forced codes (make model-residue)
if {[info exists argv0] && [file tail $argv0] eq "model.tcl"} {
    if {$argv ni {{} every_code}} {
        puts stderr "usage: tclsh benches/model.tcl ?every_code?"
        exit 2
    }
    if {[catch {model::main [expr {$argv eq "every_code"}]} message]} {
        puts stderr "model: $message"
        exit 1
    }
}
