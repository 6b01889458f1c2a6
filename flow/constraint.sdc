# Trim logic constraints

# port budgets against the mean clock arrival
source /opt/signoff/sdc.tcl

set clk_period 40.0
set event_period 20.0
set port_share 0.2

# The events come from the pixel's one-shot and are at least about 20 ns apart
# (the dead time at code 31), with pulses about 4 ns wide.
create_clock -name clk -period $clk_period [get_ports clk]
create_clock -name event -period $event_period [get_ports event]

# The clk domain reads the event count only after the counter has been frozen
# for three cycles, and clear holds the counter from outside its own clock.
# No path between the two clocks is timed.
set_clock_groups -name event_crossing -asynchronous -group [get_clocks clk] -group [get_clocks event]

# derate cells and nets by 5%
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

# drive and load the ports like a neighbouring block
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# give the ports 20% of the clk period
set inputs [get_ports {rst_n start count_en host_we host_code[*]}]
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max [expr {$clk_period * $port_share}] $inputs
set_input_delay {*}$outside -min 0.0 $inputs
set_output_delay {*}$outside -max [expr {$clk_period * $port_share}] [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# start and count_en change at any time and enter two-stage synchronisers.
# They keep the setup bound above and no hold check.
set_false_path -hold -from [get_ports {start count_en}]
