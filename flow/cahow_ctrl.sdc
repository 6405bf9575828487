current_design cahow_ctrl

set period 25.0
set half [expr {$period / 2}]

# 40 MHz, both edges used
create_clock -name clk -period $period -waveform [list 0 $half] [get_ports clk]

# comparator clocks, clk gated for the analog cells
create_generated_clock -name c1_clk -source [get_ports clk] -combinational [get_ports c1_clk]
create_generated_clock -name c2_clk -source [get_ports clk] -combinational [get_ports c2_clk]

# Paths between a rising and a falling edge also lose the duty-cycle error of clk, taken as
# 5 % of the period (45 to 55 % high).
set jitter 0.25
set duty_error [expr {0.05 * $period}]
set_clock_uncertainty $jitter [all_clocks]
foreach {from to} {clk clk clk c1_clk clk c2_clk c1_clk clk c2_clk clk} {
    set_clock_uncertainty -setup -rise_from [get_clocks $from] -fall_to [get_clocks $to] [expr {$jitter + $duty_error}]
    set_clock_uncertainty -setup -fall_from [get_clocks $from] -rise_to [get_clocks $to] [expr {$jitter + $duty_error}]
}

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# chip-side pins, from and to registers on clk elsewhere on the chip
set chip_inputs [get_ports {rst_n pd test force_code[*]}]
set chip_outputs [get_ports {code[*] stage1_code[*] stage2_code[*] valid}]
set_input_delay -clock clk -max [expr {0.3 * $period}] $chip_inputs
set_input_delay -clock clk -min 0 $chip_inputs
set_output_delay -clock clk -max [expr {0.3 * $period}] $chip_outputs
set_output_delay -clock clk -min 0 $chip_outputs

# Comparator outputs count from the rising edge of their own clock at the logic's pin. Each
# holds its last decision in an SR latch until the next rising edge, so it can move at once
# (min 0). It settles within the decision time that the comparator rows allow (comp1 3 ns,
# comp2 5 ns, both at 1 mV) and is registered on the falling edge.
set_input_delay -clock c1_clk -max 3.0 [get_ports c1_out]
set_input_delay -clock c1_clk -min 0 [get_ports c1_out]
set_input_delay -clock c2_clk -max 5.0 [get_ports c2_out]
set_input_delay -clock c2_clk -min 0 [get_ports c2_out]

# DAC and sampling controls leave on the falling edge. Each DAC must settle 10 ns before the
# next decision, so the control must reach it within 2.5 ns. The comparator input must
# not move until the comparator has decided, 3 ns (comp1) or 5 ns (comp2) after its edge.
set_output_delay -clock c1_clk -max 10.0 [get_ports {smp d1_set[*] d1_bit[*]}]
set_output_delay -clock c1_clk -min -3.0 [get_ports {smp d1_set[*] d1_bit[*]}]
set_output_delay -clock c2_clk -max 10.0 [get_ports {d2_set[*] d2_bit[*]}]
set_output_delay -clock c2_clk -min -5.0 [get_ports {d2_set[*] d2_bit[*]}]

# amp leaves on the rising edge. The non-overlap chain in resamp must have ended amplify
# before smp rises on the falling edge, and 3 ns is allowed for it.
set_output_delay -clock clk -clock_fall -max 3.0 [get_ports amp]
set_output_delay -clock clk -clock_fall -min 0 [get_ports amp]

# pd_analog leaves the power-down register, which pd sets at once and clk clears
set_output_delay -clock clk -max 10.0 [get_ports pd_analog]
set_output_delay -clock clk -min 0 [get_ports pd_analog]
