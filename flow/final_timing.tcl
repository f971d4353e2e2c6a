# Timing of the routed controller at one corner

# Load one corner, the routed design and its parasitics
foreach library $::env(CORNER_LIBS) {
  read_liberty $library
}
read_db $::env(FLOW_RESULTS)/6_final.odb
read_sdc $::env(FLOW_SDC)
read_spef $::env(FLOW_RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

# Report anything left unconstrained
check_setup -verbose

# Note the register outputs' arrivals before the derate is set
set registers [get_pins -of_objects [all_registers] -filter "direction == output"]
if {[llength $registers] == 0} {
  puts stderr "final_timing: no register outputs found"
  exit 1
}
foreach pin $registers {
  set base([get_full_name $pin]) [list [get_property $pin arrival_max_rise] [get_property $pin arrival_min_rise]]
}

# Apply the on-chip variation derate
set derate $::env(DERATE_PCT)
set_timing_derate -early [expr {1.0 - $derate / 100.0}]
set_timing_derate -late [expr {1.0 + $derate / 100.0}]

# Measure the derate that the timer applies, on the register with the latest output
set latest ""
foreach pin $registers {
  set name [get_full_name $pin]
  if {$latest eq "" || [lindex $base($name) 0] > [lindex $base($latest) 0]} {
    set latest $name
    set latest_pin $pin
  }
}
lassign $base($latest) late_base early_base
set late_pct [expr {100.0 * ([get_property $latest_pin arrival_max_rise] / $late_base - 1.0)}]
set early_pct [expr {100.0 * (1.0 - [get_property $latest_pin arrival_min_rise] / $early_base)}]
puts "final_timing: derate measured at $latest, late [format %.3f $late_pct] %, early [format %.3f $early_pct] %"

# Take the worst slack of every path group
proc worst_slack {delay} {
  set worst ""
  foreach path [find_timing_paths -path_delay $delay -sort_by_slack] {
    set slack [get_property $path slack]
    if {$worst eq "" || $slack < $worst} {
      set worst $slack
    }
  }
  if {$worst eq "" || abs($worst) > 1e3} {
    puts stderr "final_timing: no constrained $delay path"
    exit 1
  }
  return $worst
}
set setup [worst_slack max]
set hold [worst_slack min]

# Print the worst paths and any slew, load or fanout violator for the log
report_check_types -max_slew -max_capacitance -max_fanout -violators
report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout} -digits 3

puts "setup_slack_ns = [format %.4f $setup]"
puts "hold_slack_ns = [format %.4f $hold]"
puts "derate_pct = [format %.2f [expr {min($late_pct, $early_pct)}]]"
