# Loop-gain measurement tests

set stab_degrees [expr {180.0 / acos(-1.0)}]

# Make the frequencies of an ngspice dec sweep
#
# ngspice 45 spreads floor(points * decades) + 1 points evenly in log
# frequency, so that the last one is the stop frequency.
proc stab_sweep {start stop points} {
    set count [expr {int(floor($points * log10($stop / $start))) + 1}]
    set frequencies {}
    for {set k 0} {$k < $count} {incr k} {
        lappend frequencies [expr {$start * pow($stop / $start, double($k) / ($count - 1))}]
    }
    return $frequencies
}

set stab_bench_sweep [stab_sweep 1e3 5e9 50]

# Multiply two complex numbers
proc stab_multiply {a b} {
    lassign $a a_real a_imaginary
    lassign $b b_real b_imaginary
    list [expr {$a_real * $b_real - $a_imaginary * $b_imaginary}] \
        [expr {$a_real * $b_imaginary + $a_imaginary * $b_real}]
}

# Divide two complex numbers
proc stab_divide {a b} {
    lassign $a a_real a_imaginary
    lassign $b b_real b_imaginary
    set norm [expr {$b_real * $b_real + $b_imaginary * $b_imaginary}]
    list [expr {($a_real * $b_real + $a_imaginary * $b_imaginary) / $norm}] \
        [expr {($a_imaginary * $b_real - $a_real * $b_imaginary) / $norm}]
}

# Give the magnitude and phase of an analytic loop
#
# A loop is a dict of gain, poles and zeros (real, in Hz) and notches (centre
# frequency, zero Q and pole Q of a biquad). The phase in degrees is summed
# from continuous terms, so it needs no unwrapping.
proc stab_polar {loop frequency} {
    global stab_degrees
    set gain [dict get $loop gain]
    set magnitude [expr {abs($gain)}]
    set phase [expr {$gain < 0 ? 180.0 : 0.0}]
    foreach pole [dict get $loop poles] {
        set magnitude [expr {$magnitude / hypot(1.0, $frequency / $pole)}]
        set phase [expr {$phase - atan($frequency / $pole) * $stab_degrees}]
    }
    foreach zero [dict get $loop zeros] {
        set magnitude [expr {$magnitude * hypot(1.0, $frequency / $zero)}]
        set phase [expr {$phase + atan($frequency / $zero) * $stab_degrees}]
    }
    foreach {centre zero_q pole_q} [dict get $loop notches] {
        set real [expr {$centre * $centre - $frequency * $frequency}]
        set numerator [expr {$frequency * $centre / $zero_q}]
        set denominator [expr {$frequency * $centre / $pole_q}]
        set magnitude [expr {$magnitude * hypot($real, $numerator) / hypot($real, $denominator)}]
        set phase [expr {$phase + (atan2($numerator, $real) - atan2($denominator, $real)) * $stab_degrees}]
    }
    list $magnitude $phase
}

# Give a loop as a complex number
proc stab_response {loop frequency} {
    global stab_degrees
    lassign [stab_polar $loop $frequency] magnitude phase
    list [expr {$magnitude * cos($phase / $stab_degrees)}] [expr {$magnitude * sin($phase / $stab_degrees)}]
}

# Make a loop of a given crossover and margin
#
# Places count equal poles above the low pole so that the phase at the
# crossover gives the margin, and sets the gain for |T| = 1 there.
proc stab_loop {crossover margin low_pole {count 1}} {
    global stab_degrees
    set low_phase [expr {atan($crossover / $low_pole) * $stab_degrees}]
    set high_pole [expr {$crossover / tan((180.0 - $margin - $low_phase) / $count / $stab_degrees)}]
    set gain [expr {hypot(1.0, $crossover / $low_pole) * pow(hypot(1.0, $crossover / $high_pole), $count)}]
    dict create gain $gain poles [list $low_pole {*}[lrepeat $count $high_pole]] zeros {} notches {}
}

# Find every fall of |T| through 1
#
# Brackets falls on a grid of 1000 points a decade, then bisects each in log
# frequency. Returns the crossing frequencies in increasing order.
proc stab_falls {loop start stop} {
    set falls {}
    set count [expr {int(1000 * log10($stop / $start))}]
    set previous $start
    for {set k 1} {$k <= $count} {incr k} {
        set frequency [expr {$start * pow($stop / $start, double($k) / $count)}]
        if {[lindex [stab_polar $loop $previous] 0] >= 1.0 && [lindex [stab_polar $loop $frequency] 0] < 1.0} {
            set low $previous
            set high $frequency
            for {set step 0} {$step < 60} {incr step} {
                set middle [expr {sqrt($low * $high)}]
                if {[lindex [stab_polar $loop $middle] 0] >= 1.0} {
                    set low $middle
                } else {
                    set high $middle
                }
            }
            lappend falls [expr {sqrt($low * $high)}]
        }
        set previous $frequency
    }
    return $falls
}

# Find the first fall of a loop's phase through -180 degrees
#
# Brackets it on a grid of 1000 points a decade and bisects in log frequency.
# Returns an empty list where the phase stays above -180 degrees.
proc stab_phase_fall {loop start stop} {
    set count [expr {int(1000 * log10($stop / $start))}]
    set previous $start
    for {set k 1} {$k <= $count} {incr k} {
        set frequency [expr {$start * pow($stop / $start, double($k) / $count)}]
        if {[lindex [stab_polar $loop $previous] 1] > -180.0 && [lindex [stab_polar $loop $frequency] 1] <= -180.0} {
            set low $previous
            set high $frequency
            for {set step 0} {$step < 60} {incr step} {
                set middle [expr {sqrt($low * $high)}]
                if {[lindex [stab_polar $loop $middle] 1] > -180.0} {
                    set low $middle
                } else {
                    set high $middle
                }
            }
            return [expr {sqrt($low * $high)}]
        }
        set previous $frequency
    }
    return {}
}

# Give a loop's gain margin in dB
proc stab_gain_margin {loop} {
    set fall [stab_phase_fall $loop 1e3 5e9]
    expr {-20.0 * log10([lindex [stab_polar $loop $fall] 0])}
}

# Give a loop's expected figures for one mode
#
# Expected is a list of name, value and tolerance triples for expect_figures.
# The tolerances cover interpolation between points 50 a decade. A factor of 2
# in |T| moves the margin by more than 10 degrees and the gain margin by 6 dB,
# and a swapped sign moves the margin by 180 degrees.
proc stab_expected {mode loop {crossover {}}} {
    if {$crossover eq {}} {
        set crossover [lindex [stab_falls $loop 1e3 5e9] end]
    }
    set margin [expr {180.0 + [lindex [stab_polar $loop $crossover] 1]}]
    lassign [stab_polar $loop 207e6] magnitude phase
    list \
        pm_${mode}_deg $margin 0.05 \
        crossover_${mode}_mhz [expr {$crossover / 1e6}] 0.2 \
        loop_mag_${mode} $magnitude 0.001 \
        loop_phase_${mode}_deg $phase 0.05 \
        gm_${mode}_db [stab_gain_margin $loop] 0.05
}

# Write one mode's two runs as the bench does
#
# The probe's impedance ratio r = Zout/Zin is chosen, and then
# 1 + Tv = (1 + T)(1 + r) and 1 + Ti = (1 + T)(1 + 1/r) give back T through
# T = (Tv Ti - 1)/(Tv + Ti + 2) for any r. With w = 1/((1 + T)(1 + r)), the
# voltage run has v(fb) = w and v(aout) = w - 1, so that the probe's 1 V
# stands between them, and the current run has i(vprobe) = -r w.
# r = 0.3 jf/fz/(1 + jf/fz) with fz = 20 MHz, like an output node over a
# capacitive divider, makes Tv and Ti differ from T and from each other.
proc stab_write {folder mode loop {voltage_sweep {}} {current_sweep {}}} {
    global stab_bench_sweep
    if {$voltage_sweep eq {}} {
        set voltage_sweep $stab_bench_sweep
    }
    if {$current_sweep eq {}} {
        set current_sweep $voltage_sweep
    }
    file mkdir $folder

    foreach run {voltage current} sweep [list $voltage_sweep $current_sweep] {
        set channel [open [file join $folder stab_${mode}_${run}.txt] w]
        if {$run eq "voltage"} {
            set names {frequency v(fb) v(fb) v(aout) v(aout)}
        } else {
            set names {frequency i(vprobe) i(vprobe)}
        }
        puts $channel " [join [lmap name $names {format %-15s $name}] { }]"
        foreach frequency $sweep {
            set ratio [stab_divide [list 0.0 [expr {0.3 * $frequency / 20e6}]] [list 1.0 [expr {$frequency / 20e6}]]]
            lassign [stab_response $loop $frequency] real imaginary
            set factor [stab_multiply [list [expr {1.0 + $real}] $imaginary] \
                [list [expr {1.0 + [lindex $ratio 0]}] [lindex $ratio 1]]]
            set w [stab_divide {1.0 0.0} $factor]
            if {$run eq "voltage"} {
                set values [list {*}$w [expr {[lindex $w 0] - 1.0}] [lindex $w 1]]
            } else {
                set product [stab_multiply $ratio $w]
                set values [list [expr {-[lindex $product 0]}] [expr {-[lindex $product 1]}]]
            }
            set row [format "% .8e " $frequency]
            foreach value $values {
                append row [format "% .8e " $value]
            }
            puts $channel $row
        }
        close $channel
    }
}

# Write both modes
proc stab_write_both {folder antenna_loop test_loop} {
    file delete -force $folder
    stab_write $folder antenna $antenna_loop
    stab_write $folder test $test_loop
}

# Edit one line of a file
#
# Line 1 is the header. Command is a prefix that takes the line and returns
# its replacement, or a list of lines for several.
proc stab_edit {path line_number command} {
    set channel [open $path r]
    set lines [split [string trimright [read $channel] "\n"] "\n"]
    close $channel
    set index [expr {$line_number - 1}]
    set lines [lreplace $lines $index $index {*}[{*}$command [lindex $lines $index]]]
    set channel [open $path w]
    puts $channel [join $lines "\n"]
    close $channel
}

# Replace one field of a line
proc stab_field {index value line} {
    set fields [regexp -all -inline {\S+} $line]
    list " [join [lreplace $fields $index $index $value] {  }]"
}

# Drop a line
proc stab_drop {line} {
    list
}

# Keep a fixed text
proc stab_text {text line} {
    list $text
}

# Set the test loops
# Give each two high poles, so that its phase falls through -180 degrees inside the sweep.
set loop_60 [stab_loop 250e6 60.0 1e6 2]
set loop_35 [stab_loop 180e6 35.0 2e6 2]

# Dip |T| below 1 near 30 MHz, so that it falls through 1 twice.
set loop_dip [stab_loop 300e6 50.0 1e6 2]
dict set loop_dip notches {30e6 5.0 0.25}

# Measure the 60 degree loop in both modes
set folder [file join $scratch loopgain_60]
stab_write_both $folder $loop_60 $loop_60
expect_figures "loopgain 60 degrees at 250 MHz, both modes" loopgain.tcl [list $folder] [concat \
    [stab_expected antenna $loop_60 250e6] [stab_expected test $loop_60 250e6]]
lassign [stab_polar $loop_60 250e6] magnitude phase
expect_value "loopgain 60 degree loop, margin built in (degrees)" [format %.6f [expr {180.0 + $phase}]] 60.0 1e-6
expect_value "loopgain 60 degree loop, |T| built in at 250 MHz" [format %.6f $magnitude] 1.0 1e-6

# Measure the 35 degree loop in both modes
set folder [file join $scratch loopgain_35]
stab_write_both $folder $loop_35 $loop_35
expect_figures "loopgain 35 degrees at 180 MHz, both modes" loopgain.tcl [list $folder] [concat \
    [stab_expected antenna $loop_35 180e6] [stab_expected test $loop_35 180e6]]

# Keep the modes apart in both orders
set folder [file join $scratch loopgain_test_worse]
stab_write_both $folder $loop_60 $loop_35
expect_figures "loopgain antenna 60 degrees, test 35 degrees" loopgain.tcl [list $folder] [concat \
    [stab_expected antenna $loop_60 250e6] [stab_expected test $loop_35 180e6]]

set folder [file join $scratch loopgain_antenna_worse]
stab_write_both $folder $loop_35 $loop_60
expect_figures "loopgain antenna 35 degrees, test 60 degrees" loopgain.tcl [list $folder] [concat \
    [stab_expected antenna $loop_35 180e6] [stab_expected test $loop_60 250e6]]

# Take the last of two falls
set falls [stab_falls $loop_dip 1e3 5e9]
set first_margin [expr {180.0 + [lindex [stab_polar $loop_dip [lindex $falls 0]] 1]}]
set last_margin [expr {180.0 + [lindex [stab_polar $loop_dip [lindex $falls end]] 1]}]
report [expr {[llength $falls] == 2}] "loopgain dip loop, falls through 1" [format \
    "%d, at %.2f MHz (%.2f degrees) and %.2f MHz (%.2f degrees), expected 2" [llength $falls] \
    [expr {[lindex $falls 0] / 1e6}] $first_margin [expr {[lindex $falls end] / 1e6}] $last_margin]
set folder [file join $scratch loopgain_dip]
stab_write_both $folder $loop_dip $loop_60
expect_figures "loopgain dip below 1 near 30 MHz in antenna mode" loopgain.tcl [list $folder] [concat \
    [stab_expected antenna $loop_dip] [stab_expected test $loop_60 250e6]]

# Unwrap past -180 degrees
set loop_unstable [stab_loop 150e6 -20.0 1e6 2]
set folder [file join $scratch loopgain_unstable]
stab_write_both $folder $loop_60 $loop_unstable
expect_figures "loopgain test mode at -20 degrees, three poles" loopgain.tcl [list $folder] \
    [stab_expected test $loop_unstable 150e6]

# Accept a phase of -34 degrees at the lowest frequency
set loop_slow [stab_loop 250e6 60.0 1.5e3 2]
set folder [file join $scratch loopgain_slow]
stab_write_both $folder $loop_60 $loop_slow
expect_figures "loopgain test mode at -34 degrees at 1 kHz" loopgain.tcl [list $folder] \
    [stab_expected test $loop_slow 250e6]

# Read from the run folder
set folder [file join $scratch loopgain_run]
stab_write_both $folder $loop_60 $loop_35
set env(SIGNOFF_DIR) $folder
expect_figures "loopgain from SIGNOFF_DIR" loopgain.tcl {} [concat \
    [stab_expected antenna $loop_60 250e6] [stab_expected test $loop_35 180e6]]
unset env(SIGNOFF_DIR)

# Check the gain margins built into the loops
set fall [stab_phase_fall $loop_60 1e3 5e9]
lassign [stab_polar $loop_60 $fall] magnitude phase
expect_value "loopgain 60 degree loop, phase at its -180 degree point (degrees)" [format %.6f $phase] -180.0 1e-6
expect_value "loopgain 60 degree loop, gain margin from two 926 MHz poles (dB)" \
    [format %.4f [stab_gain_margin $loop_60]] 16.7974 0.001

# Refuse a loop whose phase stays above -180 degrees
set loop_two_poles [stab_loop 250e6 60.0 1e6 1]
set folder [file join $scratch loopgain_two_poles]
stab_write_both $folder $loop_60 $loop_two_poles
expect_failure "loopgain test mode never at -180 degrees" loopgain.tcl [list $folder] \
    {test: the phase of T does not fall through -180 degrees}

# Measure that loop's phase margin alone, as the bias loop bench asks
expect_figures "loopgain phase only, one mode" loopgain.tcl [list -modes test -phase-only $folder] {
    pm_test_deg 60.0 0.05
    crossover_test_mhz 250.0 0.2
}
expect_failure "loopgain phase only, mode without files" loopgain.tcl [list -modes bias -phase-only $folder] \
    {stab_bias_voltage.txt}
expect_failure "loopgain unknown option" loopgain.tcl [list -margin $folder] {unknown option -margin}

# Compare with the open loop of the ideal ngspice case
set ideal [file join $root tests cases loopgain_ideal]
set expected {}
set problems {}
if {[catch {open [file join $ideal expected.txt] r} channel]} {
    lappend problems $channel
} else {
    foreach line [split [string trim [read $channel]] "\n"] {
        if {[string match "#*" $line]} {
            continue
        }
        if {[regexp {^([a-z0-9_]+) = (-?[0-9]+(\.[0-9]*)?(e[-+][0-9]+)?)$} $line -> name value]} {
            dict set expected $name $value
        } else {
            lappend problems "unparsed line \"$line\""
        }
    }
    close $channel
}
set tolerances {pm_%s_deg 0.05 crossover_%s_mhz 0.2 loop_mag_%s 0.002 loop_phase_%s_deg 0.05 gm_%s_db 0.05}
set triples {}
foreach mode {antenna test} {
    foreach {pattern tolerance} $tolerances {
        set name [format $pattern $mode]
        if {[dict exists $expected $name]} {
            lappend triples $name [dict get $expected $name] $tolerance
        } else {
            lappend problems "no $name"
        }
    }
}
report [expr {[llength $problems] == 0}] "loopgain ideal case, expected figures" \
    [expr {[llength $problems] ? [join $problems {; }] : "[dict size $expected] figures from the open copy"}]
expect_figures "loopgain ideal ngspice loop against its open copy" loopgain.tcl [list $ideal] $triples

# Reject missing input
set folder [file join $scratch loopgain_bad]
stab_write_both $folder $loop_60 $loop_35
file delete [file join $folder stab_antenna_voltage.txt]
expect_failure "loopgain missing antenna voltage run" loopgain.tcl [list $folder] {stab_antenna_voltage.txt: file not found}

stab_write_both $folder $loop_60 $loop_35
file delete [file join $folder stab_test_current.txt]
expect_failure "loopgain missing test current run" loopgain.tcl [list $folder] {stab_test_current.txt: file not found}

expect_failure "loopgain no folder and no SIGNOFF_DIR" loopgain.tcl {} {SIGNOFF_DIR is not set}
expect_failure "loopgain absent folder" loopgain.tcl [list [file join $scratch absent]] {folder not found}
expect_failure "loopgain two arguments" loopgain.tcl [list $folder $folder] {usage}

# Reject garbled files
stab_write_both $folder $loop_60 $loop_35
close [open [file join $folder stab_test_voltage.txt] w]
expect_failure "loopgain empty test voltage run" loopgain.tcl [list $folder] {stab_test_voltage.txt: file is empty}

stab_write_both $folder $loop_60 $loop_35
set channel [open [file join $folder stab_antenna_current.txt] w]
puts $channel " frequency       i(vprobe)       i(vprobe)      "
close $channel
expect_failure "loopgain header without rows" loopgain.tcl [list $folder] {0 data rows}

stab_write_both $folder $loop_60 $loop_35
stab_edit [file join $folder stab_antenna_voltage.txt] 5 {stab_field 2 6.2461431B6e-04}
expect_failure "loopgain garbled number" loopgain.tcl [list $folder] {line 5: "6.2461431B6e-04" is not a finite number}

stab_write_both $folder $loop_60 $loop_35
stab_edit [file join $folder stab_test_current.txt] 40 {stab_field 1 nan}
expect_failure "loopgain nan" loopgain.tcl [list $folder] {stab_test_current.txt: line 40: "nan" is not a finite number}

stab_write_both $folder $loop_60 $loop_35
stab_edit [file join $folder stab_test_voltage.txt] 100 {stab_field 4 1.00000000e+400}
expect_failure "loopgain overflow" loopgain.tcl [list $folder] {line 100: "1.00000000e\+400" is not a finite number}

stab_write_both $folder $loop_60 $loop_35
stab_edit [file join $folder stab_antenna_voltage.txt] 7 {stab_text " 1.30000000e+03  6.24614316e-04  7.94609501e-06 -9.99375386e-01"}
expect_failure "loopgain missing field" loopgain.tcl [list $folder] {line 7 has 4 fields, expected 5}

stab_write_both $folder $loop_60 $loop_35
set path [file join $folder stab_test_voltage.txt]
set channel [open $path r]
set text [read $channel]
close $channel
set channel [open $path w]
puts -nonewline $channel [string range $text 0 [expr {[string length $text] / 2 + 20}]]
close $channel
expect_failure "loopgain voltage run cut in a row" loopgain.tcl [list $folder] {stab_test_voltage.txt: line [0-9]+ has [0-4] fields, expected 5}

stab_write_both $folder $loop_60 $loop_35
stab_edit [file join $folder stab_antenna_current.txt] 12 {stab_text " 1.00000000e+03  1.00000000e-08  1.00000000e-08 "}
expect_failure "loopgain frequency going back" loopgain.tcl [list $folder] {line 12: frequency 1000.0 Hz does not increase}

stab_write_both $folder $loop_60 $loop_35
stab_edit [file join $folder stab_antenna_voltage.txt] 30 {stab_field 1 0.00000000e+00}
stab_edit [file join $folder stab_antenna_voltage.txt] 30 {stab_field 2 0.00000000e+00}
expect_failure "loopgain v(fb) zero" loopgain.tcl [list $folder] {antenna: v\(fb\) is zero}

# Reject other headers
stab_write_both $folder $loop_60 $loop_35
stab_edit [file join $folder stab_antenna_voltage.txt] 1 stab_drop
expect_failure "loopgain without wr_vecnames" loopgain.tcl [list $folder] {stab_antenna_voltage.txt: header is}

stab_write_both $folder $loop_60 $loop_35
stab_edit [file join $folder stab_test_voltage.txt] 1 {stab_text " frequency       v(fb)           v(fb)           frequency       v(aout)         v(aout)"}
expect_failure "loopgain without wr_singlescale" loopgain.tcl [list $folder] {stab_test_voltage.txt: header is}

stab_write_both $folder $loop_60 $loop_35
stab_edit [file join $folder stab_antenna_voltage.txt] 1 {stab_text " frequency       v(aout)         v(aout)         v(fb)           v(fb)"}
expect_failure "loopgain voltage columns swapped" loopgain.tcl [list $folder] {header is}

stab_write_both $folder $loop_60 $loop_35
stab_edit [file join $folder stab_test_current.txt] 1 {stab_text " frequency       vprobe#branch   vprobe#branch"}
expect_failure "loopgain current under another name" loopgain.tcl [list $folder] {stab_test_current.txt: header is}

stab_write_both $folder $loop_60 $loop_35
stab_edit [file join $folder stab_antenna_current.txt] 1 {stab_text " frequency       i(vprobe)"}
expect_failure "loopgain current as one real column" loopgain.tcl [list $folder] {header is}

# Reject different sweeps
file delete -force $folder
stab_write $folder antenna $loop_60
stab_write $folder test $loop_35 $stab_bench_sweep [stab_sweep 1e3 5e9 40]
expect_failure "loopgain current run at 40 points a decade" loopgain.tcl [list $folder] {stab_test_current.txt: 268 frequencies, but}

file delete -force $folder
stab_write $folder antenna $loop_60 $stab_bench_sweep [lmap frequency $stab_bench_sweep {expr {1.001 * $frequency}}]
stab_write $folder test $loop_35
expect_failure "loopgain current run 0.1 % higher" loopgain.tcl [list $folder] {stab_antenna_current.txt: line 2: frequency}

# Reject loops that cannot be judged
set loop_low [dict create gain 0.5 poles {1e6 400e6} zeros {10e3} notches {}]
stab_write_both $folder $loop_60 $loop_low
expect_failure "loopgain |T| of 0.5 at 1 kHz" loopgain.tcl [list $folder] {test: \|T\| is 0.5[0-9]* at the lowest frequency}

set loop_wide [stab_loop 20e9 60.0 1e6]
stab_write_both $folder $loop_wide $loop_60
expect_failure "loopgain crossover at 20 GHz" loopgain.tcl [list $folder] {antenna: \|T\| does not fall through 1}

# Rise |T| again from 100 MHz with a third zero, so that it ends near 50.
set loop_rising [dict create gain 100.0 poles {10e3 100e3} zeros {1e6 2e6 5e6} notches {}]
stab_write_both $folder $loop_60 $loop_rising
expect_failure "loopgain |T| back above 1 at 5 GHz" loopgain.tcl [list $folder] {test: \|T\| is [0-9.]+ at the highest frequency}

set loop_inverted [dict replace $loop_60 gain [expr {-[dict get $loop_60 gain]}]]
stab_write_both $folder $loop_inverted $loop_35
expect_failure "loopgain inverted loop" loopgain.tcl [list $folder] {antenna: phase of T is 179.9 degrees at the lowest frequency}

set loop_early [stab_loop 250e6 60.0 700.0]
stab_write_both $folder $loop_60 $loop_early
expect_failure "loopgain -55 degrees at 1 kHz" loopgain.tcl [list $folder] {test: phase of T is -55.0 degrees at the lowest frequency}

set loop_narrow [stab_loop 50e6 60.0 1e6]
file delete -force $folder
stab_write $folder antenna $loop_narrow [stab_sweep 1e3 150e6 50]
stab_write $folder test $loop_narrow
expect_failure "loopgain sweep ending at 150 MHz" loopgain.tcl [list $folder] {antenna: 2.07e\+08 Hz is outside the sweep}
