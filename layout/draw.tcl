# procedures shared by ota.tcl and bias.tcl, which set prefix first
set out [file normalize build/layout]
file mkdir $out
addpath $out
drc off
snap internal

proc g {v} { expr {round($v * 200.0) / 200.0} }

proc rect {layer x1 y1 x2 y2} {
    box [g $x1]um [g $y1]um [g $x2]um [g $y2]um
    paint $layer
}

# via stacks, centred on x y
proc via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}
proc via2 {x y} {
    rect metal2 [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}]
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}
proc via3 {x y} {
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect metal4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}
proc stack13 {x y} { via1 $x $y; via2 $x $y }

proc vline {layer x y1 y2 {w 0.4}} {
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    rect $layer [expr {$x - $w / 2}] [expr {$y1 - $w / 2}] [expr {$x + $w / 2}] [expr {$y2 + $w / 2}]
}
proc hline {layer y x1 x2 {w 0.3}} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    rect $layer [expr {$x1 - $w / 2}] [expr {$y - $w / 2}] [expr {$x2 + $w / 2}] [expr {$y + $w / 2}]
}

# rectangles of a saved cell, in um, by layer
proc readmag {file} {
    set layers {}
    set fh [open $file]
    foreach line [split [read $fh] \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} { continue }
        if {[regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> a b c d]} {
            dict lappend layers $layer [list [expr {$a / 200.0}] [expr {$b / 200.0}] [expr {$c / 200.0}] [expr {$d / 200.0}]]
        }
    }
    close $fh
    return $layers
}

proc bbox {rects} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach r $rects {
        lassign $r a b c d
        set x1 [expr {min($x1, $a)}]; set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]; set y2 [expr {max($y2, $d)}]
    }
    list $x1 $y1 $x2 $y2
}

# one generator cell per size, with its contact columns, gate pads and well
proc device {type w l nf} {
    global out geom
    set name [string map {. p} ${::prefix}_${type}_${w}_${l}_$nf]
    if {[info exists geom($name)]} { return $name }
    load $name
    set params [dict merge [sky130::sky130_fd_pr__${type}_01v8_defaults] \
        [list w $w l $l nf $nf guard 1 botc 0 viagb 100]]
    sky130::sky130_fd_pr__${type}_01v8_draw $params
    save $out/$name
    set layers [readmag $out/$name.mag]
    set kind [string index $type 0]
    set cols {}
    foreach r [lsort -real -index 0 [dict get $layers ${kind}diffc]] {
        lassign $r a b c d
        lappend cols [list [expr {($a + $c) / 2}] [expr {$b - 0.06}] [expr {$d + 0.06}]]
    }
    set gates [lsort -real -index 0 [dict get $layers polycont]]
    set well [lindex [dict get $layers [expr {$kind eq "n" ? "pwell" : "nwell"}]] 0]
    set low [lindex [bbox [dict get $layers metal1]] 1]
    set rail {}
    foreach r [dict get $layers metal1] {
        if {[lindex $r 3] < $low + 0.3} { lappend rail $r }
    }
    set geom($name) [dict create kind $kind cols $cols gates $gates well $well rail [bbox $rail]]
    return $name
}
