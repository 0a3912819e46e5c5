# Worst slack and violations of the routed sequencer at one Liberty corner
foreach name {RESULTS_DIR LIBERTY SEQUENCER_SDC REPORT} {
    if {![info exists ::env($name)]} { error "timing.tcl: $name is not set" }
}

read_liberty $::env(LIBERTY)
read_db $::env(RESULTS_DIR)/6_final.odb
set clock_tree_built 1
source $::env(SEQUENCER_SDC)
read_spef $::env(RESULTS_DIR)/6_final.spef

set report [open $::env(REPORT) w]
puts $report "liberty = [file tail $::env(LIBERTY)]"
puts $report "setup_slack_ns = [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd max]]]"
puts $report "hold_slack_ns = [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd min]]]"
puts $report "antenna_violations = [check_antennas]"
close $report

report_checks -path_delay max -format full_clock_expanded -fields {slew cap} -digits 3
report_checks -path_delay min -format full_clock_expanded -fields {slew cap} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators
