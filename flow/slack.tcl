# one corner a session, as sign-off times it
set corner $::env(CORNER)
set reports $::env(REPORTS_DIR)

define_corners $corner
foreach liberty $::env(LIBERTY) { read_liberty -corner $corner $liberty }
read_db $::env(RESULTS_DIR)/6_final.odb
read_spef $::env(RESULTS_DIR)/6_final.spef

set ::clock_tree_built 1
source $::env(SEQUENCER_SDC)

check_setup -verbose > $reports/7_check_$corner.rpt
foreach {check delay} {setup max hold min} {
  sta::redirect_file_begin $reports/7_${check}_$corner.rpt
  report_units
  report_checks -path_delay $delay -group_path_count 5 -format full_clock_expanded -digits 4
  sta::redirect_file_end
}
