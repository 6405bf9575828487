# stands in for the model's batch runner: tclsh tester_fake_runner.tcl MODE +model_params=P +stimulus=S +out=O
# MODE is ideal (the known part of tester_part.tcl), garbled, silent or failing

source [file join [file dirname [file normalize [info script]]] tester_part.tcl]

set mode [lindex $argv 0]
foreach argument [lrange $argv 1 end] {
    regexp {^\+(\w+)=(.*)$} $argument -> name value
    set plusargs($name) $value
}

set channel [open $plusargs(stimulus)]
set inputs {}
foreach line [split [string trim [read $channel]] \n] {
    lappend inputs [regexp -all -inline {\S+} $line]
}
close $channel

if {$mode eq "failing"} {
    puts stderr "FATAL: cannot read $plusargs(model_params)"
    exit 1
}
set channel [open $plusargs(out) w]
if {$mode ne "silent"} {
    set index 0
    foreach input $inputs result [part::convert $inputs] {
        lassign $input vin test force
        lassign $result code stage1 stage2 valid
        set residue [expr {-8.0 * ($vin - (-0.775 + 0.05 * $stage1))}]
        if {$mode eq "garbled" && $index == 3} {
            set residue nan
        }
        puts $channel "$index $vin $code $stage1 $stage2 $valid $residue"
        incr index
    }
}
close $channel
