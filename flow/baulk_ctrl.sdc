#-------------------------------------------------------------------------------
# baulk_ctrl.sdc  controller clock, port budgets and derates
#-------------------------------------------------------------------------------
source /opt/signoff/sdc.tcl

set period 40.0

# clock
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2  [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk]
}

# derates
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ports
set user_inputs   [get_ports {reset start re we ra[*] wa[*] din[*]}]
set user_outputs  [get_ports {done pass}]
set macro_inputs  [get_ports {macro_re macro_we macro_ra[*] macro_wa[*] macro_din[*]}]
set macro_outputs [get_ports {macro_dout[*]}]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

set outside [at_mean_arrival clk]

# user side, a fifth of the period
set_input_delay  {*}$outside -max [expr {0.2 * $period}] $user_inputs
set_input_delay  {*}$outside -min 0.0                    $user_inputs
set_output_delay {*}$outside -max [expr {0.2 * $period}] $user_outputs
set_output_delay {*}$outside -min 0.0                    $user_outputs

# macro side, against the macro's CLK at the mean arrival
set_input_delay  {*}$outside -max 4.0 $macro_outputs
set_input_delay  {*}$outside -min 0.0 $macro_outputs
set_output_delay {*}$outside -max 1.0 $macro_inputs

# The macro needs its inputs held 1 ns past the falling edge, so the minimum
# output delay counts from that edge and hold repair delays the launch.
set_output_delay {*}$outside -clock_fall -min -1.0 -add_delay $macro_inputs
