# Worst slack of each corner

set platform $::env(PLATFORM_DIR)
set results $::env(RESULTS_DIR)

# load both corners and the routed design
define_corners slow fast
read_liberty -corner slow $platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
read_db $results/6_final.odb
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

# write one line for each corner and check
set report [open $::env(REPORTS_DIR)/corner_slack.rpt w]
foreach corner {slow fast} {
  foreach {check delay} {setup max hold min} {
    set path [find_timing_paths -path_delay $delay -scenes $corner -sort_by_slack -group_path_count 1]
    if {[llength $path] == 0} {
      error "no $check path at the $corner corner"
    }
    set slack [get_property [lindex $path 0] slack]
    puts $report [format "%s %s %.4f" $corner $check $slack]
  }
}
close $report
