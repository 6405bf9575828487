# picture of the resamp layout as build/layout/resamp.pnm, 800 pixels wide
# magic's own plot pnm draws nothing but contacts without a display, so the flattened
# cell is painted here layer by layer, each blended over what lies below it

set out [pwd]/build/layout
cd $out
load resamp
flatten resamp_flat
load resamp_flat
save /tmp/resamp_flat_[pid].mag
set file /tmp/resamp_flat_[pid].mag

set colours {
    nwell {200 200 150} pwell {230 230 230}
    ndiff {80 200 80} pdiff {200 140 60} ndiffc {80 200 80} pdiffc {200 140 60}
    psubdiff {80 200 80} nsubdiff {200 140 60} psubdiffcont {80 200 80} nsubdiffcont {200 140 60}
    nmos {200 60 60} pmos {200 60 60} poly {200 60 60} polycont {200 60 60}
    locali {120 80 200} viali {120 80 200}
    metal1 {60 120 230} via1 {60 120 230} metal2 {220 60 220} via2 {220 60 220}
    metal3 {60 190 200} via3 {60 190 200} metal4 {150 150 40} mimcap {90 90 90}
    mimcapcontact {90 90 90} via4 {150 150 40} metal5 {240 200 40}
}

set layers [dict create]
set fp [open $file]
set layer ""
set scale 0.01
while {[gets $fp line] >= 0} {
    if {[regexp {^magscale (\d+) (\d+)} $line -> a b]} { set scale [expr {0.01 * $a / $b}] }
    if {[regexp {^<< (\S+) >>} $line -> layer]} { continue }
    if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
        dict lappend layers $layer [list $x1 $y1 $x2 $y2]
    }
}
close $fp
file delete $file

set xmin 1e12; set ymin 1e12; set xmax -1e12; set ymax -1e12
dict for {layer rects} $layers {
    if {![dict exists $colours $layer]} { continue }
    foreach r $rects {
        lassign $r x1 y1 x2 y2
        set xmin [expr {min($xmin, $x1)}]; set ymin [expr {min($ymin, $y1)}]
        set xmax [expr {max($xmax, $x2)}]; set ymax [expr {max($ymax, $y2)}]
    }
}
set width 800
set pixel [expr {double($xmax - $xmin) / $width}]
set height [expr {int(ceil(($ymax - $ymin) / $pixel))}]

# white background, one list of rgb values per row, top row first
set blank [lrepeat [expr {3 * $width}] 255]
set rows [lrepeat $height $blank]
dict for {layer colour} $colours {
    if {![dict exists $layers $layer]} { continue }
    lassign $colour red green blue
    foreach r [dict get $layers $layer] {
        lassign $r x1 y1 x2 y2
        set px1 [expr {int(($x1 - $xmin) / $pixel)}]
        set px2 [expr {max($px1, min($width - 1, int(($x2 - $xmin) / $pixel)))}]
        set py1 [expr {max(0, $height - 1 - int(($y2 - $ymin) / $pixel))}]
        set py2 [expr {max($py1, min($height - 1, $height - 1 - int(($y1 - $ymin) / $pixel)))}]
        for {set y $py1} {$y <= $py2} {incr y} {
            set row [lindex $rows $y]
            for {set x $px1} {$x <= $px2} {incr x} {
                set i [expr {3 * $x}]
                lset row $i [expr {([lindex $row $i] + $red) / 2}]
                lset row [incr i] [expr {([lindex $row $i] + $green) / 2}]
                lset row [incr i] [expr {([lindex $row $i] + $blue) / 2}]
            }
            lset rows $y $row
        }
    }
}

set fp [open $out/resamp.pnm w]
fconfigure $fp -translation binary
puts -nonewline $fp "P6\n$width $height\n255\n"
foreach row $rows {
    puts -nonewline $fp [binary format c* $row]
}
close $fp
quit -noprompt
