# sign-off timing of the routed logic at one library corner, from the flow's extraction
set corner $::env(CORNER_NAME)
set results $::env(RESULTS)
set library_dir $::env(FLOW_HOME)/platforms/asap7/lib/NLDM
set process [dict get {slow SS fast FF typical TT} $corner]

foreach name {AO_RVT_%s_nldm_211120.lib.gz INVBUF_RVT_%s_nldm_220122.lib.gz OA_RVT_%s_nldm_211120.lib.gz
              SEQ_RVT_%s_nldm_220123.lib SIMPLE_RVT_%s_nldm_211120.lib.gz} {
  read_liberty $library_dir/asap7sc7p5t_[format $name $process]
}
read_db $results/6_final.odb
read_sdc $::env(ROOT)/flow/rovic.sdc
set_propagated_clock [get_clocks ref]
read_spef $results/6_final.spef

proc worst {kind paths} {
  if {[llength $paths] == 0} {
    puts "error: no $kind path"
    exit 1
  }
  return [[lindex $paths 0] slack]
}

proc ns {seconds} {
  return [format %.4f [expr {$seconds * 1e9}]]
}

# every endpoint, asynchronous checks included
set setup [worst setup [find_timing_paths -path_delay max -sort_by_slack -group_path_count 1]]
set hold [worst hold [find_timing_paths -path_delay min -sort_by_slack -group_path_count 1]]
puts "setup_slack_${corner}_ns = [ns $setup]"
puts "hold_slack_${corner}_ns = [ns $hold]"

# the half cycle from the falling-edge word register
set half [worst "half cycle" [find_timing_paths -path_delay max -fall_from [get_clocks ref] -sort_by_slack]]
puts "half_cycle_slack_${corner}_ns = [ns $half]"

# the TDC word into its falling-edge register
set word [worst "TDC word" [find_timing_paths -path_delay max -from [get_clocks strobe] -sort_by_slack]]
puts "tdc_word_slack_${corner}_ns = [ns $word]"

# endpoints that no setup check reaches
set unconstrained 0
foreach endpoint [concat [all_outputs] [get_pins -of_objects [all_registers] -filter "name == D"]] {
  if {[llength [find_timing_paths -path_delay max -to $endpoint]] == 0} {
    incr unconstrained
    puts "note: no setup check reaches [get_full_name $endpoint]"
  }
}
puts "unconstrained_endpoints_${corner} = $unconstrained"

# spread of the DAC code's arrival at its pins, which sets the width of a carry glitch
set latest 0.0
set earliest 1.0
foreach port [get_ports dac_code*] {
  # a path end lives only until the next search, so each arrival is read at once
  set late [lindex [find_timing_paths -path_delay max -to $port] 0]
  if {$late eq ""} {
    puts "note: no code spread, because [get_full_name $port] has no setup path"
    set latest ""
    break
  }
  set latest [expr {max($latest, [$late data_arrival_time])}]
  set early [lindex [find_timing_paths -path_delay min -to $port] 0]
  set earliest [expr {min($earliest, [$early data_arrival_time])}]
}
if {$latest ne "" && $latest < $earliest} {
  puts "note: no code spread, because the latest arrival comes before the earliest"
} elseif {$latest ne ""} {
  puts "dac_code_spread_${corner}_ns = [ns [expr {$latest - $earliest}]]"
}

report_checks -path_delay max -format full -digits 1 -group_path_count 3
report_checks -path_delay min -format full -digits 1 -group_path_count 3
report_check_types -max_slew -max_capacitance -max_fanout -violators
