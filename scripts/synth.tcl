package require json

set root [file dirname [file dirname [file normalize [info script]]]]
set kit $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
set liberty $kit/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set kit_spice $kit/spice/sky130_fd_sc_hd.spice
set out $root/build/synth
file mkdir $out

# Ports of the SPICE subcircuit, followed by dvdd and dvss. A bus is written most significant
# bit first with the index appended to its name (force_code4 to force_code0).
set port_order {
    clk rst_n pd test force_code c1_out c2_out
    smp c1_clk d1_set d1_bit amp c2_clk d2_set d2_bit pd_analog
    code stage1_code stage2_code valid
}

# probe and multi-domain cells are not placed by the flow either
set dont_use {}
foreach pattern {*probe* *lpflow*} {
    lappend dont_use -dont_use $pattern
}

# Elaborate, with the kit cells as black boxes. Yosys's own reader is used because yosys-slang
# rejects pd_analog, a register with both an asynchronous set and an asynchronous clear.
yosys read_liberty -lib $liberty
yosys read_verilog -sv $root/rtl/cahow_ctrl.sv
yosys hierarchy -check -top cahow_ctrl
yosys synth -top cahow_ctrl -flatten

# map
yosys dfflibmap {*}$dont_use -liberty $liberty
yosys opt
yosys abc {*}$dont_use -liberty $liberty
yosys opt_clean -purge

# Constants get the kit's tie cell and every port-to-port connection gets a buffer, because a
# subcircuit can join two ports only through a device.
yosys hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
yosys insbuf -buf sky130_fd_sc_hd__buf_1 A X
yosys opt_clean -purge
yosys rename -enumerate -pattern u% t:*

yosys check -assert
yosys tee -o $out/cahow_ctrl.stat stat -liberty $liberty
yosys write_verilog -noattr -noexpr $out/cahow_ctrl.v
yosys write_json $out/cahow_ctrl.json

# kit cells' port order
proc kit_ports {path} {
    set ports [dict create]
    set handle [open $path]
    while {[gets $handle line] >= 0} {
        if {[regexp -nocase {^\.subckt\s+(\S+)\s+(.*)$} $line -> name rest]} {
            dict set ports $name [regexp -all -inline {\S+} $rest]
        }
    }
    close $handle
    return $ports
}

proc read_modules {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return [dict get [json::json2dict $text] modules]
}

# Yosys numbers nets from 2 and writes constant bits as the strings 0, 1, x and z.
proc constant {bit} {
    return [expr {$bit in {0 1 x z}}]
}

proc spice_name {name} {
    return [regsub -all {[^A-Za-z0-9_]} [string trimleft $name "\\"] _]
}

# SPICE netlist
proc write_spice_netlist {modules port_order kit_ports path} {
    set module [dict get $modules cahow_ctrl]
    set supplies {VPWR dvdd VPB dvdd VGND dvss VNB dvss}
    set names [dict create]
    set taken [dict create dvdd 1 dvss 1]

    # port nets
    set ports [dict get $module ports]
    if {[lsort [dict keys $ports]] ne [lsort $port_order]} {
        error "ports [lsort [dict keys $ports]] differ from the SPICE port order"
    }
    set port_list {}
    foreach port $port_order {
        set bits [dict get $ports $port bits]
        set width [llength $bits]
        for {set index [expr {$width - 1}]} {$index >= 0} {incr index -1} {
            set bit [lindex $bits $index]
            set name [expr {$width == 1 ? [spice_name $port] : "[spice_name $port]$index"}]
            if {[constant $bit] || [dict exists $names $bit]} {
                error "port bit $name is a constant or shares its net with another port"
            }
            dict set names $bit $name
            dict set taken $name 1
            lappend port_list $name
        }
    }

    # named inner nets
    dict for {net info} [dict get $module netnames] {
        if {[dict get $info hide_name]} {
            continue
        }
        set bits [dict get $info bits]
        set width [llength $bits]
        for {set index 0} {$index < $width} {incr index} {
            set bit [lindex $bits $index]
            if {[constant $bit] || [dict exists $names $bit]} {
                continue
            }
            set name [spice_name $net]
            if {$width > 1} {
                append name _$index
            }
            if {![dict exists $taken $name]} {
                dict set names $bit $name
                dict set taken $name 1
            }
        }
    }

    # instances, pins in the kit's order
    set lines [list ".subckt cahow_ctrl [join $port_list] dvdd dvss"]
    set open_count 0
    dict for {instance info} [dict get $module cells] {
        set type [dict get $info type]
        if {![dict exists $kit_ports $type]} {
            error "cell $instance is a $type, which the kit's SPICE does not define"
        }
        set connections [dict get $info connections]
        set nodes {}
        foreach pin [dict get $kit_ports $type] {
            if {[dict exists $supplies $pin]} {
                lappend nodes [dict get $supplies $pin]
            } elseif {[dict exists $connections $pin]} {
                set bit [lindex [dict get $connections $pin] 0]
                if {[constant $bit]} {
                    error "pin $pin of $instance is tied to $bit"
                }
                if {![dict exists $names $bit]} {
                    if {[dict exists $taken n$bit]} {
                        error "the inner net name n$bit is taken"
                    }
                    dict set names $bit n$bit
                    dict set taken n$bit 1
                }
                lappend nodes [dict get $names $bit]
            } elseif {[dict get $modules $type ports $pin direction] eq "output"} {
                lappend nodes open[incr open_count]
            } else {
                error "input $pin of $instance is unconnected"
            }
        }
        lappend lines "x[spice_name $instance] [join $nodes] $type"
    }
    lappend lines ".ends cahow_ctrl"

    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
}

write_spice_netlist [read_modules $out/cahow_ctrl.json] $port_order [kit_ports $kit_spice] $out/cahow_ctrl.spice
