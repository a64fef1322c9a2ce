# -----------------------------------------------------------------------------
# slack.tcl    Worst setup and hold slack by corner, after extraction
# -----------------------------------------------------------------------------
# The global-route step redefines clk_d without its waveform, so the fall moves to half the
# period. Read the constraints again before judging; create_clock also drops propagation.
source $::env(ENGINE_SDC)
set_propagated_clock [all_clocks]

# The flow's metrics give the worst slack over both corners only.
set report [open $::env(REPORTS_DIR)/6_engine_slack.txt w]
puts $report "setup_slack_ns = [format %.3f [sta::worst_slack -max -corner slow]]"
puts $report "hold_slack_ns = [format %.3f [sta::worst_slack -min -corner fast]]"
close $report

report_checks -path_delay max -corner slow -group_path_count 3 -format full_clock_expanded \
  > $::env(REPORTS_DIR)/6_engine_setup_paths.txt
report_checks -path_delay max -corner slow -from [all_registers -rise_clock clk_d] \
  -to [all_registers -rise_clock clk_d] -format full_clock_expanded \
  > $::env(REPORTS_DIR)/6_engine_internal_path.txt
report_checks -path_delay min -corner fast -group_path_count 3 -format full_clock_expanded \
  > $::env(REPORTS_DIR)/6_engine_hold_paths.txt
