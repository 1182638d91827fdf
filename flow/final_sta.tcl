# Slack at both corners and antenna check of the routed block, written to REPORTS_DIR/final_sta.rpt
source $::env(SCRIPTS_DIR)/util.tcl
source $::env(SCRIPTS_DIR)/read_liberty.tcl
read_db $::env(RESULTS_DIR)/6_final.odb

set ::clock_tree_built 1
read_sdc $::env(TRIM_SDC)
read_spef $::env(RESULTS_DIR)/6_final.spef

# Worst path of every group at each corner
set lines {}
foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    foreach path [find_timing_paths -path_delay $delay -scenes $corner -group_path_count 1] {
      set endpoint [get_full_name [get_property $path endpoint]]
      lappend lines [format "slack %s %s %.4f %s" $check $corner [get_property $path slack] $endpoint]
    }
  }
}

lappend lines "check_setup [expr {[check_setup -verbose] ? "clean" : "warnings"}]"
lappend lines "antenna_nets [check_antennas]"

# The report is written only once every step above has run.
set report [open $::env(REPORTS_DIR)/final_sta.rpt w]
puts $report [join $lines "\n"]
puts $report "end"
close $report
