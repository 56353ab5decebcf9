# uvdrop check dcalc writes the settings and names their file in UVDROP_DCALC_SETTINGS
source $::env(UVDROP_DCALC_SETTINGS)

read_liberty $library
read_verilog $netlist
link_design $top

foreach {transition ports} $input_transitions {
  set_input_transition $transition [get_ports $ports]
}
foreach {port value} $case_values {
  set_case_analysis $value [get_ports $port]
}
set_load $load [get_ports $load_ports]

# report_edges gives each edge's condition and whether case analysis disables it, in the
# order in which report_dcalc then gives its tables
foreach pin $output_pins {
  puts "dcalc to $pin"
  report_edges -to $pin -digits $digits
  report_dcalc -to $pin -digits $digits
}

puts "dcalc slews"
foreach pin $slew_pins {
  report_slews -digits $digits $pin
}

puts "dcalc disabled"
report_disabled_edges
puts "dcalc done"
