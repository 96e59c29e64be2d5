# Timing, cells and power of the logic at one corner, routed or after the clock tree
#
# Only one corner is loaded, so a clock's latency comes from that corner alone.

foreach library $::env(CORVALE_LIBERTY) {
  read_liberty $library
}
read_db $::env(CORVALE_ODB)
if {$::env(CORVALE_SPEF) ne ""} {
  read_spef $::env(CORVALE_SPEF)
}

set ::clock_tree_built 1
source $::env(CORVALE_SDC)
set sta_recovery_removal_checks_enabled 1

# Slack
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
report_checks -path_delay max -group_path_count 5 -format end
report_checks -path_delay min -group_path_count 5 -format end

# Cells
report_cell_usage

# Power in lock
# Every clock runs at 400 MHz, fb_clk as well (6.4 GHz over 16), and the strobe at
# its top rate. Inputs toggle at OpenSTA's default activity.
create_clock -name clk_ref -period 2500 [get_ports clk_ref]
create_clock -name fb_clk -period 2500 [get_ports fb_clk]
create_clock -name strobe -period 2500 [get_ports strobe]
set_propagated_clock [all_clocks]
report_power -digits 6
