# Test-mode entry measurement

source [file join [file dirname [file normalize [info script]]] tone.tcl]

# Set the bench's timing
set tone_at 4.6e-6
set frequency 207e6
set window_delay 150e-9
set span [expr {29 / $frequency}]
set quiet 100e-9
set band 1e-3
set threshold 0.9

# Find the first rise of a logic column through the threshold, and the fall after it
proc edges {wave name threshold} {
    set first [dict get $wave first]
    set step [dict get $wave step]
    set values [dict get $wave columns $name]
    if {[lindex $values 0] >= $threshold} {
        error "[dict get $wave path]: $name starts high"
    }
    set rise {}
    set index 0
    foreach value $values {
        if {$rise eq "" && $value >= $threshold} {
            set rise [expr {$first + $index * $step}]
        } elseif {$rise ne "" && $value < $threshold} {
            return [list $rise [expr {$first + $index * $step}]]
        }
        incr index
    }
    if {$rise eq ""} {
        error "[dict get $wave path]: $name never rises"
    }
    error "[dict get $wave path]: $name never falls"
}

# Average a column over one tone period, centred on each sample
#
# Returns the averaged values from start to the end of the data, so that a tone that
# still leaks to OUT after the exit does not hide the DC level.
proc smooth {wave name start period} {
    set first [dict get $wave first]
    set step [dict get $wave step]
    set values [dict get $wave columns $name]
    set width [expr {max(1, round($period / $step))}]
    set half [expr {$width / 2}]
    set begin [expr {int(ceil(($start - $first) / $step - 1e-6))}]
    set count [llength $values]
    if {$begin - $half < 0 || $begin + $width - $half > $count} {
        error "[dict get $wave path]: no data for an average from [format %g $start] s"
    }
    set sum 0.0
    for {set index [expr {$begin - $half}]} {$index < $begin - $half + $width} {incr index} {
        set sum [expr {$sum + [lindex $values $index]}]
    }
    set averaged {}
    for {set index $begin} {$index + $width - $half <= $count} {incr index} {
        lappend averaged [expr {$sum / $width}]
        if {$index + $width - $half < $count} {
            set sum [expr {$sum + [lindex $values [expr {$index + $width - $half}]] - [lindex $values [expr {$index - $half}]]}]
        }
    }
    return $averaged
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
    global tone_at frequency window_delay span quiet band threshold

    # Find the waveform
    set path [tone::waveform_path $arguments mode.txt {mode.tcl ?mode.txt?}]
    puts stderr "mode: reading $path"
    set wave [tone::load $path {v(out) v(test) v(test_ready) v(emfreference) v(outreference)}]

    # Time test_ready against OUT's settling before the tone
    lassign [edges $wave v(test_ready) $threshold] ready leave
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

    # Relate it to the antenna path of the second amplifier
    set emf [lindex [tone::measure $wave v(emfreference) $frequency $start $span] 0]
    if {$emf == 0.0} {
        error "$path: no tone on v(emfreference)"
    }
    set antenna [expr {[lindex [tone::measure $wave v(outreference) $frequency $start $span] 0] / $emf}]
    if {$antenna <= 1e-6} {
        error "$path: antenna-path gain $antenna is not positive"
    }
    set ratio [expr {$gain_test / (0.25 * $antenna)}]

    # Time OUT's recovery after test_ready and INJ fall
    if {$leave < $start + $span} {
        error [format "%s: test_ready falls at %.3f us, inside the tone's window" $path [expr {1e6 * $leave}]]
    }
    set step [dict get $wave step]
    set averaged [smooth $wave v(out) $leave [expr {1.0 / $frequency}]]
    set tail [expr {round($quiet / $step)}]
    if {[llength $averaged] < 2 * $tail} {
        error [format "%s: less than %.0f ns of data after the exit" $path [expr {2e9 * $quiet}]]
    }
    set sum 0.0
    foreach value [lrange $averaged end-[expr {$tail - 1}] end] {
        set sum [expr {$sum + $value}]
    }
    set level [expr {$sum / $tail}]
    set largest 0.0
    set outside -1
    set index 0
    foreach value $averaged {
        set deviation [expr {abs($value - $level)}]
        set largest [expr {max($largest, $deviation)}]
        if {$deviation > $band} {
            set outside $index
        }
        incr index
    }
    set recovered [expr {$leave + ($outside + 1) * $step}]
    puts stderr [format "mode: test_ready falls at %.3f us, OUT back within 1 mV of %.4f V at %.3f us" \
        [expr {1e6 * $leave}] $level [expr {1e6 * $recovered}]]

    # Print only once every figure exists
    puts [format "ready_margin_us = %.3f" [expr {1e6 * ($ready - $settled)}]]
    puts [format "ratio = %.4f" $ratio]
    puts [format "ready_us = %.3f" [expr {1e6 * $ready}]]
    puts [format "settle_us = %.3f" [expr {1e6 * $settled}]]
    puts [format "out_dc_v = %.4f" $final]
    puts [format "gain_test = %.4f" $gain_test]
    puts [format "gain_antenna = %.4f" $antenna]
    puts [format "exit_step_mv = %.2f" [expr {1e3 * $largest}]]
    puts [format "exit_settle_us = %.3f" [expr {1e6 * ($recovered - $leave)}]]
}

if {[catch {main $argv} message]} {
    puts stderr "mode: $message"
    exit 1
}
