package require json

set root [file dirname [file dirname [file normalize [info script]]]]
set kit $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
set liberty $kit/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set kit_spice $kit/spice/sky130_fd_sc_hd.spice
set routed $::env(ROUTED_NETLIST)
set out $root/build/logic
file mkdir $out

# Ports of the SPICE subcircuit, followed by dvdd and dvss. A bus is written most significant
# bit first with the index appended to its name (force_code4 to force_code0).
set port_order {
    clk rst_n pd test force_code c1_out c2_out
    smp c1_clk d1_set d1_bit amp c2_clk d2_set d2_bit pd_analog
    code stage1_code stage2_code valid
}

# the nets that the logic drives into the analog core
set analog_controls {smp c1_clk d1_set d1_bit amp c2_clk d2_set d2_bit pd_analog}

# the routed netlist of the flow, with the kit cells as black boxes
yosys read_liberty -lib $liberty
yosys read_verilog $routed
yosys hierarchy -check -top cahow_ctrl
yosys check -assert
yosys tee -o $out/cahow_ctrl.stat stat -liberty $liberty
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
proc write_spice_netlist {modules port_order kit_ports kit_spice path} {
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
    # Fill, tap and decap cells have no pin but the supplies, which are ideal sources in every
    # bench, so they are left out.
    set lines [list ".subckt cahow_ctrl [join $port_list] dvdd dvss"]
    set open_count 0
    set supply_only 0
    set types {}
    dict for {instance info} [dict get $module cells] {
        set type [dict get $info type]
        if {![dict exists $kit_ports $type]} {
            error "cell $instance is a $type, which the kit's SPICE does not define"
        }
        set signal_pins [lmap pin [dict get $kit_ports $type] {
            expr {[dict exists $supplies $pin] ? [continue] : $pin}
        }]
        if {[llength $signal_pins] == 0} {
            incr supply_only
            continue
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
        lappend lines "x[spice_name $instance] [join $nodes] [merged_name $type]"
        if {$type ni $types} {
            lappend types $type
        }
    }
    lappend lines ".ends cahow_ctrl" {*}[merged_cells $types $kit_spice]

    set handle [open $path w]
    puts $handle "* generated by scripts/logic_spice.tcl from the routed netlist, $supply_only cells without signal pins left out"
    puts $handle [join $lines \n]
    close $handle
}

# the cell that drives each bit of the analog controls, which must be a buffer: {port bit type}
proc analog_drivers {modules controls} {
    set module [dict get $modules cahow_ctrl]
    set drivers {}
    foreach port $controls {
        set bits [dict get $module ports $port bits]
        set width [llength $bits]
        for {set index [expr {$width - 1}]} {$index >= 0} {incr index -1} {
            set bit [lindex $bits $index]
            set name [expr {$width == 1 ? [spice_name $port] : "[spice_name $port]$index"}]
            set found {}
            dict for {instance info} [dict get $module cells] {
                set type [dict get $info type]
                dict for {pin connected} [dict get $info connections] {
                    if {$connected eq [list $bit]
                        && [dict get $modules $type ports $pin direction] eq "output"} {
                        lappend found $type
                    }
                }
            }
            if {[llength $found] != 1} {
                error "$name has [llength $found] drivers in the routed netlist"
            }
            set type [lindex $found 0]
            if {![regexp {^sky130_fd_sc_hd__(buf|clkbuf|clkdlybuf4s\d+|dlygate4sd\d|dlymetal6s\d+s)_\d+$} $type]} {
                error "$name is driven by a $type, not by a buffer"
            }
            lappend drivers [list $name $type]
        }
    }
    return $drivers
}

# Transistors of a cell that share their gate, body, model and size and join the same two nets
# are the fingers of one device, written once with m. The circuit is the same and ngspice
# evaluates it once, which takes about a fifth off the run time that the drivers add to a
# converter run.
proc merge_fingers {lines} {
    set order {}
    set count [dict create]
    set others {}
    foreach line $lines {
        set fields [regexp -all -inline {\S+} $line]
        if {![regexp {^[Xx]} [lindex $fields 0]] || [llength $fields] < 6
            || ![string match sky130_fd_pr__* [lindex $fields 5]]} {
            lappend others $line
            continue
        }
        lassign $fields name drain gate source body model
        set key [list [lsort [list $drain $source]] $gate $body $model [lrange $fields 6 end]]
        if {![dict exists $count $key]} {
            lappend order $key [list $name $drain $gate $source $body $model {*}[lrange $fields 6 end]]
            dict set count $key 0
        }
        dict incr count $key
    }
    set merged $others
    foreach {key device} $order {
        set copies [dict get $count $key]
        lappend merged [expr {$copies == 1 ? [join $device] : "[join $device] m=$copies"}]
    }
    return $merged
}

# A merged copy takes a name of its own, so it never stands in for the kit's cell elsewhere.
proc merged_name {type} {
    return [string map {sky130_fd_sc_hd__ merged_} $type]
}

# the kit subcircuits of the given cells, their fingers merged
proc merged_cells {types kit_spice} {
    set lines {}
    set handle [open $kit_spice]
    set copying 0
    set body {}
    while {[gets $handle line] >= 0} {
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> name]} {
            set copying [expr {$name in $types}]
            if {$copying} {
                lappend lines "* the kit's $name with its fingers merged" \
                    [regsub {^(\S+\s+)\S+} $line "\\1[merged_name $name]"]
                set body {}
            }
            continue
        }
        if {!$copying} {
            continue
        }
        if {[regexp -nocase {^\.ends} $line]} {
            lappend lines {*}[merge_fingers $body] $line
            set copying 0
        } else {
            lappend body $line
        }
    }
    close $handle
    return $lines
}

# The converter benches run the logic in Icarus; each control reaches the analog core through
# the kit cell that drives it in the routed netlist, in a copy with its fingers merged.
proc write_drivers {drivers kit_ports kit_spice path} {
    set inputs [lmap driver $drivers {string cat [lindex $driver 0] _logic}]
    set outputs [lmap driver $drivers {lindex $driver 0}]
    set lines [list "* generated by scripts/logic_spice.tcl from the routed netlist" \
        ".subckt cahow_drivers [join $inputs] [join $outputs] dvdd dvss"]
    set types {}
    foreach driver $drivers {
        lassign $driver name type
        set nodes [lmap pin [dict get $kit_ports $type] {
            dict get [dict create A ${name}_logic X $name VPWR dvdd VPB dvdd VGND dvss VNB dvss] $pin
        }]
        lappend lines "xdrive_$name [join $nodes] [merged_name $type]"
        if {$type ni $types} {
            lappend types $type
        }
    }
    lappend lines ".ends cahow_drivers"

    lappend lines {*}[merged_cells $types $kit_spice]
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
}

set modules [read_modules $out/cahow_ctrl.json]
set ports [kit_ports $kit_spice]
write_spice_netlist $modules $port_order $ports $kit_spice $out/cahow_ctrl.spice
write_drivers [analog_drivers $modules $analog_controls] $ports $kit_spice $out/drivers.spice
