set prefix ota
source layout/draw.tcl

proc resistor {l} {
    global out geom
    set name [string map {. p} ota_rhigh_$l]
    load $name
    sky130::sky130_fd_pr__res_high_po_0p35_draw [dict merge \
        [sky130::sky130_fd_pr__res_high_po_0p35_defaults] [list l $l viagb 100]]
    save $out/$name
    set layers [readmag $out/$name.mag]
    set ends [lsort -real -index 1 [dict get $layers xpolycontact]]
    set geom($name) [dict create well [lindex [dict get $layers pwell] 0] ends $ends]
    return $name
}

proc capacitor {size} {
    global out geom
    set name [string map {. p} ota_mim_$size]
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
        lassign $spec cell nets gate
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
        lappend units [dict create band $band kind [dict get $info kind] cols $cols gates $gates \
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

# rail, gate straps, supply drops, source and drain tracks and the gate channel of one band
proc finish {band supply levels} {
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

    # a paired net that has columns on both sides of the axis gets a track for each half, and the
    # right halves take the levels of their mates' left halves, so the pair crosses over at the axis
    set crossing {}
    dict for {net cols} $nets {
        if {![dict exists $::mate $net]} continue
        set left {}; set right {}
        foreach col $cols {
            if {[lindex $col 0] < $::Xc} { lappend left $col } else { lappend right $col }
        }
        if {$left eq {} || $right eq {}} continue
        set near [expr {[dict exists $::halves $net] ? "r" : "l"}]
        dict set crossing $net [list $left $right $near]
    }
    dict for {net parts} $crossing {
        if {![dict exists $crossing [dict get $::mate $net]]} { dict unset crossing $net }
    }
    dict for {net parts} $crossing {
        lassign $parts left right near
        if {$near eq "r"} {
            dict set nets $net $left
            dict set nets $net.r $right
        } else {
            dict set nets $net.l $left
            dict set nets $net $right
        }
    }

    # groups of tracks on one level: a net alone, or a left half with its mate's right half
    set groups {}
    dict for {net cols} $nets {
        set base_net [lindex [split $net .] 0]
        if {![dict exists $crossing $base_net]} { lappend groups [list $net] }
    }
    foreach pass {1 2} {
        dict for {net parts} $crossing {
            if {[lindex $parts 2] ne "r"} continue
            set other [dict get $::mate $net]
            lappend groups [expr {$pass == 1 ? [list $net $other] : [list $other.l $net.r]}]
        }
    }

    # the four halves of a pair span the same reach, mirrored
    set span {}
    dict for {net parts} $crossing {
        if {[lindex $parts 2] ne "r"} continue
        set other [dict get $::mate $net]
        set x1 1e9; set x2 -1e9
        foreach key [list $net $other.l] key2 [list $net.r $other] {
            foreach {k m} [list $key 0 $key2 1] {
                set xs {}
                foreach col [dict get $nets $k] { lappend xs [lindex $col 0] }
                lassign [extents $band,$k $xs] a b
                if {$m} { lassign [list [expr {2 * $::Xc - $b}] [expr {2 * $::Xc - $a}]] a b }
                set x1 [expr {min($x1, $a)}]; set x2 [expr {max($x2, $b)}]
            }
        }
        if {$x2 > $::Xc - 0.15} { error "$band: the halves of $net and $other meet at the axis" }
        foreach key [list $net $other.l] { dict set span $key [list $x1 $x2] }
        foreach key [list $net.r $other] { dict set span $key [list [expr {2 * $::Xc - $x2}] [expr {2 * $::Xc - $x1}]] }
    }

    # source and drain tracks
    set taken {}
    foreach group $groups {
        set lo -1e9; set hi 1e9
        set pieces {}
        foreach net $group {
            set xs {}
            foreach col [dict get $nets $net] {
                lassign $col xc clo chi
                lappend xs $xc
                set lo [expr {max($lo, $clo + 0.16)}]; set hi [expr {min($hi, $chi - 0.16)}]
            }
            if {[dict exists $span $net]} {
                lappend pieces $net $xs {*}[dict get $span $net]
            } else {
                lappend pieces $net $xs {*}[extents $band,$net $xs]
            }
        }
        if {$lo > $hi} { set lo [expr {($lo + $hi) / 2}]; set hi $lo }
        set y $lo
        while 1 {
            set y [level $taken [lindex $pieces 2] [lindex $pieces 3] $y $hi 0.5]
            set fits 1
            foreach {net xs tx1 tx2} [lrange $pieces 4 end] {
                if {[catch {level $taken $tx1 $tx2 $y $y 0.5}]} { set fits 0 }
            }
            if {$fits} break
            set y [expr {$y + 0.5}]
        }
        set y [g $y]
        foreach {net xs tx1 tx2} $pieces {
            lappend taken [list $y $tx1 $tx2]
            hline metal2 $y $tx1 $tx2
            foreach xc $xs { via1 $xc $y }
            set track($band,$net) [list $y $tx1 $tx2]
        }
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

# met4 from a via3 at x y down or up onto a plate edge at yp
proc plate4 {x y yp} {
    via3 $x $y
    vline metal4 $x $y $yp 0.6
}

# device cells
set nTG [device nfet 2 0.15 1]
set pTG [device pfet 4 0.15 1]
set nIN [device nfet 5 0.5 4]
set nHALF [device nfet 5 0.5 2]
set nTAIL [device nfet 5 1 4]
set nB [device nfet 2 1 1]
set nBNN [device nfet 1 2.5 1]
set nPD [device nfet 1 0.15 1]
# 0.15 um devices stay single-finger, because with more fingers the generator puts every
# other gate contact below the channel, where the row rail runs
set nSH [device nfet 5 0.15 1]
set nSK [device nfet 2 1 2]
set nDA [device nfet 5 1 2]
set pFA [device pfet 6.25 1 4]
set pFD [device pfet 6.25 1 2]
set pBP [device pfet 5 1 2]
set pPC [device pfet 5 0.5 4]
set pHALF [device pfet 5 0.5 2]
set pBPC [device pfet 2 1 1]
set pPD [device pfet 1 0.15 1]
set pPDC [device pfet 0.42 2 1]
set pBL [device pfet 5 0.5 1]
set pLA [device pfet 6.75 0.5 2]
set pSH [device pfet 5 0.15 1]
set rz [resistor 1.7]
set cM [capacitor 29.85]
set cS [capacitor 5.5]
set cR [capacitor 7.8]
set cB [capacitor 16]

# a previous ota_h on the search path would be loaded and painted over
file delete -force $out/ota.mag $out/ota_h.mag
load ota_h
set units {}
set links {}
set Xc 70.0
set W 140.0
set left 22.5

proc centred {band y specs} {
    global Xc
    row $band [expr {$Xc - [rowwidth $specs] / 2}] $y $specs
}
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

# cmfb capacitors, bottom centre
set y0 0.6
set cra [cap $cR [expr {$Xc - 1.0 - 9.66}] $y0]
set crb [cap $cR [expr {$Xc + 1.0}] $y0 1]
set csa [cap $cS [expr {$Xc - 1.0 - 9.66 - 1.5 - 7.36}] $y0]
set csb [cap $cS [expr {$Xc + 1.0 + 9.66 + 1.5}] $y0 1]

# miller capacitors
set cca [cap $cM [expr {$Xc - 21.0 - 31.71}] $y0]
set ccb [cap $cM [expr {$Xc + 21.0}] $y0 1]

# cmfb transmission gates
set yTGN [expr {$y0 + 8.2 + 1.6}]
set tg {{vcm ra1 rst} {ra1 senp amp} {vbl ra2 rst} {ra2 ctrl amp}
        {ctrl rb2 amp} {rb2 vbl rst} {senn rb1 amp} {rb1 vcm rst}}
set specs {}
foreach t $tg { lassign $t a b on; lappend specs [list $nTG [list $a $b] $on] }
centred tgn $yTGN $specs
set yTGP [nexty [top $specs $yTGN] 2]
set specs {}
foreach t $tg {
    lassign $t a b on
    lappend specs [list $pTG [list $a $b] [string map {rst rstb amp ampb} $on]]
}
centred tgp $yTGP $specs
set ytop [expr {max([nexty [top $specs $yTGP] 2], [lindex [dict get $cca bottom] 3] + 0.6)}]

# jogs above the miller capacitors
set yJogA [expr {$ytop + 0.3}]
set yJogB [expr {$ytop + 1.1}]

# second stage, shorting switch and the nulling resistors
set y5 [expr {$ytop + 2.0}]
set specs [list [list $nDA {avss avss avss} avss] [list $nDA {avss outp avss} o1a] [list $nDA {avss outn avss} o1b] \
    {*}[lrepeat 4 [list $nSH {outp outn} rst]] \
    [list $nDA {avss outn avss} o1b] [list $nDA {avss outp avss} o1a] [list $nDA {avss avss avss} avss]]
centred n5 $y5 $specs
set xRa [expr {$Xc - 23.0}]
set xRb [expr {$Xc + 23.0}]
lassign [dict get $geom($rz) well] a b c d
place $rz [expr {$xRa}] [expr {$y5 - $b}]
place $rz [expr {$xRb}] [expr {$y5 - $b}]
set resEnds [dict get $geom($rz) ends]
set y4 [nexty [top $specs $y5] 3]

# sinks, common centroid in one row
set sink(aa) {avss sa avss}; set sink(ab) {avss sa avss}; set sink(ba) {avss sb avss}; set sink(bb) {avss sb avss}
set specs [list [list $nSK {avss avss avss} avss]]
foreach s {aa ab ba bb bb ba ab aa} {
    lappend specs [list $nSK $sink($s) [expr {[string index $s 1] eq "a" ? "o1a" : "o1b"}]]
}
lappend specs [list $nSK {avss avss avss} avss]
centred n4 $y4 $specs
set y3 [nexty [top $specs $y4] 2]

# nmos cascodes and the first-stage short
set specs [list [list $nHALF {avss avss avss} avss] [list $nHALF {sa o1a sa} vbnc] [list $nHALF {sb o1b sb} vbnc] \
    {*}[lrepeat 4 [list $nSH {o1a o1b} rst]] \
    [list $nHALF {sb o1b sb} vbnc] [list $nHALF {sa o1a sa} vbnc] [list $nHALF {avss avss avss} avss]]
centred n3 $y3 $specs
set yP3 [nexty [top $specs $y3] 2]

# second-stage loads, output short and pmos bias switches
set specs [list [list $pLA {avdd avdd avdd} avdd] [list $pLA {avdd outp avdd} ctrl] [list $pLA {avdd outn avdd} ctrl] \
    {*}[lrepeat 4 [list $pSH {outp outn} rstb]] \
    [list $pLA {avdd outn avdd} ctrl] [list $pLA {avdd outp avdd} ctrl] [list $pLA {avdd avdd avdd} avdd]]
centred p3 $yP3 $specs
set sideP3 [list [list $pBL {avdd vbl} vbl] [list $pPD {avdd vbl} pdb] [list $pPD {avdd vbp} pdb] [list $pPDC {avdd ctrl} pdb]]
row p3 $left $yP3 $sideP3
set yP2 [nexty [top $specs $yP3] 5]

# pmos cascodes
set specs [list [list $pHALF {avdd avdd avdd} avdd] [list $pPC {fa o1a fa o1a fa} vbpc] [list $pPC {fb o1b fb o1b fb} vbpc] \
    [list $pPC {fb o1b fb o1b fb} vbpc] [list $pPC {fa o1a fa o1a fa} vbpc] [list $pHALF {avdd avdd avdd} avdd]]
centred p2 $yP2 $specs
row p2 $left $yP2 [list [list $pBPC {avdd vbpc} vbpc] [list $pPD {avdd vbpc} pdb]]
set yP1 [nexty [top $specs $yP2] 2]

# folding sources, interdigitated
set fa [list $pFA {avdd fa avdd fa avdd} vbp]
set fb [list $pFA {avdd fb avdd fb avdd} vbp]
set specs [list [list $pFD {avdd avdd avdd} avdd] $fa $fb $fa $fb $fb $fa $fb $fa [list $pFD {avdd avdd avdd} avdd]]
centred p1 $yP1 $specs
row p1 $left $yP1 [list [list $pBP {avdd vbp avdd} vbp] [list $pBP {avdd vbnc avdd} vbp]]
set yN2 [nexty [top $specs $yP1] 2]

# tail and nmos bias mirrors
set specs [list [list $nTAIL {avss tail avss tail avss} ibias]]
centred n2 $yN2 $specs
set sideN2 [list [list $nB {ibias avss} ibias] [list $nB {vbp avss} ibias] [list $nB {vbl avss} ibias] [list $nB {vbpc avss} ibias]]
row n2 $left $yN2 $sideN2
set yN1 [nexty [top $sideN2 $yN2] 4]
set yN1 [expr {max($yN1, [nexty [top $specs $yN2] 4])}]

# input pair, abba with dummies
set ina [list $nIN {tail fa tail fa tail} inp]
set inb [list $nIN {tail fb tail fb tail} inn]
set specs [list [list $nHALF {avss avss avss} avss] $ina $inb $inb $ina [list $nHALF {avss avss avss} avss]]
centred n1 $yN1 $specs
row n1 $left $yN1 [list [list $nBNN {vbnc avss} vbnc] [list $nPD {ibias avss} pd] [list $nPD {vbnc avss} pd]]
set H [expr {[nexty [top $specs $yN1] 4] + 0.2}]
set H [expr {max($H, 108.0)}]

# pins along the top edge
set pins [list avss 1.5 ibias 4.0 pd 5.3 pdb 6.6 rst 7.9 rstb 9.2 amp 10.5 ampb 11.8 vcm 13.1 \
    senp [expr {$Xc - 25.0}] outp [expr {$Xc - 21.7}] inp [expr {$Xc - 1.5}] \
    inn [expr {$Xc + 1.5}] outn [expr {$Xc + 21.7}] senn [expr {$Xc + 25.0}] avdd [expr {$W - 1.5}]]
foreach {net x} $pins { set track(pin,$net) [list [expr {$H - 0.3}] $x $x] }

# signal routes
want ibias 4.0 {pin n2.ch n1.ch}
want pd 5.3 {pin n1.ch}
want pdb 6.6 {pin p2.ch p3.ch}
want rst 7.9 {pin n3.ch n5.ch tgn.ch}
want rstb 9.2 {pin p3.ch tgp.ch}
want amp 10.5 {pin tgn.ch}
want ampb 11.8 {pin tgp.ch}
want vcm 13.1 {pin tgn tgp}
want vbl 14.4 {n2.ch p3.ch tgn tgp}
want vbp 18.0 {n2.ch p1.ch p3.ch}
want vbpc 19.0 {n2.ch p2.ch}
want vbnc 20.0 {p1.ch n1.ch n3.ch}

# bias drains up to their band's channel, over the drain column
foreach u $units {
    lassign [dict get $u well] a
    if {$a > $Xc - 34.0} continue
    set band [dict get $u band]
    set done {}
    foreach col [dict get $u cols] {
        lassign $col xc lo hi net
        if {$net in {avss avdd} || $net in $done} continue
        lappend done $net
        want $net $xc [list $band $band.ch]
    }
}
want ctrl $Xc {p3.ch tgn tgp bridge}
want tail $Xc {n1 n2}
want ibias [expr {$Xc + 55.0}] {n2.ch cib}
foreach {side sign} {a -1 b 1} {
    set p [expr {$side eq "a" ? "p" : "n"}]
    want in$p [expr {$Xc + $sign * 1.5}] {pin n1.ch}
    want f$side [expr {$Xc + $sign * 3.0}] {n1 p1 p2}
    want o1$side [expr {$Xc + $sign * 7.0}] [list p2 n3 n4.ch n5.ch jog$side]
    want s$side [expr {$Xc + $sign * 9.0}] {n3 n4}
    want out$p [expr {$Xc + $sign * 21.7}] [list pin p3 n5 res$side]
    want sen$p [expr {$Xc + $sign * 25.0}] [list pin sen$side]
    want sen$p [expr {$Xc + $sign * 16.0}] [list sen$side tgn tgp cs$side]
    want r${side}1 [expr {$Xc + $sign * 6.33}] [list tgn tgp cr${side}1]
    want r${side}2 [expr {$Xc + $sign * 2.11}] [list tgn tgp cr${side}2]
}

# tracks led in from the pin column on the left run on as far past the axis, so that they pass
# the b half and its miller capacitor as they pass the a half
foreach l $links {
    lassign $l net x places
    if {$x > $Xc - 30.0} continue
    foreach place $places {
        if {$place in {tgn tgp tgn.ch tgp.ch n3.ch n5.ch}} { lappend ext($place,$net) [expr {$W - $x}] }
    }
}

# pairs that cross over: offsets of the near and far links, bands, and where the jumper lies
# between the first two bands (low for the outputs, to stay clear of the s jumpers)
set halves {fa fb o1a o1b sa sb outp outn}
set mate {}
foreach {a b} $halves { dict set mate $a $b; dict set mate $b $a }
set crossovers {fa fb 3.0 4.0 {n1 p1 p2} 0.5 o1a o1b 7.0 8.0 {p2 n3} 0.5 sa sb 9.0 10.0 {n3 n4} 0.5
    outp outn 21.7 20.7 {n5 p3} 0.2}
foreach {a b near far places share} $crossovers {
    want $a.r [expr {$Xc + $far}] $places
    want $b.l [expr {$Xc - $far}] $places
}

# bands
finish tgn avss 2
finish tgp avdd 2
finish n5 avss 3
finish n4 avss 2
finish n3 avss 2
finish p3 avdd 5
finish p2 avdd 2
finish p1 avdd 2
finish n2 avss 4
finish n1 avss 4

# wells over whole pmos bands
foreach band {tgp p3 p2 p1} {
    set x1 1e9; set x2 -1e9; set y1 1e9; set y2 -1e9
    foreach u $units {
        if {[dict get $u band] ne $band} continue
        lassign [dict get $u well] a b c d
        set x1 [expr {min($x1, $a)}]; set x2 [expr {max($x2, $c)}]
        set y1 [expr {min($y1, $b)}]; set y2 [expr {max($y2, $d)}]
    }
    rect nwell $x1 $y1 $x2 $y2
}

# supply straps on both sides, joined by every band rail
rect metal3 0.5 0.5 2.5 [expr {$H - 0.1}]
rect metal3 [expr {$W - 2.5}] 0.5 [expr {$W - 0.5}] [expr {$H - 0.1}]
foreach {band supply} {tgn avss tgp avdd n5 avss n4 avss n3 avss p3 avdd p2 avdd p1 avdd n2 avss n1 avss} {
    set b [dict get $bands $band]
    lassign [dict get $b rail] ry1 ry2
    set yr [expr {($ry1 + $ry2) / 2}]
    if {$supply eq "avss"} {
        rect metal1 1.0 $ry1 [expr {[dict get $b x1] + 0.5}] $ry2
        stack13 1.5 $yr
    } else {
        rect metal1 [expr {[dict get $b x2] - 0.5}] $ry1 [expr {$W - 1.0}] $ry2
        stack13 [expr {$W - 1.5}] $yr
    }
}
foreach {net x} $pins {
    rect metal2 [expr {$x - 0.3}] [expr {$H - 0.6}] [expr {$x + 0.3}] $H
}
via2 1.5 [expr {$H - 0.3}]
via2 [expr {$W - 1.5}] [expr {$H - 0.3}]

# nulling resistors, their rings on the n5 rail
lassign [dict get $bands n5 rail] ry1 ry2
rect metal1 [expr {$xRa - 1.0}] $ry1 [expr {$xRb + 1.0}] $ry2
lassign [dict get $geom($rz) well] a b c d
set resDy [expr {$y5 - $b}]
lassign [lindex $resEnds 0] a ylo c yhi
set yZ [expr {($ylo + $yhi) / 2 + $resDy}]
lassign [lindex $resEnds 1] a ylo c yhi
set yO [expr {($ylo + $yhi) / 2 + $resDy}]
foreach {side xr sign cc} [list a $xRa -1 $cca b $xRb 1 $ccb] {
    via1 $xr $yO
    hline metal2 $yO $xr [expr {$Xc + $sign * 21.7}]
    set track(res$side,out[expr {$side eq "a" ? "p" : "n"}]) [list $yO]
    via1 $xr $yZ
    via2 $xr $yZ
    vline metal3 $xr $yZ [expr {[lindex [dict get $cc bottom] 3] - 0.3}]
}

# miller capacitor top plates from the jogs above them
foreach {side sign cc} [list a -1 $cca b 1 $ccb] {
    set track(jog$side,o1$side) [list $yJogA {} {} novia]
    set x [expr {$Xc + $sign * 7.0}]
    set xp [expr {$Xc + $sign * 35.0}]
    via3 $x $yJogA
    hline metal4 $yJogA $x $xp 0.4
    vline metal4 $xp $yJogA [expr {[lindex [dict get $cc top] 3] - 1.0}] 0.6
}

# sense capacitors and their jogs
foreach {side sign cs net} [list a -1 $csa senp b 1 $csb senn] {
    set track(sen$side,$net) [list $yJogB {} {} novia]
    set xa [expr {$Xc + $sign * 25.0}]
    set xb [expr {$Xc + $sign * 16.0}]
    via3 $xa $yJogB
    via3 $xb $yJogB
    hline metal4 $yJogB $xa $xb 0.4
    set yv [expr {[lindex [dict get $cs bottom] 3] + 1.8}]
    set track(cs$side,$net) [list $yv {} {} novia]
    plate4 $xb $yv [expr {[lindex [dict get $cs top] 3] - 1.0}]
}

# reset capacitors
foreach {side sign cr} [list a -1 $cra b 1 $crb] {
    set yv [expr {[lindex [dict get $cr bottom] 3] + 1.8}]
    set track(cr${side}1,r${side}1) [list $yv {} {} novia]
    plate4 [expr {$Xc + $sign * 6.33}] $yv [expr {[lindex [dict get $cr top] 3] - 1.0}]
    set track(cr${side}2,r${side}2) [list [expr {[lindex [dict get $cr bottom] 3] - 0.3}] {} {} novia]
}

# ctrl bridge under the reset capacitors, between the sense capacitor bottom plates
set yBr [expr {$y0 + 2.0}]
set xa [expr {[lindex [dict get $csa top] 2] + 0.2 + 0.55}]
set xb [expr {[lindex [dict get $csb top] 0] - 0.2 - 0.55}]
via2 $xa $yBr
via2 $xb $yBr
hline metal2 $yBr $xa $xb
set track(bridge,ctrl) [list $yBr]

set cib [cap $cB [expr {$Xc + 45.0}] [expr {$y3 - 1.0}]]

# bias capacitor: top plate to ibias, bottom plate to the n3 rail
set yv [expr {[lindex [dict get $cib bottom] 3] + 1.8}]
set track(cib,ibias) [list $yv {} {} novia]
plate4 [expr {$Xc + 55.0}] $yv [expr {[lindex [dict get $cib top] 3] - 1.0}]
lassign [dict get $bands n3 rail] ry1 ry2
set xv [expr {[lindex [dict get $cib top] 2] + 0.75}]
rect metal1 [expr {[dict get $bands n3 x2] - 0.5}] $ry1 [expr {$xv + 0.3}] $ry2
stack13 $xv [expr {($ry1 + $ry2) / 2}]

draw_links

# met4 jumpers join the halves, between the first two bands of each pair
foreach {a b near far places share} $crossovers {
    lassign $places first second
    set y1 [lindex $track($first,$a) 0]
    set y [g [expr {$y1 + $share * ([lindex $track($second,$a) 0] - $y1)}]]
    foreach {x1 x2 dy} [list [expr {$Xc - $near}] [expr {$Xc + $far}] 0 [expr {$Xc - $far}] [expr {$Xc + $near}] 1.0] {
        via3 $x1 [expr {$y + $dy}]
        via3 $x2 [expr {$y + $dy}]
        hline metal4 [expr {$y + $dy}] $x1 $x2 0.4
    }
}

# flat cell with the ports on the top edge
flatten ota
load ota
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
save ota
gds write ota.gds
cd $here
