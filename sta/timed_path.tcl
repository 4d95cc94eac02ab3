# the variables are set by trips.checks.timed_path
read_liberty $pad_library
read_liberty $cell_library
read_verilog $verilog
link_design timed_path
set_cmd_units -time ns -capacitance pF

create_clock -name clk -period $period [get_ports clk]
set_propagated_clock [all_clocks]
set_input_transition $clock_transition [get_ports clk]
foreach {port level} $levels {
  set_case_analysis $level [get_ports $port]
}
set_load $load [all_outputs]

# the flip-flop edge is fixed, so a falling enable path cannot come through the disable arc
foreach {name through through_edge port edge} $paths {
  puts "timed_path begin $name"
  report_checks -path_delay max -unconstrained -${through_edge}_through [get_pins $through] \
    -${edge}_to [get_ports $port] -format full_clock_expanded -fields {slew cap input_pins} -digits 6
  puts "timed_path end $name"
}
