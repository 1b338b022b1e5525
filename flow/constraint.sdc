# MEAN CLOCK ARRIVAL
source /opt/signoff/sdc.tcl

current_design lofic_ctrl

# CLOCK
set period 100.0
create_clock -name clk -period $period [get_ports CLK]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVE AND LOAD
# Each output drives a kit buf_2 ahead of the level shifter, about 2 fF of pin with its
# wire. The inputs are taken to come from buf_2 cells too.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.005 [all_outputs]

# PORT BUDGETS
set timing_inputs [get_ports {RST_N IDLE T_RST T_TG T_SG T_SEL T_FBEN T_FBOFF}]
set async_inputs  [get_ports {CMP PGOOD CAL_REQ}]
set outside [at_mean_arrival clk]

set_input_delay {*}$outside -max [expr {0.2 * $period}] $timing_inputs
set_input_delay {*}$outside -min 0.0 $timing_inputs
set_output_delay {*}$outside -max [expr {0.2 * $period}] [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# ASYNCHRONOUS INPUTS
# CMP, PGOOD and CAL_REQ each enter a two-stage synchroniser, so their hold check is
# cut. The setup side keeps a bound of a tenth of the period, to keep the wire to the
# first stage short.
set_input_delay {*}$outside 0.0 $async_inputs
set_max_delay -ignore_clock_latency [expr {0.1 * $period}] -from $async_inputs
set_false_path -hold -from $async_inputs
