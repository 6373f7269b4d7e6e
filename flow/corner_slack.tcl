# ----------------------------------------------------------------------------
# corner_slack.tcl  worst slack of each corner after the final report
# ----------------------------------------------------------------------------

set stream [open [file join $::env(REPORTS_DIR) 6_corner_slack.rpt] w]
foreach corner $::env(CORNERS) {
    set setup [sta::worst_slack -max -corner $corner]
    set hold  [sta::worst_slack -min -corner $corner]
    puts $stream [format "%-6s setup %8.4f hold %8.4f" $corner $setup $hold]
}
close $stream
