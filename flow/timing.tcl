# =============================================================================
# timing.tcl
# Routed decimator at one library: slack, area and antennas
# =============================================================================

# Design
read_liberty $::env(TIMING_LIBRARY)
read_db      $::env(TIMING_ODB)
read_sdc     $::env(TIMING_SDC)
set_propagated_clock [all_clocks]
read_spef    $::env(TIMING_SPEF)
set sta_recovery_removal_checks_enabled 1

# Parasitics
# A driver with no load has no net in the SPEF, so only loaded ones count.
proc loads {name} {
  set block [ord::get_db_block]
  set term [$block findITerm $name]
  if {$term eq "NULL"} { set term [$block findBTerm $name] }
  if {$term eq "NULL"} { error "no pin or port named $name" }
  set net [$term getNet]
  if {$net eq "NULL"} { return 0 }
  return [expr {[llength [$net getITerms]] + [llength [$net getBTerms]] - 1}]
}

with_output_to_variable annotation { report_parasitic_annotation -report_unannotated }
set loaded 0
foreach line [split $annotation "\n"] {
  set name [string trim $line]
  if {$name eq "" || [string match "Found *" $name]} { continue }
  if {[loads $name] > 0} { incr loaded }
}
puts "Found [regexp -inline {\d+} $annotation] unannotated drivers, $loaded of them with loads."
puts [lindex [regexp -inline -line {^Found \d+ partially unannotated drivers\.$} $annotation] 0]

# Constraints
puts "check_setup begin"
check_setup -verbose
puts "check_setup end"

# Slack
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
report_checks -path_delay max -digits 3 -format full_clock_expanded
report_checks -path_delay min -digits 3 -format full_clock_expanded

# Slew, capacitance and fanout limits
# The fanout count crashes openroad unless report_check_types has run first.
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "max slew violation count [sta::max_slew_violation_count]"
puts "max cap violation count [sta::max_capacitance_violation_count]"
puts "max fanout violation count [sta::max_fanout_violation_count]"

# Area and cells
report_design_area
report_cell_usage
set die [[ord::get_db_block] getDieArea]
set micron [[ord::get_db_tech] getDbUnitsPerMicron]
puts [format "Die size %.3f x %.3f um" \
  [expr {double([$die dx]) / $micron}] [expr {double([$die dy]) / $micron}]]

# Antennas
check_antennas
