current_design grisar_sequencer

set clk_period 100.0

# CLOCK
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVERS AND LOADS
set chip_inputs [get_ports {rst_n trim_load trim_in[*]}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $chip_inputs
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports comp]
set_load 0.01 [all_outputs]
set_max_fanout 8 [current_design]

# PORT DELAYS
# Budgets count from the mean clock arrival at the registers once the tree is built, and from
# the clock port before it.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# The comparator resolves in the clock's low half of a latch cycle and resets soon after the
# next rising edge.
set_input_delay {*}$outside -max 70.0 [get_ports comp]
set_input_delay {*}$outside -min 0.1 [get_ports comp]
set_input_delay {*}$outside -max 20.0 $chip_inputs
set_input_delay {*}$outside -min 0.1 $chip_inputs

# grisar_core gates the precharge and latch levels with the clock's low half, so they must settle
# before the falling edge. Copy is registered on the falling edge and share on the rising edge.
set gated_outputs [get_ports {c1_ref c1_gnd c2_ref c2_gnd latch}]
set_output_delay {*}$outside -clock_fall -max 5.0 $gated_outputs
set_output_delay {*}$outside -clock_fall -min 0.0 $gated_outputs
set_output_delay {*}$outside -clock_fall -max 2.0 [get_ports copy_next]
set_output_delay {*}$outside -clock_fall -min 0.0 [get_ports copy_next]
set_output_delay {*}$outside -max 2.0 [get_ports share_next]
set_output_delay {*}$outside -min 0.0 [get_ports share_next]

set level_outputs [get_ports {sample trim[*] cal_done data[*] valid}]
set_output_delay {*}$outside -max 20.0 $level_outputs
set_output_delay {*}$outside -min 0.0 $level_outputs
