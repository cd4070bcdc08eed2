# POST_FINAL_REPORT_TCL for the wake sequencer: the worst slacks at each Liberty corner,
# in the flow's final session (routed parasitics read, clocks propagated, SDC with its
# 5% derate). Written to $REPORTS_DIR/6_corners.rpt and read by scripts/flow.sh.

if { ![info exists ::env(CORNERS)] || [llength $::env(CORNERS)] == 0 } {
  error "final_corners.tcl: CORNERS is not set"
}

set corners_rpt [file join $::env(REPORTS_DIR) 6_corners.rpt]
set out [open $corners_rpt w]
set worst_setup ""
set worst_hold ""
foreach corner $::env(CORNERS) {
  set setup [sta::worst_slack -max -corner $corner]
  set hold [sta::worst_slack -min -corner $corner]
  puts $out [format "corner %s setup_slack_ns %.4f hold_slack_ns %.4f" $corner $setup $hold]
  if { $worst_setup eq "" || $setup < $worst_setup } { set worst_setup $setup }
  if { $worst_hold eq "" || $hold < $worst_hold } { set worst_hold $hold }
}
puts $out [format "worst setup_slack_ns %.4f hold_slack_ns %.4f" $worst_setup $worst_hold]
close $out

# Endpoints or inputs left out of timing would leave these slacks silent about them
check_setup -verbose > [file join $::env(REPORTS_DIR) 6_check_setup.rpt]
