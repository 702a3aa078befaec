# ---------------------------------------------------------------------------
# checks.tcl : antenna rule, cells and area of the routed logic
# ---------------------------------------------------------------------------

read_db $::env(STA_ODB)

check_antennas -verbose
report_cell_usage
report_design_area
