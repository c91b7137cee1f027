# ----------------------------------------------------------------------------
# stillock_ctrl.sdc    flow constraints of the loop controller
# ----------------------------------------------------------------------------
set period 20.0
set io_fraction 0.3

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------
create_clock -name clk_ref -period $period [get_ports clk_ref]
set_clock_uncertainty -setup 0.2 [get_clocks clk_ref]
set_clock_uncertainty -hold 0.1 [get_clocks clk_ref]
set_clock_transition 0.15 [get_clocks clk_ref]

# The band search counts fb_half on both edges. The 8 ns period is a
# 4.0 GHz ring, above the divider chain's highest clock at every corner, so
# no feedback that a trial can see is faster. fb_half is asynchronous to
# clk_ref, and the count is read only after it has stopped.
create_clock -name fb_half -period 8.0 [get_ports fb_half]
set_clock_uncertainty -setup 0.2 [get_clocks fb_half]
set_clock_uncertainty -hold 0.1 [get_clocks fb_half]
set_clock_transition 0.15 [get_clocks fb_half]
set_clock_groups -asynchronous -group [get_clocks clk_ref] -group [get_clocks fb_half]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------
set register_inputs [get_ports {reg_addr[*] reg_wdata[*] reg_we}]
set flag_inputs     [get_ports {standby ref_fast fb_fast vctrl_hi vctrl_lo}]
set outputs         [all_outputs]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 $outputs

set_input_delay  -clock clk_ref -max [expr {$io_fraction * $period}] $register_inputs
set_input_delay  -clock clk_ref -min 0.0 $register_inputs
set_output_delay -clock clk_ref -max [expr {$io_fraction * $period}] $outputs
set_output_delay -clock clk_ref -min 0.0 $outputs

# The analog flags are asynchronous and enter through two-flop synchronisers,
# so they get a bound of half a period instead of a cycle check, and no hold
# check. fb_half is a clock, so it takes no input delay, and its stall sample
# (a falling-edge flop) is cut from clk_ref by the clock groups. An input
# delay on it made a data path through its clock tree, whose dummy loads
# stopped the flow's final report.
set_input_delay -clock clk_ref 0.0 $flag_inputs
set_max_delay [expr {$period / 2}] -from $flag_inputs
set_false_path -hold -from $flag_inputs

# rst_n asserts asynchronously and is released through the reset synchroniser.
set_false_path -from [get_ports rst_n]
