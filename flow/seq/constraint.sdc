source /opt/signoff/sdc.tcl

set period 1.2245

# clock
create_clock -name clk -period $period [get_ports clk_i]

# ports
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]
set_max_fanout 8 [current_design]

# derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# The clear releases while clk_i is stopped, since the clock starts from en
# through the filter and the divider. After a short low pulse it releases at any
# phase of a running clock, where sync resynchronises it and every other register
# keeps its cleared state. No release time against clk_i exists to check as
# recovery, so the paths into the registers are false.
set_false_path -from [get_ports en] -to [all_registers]

# the receiver and divider follow en with no clock, bounded far inside the wake-up
set_max_delay 2.0 -from [get_ports en] -to [get_ports {rx_on div_run}]

# outputs, from the registers' mean clock arrival
set outside [at_mean_arrival clk]
set_output_delay {*}$outside -max [expr {0.2 * $period}] [get_ports {drv_en ready}]
set_output_delay {*}$outside -min 0.0 [get_ports {drv_en ready}]
