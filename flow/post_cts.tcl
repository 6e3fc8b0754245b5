# timing repair with the clock tree built, which the SDC propagates
set ::clock_tree_built 1
source $::env(CODER_SDC)
estimate_parasitics -placement

# One buf_1 ahead of each select's port buffer adds about 50 ps at the fast corner and 0.16 ns at
# the slow one, which the selects' setup slack can carry. The stock hold repair would reach for
# dlygate4sd3_1, whose 1.2 ns at the slow corner it cannot afford, and leave the selects short.
# Both buffers are dont_touch so that no later repair resizes them.
set kept {}
foreach bterm [[ord::get_db_block] getBTerms] {
  if { ![string match sel_* [$bterm getName]] } {
    continue
  }
  set port_buffer ""
  foreach iterm [[$bterm getNet] getITerms] {
    if { [$iterm isOutputSignal] } {
      set port_buffer [[$iterm getInst] getName]
    }
  }
  if { $port_buffer eq "" } {
    error "no port buffer drives [$bterm getName]"
  }
  insert_buffer -buffer_cell sky130_fd_sc_hd__buf_1 -load_pins [get_pins $port_buffer/A] \
    -buffer_name ${port_buffer}_hold -net_name ${port_buffer}_hold_net
  set hold_net [get_nets -of_objects [get_pins $port_buffer/A]]
  lappend kept [get_cells -of_objects [get_pins -of_objects $hold_net -filter "direction == output"]]
  lappend kept [get_cells $port_buffer]
}

# global_connect skips dont_touch cells, which left these buffers and the tree's dummy load (clkload)
# with open supply pins in the netlist, so every cell is connected before the buffers are kept.
set held {}
foreach inst [[ord::get_db_block] getInsts] {
  if { [$inst isDoNotTouch] } {
    lappend held $inst
    $inst setDoNotTouch 0
  }
}
global_connect
foreach inst $held {
  $inst setDoNotTouch 1
}
foreach cell $kept {
  set_dont_touch $cell
}
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose
