# Sequencer through the stock flow

set root [file dirname [file dirname [file normalize [info script]]]]
set stages {synth floorplan place cts route finish}

# Read one figure from a report
proc read_figure {path pattern what} {
    if {![file readable $path]} {
        error "missing report $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set matches [regexp -all -inline -line -- $pattern $text]
    if {[llength $matches] != 2} {
        error "[file tail $path]: found [expr {[llength $matches] / 2}] lines of $what, expected one"
    }
    set value [lindex $matches 1]
    if {![string is double -strict $value]} {
        error "[file tail $path]: $what \"$value\" is not a number"
    }
    return $value
}

# Read every figure from the flow's reports
proc read_figures {sdc corners route} {
    set number {(-?[0-9]+(?:\.[0-9]+)?)}
    set early [read_figure $sdc "^set_timing_derate -early $number\$" "early derates"]
    set late [read_figure $sdc "^set_timing_derate -late $number\$" "late derates"]
    set derate [expr {min(100.0 * ($late - 1.0), 100.0 * (1.0 - $early))}]
    foreach corner {slow fast} {
        foreach check {setup hold} {
            set slack($check,$corner) [read_figure $corners \
                "^corner $corner $check: worst slack (?:max|min) $number\$" "$corner $check slack"]
        }
    }
    set violations [read_figure $route \
        "\"detailedroute__route__drc_errors\": $number,?\$" "route violations"]

    # Print only once every figure exists
    puts [format "derate_pct = %.1f" $derate]
    foreach corner {slow fast} {
        foreach check {setup hold} {
            puts [format "%s_slack_%s_ns = %.3f" $check $corner $slack($check,$corner)]
        }
    }
    puts [format "route_violations = %d" [expr {int($violations)}]]
}

proc main {arguments} {
    global env root stages

    # Read the reports of a finished run alone, for the tests
    if {[llength $arguments] == 2 && [lindex $arguments 0] eq "-reports"} {
        set folder [lindex $arguments 1]
        read_figures [file join $folder 6_final.sdc] [file join $folder 6_corners.rpt] \
            [file join $folder 5_2_route.json]
        return
    } elseif {[llength $arguments] > 0} {
        error "usage: flow.tcl ?-reports folder?"
    }

    # Check the tools and the kit
    foreach tool {make yosys openroad} {
        if {[auto_execok $tool] eq ""} {
            error "$tool is not installed"
        }
    }
    foreach name {FLOW_HOME PDK_ROOT} {
        if {![info exists env($name)]} {
            error "$name is not set"
        }
    }
    set makefile [file join $env(FLOW_HOME) Makefile]
    if {![file readable $makefile]} {
        error "no stock flow at $env(FLOW_HOME)"
    }

    # Start from an empty folder, so that no old report is read
    set work [file join $root build flow]
    file delete -force $work
    file mkdir $work
    cd $work

    # Run each stage on two threads
    set settings [list \
        FLOW_HOME=$env(FLOW_HOME) \
        DESIGN_CONFIG=[file join $root flow config.mk] \
        MOLRODAMP_ROOT=$root \
        WORK_HOME=$work \
        NUM_CORES=2 \
        POST_FINAL_REPORT_TCL=[file join $root flow corners.tcl]]
    foreach stage $stages {
        puts stderr "flow: $stage"
        set log [file join $work $stage.log]
        if {[catch {exec make -f $makefile {*}$settings $stage > $log 2>@1}]} {
            set channel [open $log r]
            set lines [lrange [split [string trim [read $channel]] "\n"] end-20 end]
            close $channel
            error "stage $stage failed, the end of $log:\n[join $lines \n]"
        }
    }

    # Read the figures from the flow's own reports
    set results [file join $work results sky130hd molrodamp_ctrl base]
    set reports [file join $work reports sky130hd molrodamp_ctrl base]
    set logs [file join $work logs sky130hd molrodamp_ctrl base]
    read_figures [file join $results 6_final.sdc] [file join $reports 6_corners.rpt] \
        [file join $logs 5_2_route.json]
}

if {[catch {main $argv} message]} {
    puts stderr "flow: $message"
    exit 1
}
