# one corner's Liberty alone: with both loaded, the final report takes each path's worst corner
set corner $::env(TIMING_CORNER)
set libraries $::env([string toupper $corner]_LIB_FILES)

foreach library $libraries {
  read_liberty $library
}
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(SDC_FILE)
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]

set report $::env(REPORTS_DIR)/6_timing_$corner.rpt
set channel [open $report w]
puts $channel "corner $corner"
foreach library $libraries {
  puts $channel "liberty [file tail $library]"
}
puts $channel "== setup"
close $channel
report_checks -path_delay max -digits 3 >> $report

set channel [open $report a]
puts $channel "== hold"
close $channel
report_checks -path_delay min -digits 3 >> $report

set channel [open $report a]
puts $channel "== checks"
close $channel
check_setup -verbose >> $report

set channel [open $report a]
puts $channel "== end"
close $channel
