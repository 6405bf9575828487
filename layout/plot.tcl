# rasterise a flat .mag into a ppm: tclsh layout/plot.tcl CELL.mag WIDTH > CELL.ppm

lassign $argv file width

set colours {
    nwell {200 230 200}
    diff {60 160 60}
    poly {210 40 40}
    metal1 {70 90 220}
    metal2 {200 60 200}
    metal3 {40 190 200}
    mimcap {230 200 40}
    metal4 {240 140 40}
}
set groups {
    nwell nwell
    ndiff diff pdiff diff psubdiff diff nsubdiff diff ndiffc diff pdiffc diff
    psubdiffcont diff nsubdiffcont diff
    poly poly polycont poly xpolycontact poly ppolyres poly
    metal1 metal1 metal2 metal2 metal3 metal3 mimcap mimcap mimcapcontact mimcap metal4 metal4
}

set fh [open $file]
set rects {}
set layer ""
set x2max 0; set y2max 0
foreach line [split [read $fh] \n] {
    if {[regexp {^<< (\S+) >>} $line -> layer]} continue
    if {![dict exists $groups $layer]} continue
    if {[regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> a b c d]} {
        dict lappend rects [dict get $groups $layer] [list $a $b $c $d]
        set x2max [expr {max($x2max, $c)}]; set y2max [expr {max($y2max, $d)}]
    }
}
close $fh

# one pixel per scale units, white background
set scale [expr {double($x2max) / $width}]
set height [expr {int(ceil($y2max / $scale))}]
set image [lrepeat [expr {$width * $height}] {255 255 255}]

dict for {group colour} $colours {
    if {![dict exists $rects $group]} continue
    foreach r [dict get $rects $group] {
        lassign $r a b c d
        set px1 [expr {max(0, int($a / $scale))}]
        set px2 [expr {min($width - 1, int($c / $scale))}]
        set py1 [expr {max(0, $height - 1 - int($d / $scale))}]
        set py2 [expr {min($height - 1, $height - 1 - int($b / $scale))}]
        for {set y $py1} {$y <= $py2} {incr y} {
            set row [expr {$y * $width}]
            for {set x $px1} {$x <= $px2} {incr x} {
                lassign [lindex $image [expr {$row + $x}]] r0 g0 b0
                lassign $colour r1 g1 b1
                lset image [expr {$row + $x}] [list [expr {($r0 + 2 * $r1) / 3}] \
                    [expr {($g0 + 2 * $g1) / 3}] [expr {($b0 + 2 * $b1) / 3}]]
            }
        }
    }
}

fconfigure stdout -translation binary
puts -nonewline "P6\n$width $height\n255\n"
set bytes {}
foreach pixel $image { append bytes [binary format ccc {*}$pixel] }
puts -nonewline $bytes
