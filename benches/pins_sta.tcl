# Worst path from each tester input of the routed trim logic at each corner, in REPORTS_DIR/pins_sta.rpt
source $::env(SCRIPTS_DIR)/util.tcl
source $::env(SCRIPTS_DIR)/read_liberty.tcl
read_db $::env(RESULTS_DIR)/6_final.odb

set ::clock_tree_built 1
read_sdc $::env(TRIM_SDC)
read_spef $::env(RESULTS_DIR)/6_final.spef

set report $::env(REPORTS_DIR)/pins_sta.rpt
set partial $report.partial
file delete -force $report $partial

# One path per group, so that RSTN gives its recovery and removal checks apart from any data path
foreach corner $::env(CORNERS) {
  foreach port [get_ports {cal load code_in[*] rstn}] {
    report_checks -from $port -path_delay min_max -scenes $corner -group_path_count 1 -format full \
      -digits 4 >> $partial
  }
}

# The report gets its name only once every step above has run.
set output [open $partial a]
puts $output "end"
close $output
file rename $partial $report
