# the variables are set by tests/test_readback_path.py
read_liberty $pad_library
read_liberty $cell_library
read_verilog $verilog
link_design readback_path
set_cmd_units -time ns -capacitance pF

create_clock -name clk -period 20 [get_ports clk]
set_load 5 [get_ports io_pad]
set_input_delay 1 -clock clk [get_ports io_pad]
set_input_transition 0.5 [get_ports io_pad]

puts "readback begin from_port"
report_checks -from [get_ports io_pad] -to [get_pins capture/D] -format full -digits 4
puts "readback end from_port"
puts "readback begin from_launch"
report_checks -from [get_pins launch/CLK] -to [get_pins capture/D] -unconstrained -format full -digits 4
puts "readback end from_launch"
