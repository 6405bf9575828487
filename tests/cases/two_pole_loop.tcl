# Probe data of a known two-pole loop, T = a0 / ((1 + jf/f1) (1 + jf/f2)), in the form that
# benches/ota_loop.sp writes. The return ratios of the two injections are made unequal with
# 1 + Tv = (1 + T)(1 + r) and 1 + Ti = (1 + T)(1 + r)/r, r = jf/fr, which keeps Tian's T.
# Run it to rewrite tests/cases/ota_loop_two_pole/.

namespace eval two_pole {
    variable dm {a0 1e4 f1 1e3 f2 20e6 fr 5e6}
    variable cm {a0 30 f1 1e6 f2 50e6 fr 20e6}
}

proc two_pole::frequencies {} {
    set list {}
    for {set step 0} {$step <= 252} {incr step} {
        lappend list [expr {1e3 * 10 ** ($step / 40.0)}]
    }
    return $list
}

proc two_pole::divide {a b} {
    lassign $a ar ai
    lassign $b br bi
    set norm [expr {$br * $br + $bi * $bi}]
    return [list [expr {($ar * $br + $ai * $bi) / $norm}] [expr {($ai * $br - $ar * $bi) / $norm}]]
}

proc two_pole::multiply {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc two_pole::gain {loop frequency} {
    dict with loop {
        set poles [multiply [list 1.0 [expr {$frequency / $f1}]] [list 1.0 [expr {$frequency / $f2}]]]
        return [divide [list $a0 0.0] $poles]
    }
}

# {vplus vminus current} at one frequency, each {re im}
proc two_pole::probes {loop frequency} {
    lassign [gain $loop $frequency] re im
    set r [list 0.0 [expr {$frequency / [dict get $loop fr]}]]
    set one_tv [multiply [list [expr {1 + $re}] $im] [list 1.0 [lindex $r 1]]]
    set one_ti [divide $one_tv $r]
    lassign $one_tv a b
    lassign $one_ti c d
    set vplus [divide [list [expr {$a - 1}] $b] $one_tv]
    set vminus [divide {-1.0 0.0} $one_tv]
    set current [divide [list [expr {1 - $c}] [expr {-$d}]] $one_ti]
    return [list $vplus $vminus $current]
}

# unity-gain frequency and phase margin in degrees, exactly
proc two_pole::answer {loop} {
    dict with loop {
        set a [expr {1.0 / ($f1 * $f1 * $f2 * $f2)}]
        set b [expr {1.0 / ($f1 * $f1) + 1.0 / ($f2 * $f2)}]
        set c [expr {1.0 - $a0 * $a0}]
        set crossing [expr {sqrt((-$b + sqrt($b * $b - 4 * $a * $c)) / (2 * $a))}]
        set degrees [expr {180 / acos(-1)}]
        set margin [expr {180 - $degrees * (atan($crossing / $f1) + atan($crossing / $f2))}]
        return [list $crossing $margin]
    }
}

proc two_pole::write {path prefix loop} {
    set channel [open $path w]
    puts $channel [format " %-17s %-17s %-17s %-17s %-17s %-17s %-17s" frequency \
        ${prefix}_vplus ${prefix}_vplus ${prefix}_vminus ${prefix}_vminus ${prefix}_current ${prefix}_current]
    foreach frequency [frequencies] {
        set row [list $frequency]
        foreach pair [probes $loop $frequency] {
            lappend row {*}$pair
        }
        puts $channel " [join [lmap value $row {format %17.10e $value}] { }]"
    }
    close $channel
}

if {[info exists argv0] && [file tail $argv0] eq "two_pole_loop.tcl"} {
    set folder [file join [file dirname [file normalize [info script]]] ota_loop_two_pole]
    file mkdir $folder
    two_pole::write [file join $folder loop_dm.txt] dm $two_pole::dm
    two_pole::write [file join $folder loop_cm.txt] cm $two_pole::cm
}
