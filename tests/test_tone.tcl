# Tone measurement tests

source [file join $root scripts tone.tcl]
set pi [expr {acos(-1.0)}]
set cases [file join $root tests cases]

# Write a waveform as ngspice wrdata does
#
# Signal is a command prefix that takes the time and returns one value a vector.
proc write_wave {path names stop step signal} {
    set channel [open $path w]
    puts $channel " [join [lmap name [linsert $names 0 time] {format %-15s $name}] { }]"
    set last [expr {round($stop / $step)}]
    for {set k 0} {$k <= $last} {incr k} {
        set time [expr {$k * $step}]
        set row [format "% .8e " $time]
        foreach value [{*}$signal $time] {
            append row [format "% .8e " $value]
        }
        puts $channel $row
    }
    close $channel
}

# Sum an offset and tones
#
# Components are frequency, peak amplitude and phase in degrees.
proc tones {offset components time} {
    global pi
    set value $offset
    foreach {frequency amplitude phase} $components {
        set value [expr {$value + $amplitude * sin(2.0 * $pi * $frequency * $time + $phase * $pi / 180.0)}]
    }
    return $value
}

# Add a step and a 190 MHz burst before the window
proc disturbed {offset components time} {
    global pi
    set value [tones $offset $components $time]
    if {$time >= 5e-9 && $time < 45e-9} {
        set value [expr {$value + 0.3 + 5e-3 * sin(2.0 * $pi * 190e6 * $time)}]
    }
    return $value
}

# Add a step and a 190 MHz burst inside the default window
proc late_disturbed {offset components time} {
    global pi
    set value [tones $offset $components $time]
    if {$time >= 60e-9 && $time < 190e-9} {
        set value [expr {$value + 0.3 + 5e-3 * sin(2.0 * $pi * 190e6 * $time)}]
    }
    return $value
}

# Write an IM3 waveform
proc write_two_tone {path components {offset 0.0} {shape tones} {stop 150e-9} {step 10e-12}} {
    write_wave $path {v(out)} $stop $step [list $shape $offset $components]
}

# Give the two columns of the function bench
proc emf_and_out {emf output offset time} {
    list [tones 0.0 $emf $time] [tones $offset $output $time]
}

# Set fundamentals of 100 mV
set fundamentals {200e6 0.1 0.0 210e6 0.1 40.0}

# Check the library on one tone
set path [file join $scratch single.txt]
write_two_tone $path {200e6 0.05 30.0} 0.5
set wave [tone::load $path {v(out)}]
lassign [tone::measure $wave v(out) 200e6 50e-9 100e-9] amplitude phase
expect_value "tone 50 mV at +30 degrees, amplitude (mV)" [format %.6f [expr {1e3 * $amplitude}]] 50.0 0.001
expect_value "tone 50 mV at +30 degrees, phase (degrees)" [format %.4f $phase] 30.0 0.01
lassign [tone::measure $wave v(out) 190e6 50e-9 100e-9] amplitude phase
expect_value "tone 50 mV at 200 MHz, leakage into 190 MHz (mV)" [format %.6f [expr {1e3 * $amplitude}]] 0.0 1e-4
expect_value "tone on 0.5 V offset, mean (V)" [format %.6f [tone::mean $wave v(out) 50e-9 100e-9]] 0.5 1e-5

write_two_tone $path {200e6 0.05 -30.0} 0.5
set wave [tone::load $path {v(out)}]
lassign [tone::measure $wave v(out) 200e6 50e-9 100e-9] amplitude phase
expect_value "tone 50 mV at -30 degrees, phase (degrees)" [format %.4f $phase] -30.0 0.01

# Measure equal products
set path [file join $scratch equal.txt]
write_two_tone $path [concat $fundamentals {190e6 1e-4 10.0 220e6 1e-4 -70.0}]
expect_figures "im3 equal products" im3.tcl [list $path] {
    im3_dbc -60.0 0.05
    im3_low_dbc -60.0 0.05
    im3_high_dbc -60.0 0.05
    fund_mv 100.0 0.05
}

# Pick the worst product in both orders
set path [file join $scratch low.txt]
write_two_tone $path [concat $fundamentals {190e6 2e-4 10.0 220e6 0.5e-4 -70.0}]
expect_figures "im3 190 MHz larger" im3.tcl [list $path] {
    im3_dbc -53.98 0.05
    im3_low_dbc -53.98 0.05
    im3_high_dbc -66.02 0.05
}

set path [file join $scratch high.txt]
write_two_tone $path [concat $fundamentals {190e6 0.5e-4 10.0 220e6 2e-4 -70.0}]
expect_figures "im3 220 MHz larger" im3.tcl [list $path] {
    im3_dbc -53.98 0.05
    im3_low_dbc -66.02 0.05
    im3_high_dbc -53.98 0.05
}

# Average unequal fundamentals
set path [file join $scratch unequal.txt]
write_two_tone $path {200e6 0.12 0.0 210e6 0.08 40.0 190e6 1e-4 10.0 220e6 1e-4 -70.0}
expect_figures "im3 fundamentals 120 and 80 mV" im3.tcl [list $path] {
    im3_dbc -60.0 0.05
    fund_mv 100.0 0.05
}

# Measure second-order products
#
# 5 mV at 10 MHz is -26.02 dBc, 3 mV at 410 MHz -30.46 dBc, 2 mV -33.98 dBc and 1 mV -40.00 dBc.
set path [file join $scratch second.txt]
write_two_tone $path [concat $fundamentals {190e6 1e-4 10.0 220e6 1e-4 -70.0 10e6 5e-3 20.0 400e6 2e-3 0.0 410e6 3e-3 50.0 420e6 1e-3 -20.0}] 0.9
expect_figures "second order, 400 MHz larger" im3.tcl [list $path] {
    im3_dbc -60.0 0.05
    im2_dbc -26.02 0.05
    im2_sum_dbc -30.46 0.05
    hd2_dbc -33.98 0.05
    hd2_low_dbc -33.98 0.05
    hd2_high_dbc -40.0 0.05
}

write_two_tone $path [concat $fundamentals {190e6 1e-4 10.0 220e6 1e-4 -70.0 10e6 1e-3 20.0 400e6 1e-3 0.0 410e6 3e-3 50.0 420e6 2e-3 -20.0}] 0.9
expect_figures "second order, 420 MHz larger" im3.tcl [list $path] {
    im3_dbc -60.0 0.05
    im2_dbc -40.0 0.05
    hd2_dbc -33.98 0.05
    hd2_low_dbc -40.0 0.05
    hd2_high_dbc -33.98 0.05
}

# Ignore offset and early disturbance
set path [file join $scratch disturbed.txt]
write_two_tone $path [concat $fundamentals {190e6 1e-4 10.0 220e6 1e-4 -70.0}] 0.9 disturbed
expect_figures "im3 0.9 V offset, disturbance before 50 ns" im3.tcl [list $path] {
    im3_dbc -60.0 0.05
    im3_low_dbc -60.0 0.05
    im3_high_dbc -60.0 0.05
    fund_mv 100.0 0.05
}

# Read from the run folder
set folder [file join $scratch run]
file mkdir $folder
write_two_tone [file join $folder im3.txt] [concat $fundamentals {190e6 1e-4 10.0 220e6 1e-4 -70.0}]
set env(SIGNOFF_DIR) $folder
expect_figures "im3 from SIGNOFF_DIR" im3.tcl {} {
    im3_dbc -60.0 0.05
}
unset env(SIGNOFF_DIR)

# Accept data ending at the window's last sample
set path [file join $scratch edge.txt]
write_two_tone $path [concat $fundamentals {190e6 1e-4 10.0 220e6 1e-4 -70.0}] 0.0 tones 149.99e-9
expect_figures "im3 data ending at 149.99 ns" im3.tcl [list $path] {
    im3_dbc -60.0 0.05
}

# Measure a later window
# Products of -54 and -66 dBc follow a burst that only the default window sees.
set path [file join $scratch late.txt]
write_two_tone $path [concat $fundamentals {190e6 2e-4 10.0 220e6 5e-5 -70.0}] 0.2 late_disturbed 300e-9
expect_figures "im3 window from 200 ns" im3.tcl [list -start 200e-9 $path] {
    im3_dbc -53.98 0.05
    im3_low_dbc -53.98 0.05
    im3_high_dbc -66.02 0.05
    fund_mv 100.0 0.05
}
set result [run_script im3.tcl [list $path]]
report [expr {[dict get $result status] == 0 && [regexp {im3_low_dbc = (\S+)} [dict get $result output] -> low] && $low > -50.0}] \
    "im3 default window sees the burst" [dict get $result output]
expect_failure "im3 window past the data" im3.tcl [list -start 250e-9 $path] {does not cover the window}
expect_failure "im3 garbled start" im3.tcl [list -start 2O0e-9 $path] {-start needs a time}
expect_failure "im3 negative start" im3.tcl [list -start -1e-9 $path] {-start needs a time}
expect_failure "im3 unknown option" im3.tcl [list -stop 1e-9 $path] {unknown option}

# Reject bad input
expect_failure "im3 missing file" im3.tcl [list [file join $scratch absent.txt]] {file not found}
expect_failure "im3 no file and no SIGNOFF_DIR" im3.tcl {} {SIGNOFF_DIR is not set}
expect_failure "im3 two arguments" im3.tcl [list $path $path] {usage}
expect_failure "im3 empty file" im3.tcl [list [file join $cases empty.txt]] {file is empty}
expect_failure "im3 garbled number" im3.tcl [list [file join $cases garbled.txt]] {line 5: "9.0772631Be-01" is not a finite number}
expect_failure "im3 nan" im3.tcl [list [file join $cases nan.txt]] {line 4: "nan" is not a finite number}
expect_failure "im3 overflow" im3.tcl [list [file join $cases overflow.txt]] {line 3: "1.00000000e\+400" is not a finite number}
expect_failure "im3 missing field" im3.tcl [list [file join $cases columns.txt]] {line 4 has 1 fields, expected 2}
expect_failure "im3 non-uniform step" im3.tcl [list [file join $cases nonuniform.txt]] {line 5: time step}
expect_failure "im3 no header" im3.tcl [list [file join $cases noheader.txt]] {header is}
expect_failure "im3 short file" im3.tcl [list [file join $cases truncated.txt]] {does not cover the window}

set path [file join $scratch short.txt]
write_two_tone $path [concat $fundamentals {190e6 1e-4 10.0 220e6 1e-4 -70.0}] 0.0 tones 149.98e-9
expect_failure "im3 data ending at 149.98 ns" im3.tcl [list $path] {does not cover the window}

set path [file join $scratch silent.txt]
write_two_tone $path {}
expect_failure "im3 output without tones" im3.tcl [list $path] {no fundamental}

# Cut a file inside its last number
set path [file join $scratch cut.txt]
write_two_tone $path [concat $fundamentals {190e6 1e-4 10.0 220e6 1e-4 -70.0}] 0.0 tones 120e-9
set channel [open $path r]
set text [read $channel]
close $channel
set channel [open $path w]
puts -nonewline $channel [string range $text 0 end-10]
close $channel
expect_failure "im3 file cut at 120 ns" im3.tcl [list $path] {does not cover the window}

set path [file join $scratch coarse.txt]
write_two_tone $path [concat $fundamentals {190e6 1e-4 10.0 220e6 1e-4 -70.0}] 0.0 tones 150e-9 1e-9
expect_failure "im3 1 ns step" im3.tcl [list $path] {too coarse}

# Read a leading zero as decimal
set path [file join $scratch leading_zero.txt]
set channel [open $path w]
puts $channel " time            v(out)"
foreach {time value} {0 010 1 09 2 010} {
    puts $channel " $time $value"
}
close $channel
set wave [tone::load $path {v(out)}]
expect_value "leading zeros read as decimal, mean" [tone::mean $wave v(out) 0 2] 9.5 1e-9

# Measure gain with a phase shift
set path [file join $scratch func.txt]
write_wave $path {v(emf) v(out)} 400e-9 10e-12 {emf_and_out {207e6 0.02 0.0} {207e6 0.2 -75.0} 0.9}
expect_figures "gain 20 mV in, 200 mV out at -75 degrees" gain.tcl [list $path] {
    gain 10.0 0.005
    out_dc_v 0.9 0.0002
}

# Keep the columns apart
set path [file join $scratch swapped.txt]
write_wave $path {v(emf) v(out)} 400e-9 10e-12 {emf_and_out {207e6 0.2 -75.0} {207e6 0.02 0.0} 0.9}
expect_figures "gain with swapped columns" gain.tcl [list $path] {
    gain 0.1 0.005
}

# Read from the run folder
file mkdir $folder
file copy -force [file join $scratch func.txt] [file join $folder func.txt]
set env(SIGNOFF_DIR) $folder
expect_figures "gain from SIGNOFF_DIR" gain.tcl {} {
    gain 10.0 0.005
}
unset env(SIGNOFF_DIR)

# Measure a later window under a prefix
set path [file join $scratch late.txt]
write_wave $path {v(emf) v(out)} 800e-9 10e-12 {emf_and_out {207e6 0.02 0.0} {207e6 0.16 30.0} 0.7}
expect_figures "gain from 600 ns under a prefix" gain.tcl [list -start 600e-9 -prefix startup_ $path] {
    startup_gain 8.0 0.005
    startup_out_dc_v 0.7 0.0002
}
file copy -force $path [file join $folder late.txt]
set env(SIGNOFF_DIR) $folder
expect_figures "gain from a named file in SIGNOFF_DIR" gain.tcl [list -start 600e-9 -name late.txt] {
    gain 8.0 0.005
}
unset env(SIGNOFF_DIR)
expect_failure "gain start past the data" gain.tcl [list -start 700e-9 $path] {does not cover the window}
expect_failure "gain unknown option" gain.tcl [list -stop 1e-6 $path] {unknown option}
expect_failure "gain garbled start" gain.tcl [list -start soon $path] {needs a time}

# Reject bad input
expect_failure "gain missing file" gain.tcl [list [file join $scratch absent.txt]] {file not found}
expect_failure "gain no file and no SIGNOFF_DIR" gain.tcl {} {SIGNOFF_DIR is not set}
expect_failure "gain empty file" gain.tcl [list [file join $cases empty.txt]] {file is empty}
expect_failure "gain without wr_singlescale" gain.tcl [list [file join $cases multiscale.txt]] {header is}

set path [file join $scratch silent_emf.txt]
write_wave $path {v(emf) v(out)} 400e-9 10e-12 {emf_and_out {} {207e6 0.2 -75.0} 0.9}
expect_failure "gain without input tone" gain.tcl [list $path] {no tone on v\(emf\)}

set path [file join $scratch reordered.txt]
write_wave $path {v(out) v(emf)} 400e-9 10e-12 {emf_and_out {207e6 0.2 -75.0} {207e6 0.02 0.0} 0.9}
expect_failure "gain columns in the wrong order" gain.tcl [list $path] {header is}

set path [file join $scratch func_short.txt]
write_wave $path {v(emf) v(out)} 380e-9 10e-12 {emf_and_out {207e6 0.02 0.0} {207e6 0.2 -75.0} 0.9}
expect_failure "gain data ending at 380 ns" gain.tcl [list $path] {does not cover the window}
