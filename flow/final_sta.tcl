# one corner's Liberty alone, so that no clock latency mixes corners
read_liberty $::env(FLOW_LIBERTY)
read_db $::env(FLOW_RESULTS)/6_final.odb
read_sdc $::env(FLOW_SDC)
read_spef $::env(FLOW_RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

puts "corner $::env(FLOW_CORNER) [file tail $::env(FLOW_LIBERTY)]"
puts "clock period [get_property [get_clocks clk] period]"

if { $::env(FLOW_CORNER) == "typical" } {
  # a read or a write every cycle, random data and addresses
  set_power_activity -input -activity 0.5 -duty 0.5
  set_power_activity -input_ports {cs rst_n} -activity 0 -duty 1
  # one refresh request every 625 ns
  set_power_activity -input_ports refresh -activity 0.032 -duty 0.016
  report_power -digits 6
} else {
  report_worst_slack -max -digits 4
  report_worst_slack -min -digits 4
  report_checks -path_delay max -to [all_outputs] -format full_clock_expanded -fields {cap} -digits 4

  # the CLK pin's own net, which reaches every register of the block
  puts "clock pin begin"
  report_net -digits 4 clk
  puts "clock pin end"

  # sta::max_fanout_violation_count crashes in this OpenROAD build, so the violators are listed instead
  puts "electrical checks begin"
  report_check_types -max_slew -max_capacitance -max_fanout -violators -digits 4
  puts "electrical checks end"
}

if { $::env(FLOW_CORNER) == "slow" } {
  # nets that join two or more pins but carry no wire
  set unrouted 0
  foreach net [[ord::get_db_block] getNets] {
    if { [$net isSpecial] || [$net getSigType] == "POWER" || [$net getSigType] == "GROUND" } {
      continue
    }
    set pins [expr { [llength [$net getITerms]] + [llength [$net getBTerms]] }]
    if { $pins > 1 && [$net getWire] == "NULL" } {
      incr unrouted
    }
  }
  puts "unrouted net count $unrouted"
  check_antennas
}
