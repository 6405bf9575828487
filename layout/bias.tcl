set prefix bias
source layout/draw.tcl

proc resistor {l} {
    global out geom
    set name [string map {. p} bias_rhigh_$l]
    load $name
    sky130::sky130_fd_pr__res_high_po_0p35_draw [dict merge \
        [sky130::sky130_fd_pr__res_high_po_0p35_defaults] [list l $l viagb 100]]
    save $out/$name
    set layers [readmag $out/$name.mag]
    set ends [lsort -real -index 1 [dict get $layers xpolycontact]]
    set ring [lindex [lsort -real -index 1 [dict get $layers metal1]] 0]
    set geom($name) [dict create well [lindex [dict get $layers pwell] 0] ends $ends ring $ring]
    return $name
}

proc capacitor {size} {
    global out geom
    set name [string map {. p} bias_mim_$size]
    load $name
    sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge \
        [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] [list w $size l $size]]
    save $out/$name
    set layers [readmag $out/$name.mag]
    set geom($name) [dict create bottom [bbox [dict get $layers metal3]] \
        top [bbox [dict get $layers mimcapcontact]]]
    return $name
}

proc place {name x y {orient 0}} {
    box [g $x]um [g $y]um [g $x]um [g $y]um
    if {$orient eq "0"} {
        getcell $name child 0 0
    } else {
        getcell $name $orient child 0 0
    }
}

proc shift {r dx dy} {
    lassign $r a b c d
    list [expr {$a + $dx}] [expr {$b + $dy}] [expr {$c + $dx}] [expr {$d + $dy}]
}

# rows of devices whose wells abut, left to right
proc rowwidth {specs} {
    global geom
    set width 0
    foreach spec $specs {
        if {[lindex $spec 0] eq "gap"} { set width [expr {$width + [lindex $spec 1]}]; continue }
        lassign [dict get $geom([lindex $spec 0]) well] a b c d
        set width [expr {$width + $c - $a}]
    }
    return $width
}

proc row {band x y specs} {
    global geom units
    foreach spec $specs {
        lassign $spec cell nets gate name
        if {$cell eq "gap"} { set x [expr {$x + $nets}]; continue }
        set info $geom($cell)
        lassign [dict get $info well] a b c d
        set dx [expr {$x - $a}]
        set dy [expr {$y - $b}]
        place $cell $dx $dy
        set cols {}
        foreach col [dict get $info cols] net $nets {
            lassign $col xc lo hi
            lappend cols [list [expr {$xc + $dx}] [expr {$lo + $dy}] [expr {$hi + $dy}] $net]
        }
        set gates {}
        foreach r [dict get $info gates] { lappend gates [shift $r $dx $dy] }
        lappend units [dict create name $name band $band kind [dict get $info kind] cols $cols gates $gates \
            gate $gate well [shift [dict get $info well] $dx $dy] rail [shift [dict get $info rail] $dx $dy]]
        set x [expr {$x + $c - $a}]
    }
    return $x
}

proc want {net x places} {
    global ext links
    foreach place $places { lappend ext($place,$net) $x }
    lappend links [list $net $x $places]
}

proc extents {key xs} {
    global ext
    if {[info exists ext($key)]} { lappend xs {*}$ext($key) }
    set xs [lsort -real $xs]
    list [expr {[lindex $xs 0] - 0.25}] [expr {[lindex $xs end] + 0.25}]
}

# lowest free level for a horizontal met2 track
proc level {taken x1 x2 lo hi step} {
    for {set y $lo} {$y <= $hi + 1e-6} {set y [expr {$y + $step}]} {
        set free 1
        foreach t $taken {
            lassign $t ty tx1 tx2
            if {$tx1 < $x2 + 0.3 && $x1 < $tx2 + 0.3 && abs($ty - $y) < 0.499} { set free 0; break }
        }
        if {$free} { return $y }
    }
    error "no free track level between $lo and $hi for $x1 $x2"
}

# rail, gate straps, supply drops, source and drain tracks and the gate channel of one band,
# with the tracks of quiet nets last and a free level below each
proc finish {band supply levels {quiet {}}} {
    global units track bands
    set mine {}
    foreach u $units { if {[dict get $u band] eq $band} { lappend mine $u } }
    set x1 1e9; set x2 -1e9; set top -1e9; set ry1 1e9; set ry2 -1e9
    foreach u $mine {
        lassign [dict get $u well] a b c d
        set x1 [expr {min($x1, $a)}]; set x2 [expr {max($x2, $c)}]; set top [expr {max($top, $d)}]
        lassign [dict get $u rail] a b c d
        set ry1 [expr {min($ry1, $b)}]; set ry2 [expr {max($ry2, $d)}]
    }
    rect metal1 [expr {$x1 + 0.2}] $ry1 [expr {$x2 - 0.2}] $ry2
    dict set bands $band [list x1 $x1 x2 $x2 top $top rail [list $ry1 $ry2]]

    set nets {}
    set risers {}
    foreach u $mine {
        set gates [dict get $u gates]
        lassign [lindex $gates 0] ga gb
        lassign [lindex $gates end] gc gd gc gd
        set py1 [expr {$gb - 0.03}]; set py2 [expr {$gd + 0.03}]
        set cols [dict get $u cols]
        foreach col $cols {
            lassign $col xc lo hi net
            if {$net eq $supply} {
                rect metal1 [expr {$xc - 0.115}] [expr {$ry2 - 0.1}] [expr {$xc + 0.115}] [expr {$lo + 0.1}]
            } else {
                dict lappend nets $net $col
            }
        }
        set gate [dict get $u gate]
        if {$gate eq $supply} {
            set xa [lindex $cols 0 0]; set xb [lindex $cols end 0]
            rect metal1 [expr {$xa - 0.115}] $py1 [expr {$xb + 0.115}] $py2
            foreach col $cols {
                lassign $col xc lo hi
                rect metal1 [expr {$xc - 0.115}] [expr {$hi - 0.1}] [expr {$xc + 0.115}] [expr {$py1 + 0.1}]
            }
        } else {
            rect metal1 [expr {$ga - 0.06}] $py1 [expr {$gc + 0.06}] $py2
            set gmid [lindex $gates [expr {[llength $gates] / 2}]]
            lassign $gmid a b c d
            dict lappend risers $gate [list [expr {($a + $c) / 2}] $py2]
        }
    }

    # source and drain tracks
    set taken {}
    set order {}
    foreach net [dict keys $nets] { if {$net ni $quiet} { lappend order $net } }
    foreach net $quiet { if {[dict exists $nets $net]} { lappend order $net } }
    foreach net $order {
        set cols [dict get $nets $net]
        set xs {}; set lo -1e9; set hi 1e9
        foreach col $cols {
            lassign $col xc clo chi
            lappend xs $xc
            set lo [expr {max($lo, $clo + 0.16)}]; set hi [expr {min($hi, $chi - 0.16)}]
        }
        if {$lo > $hi} { set lo [expr {($lo + $hi) / 2}]; set hi $lo }
        lassign [extents $band,$net $xs] tx1 tx2
        if {$net in $quiet} {
            lappend taken [list [g [level $taken $tx1 $tx2 $lo $hi 0.5]] $tx1 $tx2]
        }
        set y [g [level $taken $tx1 $tx2 $lo $hi 0.5]]
        lappend taken [list $y $tx1 $tx2]
        hline metal2 $y $tx1 $tx2
        foreach xc $xs { via1 $xc $y }
        set track($band,$net) [list $y $tx1 $tx2]
    }

    # gate channel above the band
    set taken {}
    set base [expr {$top + 0.4}]
    set hi [expr {$base + ($levels - 1) * 0.5}]
    foreach key [array names ::ext $band.ch,*] {
        set net [lindex [split $key ,] 1]
        if {![dict exists $risers $net]} { dict set risers $net {} }
    }
    dict for {net list} $risers {
        set xs {}
        foreach r $list { lappend xs [lindex $r 0] }
        lassign [extents $band.ch,$net $xs] tx1 tx2
        set y [g [level $taken $tx1 $tx2 $base $hi 0.5]]
        lappend taken [list $y $tx1 $tx2]
        hline metal2 $y $tx1 $tx2
        foreach r $list {
            lassign $r xr yr
            rect metal1 [expr {$xr - 0.13}] [expr {$yr - 0.1}] [expr {$xr + 0.13}] $y
            via1 $xr $y
        }
        set track($band.ch,$net) [list $y $tx1 $tx2]
    }
    return [expr {$hi + 0.5}]
}

# met3 verticals joining the tracks of one net
proc draw_links {} {
    global links track
    foreach link $links {
        lassign $link net x places
        set ys {}
        foreach place $places {
            if {![info exists track($place,$net)]} { error "no track $net in $place" }
            set y [lindex $track($place,$net) 0]
            if {[lindex $track($place,$net) 3] ne "novia"} { via2 $x $y }
            lappend ys $y
        }
        set ys [lsort -real $ys]
        vline metal3 $x [lindex $ys 0] [lindex $ys end]
    }
}

# caps placed by the lower-left corner of their bottom plate, mirrored on the right
proc cap {name x y {mirror 0}} {
    global geom
    lassign [dict get $geom($name) bottom] a b c d
    if {$mirror} {
        set ox [expr {$x + $c}]; set oy [expr {$y - $b}]
        place $name $ox $oy h
        set flip {{r ox oy} { lassign $r a b c d; list [expr {$ox - $c}] [expr {$b + $oy}] [expr {$ox - $a}] [expr {$d + $oy}] }}
        return [dict create bottom [apply $flip [dict get $geom($name) bottom] $ox $oy] \
            top [apply $flip [dict get $geom($name) top] $ox $oy]]
    }
    set ox [expr {$x - $a}]; set oy [expr {$y - $b}]
    place $name $ox $oy
    dict create bottom [shift [dict get $geom($name) bottom] $ox $oy] top [shift [dict get $geom($name) top] $ox $oy]
}

# placed devices by name
proc unit {name} {
    global units
    foreach u $units { if {[dict get $u name] eq $name} { return $u } }
    error "no device $name"
}
proc column {name index} { lindex [dict get [unit $name] cols] $index 0 }

proc top {specs y} {
    global geom
    set h 0
    foreach spec $specs {
        if {[lindex $spec 0] eq "gap"} continue
        lassign [dict get $geom([lindex $spec 0]) well] a b c d
        set h [expr {max($h, $d - $b)}]
    }
    expr {$y + $h}
}
proc nexty {top levels} { expr {$top + 0.4 + ($levels - 1) * 0.5 + 1.0} }

# device cells
set nBM [device nfet 2 2 1]
set pBM [device pfet 2.5 2 1]
set pPO [device pfet 2.5 2 4]
set nSW [device nfet 0.42 0.15 1]
set nSU1 [device nfet 1 0.15 1]
set nSU2 [device nfet 2 0.5 1]
set pSW [device pfet 0.84 0.15 1]
set pSU3 [device pfet 0.42 8 1]
set pPD [device pfet 1 0.15 1]
set rs [resistor 13.8]
set cn [capacitor 16]

# a previous bias_h on the search path would be loaded and painted over
file delete -force $out/bias.mag $out/bias_h.mag
load bias_h
set units {}
set links {}
set left 3.5
set y0 0.6

# start-up and power-down devices on the left, the beta multiplier's mirrors right of them
set sideN [list [list $nSW {avss pdb} pd xpdin] [list $nSW {avss pdi} pdb xpdjn] [list $nSW {avss su} pdi xsu4] \
    [list $nSU2 {avss su} n1 xsu2] [list $nSU1 {avss n2} su xsu1] [list $nSU1 {avss n1} pdi xpd2]]
set sideP [list [list $pSW {avdd pdb} pd xpdip] [list $pSW {avdd pdi} pdb xpdjp] [list $pSU3 {avdd su} pdi xsu3] \
    [list $pPD {avdd n2} pdb xpd1]]
set xMain [expr {$left + max([rowwidth $sideN], [rowwidth $sideP]) + 2.0}]

# nmos pair in one common-centroid row, xn2 in four units around xn1 and a dummy at each end
set dummyN [list $nBM {avss avss} avss]
set mainN [list $dummyN [list $nBM {ns n2} n1 xn2a] [list $nBM {n2 ns} n1 xn2b] [list $nBM {avss n1} n1 xn1] \
    [list $nBM {ns n2} n1 xn2c] [list $nBM {n2 ns} n1 xn2d] $dummyN]
row n $left $y0 $sideN
set xEndN [row n $xMain $y0 $mainN]
set levelsN 4
set yP [nexty [top [concat $sideN $mainN] $y0] $levelsN]

# pmos pair in half units, abba, and the output mirror beside it in four fingers of the
# same size, whose two shared drains keep ibias small
set dummyP [list $pBM {avdd avdd} avdd]
set mainP [list $dummyP [list $pBM {avdd n1} n2 xp1a] [list $pBM {n2 avdd} n2 xp2a] \
    [list $pBM {avdd n2} n2 xp2b] [list $pBM {n1 avdd} n2 xp1b] \
    [list $pPO {avdd ibias avdd ibias avdd} n2 xpo] $dummyP]
row p $left $yP $sideP
set xEndP [row p $xMain $yP $mainP]
set levelsP 4

# capacitor right of the rows, mirrored so that its bottom-plate strap faces them
set cap [cap $cn [expr {max($xEndN, $xEndP) + 2.5}] $y0 1]
lassign [dict get $cap bottom] cx1 cy1 cx2 cy2
set W [expr {ceil(($cx2 + 4.0) * 2) / 2}]

# n2 reaches the strap on metal4, because metal3 within 1.34 um of the top plate breaks capm.11
set track(capb,n2) [list [expr {$cy1 + 1.0}] {} {} novia]
via3 [expr {$cx1 - 1.0}] [expr {$cy1 + 1.0}]
hline metal4 [expr {$cy1 + 1.0}] [expr {$cx1 - 1.0}] [expr {$cx1 + 0.3}] 0.4

# links
want pd [expr {[column xpdin 0] - 0.5}] {pin n.ch p.ch}
want pdb [column xpdin 1] {n p n.ch p.ch}
want pdi [column xpdjn 1] {n p n.ch p.ch}
want su [column xsu4 1] {n n.ch p}
want n1 [column xn1 1] {n n.ch p}
want ibias [column xpo 1] {p pin}
want n2 [expr {$cx1 - 1.0}] {capb n p p.ch}
want ns [column xn2b 1] {res n}

finish n avss $levelsN
# ibias keeps clear of other tracks, because the ota kicks it every conversion and the
# current through its wiring capacitance broke the 1 % start-up band at ff_hot
set yTop [finish p avdd $levelsP ibias]

# resistor across the top, turned a quarter right, its ns end over an xn2 source
set half [lindex [dict get $geom($rs) well] 2]
set yR [expr {$yTop + 0.5 + $half}]
set xNs [column xn2b 1]
set xR [expr {$xNs - ([lindex [dict get $geom($rs) ends] 1 1] + [lindex [dict get $geom($rs) ends] 1 3]) / 2}]
place $rs $xR $yR 90
set track(res,ns) [list $yR]
via1 $xNs $yR
set H [expr {max($yR + $half + 0.4, $cy2 + 0.6)}]
set H [expr {ceil($H * 2) / 2}]

# pins along the top edge
set pins [list avss 1.5 pd [expr {[column xpdin 0] - 0.5}] ibias [column xpo 1] avdd [expr {$W - 1.5}]]
foreach {net x} $pins { set track(pin,$net) [list [expr {$H - 0.3}] $x $x] }

# well over the whole pmos band
set x1 1e9; set x2 -1e9; set y1 1e9; set y2 -1e9
foreach u $units {
    if {[dict get $u band] ne "p"} continue
    lassign [dict get $u well] a b c d
    set x1 [expr {min($x1, $a)}]; set x2 [expr {max($x2, $c)}]
    set y1 [expr {min($y1, $b)}]; set y2 [expr {max($y2, $d)}]
}
rect nwell $x1 $y1 $x2 $y2

# supply straps, avss on the left and avdd on the right
rect metal3 0.5 0.5 2.5 [expr {$H - 0.1}]
rect metal3 [expr {$W - 2.5}] 0.5 [expr {$W - 0.5}] [expr {$H - 0.1}]
lassign [dict get $bands n rail] ry1 ry2
rect metal1 1.0 $ry1 [expr {[dict get $bands n x1] + 0.5}] $ry2
stack13 1.5 [expr {($ry1 + $ry2) / 2}]
lassign [dict get $bands p rail] ry1 ry2
rect metal1 [expr {[dict get $bands p x2] - 0.5}] $ry1 [expr {$W - 1.0}] $ry2
stack13 [expr {$W - 1.5}] [expr {($ry1 + $ry2) / 2}]
foreach {net x} $pins {
    rect metal2 [expr {$x - 0.3}] [expr {$H - 0.6}] [expr {$x + 0.3}] $H
}
via2 1.5 [expr {$H - 0.3}]
via2 [expr {$W - 1.5}] [expr {$H - 0.3}]

# resistor's far end and its ring to the avss strap on metal1
lassign [lindex [dict get $geom($rs) ends] 0] a ylo c yhi
hline metal1 $yR 1.0 [expr {$xR + $yhi - 0.2}] 0.25
stack13 1.5 $yR

# capacitor top plate to the avdd strap
lassign [dict get $cap top] tx1 ty1 tx2 ty2
set yc [expr {($ty1 + $ty2) / 2}]
via3 [expr {$W - 1.5}] $yc
hline metal4 $yc [expr {$tx2 - 1.0}] [expr {$W - 1.5}] 1.0

draw_links

# flat cell with the ports on the top edge
flatten bias
load bias
set index 0
foreach {net x} $pins {
    box [g [expr {$x - 0.3}]]um [g [expr {$H - 0.6}]]um [g [expr {$x + 0.3}]]um [g $H]um
    label $net FreeSans 0.3 0 0 0 c metal2
    port make [incr index]
}
property FIXED_BBOX "0 0 [expr {round($W * 200)}] [expr {round($H * 200)}]"
select top cell
set here [pwd]
cd $out
save bias
gds write bias.gds
cd $here
quit -noprompt
