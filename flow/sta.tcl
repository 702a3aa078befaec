# ---------------------------------------------------------------------------
# sta.tcl : routed logic at one Liberty corner, with a 5 % derate
# ---------------------------------------------------------------------------

read_liberty $::env(STA_LIBERTY)
read_db $::env(STA_ODB)

set ::clock_tree_built 1
read_sdc $::env(STA_SDC)

# The derate is set here too, so that the figures never rest on the SDC alone.
set_timing_derate -early 0.95 -cell_delay -net_delay
set_timing_derate -late  1.05 -cell_delay -net_delay

# read after the SDC, whose set_load is otherwise timed wrongly
read_spef $::env(STA_SPEF)

# ---------------------------------------------------------------------------
# Paths for the log
# ---------------------------------------------------------------------------

report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators
check_setup -verbose

# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

puts ""
report_checks -path_delay max -group_path_count 5 -endpoint_path_count 1 -format end -digits 4
report_checks -path_delay min -group_path_count 5 -endpoint_path_count 1 -format end -digits 4
puts ""
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
