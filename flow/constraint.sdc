# cal_sar at 1 MHz on DVDD

source /opt/signoff/sdc.tcl

set period 1000.0
create_clock -name clk -period $period [get_ports clk]

# Drivers and loads
# clk and en come through kit buffers. comp and ready come from level_down, whose output inverter
# is built of HV devices and has no Liberty view, so the smallest kit inverter stands in for it.
set_driving_cell -lib_cell sg13g2_buf_1 [get_ports {clk en}]
set_driving_cell -lib_cell sg13g2_inv_1 [get_ports {comp ready}]
set_load 0.020 [all_outputs]

# Derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Port budgets
# The inputs are asynchronous to clk (comp goes through a two-flop synchronizer, en and ready
# through the reset synchronizer), and the outputs drive level shifters into the analog. A fifth
# of the period is left outside on each side, counted from the registers' mean clock arrival.
set inputs [get_ports {en ready comp}]
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max [expr {0.2 * $period}] $inputs
set_input_delay {*}$outside -min 0.0 $inputs
set_output_delay {*}$outside -max [expr {0.2 * $period}] [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]
