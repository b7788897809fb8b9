# Flow report reader tests

set flow_cases [file join $root tests cases]

# Read a case's reports and check every figure
proc flow_figures {title folder expected} {
    set result [run_script ../flow/flow.tcl [list -reports $folder]]
    if {[dict get $result status] != 0} {
        report 0 $title "exit [dict get $result status], \"[dict get $result errors]\""
        return
    }
    set figures [dict create]
    foreach line [split [dict get $result output] "\n"] {
        if {[regexp {^([a-z_]+) = (-?[0-9]+(?:\.[0-9]+)?)$} $line -> name value]} {
            dict set figures $name $value
        } else {
            report 0 "$title, output" "unparsed line \"$line\""
        }
    }
    foreach {name value} $expected {
        if {[dict exists $figures $name]} {
            expect_value "$title, $name" [dict get $figures $name] $value 0.0005
        } else {
            report 0 "$title, $name" "not printed, expected $value"
        }
    }
}

# Read known figures, a negative slack among them
flow_figures "flow, known reports" [file join $flow_cases flow_known] {
    derate_pct 5.0 setup_slack_slow_ns 12.5 hold_slack_slow_ns 0.3
    setup_slack_fast_ns 16.0 hold_slack_fast_ns -0.25 route_violations 3
}

# Keep the corners apart in both orders
flow_figures "flow, corners swapped" [file join $flow_cases flow_swapped] {
    derate_pct 5.0 setup_slack_slow_ns 16.0 hold_slack_slow_ns -0.25
    setup_slack_fast_ns 12.5 hold_slack_fast_ns 0.3 route_violations 0
}

# Give the smaller of the early and late derates
flow_figures "flow, uneven derates" [file join $flow_cases flow_uneven_derate] {derate_pct 3.0}

# Fail on a report that is missing, garbled or doubled
expect_failure "flow, garbled slack" ../flow/flow.tcl [list -reports [file join $flow_cases flow_garbled]] \
    {found 0 lines of slow hold slack}
expect_failure "flow, missing report" ../flow/flow.tcl [list -reports [file join $flow_cases flow_missing]] \
    {missing report}
expect_failure "flow, no late derate" ../flow/flow.tcl [list -reports [file join $flow_cases flow_no_derate]] \
    {found 0 lines of late derates}
expect_failure "flow, slack printed twice" ../flow/flow.tcl [list -reports [file join $flow_cases flow_twice]] \
    {found 2 lines of fast hold slack}
expect_failure "flow, unknown option" ../flow/flow.tcl {-fast} {usage}
