# Layout checks of the routed controller

# Load the final database
read_db $::env(FLOW_RESULTS)/6_final.odb
set block [ord::get_db_block]

# Count the router's DRC markers kept in the final database
proc marker_count {block name} {
  foreach category [$block getMarkerCategories] {
    if {[$category getName] eq $name} {
      return [$category getMarkerCount]
    }
  }
  return -1
}
set drc [marker_count $block DRC]
if {$drc < 0} {
  puts stderr "final_checks: the final database holds no DRC markers of the detailed router"
  exit 1
}

# Check antennas on the final wires
set antennas [check_antennas -report_file $::env(FLOW_REPORTS)/final_antennas.log]
if {![string is integer -strict $antennas]} {
  puts stderr "final_checks: check_antennas returned '$antennas'"
  exit 1
}

# Check placement, and count a failed check as at least one failure
set failed [catch {check_placement -verbose -report_file_name $::env(FLOW_REPORTS)/final_placement.json} message]
set placement [marker_count $block DPL]
if {$placement < 0} {
  set placement 0
}
if {$failed && $placement == 0} {
  puts "final_checks: check_placement failed: $message"
  set placement 1
}

puts "drc_markers = $drc"
puts "antenna_violations = $antennas"
puts "placement_failures = $placement"
