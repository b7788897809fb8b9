# Sequencer benches in Icarus

set root [file dirname [file dirname [file normalize [info script]]]]

# Compile one bench
#
# Any message from iverilog or vvp that names an error counts as a tool failure, because
# vvp keeps running after some of them with wrong values.
proc compile {name sources output} {
    puts stderr "logic: compiling $name"
    foreach source $sources {
        if {![file readable $source]} {
            error "$name: cannot read $source"
        }
    }
    if {[catch {exec iverilog -g2012 -Wall -o $output {*}$sources 2>@1} message]} {
        error "$name: iverilog failed: $message"
    }
    if {[regexp -nocase -line {^.*error.*$} $message line]} {
        error "$name: iverilog reported \"$line\""
    }
}

# Run one bench and return its log
proc simulate {name program log} {
    puts stderr "logic: running $name"
    set status [catch {exec vvp -n $program > $log 2>@1} message]
    set channel [open $log r]
    set text [read $channel]
    close $channel
    set shown 0
    set hidden 0
    foreach line [split $text "\n"] {
        if {[string match "test *" $line]} {
            puts stderr "  $line"
        } elseif {[string match "FAIL *" $line] || [string match "UNKNOWN *" $line]} {
            if {$shown < 10} {
                puts stderr "  $line"
                incr shown
            } else {
                incr hidden
            }
        }
    }
    if {$hidden > 0} {
        puts stderr "  and $hidden more in $log"
    }
    if {$status} {
        error "$name: vvp failed: $message"
    }
    if {[regexp -nocase -line {^.*(error|fatal).*$} $text line]} {
        error "$name: vvp reported \"$line\""
    }
    return $text
}

# Read the one summary line of a bench
proc summary {name text figure} {
    set values [regexp -all -inline -line "^$figure = (\\S*)\$" $text]
    if {[llength $values] == 0} {
        error "$name: no \"$figure\" line, so the bench did not finish"
    }
    if {[llength $values] > 2} {
        error "$name: \"$figure\" printed more than once"
    }
    set value [lindex $values 1]
    if {![string is digit -strict $value]} {
        error "$name: \"$figure = $value\" is not a count"
    }
    return [scan $value %d]
}

proc main {arguments} {
    global env root

    # Read the options
    set rtl [file join $root rtl molrodamp_ctrl.sv]
    set bench [file join $root tb molrodamp_ctrl_tb.sv]
    set reset [file join $root tb molrodamp_ctrl_reset_tb.sv]
    if {[info exists env(SIGNOFF_DIR)]} {
        set folder $env(SIGNOFF_DIR)
    } else {
        set folder [file join $root build logic]
    }
    foreach {option value} $arguments {
        switch -- $option {
            -rtl {set rtl $value}
            -bench {set bench $value}
            -reset {set reset $value}
            -folder {set folder $value}
            default {error "usage: logic.tcl ?-rtl file? ?-bench file? ?-reset file? ?-folder folder?"}
        }
    }
    if {[llength $arguments] % 2} {
        error "usage: logic.tcl ?-rtl file? ?-bench file? ?-reset file? ?-folder folder?"
    }

    # Check the tools
    foreach tool {iverilog vvp} {
        if {[auto_execok $tool] eq ""} {
            error "$tool is not installed"
        }
    }
    file mkdir $folder

    # Run the self-checking bench
    set program [file join $folder bench.vvp]
    compile bench [list $rtl $bench] $program
    set text [simulate bench $program [file join $folder bench.log]]
    set failures [summary bench $text failures]

    # Run the reset test
    set program [file join $folder reset.vvp]
    compile reset [list $rtl $reset] $program
    set text [simulate reset $program [file join $folder reset.log]]
    set unknown [summary reset $text unknown_outputs]
    if {[summary reset $text "reset samples"] == 0} {
        error "reset: no output was sampled"
    }

    # Print only once every figure exists
    puts "failures = $failures"
    puts "unknown_outputs = $unknown"
}

if {[catch {main $argv} message]} {
    puts stderr "logic: $message"
    exit 1
}
