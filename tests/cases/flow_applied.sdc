current_design lane_logic
###############################################################################
# Timing Constraints
###############################################################################
create_clock -name ck312 -period 3.2000 [get_ports {ck312}]
set_propagated_clock [get_clocks {ck312}]
set_input_delay 0.6400 -clock [get_clocks {ck312}] -add_delay [get_ports {bus_address[0]}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
