# RSD coder at 100 MHz

create_clock -name clk -period 10.0 [get_ports clk]
if { [info exists ::clock_tree_built] && $::clock_tree_built } {
  set_propagated_clock [all_clocks]
}

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# inputs
# The benches set code and binary half a cycle ahead of the edge that samples them, 5 ns after the
# edge before.
# The hold side allows for a source clocked on the same edge, 0.5 ns from the pin.
set data_inputs [get_ports {code[*] binary rst_n}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $data_inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [get_ports clk]
set_input_delay -clock clk -max 5.0 $data_inputs
set_input_delay -clock clk -min 0.5 $data_inputs

# outputs
# Each select drives one buf_2 input (1.9 fF at the fast corner) and about 10 fF of wire.
set selects [get_ports {sel_a[*] sel_b[*]}]
set_load 0.012 $selects

# The selects must settle 2 ns before the falling edge at the slow corner, which is 3 ns after the
# rising edge, and must hold until 0.8 ns after it at the fast corner, since the latches close up
# to 0.3 ns late and 0.5 ns of margin is set on purpose.
set_output_delay -clock clk -max 7.0 $selects
set_output_delay -clock clk -min -0.8 $selects
