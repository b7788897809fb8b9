# Test-mode bench measurement tests

# Write a mode bench waveform
#
# OUT settles as 0.85 V plus 0.1 V decaying from 1 us with time constant tau, test_ready
# rises at ready and falls at leave, and from 4.6 us TEST carries a 207 MHz tone of 20 mV
# that OUT repeats with the test gain. After leave OUT steps by exit_step and recovers
# with time constant exit_tau, and the tone leaks to OUT at 1.5 mV. The second amplifier's
# EMF carries 20 mV from 4.6 us, which its OUT repeats with the antenna gain. The default
# step puts 20 samples in each cycle at 207 MHz.
proc write_mode {path tau ready test_gain antenna {leave 5.06e-6} {exit_step 0.15} {exit_tau 0.1e-6} {stop 6.0e-6} {step 2.4154589371980676e-10}} {
    set omega [expr {2.0 * acos(-1.0) * 207e6}]
    set channel [open $path w]
    puts $channel " time v(out) v(test) v(test_ready) v(emfreference) v(outreference)"
    set last [expr {round($stop / $step)}]
    for {set k 0} {$k <= $last} {incr k} {
        set time [expr {$k * $step}]
        set out 0.95
        if {$time > 1e-6} {
            set out [expr {0.85 + 0.1 * exp(-($time - 1e-6) / $tau)}]
        }
        set test 0.0
        set emf 0.0
        if {$time >= 4.6e-6} {
            set test [expr {0.02 * sin($omega * $time + 0.3)}]
            set emf [expr {0.02 * sin($omega * $time - 0.7)}]
            if {$time < $leave} {
                set out [expr {$out + $test_gain * $test}]
            } else {
                set out [expr {$out + 0.075 * $test + $exit_step * exp(-($time - $leave) / $exit_tau)}]
            }
        }
        set logic [expr {$time >= $ready && $time < $leave ? 1.8 : 0.0}]
        puts $channel [format "% .9e % .9e % .9e % .9e % .9e % .9e" $time $out $test $logic $emf [expr {$antenna * $emf}]]
    }
    close $channel
}

# Measure a known entry and exit
#
# With tau 0.5 us the final level before the tone is 0.083 mV high, and OUT is last 1 mV
# from it at 3.263 us, so test_ready at 4.34 us leaves 1.077 us. A test gain of 2.625
# against 0.25 times 10 V/V is 1.05. The exit's 150 mV step reads 146.4 mV through the
# one-period average and falls below 1 mV after 0.1 us times ln(150), 0.501 us.
set path [file join $scratch mode_known.txt]
write_mode $path 0.5e-6 4.34e-6 2.625 10.0
expect_figures "mode known entry" mode.tcl [list $path] {
    ready_margin_us 1.077 0.005
    ratio 1.05 0.001
    ready_us 4.340 0.001
    settle_us 3.263 0.005
    out_dc_v 0.85 0.001
    gain_test 2.625 0.001
    gain_antenna 10.0 0.001
    exit_step_mv 146.4 1.0
    exit_settle_us 0.501 0.005
}

# Report a late settling as a negative margin
#
# With tau 0.6 us the final level is 0.269 mV high and OUT settles at 3.620 us. A slower
# exit of 0.15 us has not ended by 6 us, so its level reads 0.42 mV high and it takes 0.699 us.
set path [file join $scratch mode_late.txt]
write_mode $path 0.6e-6 3.5e-6 2.0 8.0 5.06e-6 0.15 0.15e-6
expect_figures "mode late settling" mode.tcl [list $path] {
    ready_margin_us -0.120 0.005
    ratio 1.0 0.001
    exit_settle_us 0.699 0.005
}

# Reject a bench that never reaches test_ready, reaches it after the tone or leaves early
set path [file join $scratch mode_never.txt]
write_mode $path 0.5e-6 9e-6 2.5 10.0
expect_failure "mode test_ready never rises" mode.tcl [list $path] {never rises}
set path [file join $scratch mode_after.txt]
write_mode $path 0.5e-6 4.7e-6 2.5 10.0
expect_failure "mode test_ready after the tone" mode.tcl [list $path] {after the tone starts}
set path [file join $scratch mode_stays.txt]
write_mode $path 0.5e-6 4.34e-6 2.5 10.0 7e-6
expect_failure "mode test_ready never falls" mode.tcl [list $path] {never falls}
set path [file join $scratch mode_early.txt]
write_mode $path 0.5e-6 4.34e-6 2.5 10.0 4.8e-6
expect_failure "mode exit inside the window" mode.tcl [list $path] {inside the tone's window}

# Reject missing and garbled input
expect_failure "mode missing file" mode.tcl [list [file join $scratch absent.txt]] {file not found}
expect_failure "mode wrong columns" mode.tcl [list [file join $root tests cases columns.txt]] {header is}
set path [file join $scratch mode_zero.txt]
write_mode $path 0.5e-6 4.34e-6 2.5 0.0
expect_failure "mode no antenna tone" mode.tcl [list $path] {antenna-path gain}
