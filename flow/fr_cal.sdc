# fr_cal constraints

source /opt/signoff/sdc.tcl

# Clock the modulator at 128 kHz
set period 7812.5
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [get_clocks clk]
}

# Drive and load the ports
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]
set_max_transition 1.5 [current_design]

# Derate 5 % early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Budget the ports against the tree
set outside [at_mean_arrival clk]

# QH and QL change 100 ns to 1 us after CLK falls, once the comparators have latched.
set_input_delay {*}$outside -clock_fall -min 100 [get_ports {qh ql}]
set_input_delay {*}$outside -clock_fall -max 1000 [get_ports {qh ql}]

# Settle CAL, TRIM and DONE within the sampling phase
set_output_delay {*}$outside -max [expr {$period / 2}] [get_ports {cal trim[*] done}]
set_output_delay {*}$outside -min 0 [get_ports {cal trim[*] done}]

# EN comes from the host with no relation to CLK and is released through two flops inside
# fr_cal. Bound its reset tree instead of timing it to the clock, and drop its hold check.
set_input_delay 0 -clock clk [get_ports en]
set_max_delay -ignore_clock_latency 10 -from [get_ports en]
set_false_path -hold -from [get_ports en]
