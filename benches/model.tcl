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

proc model::parameter {line name} {
    if {![regexp -nocase "(?:^|\\s)$name=\\{?(\[0-9.eE+-\]+)\\}?(?:\\s|$)" $line -> value]} {
        error "no $name in: $line"
    }
    return $value
}

# the half-unit capacitor of a half subcircuit, as {w l}
proc model::unit_size {text half} {
    set found {}
    foreach line [subckt_lines $text $half] {
        if {[string match -nocase "*sky130_fd_pr__cap_mim_m3_1*" $line]} {
            if {$found ne ""} {
                error "$half holds more than one capacitor"
            }
            set found [list [parameter $line w] [parameter $line l]]
        }
    }
    if {$found eq ""} {
        error "$half holds no capacitor"
    }
    return $found
}

# half units in each weight of an array, from the n of each weight instance, by the set
# input it takes; and of the halves placed directly in the array (dummy or never switched)
proc model::array_units {text array weight half} {
    set weights [dict create]
    set fixed {}
    foreach line [subckt_lines $text $array] {
        set fields [regexp -all -inline {\S+} $line]
        set cell [lindex [lsearch -all -inline -regexp $fields {^[^=]+$}] end]
        if {[string equal -nocase $cell $weight]} {
            set set_node [lsearch -inline -regexp $fields {^set[0-4]$}]
            if {$set_node eq ""} {
                error "$weight instance without a set input: $line"
            }
            set index [string index $set_node end]
            if {[dict exists $weights $index]} {
                error "weight $index of $array placed twice"
            }
            dict set weights $index [parameter $line n]
        } elseif {[string equal -nocase $cell $half]} {
            lappend fixed [parameter $line n]
        }
    }
    foreach index {0 1 2 3 4} {
        if {![dict exists $weights $index]} {
            error "$array has no weight $index"
        }
    }
    return [list [lmap index {0 1 2 3 4} {dict get $weights $index}] $fixed]
}

# feedback units a side of the residue amplifier, schematic or extracted: capacitors from a
# summing node to the feedback plate of the other side's output
proc model::feedback_units {text} {
    set joined [regsub -all {\n\+} $text " "]
    set sides [dict create p 0 n 0]
    set size {}
    foreach line [split $joined \n] {
        set fields [regexp -all -inline {\S+} [string trim $line]]
        if {[llength $fields] < 3 || ![string match -nocase "*cap_mim_m3_1*" $line]} continue
        lassign $fields name a b
        foreach {side summing plate} {p sump cfn n sumn cfp} {
            if {[string equal -nocase $a $summing] && [regexp -nocase "(^|_)$plate\$" $b]} {
                dict incr sides $side
                set this [list [parameter $line w] [parameter $line l]]
                if {$size ne "" && $size ne $this} {
                    error "feedback units of two sizes: $size and $this"
                }
                set size $this
            }
        }
    }
    if {[dict get $sides p] == 0 || [dict get $sides n] == 0} {
        error "no feedback capacitors found"
    }
    if {[dict get $sides p] != [dict get $sides n]} {
        error "feedback sides differ: [dict get $sides p] and [dict get $sides n] units"
    }
    return [list [dict get $sides p] $size]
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

# everything the model takes from the netlist
proc model::structure {text} {
    lassign [array_units $text sar1_dac sar1_weight sar1_half] c1_weights c1_fixed
    if {[llength $c1_fixed] != 4 || [llength [lsort -unique $c1_fixed]] != 1} {
        error "stage-1 dummy halves are not four equal halves: $c1_fixed"
    }
    lassign [array_units $text sar2_dac sar2_weight sar2_half] c2_weights c2_fixed
    if {[llength $c2_fixed] != 2 || [lindex $c2_fixed 0] != [lindex $c2_fixed 1]} {
        error "stage-2 fixed halves are not two equal halves: $c2_fixed"
    }
    lassign [feedback_units $text] cf_units cf_size
    return [dict create \
        c1_weights $c1_weights c1_dummy [lindex $c1_fixed 0] c1_size [unit_size $text sar1_half] \
        c2_weights $c2_weights c2_fixed [lindex $c2_fixed 0] c2_size [unit_size $text sar2_half] \
        cf_units $cf_units cf_size $cf_size]
}

# half units a side
proc model::stage1_units {structure} {
    set total [expr {2 * [dict get $structure c1_dummy]}]
    foreach units [dict get $structure c1_weights] {
        incr total [expr {2 * $units}]
    }
    return $total
}

proc model::stage2_units {structure} {
    set total [dict get $structure c2_fixed]
    foreach units [dict get $structure c2_weights] {
        incr total $units
    }
    return $total
}

# kit

# relative sigma of one capacitor of w x l um at the corner: the kit's coefficient over the
# square root of its drawn area grown by the corner's edge term
proc model::mim_sigma {coefficient edge size} {
    lassign $size w l
    return [expr {$coefficient / sqrt(($w + $edge) * ($l + $edge))}]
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

# sw_mm_cmim of the kit and sw_cap_mim_dw of the corner, in um; the header names the file
# of the corner's capacitor parameters and its corner_factor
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
    if {![regexp {sw_cap_mim_dw\s*=\s*\{([0-9.eE+-]+)\+corner_factor\*([0-9.eE+-]+)\}} \
            $cap_text -> base step]} {
        error "no sw_cap_mim_dw in $cap_file"
    }
    return [list $coefficient [expr {1e6 * ($base + $factor * $step)}]]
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
# point with zero input), or ota_gain in their place. caps: c1, cp1, cx in farads a side. Returns the model's terms.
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
        set beta [expr {$cf / ($cf + $c1 + $cp1 + $cx)}]
        set cf [expr {$c1 / ($static_gain * (1 + 1 / ($ota_gain * $beta)))}]
    }
    set beta [expr {$cf / ($cf + $c1 + $cp1 + $cx)}]
    set offset [expr {$zero_final * $beta}]
    set range [expr {min([tcl::mathfunc::min {*}$high], -[tcl::mathfunc::max {*}$low])}]
    if {$range <= 0} {
        error "output range not positive: $range"
    }
    set start_sum 0.0
    foreach start $starts {
        set start_sum [expr {$start_sum + $start}]
    }
    return [dict create ota_gain $ota_gain cf $cf beta $beta amp_settle_frac $settle \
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

# sampling path with a -1 dBFS sine at the test frequency, and the capacitor units by AC
proc model::sampling_deck {structure} {
    variable rate
    variable samples
    variable cycles
    variable amplitude
    set frequency [expr {$rate * $cycles / $samples}]
    set side [expr {$amplitude / 2}]
    lassign [dict get $structure c1_size] w1 l1
    lassign [dict get $structure c2_size] w2 l2
    lassign [dict get $structure cf_size] wf lf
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

* one half unit of each array and of the feedback capacitor
vu1 u1 0 dc 0 ac 1
xu1 u1 0 sky130_fd_pr__cap_mim_m3_1 w=$w1 l=$l1
vu2 u2 0 dc 0 ac 1
xu2 u2 0 sky130_fd_pr__cap_mim_m3_1 w=$w2 l=$l2
vuf uf 0 dc 0 ac 1
xuf uf 0 sky130_fd_pr__cap_mim_m3_1 w=$wf l=$lf

.control
ac lin 1 1meg 1meg
let c1_half_f = imag(i(vu1))/(-2*pi*1meg)
let c2_half_f = imag(i(vu2))/(-2*pi*1meg)
let cf_half_f = imag(i(vuf))/(-2*pi*1meg)
print c1_half_f c2_half_f cf_half_f > sampling_values.txt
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
print a1 a2 a3 p1 p2 p3 >> sampling_values.txt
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
# place of 100 ns left the point as it was at tt and saves a quarter of the run.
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
            "search_range = 24e-3" "search_range = 12e-3" \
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

# The tester's residue points. The transfer deck converts those of its forced code and gives
# their residues, unless every code is asked for, which the tester's own decks then run.
proc model::residue_points {every_code} {
    if {$every_code} {
        set ::tester::residue_codes {}
        for {set code 0} {$code < 32} {incr code} {
            lappend ::tester::residue_codes $code
        }
        return [::tester::residue_points]
    }
    set ::tester::residue_codes [list $::transfer::forced_code]
    set points [::tester::residue_points]
    set expected [transfer::test_points]
    if {[llength $points] != [llength $expected]} {
        error "the tester lists [llength $points] residue points at code $::transfer::forced_code, the transfer deck [llength $expected]"
    }
    foreach point $points other $expected {
        if {[lindex $point 1] != [lindex $other 1] || abs([lindex $point 0] - [lindex $other 0]) > 1e-9} {
            error "the tester's residue point $point is not the transfer deck's $other"
        }
    }
    return $points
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

    # netlist and kit
    set netlist [measure::read_text $env(SIGNOFF_NETLIST)]
    set structure [structure $netlist]
    set flat [is_flat $netlist resamp]
    lassign [kit_mismatch $env(SIGNOFF_HEADER)] coefficient edge

    # tester procedure, whose transistor residues come from the transfer deck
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
    set transfer_folder [transfer::prepare [file join $dir transfer] [transfer::points] \
        $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST)]
    set tester_decks {}
    if {$every_code} {
        set parts [expr {min(4, int(ceil([llength $points] / 5.0)))}]
        set tester_decks [::tester::transistor_decks $points $dir $env(SIGNOFF_HEADER) \
            $env(SIGNOFF_NETLIST) $parts]
    }

    # block runs, side by side at a lower priority, so that in a full sign-off run they
    # take the cores that the other benches leave and the whole-converter runs go first
    set decks [dict create sampling [sampling_deck $structure] noise [noise_deck] \
        residue [residue_deck] ota_gain [ota_gain_deck] comp1 [comp1_deck] comp2 [comp2_deck] \
        comp1_low [comp1_step_deck 0] comp1_high [comp1_step_deck 1]]
    set jobs {}
    dict for {name body} $decks {
        if {$flat} {
            set body [flat_probes $body xdut]
        }
        lappend jobs [list [prepare_deck $name $body] run.sp run.log 5]
    }
    foreach deck $tester_decks {
        lappend jobs [list $dir [lindex $deck 0] [lindex $deck 1] 5]
    }
    lappend jobs [list $transfer_folder run.sp run.log 5]
    set start [clock milliseconds]
    measure::run_parallel $jobs
    timing "block runs" [expr {([clock milliseconds] - $start) / 1000.0}]
    if {$every_code} {
        set transistor [::tester::transistor_read $dir $tester_decks]
    } else {
        set transistor [lrange [transfer::residues $transfer_folder [llength [transfer::points]]] \
            0 [expr {[llength $points] - 1}]]
    }

    set folder [check_deck sampling]
    set values [measure::read_values [file join $folder sampling_values.txt] \
        {c1_half_f c2_half_f cf_half_f a1 a2 a3 p1 p2 p3}]
    dict with values {}
    set sampling [sampling_terms $amplitude [list $a1 $a2 $a3] [list $p1 $p2 $p3]]

    set folder [check_deck noise]
    set noise_values [measure::read_values [file join $folder noise_values.txt] \
        {kt_j chalf1_f chalf2_f csum_f ctop1_f ctop2_f ota_noise_v comp2_noise_v}]
    set terms [noise::terms $noise_values]

    set c1 [expr {[stage1_units $structure] * $c1_half_f}]
    set c2 [expr {[stage2_units $structure] * $c2_half_f}]
    set cf_drawn [expr {[dict get $structure cf_units] * $cf_half_f}]
    set cp1 [expr {[dict get $noise_values ctop1_f] - $c1}]
    set cp2 [expr {[dict get $noise_values ctop2_f] - $c2}]
    set cx [expr {[dict get $noise_values csum_f] - $cf_drawn}]
    if {$cp1 < 0 || $cp2 < 0 || $cx < 0} {
        error "a parasitic capacitance comes out negative: $cp1 $cp2 $cx"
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
    set amplifier [amplifier_terms $run [dict create c1 $c1 cp1 $cp1 cx $cx] 0.5]

    set comp1_offset [offset_of [check_deck comp1]]
    set comp1_kickback [comp1_kickback [offset_of [check_deck comp1_low]] \
        [offset_of [check_deck comp1_high]]]
    set comp2_offset [offset_of [check_deck comp2]]

    # corner parameters, no mismatch and no noise
    set c1_weights [dict get $structure c1_weights]
    set c2_weights [dict get $structure c2_weights]
    set params [dict create seed 1 \
        vrefp $env(SIGNOFF_VREFP) vrefn $env(SIGNOFF_VREFN) vcm $env(SIGNOFF_VCM) \
        samp_gain [dict get $sampling samp_gain] samp_k2 [dict get $sampling samp_k2] \
        samp_k3 [dict get $sampling samp_k3] input_noise_v 0.0 \
        c1_half_f $c1_half_f c1_sigma 0.0 c1_top_f $cp1 \
        c1_units_w0 [lindex $c1_weights 0] c1_units_w1 [lindex $c1_weights 1] \
        c1_units_w2 [lindex $c1_weights 2] c1_units_w3 [lindex $c1_weights 3] \
        c1_units_w4 [lindex $c1_weights 4] c1_units_dummy [dict get $structure c1_dummy] \
        cf_half_f [expr {[dict get $amplifier cf] / [dict get $structure cf_units]}] \
        cf_units [dict get $structure cf_units] cf_sigma 0.0 sum_parasitic_f $cx \
        c2_half_f $c2_half_f c2_sigma 0.0 c2_top_f $cp2 \
        c2_units_w0 [lindex $c2_weights 0] c2_units_w1 [lindex $c2_weights 1] \
        c2_units_w2 [lindex $c2_weights 2] c2_units_w3 [lindex $c2_weights 3] \
        c2_units_w4 [lindex $c2_weights 4] c2_units_fixed [dict get $structure c2_fixed] \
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

    # spectra over the seeds, with mismatch and noise, side by side with the tester
    # procedure on the corner's parameters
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
    set statistics [dict create \
        c1_sigma [mim_sigma $coefficient $edge [dict get $structure c1_size]] \
        cf_sigma [mim_sigma $coefficient $edge [dict get $structure cf_size]] \
        c2_sigma [mim_sigma $coefficient $edge [dict get $structure c2_size]] \
        input_noise_v [expr {sqrt($stage1_noise)}] \
        comp2_noise_v [expr {[dict get $terms comp2] * $noise::array_halves / $noise::feedback_halves}]]
    set runs {}
    foreach seed $seeds {
        set file [file join $dir seed$seed.params]
        write_params $file [dict merge $params $statistics [dict create seed $seed]]
        lappend runs [list $dir [list vvp -n $runner +model_params=$file +stimulus=$stimulus \
            +out=[file join $dir seed$seed.out]] seed$seed.log 5]
    }
    set start [clock milliseconds]
    set spectra [measure::start_parallel $runs]
    if {[catch {::tester::bench_figures $params_file $transistor} tested options]} {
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

    transfer_figures $params_file $transfer_folder
    measure::figure sndr_db [spectrum::worst $records sndr_db]
    measure::figure sfdr_db [spectrum::worst $records sfdr_db]
    foreach name {gain_error_pct residue_error_mv} {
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
