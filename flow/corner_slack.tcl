# Slack at the judged corners

# Write setup paths at the slow corner and hold paths at the fast corner
report_checks -path_delay max -corner slow -group_path_count 5 -digits 4 \
  > $::env(REPORTS_DIR)/6_setup_slow.rpt
report_checks -path_delay min -corner fast -group_path_count 5 -digits 4 \
  > $::env(REPORTS_DIR)/6_hold_fast.rpt
