# residue amplifier top cell: resamp_core drawn above the ota subcell
# run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/resamp.tcl

set root [pwd]
set out $root/build/layout
file mkdir $out
snap internal

# grid and pitches, um
set slot 4.0
set track 0.7
set margin 0.6
set link 1.0

proc iu {x} { return [expr {int(round($x * 200.0))}] }

proc rect {layer x1 y1 x2 y2} {
    box values [iu [expr {min($x1, $x2)}]] [iu [expr {min($y1, $y2)}]] \
        [iu [expr {max($x1, $x2)}]] [iu [expr {max($y1, $y2)}]]
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# rectangles of a saved cell, in um, by layer; a .mag counts in 10 nm unless it says magscale
proc read_rects {file} {
    set layers [dict create]
    set fp [open $file]
    set layer ""
    set scale 0.01
    while {[gets $fp line] >= 0} {
        if {[regexp {^magscale (\d+) (\d+)} $line -> a b]} { set scale [expr {0.01 * $a / $b}] }
        if {[regexp {^<< (\S+) >>} $line -> layer]} { continue }
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            dict lappend layers $layer [list [expr {$x1 * $scale}] [expr {$y1 * $scale}] \
                [expr {$x2 * $scale}] [expr {$y2 * $scale}]]
        }
    }
    close $fp
    return $layers
}

proc extent {rects} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach r $rects {
        lassign $r a b c d
        set x1 [expr {min($x1, $a)}]; set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]; set y2 [expr {max($y2, $d)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

set generated {}
proc generate {gen args} {
    global out generated
    set cell [magic::gencell_makecell sky130::$gen {*}$args]
    if {$cell ni $generated} {
        lappend generated $cell
        load $cell
        save $out/$cell.mag
        load resamp
    }
    return $cell
}

# transistor cell and the places of its terminals, relative to its origin
set mos [dict create]
proc mos_cell {type w l} {
    global mos out
    set key "$type $w $l"
    if {[dict exists $mos $key]} { return [dict get $mos $key] }
    set gen [expr {$type eq "n" ? "sky130_fd_pr__nfet_01v8" : "sky130_fd_pr__pfet_01v8"}]
    set cell [generate $gen w $w l $l topc 0 botc 1 viagt 100]
    set layers [read_rects $out/$cell.mag]
    set all {}
    dict for {layer rects} $layers {
        if {$layer ne "checkpaint"} { lappend all {*}$rects }
    }
    set vias [lsort -real -index 1 [dict get $layers viali]]
    set gate [lindex $vias 0]
    set top [lindex [lsort -real -index 3 $vias] end 3]
    set guard {}
    set sd {}
    foreach v [lrange $vias 1 end] {
        if {[lindex $v 3] == $top} { lappend guard $v } else { lappend sd $v }
    }
    set sd [lsort -real -index 0 $sd]
    set info [dict create cell $cell box [extent $all]]
    foreach name {s d} v $sd {
        dict set info $name [list [expr {([lindex $v 0] + [lindex $v 2]) / 2.0}] [expr {[lindex $v 3] + 0.06}]]
    }
    dict set info g [list 0.0 [expr {[lindex $gate 3] + 0.03}]]
    lassign [extent $guard] gx1 gy1 gx2 gy2
    dict set info guard [list [expr {$gx2 + 0.06}] [expr {$gy1 - 0.03}] [expr {$gy2 + 0.03}]]
    dict set mos $key $info
    return $info
}

# place a cell with its origin at x y, mirrored left to right if flip
proc place {cell name x y flip} {
    box values [iu $x] [iu $y] [iu $x] [iu $y]
    getcell $cell child 0 0
    identify $name
    if {$flip} {
        lassign [box values] x1 y1 x2 y2
        select cell $name
        sideways
        set dx [expr {2 * [iu $x] - $x1 - $x2}]
        if {$dx > 0} { move e $dx } elseif {$dx < 0} { move w [expr {-$dx}] }
    }
    select clear
}

# the ota cell, built first, with its ports on metal2 along its top edge
if {![file exists $out/ota.mag]} {
    error "build/layout/ota.mag is missing: run layout/ota.tcl first"
}
cellname create resamp
load resamp
addpath $out

set ota_pins [dict create]
set fp [open $out/ota.mag]
set label_y [dict create]
set scale 0.01
while {[gets $fp line] >= 0} {
    if {[regexp {^magscale (\d+) (\d+)} $line -> a b]} { set scale [expr {0.01 * $a / $b}] }
    if {[regexp {^[fr]label metal2 (?:s )?(-?\d+) (-?\d+) (-?\d+) (-?\d+) .* (\S+)$} $line -> x1 y1 x2 y2 name]} {
        if {![dict exists $label_y $name] || $y2 > [dict get $label_y $name]} {
            dict set label_y $name $y2
            dict set ota_pins $name [expr {($x1 + $x2) * $scale / 2.0}]
        }
    }
}
close $fp
box values 0 0 0 0
getcell ota child 0 0
lassign [box values] ota_x1 ota_y1 ota_x2 ota_y2
delete
set ota_h [expr {$ota_y2 * 0.005}]
foreach pin {avss ibias pd pdb rst rstb amp ampb vcm senp outp inp inn outn senn avdd} {
    if {![dict exists $ota_pins $pin]} { error "ota pin $pin not found" }
}

# the differential axis lies midway between the ota inputs
set axis [expr {([dict get $ota_pins inp] + [dict get $ota_pins inn]) / 2.0}]

# transistors: name type w l row side order d g s b
# side l/r: mirrored pair about the axis, order counts outward; side c: logic row, order from the left
set devices {
    xrsp      p 2    0.15 1 l 0 sump  rstb  vrefp avdd
    xisop     p 20   0.15 1 l 1 topp  phb   sump  avdd
    xrcp_n    n 2    0.15 1 l 2 cfp   rst   vcm   avss
    xrcp_p    p 4    0.15 1 l 3 cfp   rstb  vcm   avdd
    xrsn      p 2    0.15 1 r 0 sumn  rstb  vrefp avdd
    xison     p 20   0.15 1 r 1 topn  phb   sumn  avdd
    xrcn_n    n 2    0.15 1 r 2 cfn   rst   vcm   avss
    xrcn_p    p 4    0.15 1 r 3 cfn   rstb  vcm   avdd

    xbsp_sw   n 4    0.15 2 l 1 loadp g_p   cfp   avss
    xbsp_in   n 1    0.15 2 l 2 loadp g_p   bb_p  avss
    xbsp_bot  n 1    0.15 2 l 3 bb_p  phb   avss  avss
    xbsp_dn1  n 0.42 0.15 2 l 4 x_p   ph    bb_p  avss
    xbsp_dn2  n 0.42 0.15 2 l 5 x_p   g_p   bb_p  avss
    xbsp_up   p 0.42 0.15 2 l 6 x_p   ph    avdd  avdd
    xbsp_top  p 2    0.15 2 l 7 bt_p  x_p   g_p   bt_p
    xbsp_chg  p 1    0.15 2 l 8 bt_p  g_p   avdd  bt_p
    xbsp_gc   n 1    0.15 2 l 9 g_p   avdd  gm_p  avss
    xbsp_gd   n 1    0.15 2 l 10 gm_p phb   avss  avss
    xbsn_sw   n 4    0.15 2 r 1 loadn g_n   cfn   avss
    xbsn_in   n 1    0.15 2 r 2 loadn g_n   bb_n  avss
    xbsn_bot  n 1    0.15 2 r 3 bb_n  phb   avss  avss
    xbsn_dn1  n 0.42 0.15 2 r 4 x_n   ph    bb_n  avss
    xbsn_dn2  n 0.42 0.15 2 r 5 x_n   g_n   bb_n  avss
    xbsn_up   p 0.42 0.15 2 r 6 x_n   ph    avdd  avdd
    xbsn_top  p 2    0.15 2 r 7 bt_n  x_n   g_n   bt_n
    xbsn_chg  p 1    0.15 2 r 8 bt_n  g_n   avdd  bt_n
    xbsn_gc   n 1    0.15 2 r 9 g_n   avdd  gm_n  avss
    xbsn_gd   n 1    0.15 2 r 10 gm_n phb   avss  avss
}

# logic inverters and gates, in signal order over three rows
set inverters {
    xia amp ab 0.42 0.84 0.15
    xib ab a 0.42 0.84 0.15
    xipd pd pdb 0.42 0.84 0.15
    xipdi pdb pdi 1 2 0.15
    xd11 a d11 0.42 0.84 0.5
    xd12 d11 d12 0.42 0.84 0.5
    xd13 d12 d13 0.42 0.84 0.5
    xd14 d13 d1 0.42 0.84 0.5
    xd21 d1 d21 0.42 0.84 0.5
    xd22 d21 d22 0.42 0.84 0.5
    xd23 d22 d2b 0.42 0.84 0.5
    xd24 d2b d2 0.42 0.84 0.5
    xd31 d2 d31 0.42 0.84 0.5
    xd32 d31 d32 0.42 0.84 0.5
    xd33 d32 d33 0.42 0.84 0.5
    xd34 d33 d3 0.42 0.84 0.5
    xbrst1 rstx rstb 2 4 0.15
    xbrst2 rstb rst 4 8 0.15
    xbph1 phx phb 2 4 0.15
    xbph2 phb ph 2 4 0.15
    xbs2t s2tb s2top 2 4 0.15
    xbs2b s2bb s2bot 2 4 0.15
}
set logic {}
foreach {name in y wn wp l} $inverters {
    lappend logic [list ${name}_p p $wp $l $y $in avdd avdd] [list ${name}_n n $wn $l $y $in avss avss]
}
foreach {name a b y} {xnrst a d3 rstx xnph d2b rst phx} {
    lappend logic [list ${name}_pa p 1.68 0.15 ${name}_mid $a avdd avdd] \
        [list ${name}_pb p 1.68 0.15 $y $b ${name}_mid avdd] \
        [list ${name}_na n 0.42 0.15 $y $a avss avss] [list ${name}_nb n 0.42 0.15 $y $b avss avss]
}
foreach {name a b y} {xns2t a ph s2tb xns2b d1 ph s2bb} {
    lappend logic [list ${name}_pa p 0.84 0.15 $y $a avdd avdd] [list ${name}_pb p 0.84 0.15 $y $b avdd avdd] \
        [list ${name}_na n 0.84 0.15 $y $a ${name}_mid avss] [list ${name}_nb n 0.84 0.15 ${name}_mid $b avss avss]
}
set logic_rows 3
set per_row [expr {([llength $logic] + $logic_rows - 1) / $logic_rows}]
set index 0
foreach entry $logic {
    lassign $entry name type w l d g s b
    set row [expr {3 + $index / $per_row}]
    lappend devices $name $type $w $l $row c [expr {$index % $per_row}] $d $g $s $b
    incr index
}
set rows [expr {2 + $logic_rows}]

# pairs of nets drawn as mirror images, p side on the left
set pairs {sump sumn cfp cfn loadp loadn topp topn bt_p bt_n bb_p bb_n g_p g_n x_p x_n gm_p gm_n}
set side [dict create]
foreach {p n} $pairs { dict set side $p l; dict set side $n r }

# device x, from the axis
proc device_x {row side order} {
    global axis slot per_row
    set shift [expr {$row % 2 ? 0.5 : 0.0}]
    switch $side {
        l { return [expr {$axis - ($order + $shift + ($shift == 0 ? 1 : 0)) * $slot}] }
        r { return [expr {$axis + ($order + $shift + ($shift == 0 ? 1 : 0)) * $slot}] }
        c { return [expr {$axis + ($order - $per_row / 2 + $shift) * $slot}] }
    }
}

# terminals by channel: the net and the x of its stub or strap
proc terminal {channel net x} {
    global terminals
    dict lappend terminals $channel [list $net $x]
}

# capacitor cells
set unit [generate sky130_fd_pr__cap_mim_m3_1 w 3.27 l 3.27]
set boost [generate sky130_fd_pr__cap_mim_m3_1 w 8 l 8]
proc cap_info {cell} {
    global out
    set layers [read_rects $out/$cell.mag]
    return [dict create capm [extent [dict get $layers mimcap]] top [extent [dict get $layers mimcapcontact]] \
        plate [extent [dict get $layers metal3]] bottom [extent [dict get $layers via3]]]
}
set unit_info [cap_info $unit]
set boost_info [cap_info $boost]
proc middle {box axis} {
    lassign $box x1 y1 x2 y2
    return [expr {$axis eq "x" ? ($x1 + $x2) / 2.0 : ($y1 + $y2) / 2.0}]
}
set unit_cx [middle [dict get $unit_info capm] x]
set unit_cy [middle [dict get $unit_info capm] y]
set unit_top [expr {[middle [dict get $unit_info top] x] - $unit_cx}]
set unit_bottom [expr {[middle [dict get $unit_info bottom] x] - $unit_cx}]
set unit_half [expr {[lindex [dict get $unit_info capm] 2] - $unit_cx}]

# feedback block: 4 rows of 6 units, dummies in the end columns, p and n as a checkerboard inside
set cap_pitch_x 7.0
set cap_pitch_y 8.6
set array {}
for {set r 0} {$r < 4} {incr r} {
    for {set c 0} {$c < 6} {incr c} {
        if {$c == 0 || $c == 5} {
            set kind d
        } elseif {($r + $c) % 2} {
            set kind p
        } else {
            set kind n
        }
        lappend array [list $r $c $kind]
    }
}

# terminals twice: the first pass counts the links, which sets how far right the ota goes
set ota_x 0.0
set ota_net {avss avss pd pdi pdb pdb rst rst rstb rstb amp ph ampb phb vcm vcm senp loadp
    inp sump inn sumn senn loadn avdd avdd}
set top_channel [expr {$rows + 1}]
set reach [expr {$per_row / 2.0 * $slot + 4.0}]
foreach pass {count draw} {
    set terminals [dict create]
    # channel 0 takes the ota pins
    foreach {pin net} $ota_net {
        terminal 0 $net [dict get $ota_pins $pin]
    }

    # rows of transistors and their terminals: gate down to the channel below, the rest up
    set placed {}
    foreach {name type w l row s order d g src b} $devices {
        set info [mos_cell $type $w $l]
        set flip [expr {$s eq "l"}]
        set x [device_x $row $s $order]
        set sign [expr {$flip ? -1 : 1}]
        lappend placed [list $name $info $x $row $flip $d $g $src $b]
        terminal $row $g $x
        terminal [expr {$row + 1}] $src [expr {$x + $sign * [lindex [dict get $info s] 0]}]
        terminal [expr {$row + 1}] $d [expr {$x + $sign * [lindex [dict get $info d] 0]}]
        terminal [expr {$row + 1}] $b [expr {$x + $sign * ([lindex [dict get $info guard] 0] + 0.45)}]
    }

    # collector straps of the block come down into the top channel
    set cap_x0 [expr {$axis - 2.5 * $cap_pitch_x}]
    set strap [dict create \
        sump [expr {$cap_x0 - 5.0}] cfp [expr {$cap_x0 - 7.0}] avss_l [expr {$cap_x0 + $unit_bottom}] \
        sumn [expr {2 * $axis - $cap_x0 + 5.0}] cfn [expr {2 * $axis - $cap_x0 + 7.0}] \
        avss_r [expr {2 * $axis - $cap_x0 - $unit_bottom}]]
    foreach {key net} {sump sump cfp cfp avss_l avss sumn sumn cfn cfn avss_r avss} {
        terminal $top_channel $net [dict get $strap $key]
    }

    # boost capacitors beside the block, the n side as drawn and the p side mirrored
    set boost_x [expr {2 * $axis - $cap_x0 + 14.0}]
    set boost_top [middle [dict get $boost_info top] x]
    set boost_bottom [middle [dict get $boost_info bottom] x]
    terminal $top_channel bt_n [expr {$boost_x + $boost_top}]
    terminal $top_channel bb_n [expr {$boost_x + $boost_bottom}]
    terminal $top_channel bt_p [expr {2 * $axis - $boost_x - $boost_top}]
    terminal $top_channel bb_p [expr {2 * $axis - $boost_x - $boost_bottom}]

    # channels that each net reaches
    set channels_of [dict create]
    dict for {channel list} $terminals {
        foreach t $list {
            set net [lindex $t 0]
            if {![dict exists $channels_of $net] || $channel ni [dict get $channels_of $net]} {
                dict lappend channels_of $net $channel
            }
        }
    }
    if {$pass eq "count"} {
        set links 0
        dict for {net list} $channels_of {
            if {[llength $list] > 1 && !([dict exists $side $net] && [dict get $side $net] eq "r")} { incr links }
        }
        set ota_x [expr {max(0.0, ceil($reach + ($links + 1) * $link + 1.0 - $axis))}]
        set axis [expr {$axis + $ota_x}]
        dict for {pin x} $ota_pins { dict set ota_pins $pin [expr {$x + $ota_x}] }
    }
}
place ota xota $ota_x 0 0

# links: a met4 column for every net found in more than one channel
set link_x [dict create]
set k 0
foreach {p n} $pairs {
    if {[llength [dict get $channels_of $p]] > 1 || [llength [dict get $channels_of $n]] > 1} {
        dict set link_x $p [expr {$axis - $reach - $k * $link}]
        dict set link_x $n [expr {$axis + $reach + $k * $link}]
        incr k
    }
}
# a net of neither side gets a second column mirrored on the right, so that it passes both halves alike
set mirror_x [dict create]
foreach net [lsort [dict keys $channels_of]] {
    if {[dict exists $side $net]} { continue }
    if {[llength [dict get $channels_of $net]] > 1} {
        dict set link_x $net [expr {$axis - $reach - $k * $link}]
        dict set mirror_x $net [expr {$axis + $reach + $k * $link}]
        incr k
    }
}

# tracks: a pair shares one track, each net on its own side
proc by_rank {order a b} {
    set ra [lsearch -exact $order [lindex $a 0]]
    set rb [lsearch -exact $order [lindex $b 0]]
    if {$ra != $rb} { return [expr {$ra - $rb}] }
    return [string compare [lindex $a 0] [lindex $b 0]]
}
set track_of [dict create]
set tracks_in [dict create]
for {set channel 0} {$channel <= $top_channel} {incr channel} {
    set nets {}
    foreach t [dict get $terminals $channel] {
        set net [lindex $t 0]
        if {$net ni $nets} { lappend nets $net }
    }
    set list {}
    foreach net [lsort $nets] {
        if {[dict exists $side $net] && [dict get $side $net] eq "r"} {
            set mate [lindex $pairs [expr {[lsearch -exact $pairs $net] - 1}]]
            if {$mate in $nets} { continue }
        }
        if {[dict exists $side $net] && [dict get $side $net] eq "l"} {
            set mate [lindex $pairs [expr {[lsearch -exact $pairs $net] + 1}]]
            if {$mate in $nets} {
                lappend list [list $net $mate]
                continue
            }
        }
        lappend list [list $net]
    }
    # summing nodes on the top track with avss below, so that no stub from the row below crosses them
    set order {vcm avss sump}
    set list [lsort -command [list by_rank $order] $list]

    # the logic rows are not mirrored, so pairs keep to the edge of a channel that their stubs don't cross
    set paired {}
    set single {}
    foreach group $list {
        if {[llength $group] == 2 && [lindex $group 0] ni $order} { lappend paired $group } else { lappend single $group }
    }
    if {$channel == 3} {
        set list [concat $paired $single]
    } elseif {$channel == $top_channel} {
        set list [concat [lrange $single 0 end-3] $paired [lrange $single end-2 end]]
    }
    dict set tracks_in $channel $list
    set i 0
    foreach group $list {
        foreach net $group { dict set track_of $channel,$net $i }
        incr i
    }
}

# vertical plan: ota, then channel and row in turn, then the capacitors
set channel_y [dict create]
set y [expr {$ota_h + 1.0}]
set row_y [dict create]
for {set channel 0} {$channel <= $top_channel} {incr channel} {
    dict set channel_y $channel [expr {$y + $margin}]
    set y [expr {$y + 2 * $margin + [llength [dict get $tracks_in $channel]] * $track}]
    if {$channel >= 1 && $channel <= $rows} {
        set height 0
        foreach entry $placed {
            lassign $entry name info x row
            if {$row != $channel} { continue }
            lassign [dict get $info box] x1 y1 x2 y2
            set height [expr {max($height, $y2 - $y1)}]
        }
        dict set row_y $channel $y
        set y [expr {$y + $height + 0.6}]
    }
}
set cap_y [expr {$y + 2.0}]

proc track_y {channel net} {
    global channel_y track_of track
    return [expr {[dict get $channel_y $channel] + [dict get $track_of $channel,$net] * $track + 0.2}]
}

# via stacks
proc via1 {x y} {
    rect metal1 [expr {$x - 0.145}] [expr {$y - 0.16}] [expr {$x + 0.145}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    square via1 $x $y 0.13
}
proc via2 {x y} {
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.2}] [expr {$x + 0.16}] [expr {$y + 0.2}]
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    square via2 $x $y 0.14
}
proc via3 {x y} {
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect metal4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    square via3 $x $y 0.16
}
proc via4 {x y} {
    square metal4 $x $y 0.65
    square metal5 $x $y 0.8
    square via4 $x $y 0.59
}

# transistors and their stubs
foreach entry $placed {
    lassign $entry name info x row flip d g src b
    lassign [dict get $info box] bx1 by1 bx2 by2
    set y0 [expr {[dict get $row_y $row] - $by1}]
    place [dict get $info cell] $name $x $y0 $flip
    set sign [expr {$flip ? -1 : 1}]

    lassign [dict get $info g] gx gy
    set gy [expr {$y0 + $gy - 0.19}]
    via1 $x $gy
    set ty [track_y $row $g]
    rect metal2 [expr {$x - 0.13}] [expr {$ty - 0.2}] [expr {$x + 0.13}] $gy
    via2 $x $ty

    foreach term {s d} net [list $src $d] {
        lassign [dict get $info $term] tx ty0
        set tx [expr {$x + $sign * $tx}]
        set vy [expr {$y0 + $ty0 - 0.16}]
        via1 $tx $vy
        set ty [track_y [expr {$row + 1}] $net]
        rect metal2 [expr {$tx - 0.13}] $vy [expr {$tx + 0.13}] [expr {$ty + 0.2}]
        via2 $tx $ty
    }

    lassign [dict get $info guard] gx2 gy1 gy2
    set vx [expr {$x + $sign * ($gx2 + 0.45)}]
    set vy [expr {$y0 + ($gy1 + $gy2) / 2.0}]
    rect metal1 [expr {$x + $sign * ($gx2 - 0.2)}] [expr {$y0 + $gy1}] $vx [expr {$y0 + $gy2}]
    via1 $vx $vy
    set ty [track_y [expr {$row + 1}] $b]
    rect metal2 [expr {$vx - 0.13}] $vy [expr {$vx + 0.13}] [expr {$ty + 0.2}]
    via2 $vx $ty
}

# ota pins up into channel 0
set top_y [expr {$ota_h - 0.25}]
foreach {pin net} $ota_net {
    set x [dict get $ota_pins $pin]
    set ty [track_y 0 $net]
    rect metal2 [expr {$x - 0.15}] $top_y [expr {$x + 0.15}] [expr {$ty + 0.2}]
    via2 $x $ty
}
foreach pin {outp outn ibias} {
    set x [dict get $ota_pins $pin]
    rect metal2 [expr {$x - 0.25}] $top_y [expr {$x + 0.25}] [expr {$ota_h + 1.5}]
}

# tracks, from their links to their farthest terminal
set link_span [dict create]
for {set channel 0} {$channel <= $top_channel} {incr channel} {
    set span [dict create]
    foreach t [dict get $terminals $channel] {
        lassign $t net x
        dict lappend span $net $x
    }
    dict for {net xs} $span {
        if {[dict exists $link_x $net]} {
            set ty [track_y $channel $net]
            foreach columns {link_x mirror_x} {
                if {![dict exists [set $columns] $net]} { continue }
                set lx [dict get [set $columns] $net]
                lappend xs $lx
                via3 $lx $ty
            }
            dict lappend link_span $net $ty
        }
        set xs [lsort -real $xs]
        set x1 [expr {[lindex $xs 0] - 0.3}]
        set x2 [expr {[lindex $xs end] + 0.3}]
        if {$x2 - $x1 < 1.0} { set x2 [expr {$x1 + 1.0}] }

        # tracks of unpaired nets span the axis evenly
        if {![dict exists $side $net]} {
            set half [expr {max($axis - $x1, $x2 - $axis)}]
            # an end among the link columns stops midway between two of them
            if {$half > $reach - 0.5} {
                set half [expr {$reach + (ceil(($half - $reach - 0.5) / $link) + 0.5) * $link}]
            }
            set x1 [expr {$axis - $half}]
            set x2 [expr {$axis + $half}]
        }
        set ty [track_y $channel $net]
        rect metal3 $x1 [expr {$ty - 0.2}] $x2 [expr {$ty + 0.2}]
    }
    dict set spans $channel $span
}
dict for {channel list} $tracks_in {
    foreach group $list {
        if {[llength $group] == 2} {
            lassign $group p n
            set px [lindex [lsort -real [dict get $spans $channel $p]] end]
            set nx [lindex [lsort -real [dict get $spans $channel $n]] 0]
            if {$nx - $px < 1.0} { error "channel $channel: $p and $n overlap on their shared track" }
        }
    }
}
dict for {net ys} $link_span {
    set ys [lsort -real $ys]
    foreach columns {link_x mirror_x} {
        if {![dict exists [set $columns] $net]} { continue }
        set lx [dict get [set $columns] $net]
        rect metal4 [expr {$lx - 0.2}] [expr {[lindex $ys 0] - 0.2}] [expr {$lx + 0.2}] [expr {[lindex $ys end] + 0.2}]
    }
}


# feedback block
lassign [dict get $unit_info plate] px1 py1 px2 py2
set array_y0 [expr {$cap_y + 3.6}]
set array_y3 [expr {$array_y0 + 3 * $cap_pitch_y}]
set index 0
foreach entry $array {
    lassign $entry r c kind
    set ux [expr {$cap_x0 + $c * $cap_pitch_x}]
    set uy [expr {$array_y0 + $r * $cap_pitch_y}]
    set flip [expr {$kind eq "n" || ($kind eq "d" && $c == 5)}]
    set sign [expr {$flip ? -1 : 1}]
    incr index
    place $unit xcf$index [expr {$ux - $sign * $unit_cx}] [expr {$uy - $unit_cy}] $flip
    set topx [expr {$ux + $sign * $unit_top}]
    switch $kind {
        p {
            # top plate up to the sump line, bottom plate to the cfn line
            rect metal4 [expr {$topx - 0.6}] [expr {$uy + 1.0}] [expr {$topx + 0.6}] [expr {$uy + 3.35}]
            via4 $topx [expr {$uy + 2.7}]
            via2 [expr {$ux + $unit_half + 0.35}] [expr {$uy + 1.0}]
        }
        n {
            rect metal4 [expr {$topx - 0.6}] [expr {$uy - 3.35}] [expr {$topx + 0.6}] [expr {$uy - 1.0}]
            via4 $topx [expr {$uy - 2.7}]
            via2 [expr {$ux - $unit_half - 0.35}] [expr {$uy - 1.0}]
        }
        d {
            set bx [expr {$ux + $sign * $unit_bottom}]
            rect metal4 $topx [expr {$uy - 1.2}] $bx [expr {$uy + 1.2}]
        }
    }
}

# sump lines run left and sumn lines right on metal5, the bottom plates the same way on metal2
foreach key {sump cfp sumn cfn} { set $key [dict get $strap $key] }
for {set r 0} {$r < 4} {incr r} {
    set uy [expr {$array_y0 + $r * $cap_pitch_y}]
    set ps {}
    set ns {}
    foreach entry $array {
        lassign $entry rr c kind
        if {$rr == $r && $kind eq "p"} { lappend ps [expr {$cap_x0 + $c * $cap_pitch_x}] }
        if {$rr == $r && $kind eq "n"} { lappend ns [expr {$cap_x0 + $c * $cap_pitch_x}] }
    }
    set ps [lsort -real $ps]
    set ns [lsort -real $ns]
    rect metal5 [expr {$sump - 0.8}] [expr {$uy + 1.9}] [expr {[lindex $ps end] + 0.8}] [expr {$uy + 3.5}]
    rect metal5 [expr {[lindex $ns 0] - 0.8}] [expr {$uy - 3.5}] [expr {$sumn + 0.8}] [expr {$uy - 1.9}]
    via4 $sump [expr {$uy + 2.7}]
    via4 $sumn [expr {$uy - 2.7}]
    rect metal2 [expr {[lindex $ps 0] + $unit_half + 0.15}] [expr {$uy + 0.8}] [expr {$cfn + 0.2}] [expr {$uy + 1.2}]
    rect metal2 [expr {$cfp - 0.2}] [expr {$uy - 1.2}] [expr {[lindex $ns end] - $unit_half - 0.15}] [expr {$uy - 0.8}]
    foreach {x y} [list $cfn [expr {$uy + 1.0}] $cfp [expr {$uy - 1.0}]] {
        via2 $x $y
        via3 $x $y
        square metal3 $x $y 0.25
    }
}

# collectors down to the top channel
foreach {key net top} [list sump sump [expr {$array_y3 + 3.35}] cfp cfp [expr {$array_y3 - 0.8}] \
        sumn sumn [expr {$array_y3 - 2.05}] cfn cfn [expr {$array_y3 + 1.2}] \
        avss_l avss [expr {$array_y3 + 1.8}] avss_r avss [expr {$array_y3 + 1.8}]] {
    set x [dict get $strap $key]
    set ty [track_y $top_channel $net]
    set width [expr {$net eq "avss" ? 0.24 : 0.2}]
    rect metal4 [expr {$x - $width}] [expr {$ty - 0.2}] [expr {$x + $width}] $top
    via3 $x $ty
}

# boost capacitors and their straps
lassign [dict get $boost_info plate] px1 py1 px2 py2
lassign [dict get $boost_info top] tx1 ty1 tx2 ty2
lassign [dict get $boost_info bottom] bx1 by1 bx2 by2
set oy [expr {$cap_y - $py1}]
place $boost xbsn_cb $boost_x $oy 0
place $boost xbsp_cb [expr {2 * $axis - $boost_x}] $oy 1
foreach {net x y} [list bt_n [expr {$boost_x + $boost_top}] [expr {$oy + $ty1 + 0.3}] \
        bb_n [expr {$boost_x + $boost_bottom}] [expr {$oy + $by1 + 0.3}] \
        bt_p [expr {2 * $axis - $boost_x - $boost_top}] [expr {$oy + $ty1 + 0.3}] \
        bb_p [expr {2 * $axis - $boost_x - $boost_bottom}] [expr {$oy + $by1 + 0.3}]] {
    set ty [track_y $top_channel $net]
    rect metal4 [expr {$x - 0.2}] [expr {$ty - 0.2}] [expr {$x + 0.2}] $y
    via3 $x $ty
}

# ports, on the first track of each net, or on the ota pin
set index 0
foreach net {topp topn outp outn loadp loadn amp s2top s2bot ibias vcm vrefp pd avdd avss} {
    incr index
    if {$net in {outp outn ibias}} {
        set x [dict get $ota_pins $net]
        box values [iu [expr {$x - 0.25}]] [iu [expr {$ota_h + 0.5}]] [iu [expr {$x + 0.25}]] [iu [expr {$ota_h + 1.5}]]
        set layer metal2
    } else {
        for {set channel 0} {![dict exists $track_of $channel,$net]} {incr channel} {}
        set xs [lsort -real [dict get $spans $channel $net]]
        set x [lindex $xs 0]
        set ty [track_y $channel $net]
        box values [iu [expr {$x - 0.2}]] [iu [expr {$ty - 0.2}]] [iu [expr {$x + 0.2}]] [iu [expr {$ty + 0.2}]]
        set layer metal3
    }
    label $net FreeSans 0.4um 0 0 0 center $layer
    port make $index
}

# device cells again after placing, so that their timestamps agree with the parent's
cd $out
foreach cell $generated {
    load $cell
    save $cell
}
load resamp
select top cell
save resamp
gds write resamp

# a flat copy for the picture
flatten resamp_flat
load resamp_flat
save resamp_flat
cd $root
quit -noprompt
