# Routed mask control at one Liberty corner

# Load one corner only
read_liberty $::env(FLOW_LIBERTY)
read_db $::env(FLOW_RESULTS)/6_final.odb
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(FLOW_RESULTS)/6_final.spef

# Check the constraints
sta::redirect_string_begin
check_setup -verbose
set issues [sta::redirect_string_end]
puts -nonewline $issues
puts "report: constraint_warnings [regexp -all -line {^Warning} $issues]"

# Report the worst paths
report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout}
report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout}
puts "report: setup_slack_ns [format %.4f [worst_slack -max]]"
puts "report: hold_slack_ns [format %.4f [worst_slack -min]]"

# Count electrical violations
sta::redirect_string_begin
report_check_types -max_slew -max_capacitance -max_fanout -violators
set electrical [sta::redirect_string_end]
puts -nonewline $electrical
puts "report: electrical_violations [regexp -all {VIOLATED} $electrical]"

# Count antenna violations
puts "report: antenna_violations [check_antennas]"

# Size the die and count the logic cells
set block [ord::get_db_block]
set die [$block getDieArea]
set cells 0
foreach inst [$block getInsts] {
  if {![[$inst getMaster] isFiller]} {
    incr cells
  }
}
puts "report: die_width_um [format %.2f [ord::dbu_to_microns [$die dx]]]"
puts "report: die_height_um [format %.2f [ord::dbu_to_microns [$die dy]]]"
puts "report: cells $cells"
