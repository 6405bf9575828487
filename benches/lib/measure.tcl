# Readers and helpers shared by the post scripts of the benches.

namespace eval measure {}

proc measure::read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc measure::number {text what} {
    if {![string is double -strict $text] || [string match -nocase *nan* $text]
            || [string match -nocase *inf* $text]} {
        error "garbled value of $what: '$text'"
    }
    return [expr {double($text)}]
}

# values of the given names from lines "name = number", each printed exactly once
proc measure::read_values {path names} {
    set found [dict create]
    foreach line [split [read_text $path] \n] {
        if {![regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value]} continue
        if {$name ni $names} continue
        if {[dict exists $found $name]} {
            error "$name printed twice in $path"
        }
        dict set found $name [number $value "$name in $path"]
    }
    foreach name $names {
        if {![dict exists $found $name]} {
            error "no value of $name in $path"
        }
    }
    return $found
}

# a table written by wrdata with wr_vecnames and wr_singlescale, as a dict from each name
# to its columns: one for a real vector, two (real and imaginary) for a complex one
proc measure::read_table {path} {
    set header {}
    set rows {}
    foreach line [split [read_text $path] \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} continue
        if {$header eq ""} {
            set header $fields
            continue
        }
        if {[llength $fields] != [llength $header]} {
            error "garbled row in $path: $line"
        }
        set row {}
        foreach field $fields {
            lappend row [number $field "a row of $path"]
        }
        lappend rows $row
    }
    if {[llength $rows] < 2} {
        error "no data rows in $path"
    }

    set table [dict create]
    for {set index 0} {$index < [llength $header]} {incr index} {
        set column {}
        foreach row $rows {
            lappend column [lindex $row $index]
        }
        dict lappend table [lindex $header $index] $column
    }
    return $table
}

# the columns of one vector, which must be count wide
proc measure::columns {table name count kind} {
    if {![dict exists $table $name]} {
        error "no column $name"
    }
    set columns [dict get $table $name]
    if {[llength $columns] != $count} {
        error "$name is not a $kind vector"
    }
    return $columns
}

proc measure::real {table name} {
    return [lindex [columns $table $name 1 real] 0]
}

# {re im} pairs of a complex vector
proc measure::complex {table name} {
    set columns [columns $table $name 2 complex]
    set pairs {}
    foreach re [lindex $columns 0] im [lindex $columns 1] {
        lappend pairs [list $re $im]
    }
    return $pairs
}

# linear interpolation of ys at x, xs ascending
proc measure::at {xs ys x} {
    set last [expr {[llength $xs] - 1}]
    if {$last < 1 || $x < [lindex $xs 0] || $x > [lindex $xs $last]} {
        error "$x lies outside the data"
    }
    for {set index 1} {$index < $last && [lindex $xs $index] < $x} {incr index} {}
    set x0 [lindex $xs [expr {$index - 1}]]
    set x1 [lindex $xs $index]
    set y0 [lindex $ys [expr {$index - 1}]]
    set y1 [lindex $ys $index]
    if {$x1 == $x0} {
        return $y1
    }
    return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
}

proc measure::figure {name value} {
    puts [format "%s = %.6g" $name $value]
}

# runs a post script's main on the run folder given as argument or by signoff
proc measure::command {name main} {
    global argv env
    if {[llength $argv] == 1} {
        set folder [lindex $argv 0]
    } elseif {[llength $argv] == 0 && [info exists env(SIGNOFF_DIR)]} {
        set folder $env(SIGNOFF_DIR)
    } else {
        puts stderr "usage: tclsh benches/$name.tcl RUN_FOLDER"
        exit 2
    }
    if {[catch {$main $folder} message]} {
        puts stderr "$name: $message"
        exit 1
    }
}

proc measure::write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# the variables of a command bench; a missing one fails
proc measure::signoff_env {} {
    global env
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists env($name)]} {
            error "$name is not set"
        }
    }
}

# the start-up file of a run folder of a command bench, as signoff writes it for its own runs
proc measure::spiceinit {folder} {
    write_text [file join $folder .spiceinit] \
        "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"
}

# the log of an ngspice run; an error line, a failed measure or a run cut short or aborted
# fails
proc measure::spice_log {name path} {
    set log [read_text $path]
    foreach line [split $log \n] {
        if {[regexp -nocase {^\s*error|measure.*fail|failed!|aborted|timestep too small} $line]} {
            error "$name: '[string trim $line]' in $path"
        }
    }
    return $log
}

# pwl source text from {time value} pairs, times in seconds, four pairs a line
proc measure::pwl {pairs} {
    set text "pwl("
    set count 0
    foreach {time value} $pairs {
        if {$count > 0 && $count % 4 == 0} {
            append text "\n+"
        }
        append text [format " %.4fn %s" [expr {1e9 * $time}] $value]
        incr count
    }
    return "$text)"
}

# a run folder for the logic's co-simulation, with the start-up file and its own copy of
# the compiled logic; returns the path of the compiled logic that it copied
proc measure::cosim_folder {folder root} {
    file mkdir $folder
    spiceinit $folder
    set vvp [file join $root build rtl cahow_cosim.vvp]
    if {![file exists $vvp]} {
        error "$vvp is missing: run make first"
    }
    file copy -force $vvp [file join $folder cosim.vvp]
    return $vvp
}

# command-line options as a dict, in pairs, over the given defaults; each required one must
# be given and no other name is taken
proc measure::options {arguments defaults required} {
    if {[llength $arguments] % 2 != 0} {
        error "options come in pairs"
    }
    foreach {name value} $arguments {
        if {![dict exists $defaults $name] && $name ni $required} {
            error "unknown option $name"
        }
        dict set defaults $name $value
    }
    foreach name $required {
        if {![dict exists $defaults $name]} {
            error "no $name folder"
        }
    }
    return $defaults
}

# record of the largest magnitude, the first of equals; magnitude is a command prefix given
# a record and key
proc measure::largest {records key magnitude} {
    if {[llength $records] == 0} {
        error "no records to pick the worst $key from"
    }
    set worst {}
    foreach record $records {
        set size [{*}$magnitude $record $key]
        if {$worst eq "" || $size > $largest} {
            set worst $record
            set largest $size
        }
    }
    return $worst
}

# a word for sh, quoted
proc measure::shell_word {word} {
    return "'[string map [list ' '\\''] $word]'"
}

# commands side by side: jobs are {folder words log priority}, each run in its folder with
# both its outputs in its log. They start at once and the caller goes on until
# finish_parallel, which waits for them all.
proc measure::start_parallel {jobs} {
    set script {}
    set index 0
    foreach job $jobs {
        lassign $job folder words log priority
        set command [join [lmap word $words {shell_word $word}]]
        append script "(cd [shell_word $folder] && exec nice -n $priority $command\
            > [shell_word $log] 2>&1) &\n"
        append script "pid$index=\$!\n"
        incr index
    }
    for {set i 0} {$i < $index} {incr i} {
        append script "wait \$pid$i; echo \$?\n"
    }
    return [open |[list sh -c $script 2>@ stderr]]
}

# a run that exited non-zero fails them all once every run has ended
proc measure::finish_parallel {channel jobs} {
    set codes [read $channel]
    close $channel
    if {[llength $codes] != [llength $jobs]} {
        error "[llength $codes] exit codes for [llength $jobs] runs: '$codes'"
    }
    foreach job $jobs code $codes {
        lassign $job folder words log
        if {$code ne "0"} {
            error "[lindex $words 0] exited with $code in $folder, see [file join $folder $log]"
        }
    }
}

# ngspice runs side by side, one thread each: jobs are {folder deck log priority}. With
# lanes, at most that many run at once, each next job starting as one ends.
proc measure::run_parallel {jobs {lanes 0}} {
    set runs [lmap job $jobs {
        lassign $job folder deck log priority
        list $folder [list ngspice -b $deck] $log $priority
    }]
    if {$lanes > 0} {
        run_pool $runs $lanes
    } else {
        finish_parallel [start_parallel $runs] $runs
    }
}

# commands {folder words log priority} in a pool of lanes; a run that exited non-zero fails
# them all once every run has ended
proc measure::run_pool {runs lanes} {
    variable pool
    variable pool_done
    set pool [dict create queue $runs running 0 failed {}]
    while {[dict get $pool running] < $lanes && [llength [dict get $pool queue]]} {
        pool_next
    }
    if {[dict get $pool running] == 0} {
        return
    }
    vwait measure::pool_done
    foreach {run code} [dict get $pool failed] {
        lassign $run folder words log
        error "[lindex $words 0] exited with $code in $folder, see [file join $folder $log]"
    }
}

proc measure::pool_next {} {
    variable pool
    set queue [dict get $pool queue]
    set run [lindex $queue 0]
    dict set pool queue [lrange $queue 1 end]
    lassign $run folder words log priority
    set command [join [lmap word $words {shell_word $word}]]
    set channel [open |[list sh -c "cd [shell_word $folder] && exec nice -n $priority $command\
        > [shell_word $log] 2>&1"] r]
    fconfigure $channel -blocking 0
    fileevent $channel readable [list measure::pool_end $channel $run]
    dict incr pool running
}

proc measure::pool_end {channel run} {
    variable pool
    variable pool_done
    read $channel
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    if {[catch {close $channel} message options]} {
        set code [lindex [dict get $options -errorcode] end]
        dict lappend pool failed $run $code
    }
    dict incr pool running -1
    if {[llength [dict get $pool queue]]} {
        pool_next
    } elseif {[dict get $pool running] == 0} {
        set pool_done 1
    }
}
