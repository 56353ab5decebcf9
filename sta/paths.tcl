# uvdrop check paths writes the settings and names their file in UVDROP_PATHS_SETTINGS
source $::env(UVDROP_PATHS_SETTINGS)

read_liberty $library
read_verilog $netlist
link_design $top

set_input_transition $input_transition [all_inputs]
set_load $load [all_outputs]

# one OpenSTA process writes the deck of one path, because write_path_spice can stop the process
if {$mode == "spice"} {
  write_path_spice -path_args $path_args -spice_file $spice_file -lib_subckt_file $subckt_file \
    -model_file $model_file -power $power -ground $ground -simulator ngspice
  puts "paths done"
  exit
}

set path_options [list -to [all_outputs] -unconstrained -path_delay max -group_path_count $path_count \
  -endpoint_path_count $path_count -unique_edges_to_endpoint]

puts "paths netlist"
foreach instance [get_cells *] {
  puts "paths instance [get_full_name $instance] [get_property $instance ref_name]"
}
foreach net [get_nets *] {
  set pins {}
  foreach pin [get_pins -of_objects $net] {
    lappend pins "[get_full_name $pin]:[get_property $pin direction]"
  }
  foreach port [get_ports -quiet -of_objects $net] {
    lappend pins "[get_full_name $port]:[get_property $port direction]"
  }
  puts "paths net [get_full_name $net] [join $pins " "]"
}

puts "paths report"
report_checks {*}$path_options -format full -fields {input_pin net cap slew} -digits $digits

# each cell arc of each path, with its conditions and every arc's delay and slew
set number 0
foreach path_end [find_timing_paths {*}$path_options] {
  incr number
  set pins {}
  foreach pin [[$path_end path] pins] {
    set pins [linsert $pins 0 [get_full_name $pin]]
  }
  puts "paths path $number [join $pins " "]"
  foreach from [lrange $pins 0 end-1] to [lrange $pins 1 end] {
    set from_instance [string range $from 0 [expr {[string last / $from] - 1}]]
    set to_instance [string range $to 0 [expr {[string last / $to] - 1}]]
    if {$from_instance != "" && $from_instance == $to_instance} {
      puts "paths arc $from $to"
      report_edges -from $from -to $to -digits $digits
      report_dcalc -from $from -to $to -digits $digits
    }
  }
}
puts "paths done"
