# Datasheet plots from one run folder of the model bench: the spectrum of its worst seed
# (doc/spectrum.png) and the stage-1 residue of the model and the transistors
# (doc/residue.png). Drawn as ImageMagick vector graphics, so convert must be on PATH.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches lib measure.tcl]
source [file join $root scripts spectrum.tcl]

namespace eval plots {
    # width, height and the left, right, top and bottom margins, in pixels
    variable geometry {640 360 70 20 40 50}
    variable cycles 491
    variable conversions 1024
}

# frame with ticks and labels; returns the MVG text and a mapping of data to pixels
proc plots::frame {title xlabel ylabel xrange yrange xticks yticks} {
    variable geometry
    lassign $geometry width height left right top bottom
    lassign $xrange x0 x1
    lassign $yrange y0 y1
    set map [list $x0 $x1 $y0 $y1]
    # convert finds no default font for MVG text here, so one is named
    set mvg "viewbox 0 0 $width $height\nfont DejaVu-Sans\nfill white rectangle 0 0 $width $height\n"
    append mvg "font-size 12\nstroke none fill black text $left,16 '$title'\n"
    set x_right [expr {$width - $right}]
    set y_low [expr {$height - $bottom}]
    append mvg "stroke black stroke-width 1 fill none rectangle $left,$top $x_right,$y_low\n"
    foreach tick $xticks {
        lassign [pixel $map $tick $y0] px
        append mvg "stroke gray80 line $px,$top $px,$y_low\n"
        append mvg "stroke none fill black text [expr {$px - 10}],[expr {$y_low + 16}] '$tick'\n"
    }
    foreach tick $yticks {
        lassign [pixel $map $x0 $tick] px py
        append mvg "stroke gray80 line $left,$py $x_right,$py\n"
        append mvg "stroke none fill black text 8,[expr {$py + 4}] '$tick'\n"
    }
    append mvg "stroke none fill black text [expr {$width / 2 - 60}],[expr {$height - 10}] '$xlabel'\n"
    append mvg "text $left,[expr {$top - 4}] '$ylabel'\n"
    return [list $mvg $map]
}

proc plots::pixel {map x y} {
    variable geometry
    lassign $geometry width height left right top bottom
    lassign $map x0 x1 y0 y1
    set px [expr {$left + double($x - $x0) / ($x1 - $x0) * ($width - $left - $right)}]
    set py [expr {$height - $bottom - double($y - $y0) / ($y1 - $y0) * ($height - $top - $bottom)}]
    return [list [format %.1f $px] [format %.1f $py]]
}

proc plots::write_png {mvg path} {
    set source [file rootname $path].mvg
    measure::write_text $source $mvg
    exec convert mvg:$source -strip $path
    file delete $source
}

# worst of the ten seeds, as the model bench judges it
proc plots::spectrum_png {folder run path} {
    variable cycles
    variable conversions
    set worst {}
    foreach file [lsort -dictionary [glob -directory $folder seed*.out]] {
        set codes [spectrum::read_codes $file $conversions]
        set sndr [dict get [spectrum::figures $codes $cycles] sndr_db]
        if {$worst eq "" || $sndr < [lindex $worst 1]} {
            set worst [list $file $sndr $codes]
        }
    }
    if {$worst eq ""} {
        error "no seed outputs in $folder"
    }
    lassign $worst file sndr codes
    set figures [spectrum::figures $codes $cycles]
    set powers [spectrum::power $codes]
    set signal [lindex $powers $cycles]

    set title [format "model spectrum, %s, %s: SNDR %.1f dB, SFDR %.1f dB" \
        $run [file rootname [file tail $file]] $sndr [dict get $figures sfdr_db]]
    lassign [frame $title "frequency (MHz)" "dBc" {0 1.25} {-140 0} \
        {0 0.25 0.5 0.75 1 1.25} {-140 -120 -100 -80 -60 -40 -20 0}] mvg map
    set points {}
    set bin 0
    foreach value $powers {
        if {$bin > 0} {
            set db [expr {max(-140.0, 10 * log10(max($value, 1e-30) / $signal))}]
            set mhz [expr {2.5 * $bin / $conversions}]
            lappend points [join [pixel $map $mhz $db] ,]
        }
        incr bin
    }
    append mvg "stroke navy stroke-width 1 fill none polyline [join $points { }]\n"
    write_png $mvg $path
}

# model residue of the normal conversion over the whole input, the model and transistor
# residues at the tester's test-mode points
proc plots::residue_png {folder run path} {
    global root
    set params [file join $folder cahow.params]
    if {![file exists $params]} {
        error "$params is missing"
    }

    # sweep through the model runner, test mode off
    set stimulus [file join $folder plot_sweep.stim]
    set output [file join $folder plot_sweep.out]
    set channel [open $stimulus w]
    for {set step 0} {$step <= 640} {incr step} {
        puts $channel [format "%.6f 0 0" [expr {-0.8 + 1.6 * $step / 640.0}]]
    }
    close $channel
    exec vvp -n [file join $root build model cahow_run.vvp] +model_params=$params \
        +stimulus=$stimulus +out=$output >@ stderr
    set sweep {}
    foreach line [split [measure::read_text $output] \n] {
        if {[string trim $line] eq ""} continue
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 7} {
            error "garbled line in $output: $line"
        }
        lappend sweep [list [lindex $fields 1] [lindex $fields 6]]
    }

    set points {}
    foreach line [split [measure::read_text [file join $folder tester_residues.txt]] \n] {
        if {[string match #* $line] || [string trim $line] eq ""} continue
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 4} {
            error "garbled line in tester_residues.txt: $line"
        }
        lappend points $fields
    }
    if {[llength $points] == 0} {
        error "no test-mode points in [file join $folder tester_residues.txt]"
    }

    lassign [frame "stage-1 residue, $run: model (line), test-mode model (o), transistors (x)" \
        "differential input (V)" "residue (V)" {-0.8 0.8} {-0.4 0.4} \
        {-0.8 -0.4 0 0.4 0.8} {-0.4 -0.2 0 0.2 0.4}] mvg map

    # one segment a stage-1 code, broken where the code changes
    set segment {}
    set last {}
    foreach point $sweep {
        lassign $point vin residue
        if {$last ne "" && abs($residue - $last) > 0.2} {
            append mvg "stroke navy stroke-width 1 fill none polyline [join $segment { }]\n"
            set segment {}
        }
        lappend segment [join [pixel $map $vin $residue] ,]
        set last $residue
    }
    append mvg "stroke navy stroke-width 1 fill none polyline [join $segment { }]\n"

    # a forced code's test-mode residue runs straight between its two points
    set ends [dict create]
    foreach point $points {
        lassign $point code vin model
        dict lappend ends $code [join [pixel $map $vin $model] ,]
    }
    dict for {code pair} $ends {
        append mvg "stroke darkgreen stroke-dasharray 4 3 fill none polyline [join $pair { }]\n"
    }
    append mvg "stroke-dasharray none\n"

    foreach point $points {
        lassign $point code vin model transistor
        lassign [pixel $map $vin $model] px py
        append mvg "stroke darkgreen fill none circle $px,$py [expr {$px + 4}],$py\n"
        lassign [pixel $map $vin $transistor] px py
        append mvg "stroke red line [expr {$px - 4}],[expr {$py - 4}] [expr {$px + 4}],[expr {$py + 4}]\n"
        append mvg "line [expr {$px - 4}],[expr {$py + 4}] [expr {$px + 4}],[expr {$py - 4}]\n"
    }
    write_png $mvg $path
}

if {[info exists argv0] && [file tail $argv0] eq "plots.tcl"} {
    if {[llength $argv] != 2} {
        puts stderr {usage: tclsh scripts/plots.tcl RUN_FOLDER "RUN DESCRIPTION"}
        exit 2
    }
    lassign $argv folder run
    if {[catch {
        plots::spectrum_png $folder $run [file join $root doc spectrum.png]
        plots::residue_png $folder $run [file join $root doc residue.png]
    } message]} {
        puts stderr "plots: $message"
        exit 1
    }
}
