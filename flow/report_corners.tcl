# =============================================================================
# report_corners.tcl  worst slack of each corner after routing
# =============================================================================
# The stock final report gives the worst slack over both corners at once,
# so each corner's own slack and worst paths are added in the same session.
set report_file $::env(REPORTS_DIR)/6_finish_corners.rpt
set channel [open $report_file w]
foreach corner $::env(CORNERS) {
    puts $channel "corner $corner setup [format %.4f [sta::worst_slack -corner $corner -max]]"
    puts $channel "corner $corner hold [format %.4f [sta::worst_slack -corner $corner -min]]"
}
close $channel

foreach corner $::env(CORNERS) {
    report_checks -corner $corner -path_delay max -format full_clock_expanded >> $report_file
    report_checks -corner $corner -path_delay min -format full_clock_expanded >> $report_file
}
