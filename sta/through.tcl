# uvdrop check through writes the settings and names their file in UVDROP_THROUGH_SETTINGS
source $::env(UVDROP_THROUGH_SETTINGS)

read_liberty $library
read_verilog $netlist
link_design $top

set_input_transition $input_transition [get_ports $input_port]
foreach {port value} $case_values {
  set_case_analysis $value [get_ports $port]
}

foreach {sum_load carry_load} $points {
  set_load $sum_load [get_ports $sum_port]
  set_load $carry_load [get_ports $carry_port]
  puts "through point $sum_load $carry_load"
  foreach path [find_timing_paths -rise_from [get_ports $input_port] -to [get_ports $sum_port] -unconstrained -path_delay max] {
    foreach point [get_property $path points] {
      puts "through pin [get_full_name [get_property $point pin]] [get_property $point arrival]"
    }
  }
}
puts "through done"
