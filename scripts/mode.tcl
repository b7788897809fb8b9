# Test-mode entry measurement

source [file join [file dirname [file normalize [info script]]] tone.tcl]

# Set the bench's timing
set tone_at 5.2e-6
set frequency 207e6
set window_delay 150e-9
set span [expr {29 / $frequency}]
set quiet 100e-9
set band 1e-3
set threshold 0.9

# Find the first rise of a logic column through the threshold
proc first_rise {wave name threshold} {
    set first [dict get $wave first]
    set step [dict get $wave step]
    set values [dict get $wave columns $name]
    if {[lindex $values 0] >= $threshold} {
        error "[dict get $wave path]: $name starts high"
    }
    set index 0
    foreach value $values {
        if {$value >= $threshold} {
            return [expr {$first + $index * $step}]
        }
        incr index
    }
    error "[dict get $wave path]: $name never rises"
}

# Find when a column last leaves a band round its final level
#
# The final level is the mean over the quiet span before stop. Returns the time
# of the first sample after the last one outside the band.
proc settle_time {wave name stop quiet band} {
    set first [dict get $wave first]
    set step [dict get $wave step]
    set final [tone::mean $wave $name [expr {$stop - $quiet}] $quiet]
    set last [expr {int(ceil(($stop - $first) / $step - 1e-6)) - 1}]
    set values [dict get $wave columns $name]
    for {set index $last} {$index >= 0} {incr index -1} {
        if {abs([lindex $values $index] - $final) > $band} {
            return [list [expr {$first + ($index + 1) * $step}] $final]
        }
    }
    return [list $first $final]
}

proc main {arguments} {
    global env tone_at frequency window_delay span quiet band threshold

    # Find the waveform
    if {[llength $arguments] == 1} {
        set path [lindex $arguments 0]
    } elseif {[llength $arguments] > 1} {
        error "usage: mode.tcl ?mode.txt?"
    } elseif {[info exists env(SIGNOFF_DIR)]} {
        set path [file join $env(SIGNOFF_DIR) mode.txt]
    } else {
        error "SIGNOFF_DIR is not set and no file was given"
    }
    puts stderr "mode: reading $path"
    set wave [tone::load $path {v(out) v(test) v(ready) gain_antenna}]

    # Time test_ready against OUT's settling before the tone
    set ready [first_rise $wave v(ready) $threshold]
    if {$ready >= $tone_at} {
        error [format "%s: test_ready rises at %.3f us, after the tone starts at %.3f us" \
            $path [expr {1e6 * $ready}] [expr {1e6 * $tone_at}]]
    }
    lassign [settle_time $wave v(out) $tone_at $quiet $band] settled final
    puts stderr [format "mode: test_ready at %.3f us, OUT within 1 mV of %.4f V from %.3f us" \
        [expr {1e6 * $ready}] $final [expr {1e6 * $settled}]]

    # Measure the test gain after test_ready
    set start [expr {$tone_at + $window_delay}]
    set input [lindex [tone::measure $wave v(test) $frequency $start $span] 0]
    set output [lindex [tone::measure $wave v(out) $frequency $start $span] 0]
    if {$input == 0.0} {
        error "$path: no tone on v(test)"
    }
    set gain_test [expr {$output / $input}]

    # Relate it to the antenna path
    set antenna [lindex [dict get $wave columns gain_antenna] 0]
    if {$antenna <= 0.0} {
        error "$path: antenna-path gain $antenna is not positive"
    }
    foreach value [dict get $wave columns gain_antenna] {
        if {$value != $antenna} {
            error "$path: antenna-path gain is not one constant"
        }
    }
    set ratio [expr {$gain_test / (0.25 * $antenna)}]

    # Print only once every figure exists
    puts [format "ready_margin_us = %.3f" [expr {1e6 * ($ready - $settled)}]]
    puts [format "ratio = %.4f" $ratio]
    puts [format "ready_us = %.3f" [expr {1e6 * $ready}]]
    puts [format "settle_us = %.3f" [expr {1e6 * $settled}]]
    puts [format "out_dc_v = %.4f" $final]
    puts [format "gain_test = %.4f" $gain_test]
    puts [format "gain_antenna = %.4f" $antenna]
}

if {[catch {main $argv} message]} {
    puts stderr "mode: $message"
    exit 1
}
