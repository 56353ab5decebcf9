# uvdrop check sdf writes the settings and names their file in UVDROP_SDF_SETTINGS
source $::env(UVDROP_SDF_SETTINGS)

read_liberty $library
read_verilog $netlist
link_design $top

set_input_transition $input_transition [all_inputs]
set_load $load [all_outputs]
set_cmd_units -time ps -digits $digits

# the first run writes the SDF and the second, a fresh OpenSTA, reads it back
if {$mode == "write"} {
  write_sdf -digits $digits -no_timestamp $sdf
} else {
  read_sdf $sdf
}

puts "sdf annotation"
report_annotated_delay -cell -report_unannotated

# the latest and earliest arrival of each edge at each output, with the path's startpoint
puts "sdf arrivals"
foreach port [all_outputs] {
  set name [get_full_name $port]
  foreach delay {max min} {
    foreach edge {rise fall} {
      set ends [find_timing_paths -unconstrained -path_delay $delay -${edge}_to $port]
      if {[llength $ends] == 0} {
        puts "arrival $name $delay $edge none"
        continue
      }
      set end [lindex $ends 0]
      set last [lindex [get_property $end points] end]
      puts "arrival $name $delay $edge [get_property $last arrival] [get_full_name [get_property $end startpoint]]"
    }
  }
}
puts "sdf done"
