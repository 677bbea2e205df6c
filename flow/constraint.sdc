source /opt/signoff/sdc.tcl

set clk_period 250.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.10 [get_clocks clk]

# on-chip variation of cells and wires
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set inputs [all_inputs -no_clocks]
set outputs [all_outputs]

# drivers and loads
# Every output drives one kit buffer (buf_1 or buf_2, about 2 fF) at the edge of the array.
# Up to 200 um of met2 and met3 on the way is allowed for, hence 20 fF.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.020 $outputs
set_max_transition 1.5 [current_design]

# port budgets from the mean clock arrival at the registers
# The inputs (hold, rst_n) are taken to come from registers on this clock, which use half the
# period and at least one clock-to-output delay. The outputs pass one buffer on their way to
# switch gates, and the analog timing is counted in whole clocks, so a fifth of the period is
# left for the buffer, the gate ramp and the spread between switches.
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max [expr {0.5 * $clk_period}] $inputs
set_input_delay {*}$outside -min 0.2 $inputs
set_output_delay {*}$outside -max [expr {0.2 * $clk_period}] $outputs
set_output_delay {*}$outside -min 0.0 $outputs

