# Times the routed pewlc_cal at one corner, as a sign-off would: one Liberty loaded, the project's
# SDC (with its 5% derate), the flow's extracted parasitics, propagated clock.
# Prints lines "corner NAME setup_ns X hold_ns Y slew N cap N fanout N antenna N".
read_db $::env(STA_ODB)
read_liberty $::env(STA_LIB)
read_sdc $::env(STA_SDC)
read_spef $::env(STA_SPEF)
set_propagated_clock [all_clocks]

report_checks -path_delay max -format full_clock_expanded
report_checks -path_delay min -format full_clock_expanded
report_check_types -max_slew -max_capacitance -max_fanout -violators
set setup [sta::time_sta_ui [sta::worst_slack_cmd max]]
set hold  [sta::time_sta_ui [sta::worst_slack_cmd min]]
set slew   [sta::max_slew_violation_count]
set cap    [sta::max_capacitance_violation_count]
set fanout [sta::max_fanout_violation_count]
set antenna [check_antennas]
puts [format "corner %s setup_ns %.4f hold_ns %.4f slew %d cap %d fanout %d antenna %d" \
  $::env(STA_CORNER) $setup $hold $slew $cap $fanout $antenna]
# An estimate of the logic's power at this corner: the clock at 50 MHz and every input toggling
# in one cycle of ten (the FSM's trial length), from the cells' Liberty and the extracted wires.
set_power_activity -input -activity 0.1
report_power
set total [lindex [sta::design_power [sta::cmd_scene]] 3]
puts [format "corner %s power_mw %.5f" $::env(STA_CORNER) [expr {$total * 1e3}]]
