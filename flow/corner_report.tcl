# Kavlin-Core: the corner report of the final layout, run by the flow's own final step
# (POST_FINAL_REPORT_TCL, sourced inside a procedure, hence the global ::kv_rpt; after
# extraction and report_metrics, in the same session: the routed
# database, its SPEF and both corners loaded). Writes reports/.../6_kavlin_corners.rpt, which
# the bench `flow` reads:
#   "<corner> setup <slack>" and "<corner> hold <slack>" for each corner apart (ps);
#   the worst setup path at the slow corner and the worst hold path at the fast one;
#   "<corner> power <watts>" at 250 MHz in lock (below).
set ::kv_rpt $::env(REPORTS_DIR)/6_kavlin_corners.rpt
set kv_f [open $::kv_rpt w]
puts $kv_f "# written by flow/corner_report.tcl in the flow's final step (times in ps, power in W)"
close $kv_f

proc kv_put { line } {
  set f [open $::kv_rpt a]
  puts $f $line
  close $f
}

set_propagated_clock [all_clocks]
proc kv_scene { name } {
  set keys(-corner) $name
  return [sta::parse_scene keys]
}
foreach kv_corner $::env(CORNERS) {
  kv_put "$kv_corner setup [sta::worst_slack -max -corner $kv_corner]"
  kv_put "$kv_corner hold [sta::worst_slack -min -corner $kv_corner]"
}
kv_put "endpoints [llength [sta::endpoints]]"
report_checks -path_delay max -corner slow -format full_clock_expanded \
  -fields {slew cap fanout} -digits 2 >> $::kv_rpt
report_checks -path_delay min -corner fast -format full_clock_expanded \
  -fields {slew cap fanout} -digits 2 >> $::kv_rpt
report_checks -unconstrained -format end -group_path_count 1000 >> $::kv_rpt

# Power at 250 MHz in lock: the reference and the divided clock both at 250 MHz (div redefined
# from its 500 MHz timing bound), the second pump idle (cp2_act held, its clock removed), every
# other input toggling with activity 0.1 a reference cycle, propagated through the logic.
create_clock -name div_clk -period 4000 -waveform {0 2000} [get_ports div]
delete_clock [get_clocks cp2_clk]
set_propagated_clock [all_clocks]
set_power_activity -input -activity 0.1
set_power_activity -input_ports [get_ports cp2_act] -activity 0
set_power_activity -input_ports [get_ports rst_n] -activity 0
foreach kv_corner $::env(CORNERS) {
  report_power -corner $kv_corner >> $::kv_rpt
  kv_put "$kv_corner power [lindex [sta::design_power [kv_scene $kv_corner]] 3]"
}
