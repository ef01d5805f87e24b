current_design pa_ctrl

set clock_period 10.0

create_clock -name core_clock -period $clock_period [get_ports CLK]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Port budgets count from the registers' mean clock arrival once the tree is built.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival core_clock]
set inputs [all_inputs -no_clocks]
set_input_delay {*}$outside -max 2.0 $inputs
set_input_delay {*}$outside -min 0.1 $inputs
set_output_delay {*}$outside -max 2.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]
