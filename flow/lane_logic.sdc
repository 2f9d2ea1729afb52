current_design lane_logic

create_clock -name ck312 -period 3.2 [get_ports ck312]
set period [get_property [get_clocks ck312] period]
set io_delay [expr {0.2 * $period}]

# propagated once the tree is built
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# port drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# asynchronous inputs
# rst_n, bias_ready and dcd_out each pass a two-flop synchroniser on ck312, so
# no path from them is timed
set_false_path -from [get_ports {rst_n bias_ready dcd_out}]

# register bus
set_input_delay $io_delay -clock ck312 [get_ports {bus_address[*] bus_write bus_write_data[*]}]
set_output_delay $io_delay -clock ck312 [get_ports {bus_read_data[*]}]

# mission word
# word is taken two ck312 periods after word_clock rises and changes two
# periods later, so it is a two-cycle path with the hold check kept on the
# launch edge
set_input_delay $io_delay -clock ck312 [get_ports {word[*]}]
set_multicycle_path 2 -setup -from [get_ports {word[*]}]
set_multicycle_path 1 -hold -from [get_ports {word[*]}]
set_output_delay $io_delay -clock ck312 [get_ports word_clock]

# line data
# the lane captures d on the next ck312 rising edge at its pins with 218 ps
# setup. A -min output delay is minus the capturing hold time, so the lane's
# hold of about -100 ps gives +0.1 ns.
set_output_delay -max 0.25 -clock ck312 [get_ports {d[*]}]
set_output_delay -min 0.1 -clock ck312 [get_ports {d[*]}]

# lane controls and status
set_output_delay $io_delay -clock ck312 [get_ports {trim[*] post[*] swing dcd_en dcd_clk dcd_eq ready failed}]
