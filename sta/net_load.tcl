# the variables are set by trips.checks.net_load
read_liberty $library
read_verilog $verilog
link_design $design
set_cmd_units -time ns -capacitance pF

foreach {name related slew load} $points {
  set_input_transition $slew [get_ports ${name}_in]
  set_load $load [get_ports ${name}_pad]
}
foreach {port level} $ties {
  set_case_analysis $level [get_ports $port]
}

foreach {name related slew load} $points {
  puts "net_load begin $name"
  report_dcalc -from [get_pins $name/$related] -to [get_pins $name/pad] -digits 6
  puts "net_load end $name"
}
