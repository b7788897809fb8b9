# Worst slack at each corner

# Report each corner on its own
#
# The stock final report gives the worst slack over both corners, so this hook, run at the
# end of that step with the routed parasitics, reports setup and hold at each. The slack
# includes the recovery and removal checks of the asynchronous resets.
set report [open $::env(REPORTS_DIR)/6_corners.rpt w]
foreach corner $::env(CORNERS) {
    foreach {check bound} {setup max hold min} {
        set slack [sta::worst_slack_scene [sta::find_scene $corner] $bound]
        puts $report [format "corner %s %s: worst slack %s %.4f" $corner $check $bound [expr {$slack * 1e9}]]
    }
}
close $report
