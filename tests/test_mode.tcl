# Test-mode entry measurement tests

# Write a mode bench waveform
#
# The default step puts 20 samples in each cycle at 207 MHz.
#
# OUT settles as 0.85 V plus 0.1 V decaying from 1 us with the given time constant,
# test_ready rises at ready, and from 5.2 us TEST carries a 207 MHz tone that OUT
# repeats with the given gain.
proc write_mode {path tau ready test_gain antenna {stop 5.6e-6} {step 2.4154589371980676e-10}} {
    set pi [expr {acos(-1.0)}]
    set channel [open $path w]
    puts $channel " time v(out) v(test) v(ready) gain_antenna"
    set last [expr {round($stop / $step)}]
    for {set k 0} {$k <= $last} {incr k} {
        set time [expr {$k * $step}]
        set out 0.95
        if {$time > 1e-6} {
            set out [expr {0.85 + 0.1 * exp(-($time - 1e-6) / $tau)}]
        }
        set test 0.0
        if {$time >= 5.2e-6} {
            set test [expr {0.02 * sin(2.0 * $pi * 207e6 * $time + 0.3)}]
            set out [expr {$out + $test_gain * $test}]
        }
        set logic [expr {$time >= $ready ? 1.8 : 0.0}]
        puts $channel [format "% .9e % .9e % .9e % .9e % .9e" $time $out $test $logic $antenna]
    }
    close $channel
}

# Measure a known entry
#
# With tau 0.5 us OUT is last 1 mV from its final level at 3.290 us, so test_ready at
# 4.34 us leaves 1.050 us. A test gain of 2.625 against 0.25 times 10 V/V is 1.05.
set path [file join $scratch mode_known.txt]
write_mode $path 0.5e-6 4.34e-6 2.625 10.0
expect_figures "mode known entry" mode.tcl [list $path] {
    ready_margin_us 1.050 0.005
    ratio 1.05 0.001
    ready_us 4.340 0.001
    settle_us 3.290 0.005
    gain_test 2.625 0.001
    gain_antenna 10.0 0.001
}

# Report a late settling as a negative margin
#
# With tau 0.6 us the final level is 0.099 mV high and OUT settles at 3.707 us.
set path [file join $scratch mode_late.txt]
write_mode $path 0.6e-6 3.5e-6 2.0 8.0
expect_figures "mode late settling" mode.tcl [list $path] {
    ready_margin_us -0.207 0.005
    ratio 1.0 0.001
}

# Reject a bench that never reaches test_ready, or reaches it after the tone
set path [file join $scratch mode_never.txt]
write_mode $path 0.5e-6 9e-6 2.5 10.0
expect_failure "mode test_ready never rises" mode.tcl [list $path] {never rises}
set path [file join $scratch mode_after.txt]
write_mode $path 0.5e-6 5.3e-6 2.5 10.0
expect_failure "mode test_ready after the tone" mode.tcl [list $path] {after the tone starts}

# Reject missing and garbled input
expect_failure "mode missing file" mode.tcl [list [file join $scratch absent.txt]] {file not found}
expect_failure "mode wrong columns" mode.tcl [list [file join $root tests cases columns.txt]] {header is}
set path [file join $scratch mode_zero.txt]
write_mode $path 0.5e-6 4.34e-6 2.5 0.0
expect_failure "mode zero antenna gain" mode.tcl [list $path] {not positive}
