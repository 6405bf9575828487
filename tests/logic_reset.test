package require tcltest 2
namespace import -force ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set work [file join $root build tests logic_reset]
file mkdir $work

# build and run the reset test on one RTL file, {exit status, printed figure}
proc reset_run {rtl} {
    global root work
    set image [file join $work reset.vvp]
    file delete $image
    exec iverilog -g2012 -o $image [file join $root benches logic_reset.sv] $rtl
    set status [catch {exec vvp -n $image} output options]
    set figure {}
    regexp -line {^unknown_outputs = (\d+)$} $output -> figure
    return [list [expr {$status ? [lindex [dict get $options -errorcode] end] : 0}] $figure]
}

# the product RTL with one reset assignment removed
proc unreset_copy {line} {
    global root work
    set handle [open [file join $root rtl cahow_ctrl.sv]]
    set text [read $handle]
    close $handle
    if {[regsub -line -all "^\\s*[string map {. \\.} $line]\\s*$" $text {} text] != 1} {
        error "the line '$line' is not found once"
    }
    set path [file join $work unreset.sv]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

test logic-reset-1 {the product logic leaves no output unknown} -body {
    reset_run [file join $root rtl cahow_ctrl.sv]
} -result {0 0}

test logic-reset-2 {stage2_code without reset is unknown until P7 of the first conversion} -body {
    # 6 bits at 7 rising and 7 falling edges from the release to the first output register
    # load; later resets find it loaded, so only the first of the six counts
    reset_run [unreset_copy {stage2_code <= '0;}]
} -result {1 84}

test logic-reset-3 {smp without reset is unknown until the first falling edge} -body {
    # one sample a release, the rising edge into P0, in the first reset alone
    reset_run [unreset_copy {smp   <= 1'b0;}]
} -result {1 1}

test logic-reset-4 {a missing RTL file stops the build} -body {
    catch {reset_run [file join $work no_such_file.sv]}
} -result 1
