# Per-corner timing of the routed sequencer

foreach name {TIMING_CORNER TIMING_LIBERTY TIMING_ODB TIMING_SPEF TIMING_SDC} {
  if {![info exists ::env($name)]} { error "report_timing: $name is not set" }
}
set corner $::env(TIMING_CORNER)

# Load one corner's Liberty, the routed block and its parasitics
read_liberty $::env(TIMING_LIBERTY)
read_db $::env(TIMING_ODB)
read_spef $::env(TIMING_SPEF)

# Read the constraints as after the tree
set ::clock_tree_built 1
read_sdc $::env(TIMING_SDC)
set sta_recovery_removal_checks_enabled 1

# Report the constraints left open
puts "== $corner: check_setup"
check_setup -verbose

# Report the worst paths
puts "== $corner: setup, recovery and output paths"
report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout} -digits 3
puts "== $corner: hold, removal and output paths"
report_checks -path_delay min -group_path_count 3 -fields {slew cap fanout} -digits 3
puts "== $corner: electrical limits"
report_check_types -max_slew -max_capacitance -max_fanout -violators

# Print the figures
set setup [sta::time_sta_ui [sta::worst_slack_cmd max]]
set hold [sta::time_sta_ui [sta::worst_slack_cmd min]]
set electrical [expr {[sta::max_slew_violation_count] + [sta::max_capacitance_violation_count] \
  + [sta::max_fanout_violation_count]}]
puts "corner = $corner"
puts [format "worst_setup_slack_ns = %.4f" $setup]
puts [format "worst_hold_slack_ns = %.4f" $hold]
puts "electrical_violations = $electrical"
