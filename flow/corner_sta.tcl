# Setup and hold of the routed sequencer with one corner's Liberty alone
set results $::env(STA_RESULTS)
read_db $results/6_final.odb
read_liberty $::env(STA_LIB)
read_sdc $::env(STA_SDC)
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

set report [open $::env(STA_REPORT) w]
puts $report "corner = $::env(STA_CORNER)"
puts $report "liberty = [file tail $::env(STA_LIB)]"
puts $report "setup_slack_ns = [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd max]]]"
puts $report "hold_slack_ns = [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd min]]]"
close $report

report_checks -path_delay max -format full_clock_expanded -digits 4 >> $::env(STA_REPORT)
report_checks -path_delay min -format full_clock_expanded -digits 4 >> $::env(STA_REPORT)
check_setup -verbose >> $::env(STA_REPORT)
