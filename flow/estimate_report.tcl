proc worst_path {label ends} {
  if {[llength $ends] == 0} {
    puts "no path for $label"
    exit 1
  }
  set worst [lindex $ends 0]
  set slack [$worst slack]
  set arrival [$worst data_arrival_time]
  puts "$label = [format %.1f [expr {$slack * 1e12}]]"
  puts "note: $label ends at [get_full_name [[$worst path] pin]], data arrival [format %.1f [expr {$arrival * 1e12}]] ps"
}

# the half cycle from the falling-edge word register
report_checks -path_delay max -fall_from [get_clocks ref] -format full -digits 1
worst_path half_cycle_slack_ps [find_timing_paths -fall_from [get_clocks ref] -path_delay max]

# into the DAC code register, a cycle after the error register
set code_pins [get_pins -of_objects [get_fanin -to [get_ports dac_code*] -startpoints_only -only_cells] -filter "name == D"]
report_checks -path_delay max -to $code_pins -format full -digits 1
worst_path code_slack_ps [find_timing_paths -to $code_pins -path_delay max]

worst_path worst_setup_slack_ps [find_timing_paths -to [get_pins -of_objects [all_registers] -filter "name == D"] -path_delay max]
