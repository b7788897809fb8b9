# Loop-gain measurement

source [file join [file dirname [file normalize [info script]]] tone.tcl]

# Set the modes and constants
set modes {antenna test}
set band_centre 207e6
set degrees_per_radian [expr {180.0 / acos(-1.0)}]

# Allow the two runs' frequencies to differ by 1 ppm, because wrdata prints nine digits.
set frequency_tolerance 1e-6

# Refuse a start far from 0 degrees, because the phase is unwrapped from there.
set start_phase_limit 45.0

# Load an ngspice wrdata file of complex vectors
#
# Expects an AC run written with wr_singlescale and wr_vecnames, which gives
# each vector a real and an imaginary column under its name. Returns a dict of
# path, frequencies and columns (name to a list of real and imaginary pairs).
proc load {path names} {
    set text [tone::read_text $path]
    set lines [split [string trimright $text "\n"] "\n"]

    # Check the header
    set expected [list frequency]
    foreach name $names {
        lappend expected $name $name
    }
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    if {$header ne $expected} {
        error "$path: header is \"$header\", expected \"$expected\""
    }
    set width [llength $expected]

    # Parse the rows
    set frequencies {}
    set values [lrepeat [llength $names] {}]
    set line_number 1
    foreach line [lrange $lines 1 end] {
        incr line_number
        set numbers [tone::row $path $line_number $line $width]

        set frequency [lindex $numbers 0]
        if {$frequency <= 0.0} {
            error "$path: line $line_number: frequency $frequency Hz is not positive"
        }
        if {[llength $frequencies] > 0 && $frequency <= [lindex $frequencies end]} {
            error "$path: line $line_number: frequency $frequency Hz does not increase"
        }
        lappend frequencies $frequency
        set column 0
        foreach {real imaginary} [lrange $numbers 1 end] {
            lset values $column end+1 [list $real $imaginary]
            incr column
        }
    }
    if {[llength $frequencies] < 2} {
        error "$path: [llength $frequencies] data rows, expected at least 2"
    }

    # Collect the result
    set columns [dict create]
    foreach name $names column $values {
        dict set columns $name $column
    }
    return [dict create path $path frequencies $frequencies columns $columns]
}

# Check that two runs share one frequency list
proc check_frequencies {first second} {
    global frequency_tolerance
    set first_path [dict get $first path]
    set second_path [dict get $second path]
    set first_list [dict get $first frequencies]
    set second_list [dict get $second frequencies]

    if {[llength $first_list] != [llength $second_list]} {
        error "$second_path: [llength $second_list] frequencies, but $first_path has [llength $first_list]"
    }
    set line_number 1
    foreach a $first_list b $second_list {
        incr line_number
        if {abs($a - $b) > $frequency_tolerance * $a} {
            error "$second_path: line $line_number: frequency $b Hz differs from $a Hz in $first_path"
        }
    }
}

# Multiply two complex numbers
proc multiply {a b} {
    lassign $a a_real a_imaginary
    lassign $b b_real b_imaginary
    list [expr {$a_real * $b_real - $a_imaginary * $b_imaginary}] \
        [expr {$a_real * $b_imaginary + $a_imaginary * $b_real}]
}

# Divide two complex numbers
#
# Returns an empty list for a zero divisor.
proc divide {a b} {
    lassign $a a_real a_imaginary
    lassign $b b_real b_imaginary
    set norm [expr {$b_real * $b_real + $b_imaginary * $b_imaginary}]
    if {$norm == 0.0} {
        return {}
    }
    list [expr {($a_real * $b_real + $a_imaginary * $b_imaginary) / $norm}] \
        [expr {($a_imaginary * $b_real - $a_real * $b_imaginary) / $norm}]
}

# Combine the two injections
#
# Tv comes from the voltage run and Ti from the current run, in which i(vprobe)
# is the current into fb through the probe. Returns T at every frequency.
proc loop_gain {mode voltage current} {
    set gains {}
    foreach frequency [dict get $voltage frequencies] \
        feedback [dict get $voltage columns v(fb)] \
        output [dict get $voltage columns v(aout)] \
        probe [dict get $current columns i(vprobe)] {

        # Form Tv = -v(aout)/v(fb)
        set ratio [divide $output $feedback]
        if {$ratio eq {}} {
            error "$mode: v(fb) is zero at $frequency Hz"
        }
        set voltage_gain [list [expr {-[lindex $ratio 0]}] [expr {-[lindex $ratio 1]}]]

        # Form Ti = -(1 + i)/i
        lassign $probe real imaginary
        set ratio [divide [list [expr {1.0 + $real}] $imaginary] $probe]
        if {$ratio eq {}} {
            error "$mode: i(vprobe) is zero at $frequency Hz"
        }
        set current_gain [list [expr {-[lindex $ratio 0]}] [expr {-[lindex $ratio 1]}]]

        # Form T = (Tv Ti - 1)/(Tv + Ti + 2)
        lassign [multiply $voltage_gain $current_gain] real imaginary
        set numerator [list [expr {$real - 1.0}] $imaginary]
        set denominator [list \
            [expr {[lindex $voltage_gain 0] + [lindex $current_gain 0] + 2.0}] \
            [expr {[lindex $voltage_gain 1] + [lindex $current_gain 1]}]]
        set gain [divide $numerator $denominator]
        if {$gain eq {}} {
            error "$mode: Tv + Ti + 2 is zero at $frequency Hz"
        }
        lappend gains $gain
    }
    return $gains
}

# Interpolate linearly
proc interpolate {x0 x1 y0 y1 x} {
    expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}
}

# Measure one mode
#
# Returns a dict of margin, crossover, magnitude and phase, the last two at the
# band centre, and the gain margin where the phase first falls through -180
# degrees. Magnitudes are interpolated as logarithms, and everything in log
# frequency.
proc measure {mode frequencies gains {with_gain_margin 1}} {
    global start_phase_limit band_centre degrees_per_radian

    # Convert to magnitude and unwrapped phase
    set magnitudes {}
    set phases {}
    foreach frequency $frequencies gain $gains {
        lassign $gain real imaginary
        set magnitude [expr {hypot($real, $imaginary)}]
        if {$magnitude == 0.0} {
            error "$mode: T is zero at $frequency Hz"
        }
        set angle [expr {atan2($imaginary, $real) * $degrees_per_radian}]
        if {[llength $phases] == 0} {
            set phase $angle
        } else {
            set step [expr {$angle - $previous}]
            set phase [expr {[lindex $phases end] + $step - 360.0 * round($step / 360.0)}]
        }
        set previous $angle
        lappend magnitudes $magnitude
        lappend phases $phase
    }
    set count [llength $frequencies]
    set lowest [lindex $frequencies 0]
    set highest [lindex $frequencies end]

    # Check the lowest frequency
    if {[lindex $magnitudes 0] < 1.0} {
        error [format "%s: |T| is %g at the lowest frequency, %g Hz, expected above 1" \
            $mode [lindex $magnitudes 0] $lowest]
    }
    if {abs([lindex $phases 0]) > $start_phase_limit} {
        error [format "%s: phase of T is %.1f degrees at the lowest frequency, %g Hz,\
            more than %g degrees from 0" $mode [lindex $phases 0] $lowest $start_phase_limit]
    }

    # Find the last fall through 1
    set last -1
    for {set k 0} {$k < $count - 1} {incr k} {
        if {[lindex $magnitudes $k] >= 1.0 && [lindex $magnitudes $k+1] < 1.0} {
            set last $k
        }
    }
    if {$last < 0} {
        error [format "%s: |T| does not fall through 1 between %g Hz and %g Hz" $mode $lowest $highest]
    }

    # Refuse a rise after it, because the last crossing would lie beyond the sweep
    if {[lindex $magnitudes end] >= 1.0} {
        error [format "%s: |T| is %g at the highest frequency, %g Hz, so its last fall\
            through 1 is not in the sweep" $mode [lindex $magnitudes end] $highest]
    }

    # Interpolate the crossover
    set k $last
    set x0 [expr {log([lindex $frequencies $k])}]
    set x1 [expr {log([lindex $frequencies $k+1])}]
    set y0 [expr {log([lindex $magnitudes $k])}]
    set y1 [expr {log([lindex $magnitudes $k+1])}]
    set x [interpolate $y0 $y1 $x0 $x1 0.0]
    set crossover [expr {exp($x)}]
    set margin [expr {180.0 + [interpolate $x0 $x1 [lindex $phases $k] [lindex $phases $k+1] $x]}]

    # Interpolate at the band centre
    if {$band_centre < $lowest || $band_centre > $highest} {
        error [format "%s: %g Hz is outside the sweep from %g Hz to %g Hz" \
            $mode $band_centre $lowest $highest]
    }
    set k 0
    while {$k < $count - 2 && [lindex $frequencies $k+1] < $band_centre} {
        incr k
    }
    set x0 [expr {log([lindex $frequencies $k])}]
    set x1 [expr {log([lindex $frequencies $k+1])}]
    set x [expr {log($band_centre)}]
    set y0 [expr {log([lindex $magnitudes $k])}]
    set y1 [expr {log([lindex $magnitudes $k+1])}]
    set magnitude [expr {exp([interpolate $x0 $x1 $y0 $y1 $x])}]
    set phase [interpolate $x0 $x1 [lindex $phases $k] [lindex $phases $k+1] $x]

    # Give the lowest phase instead where the loop need not reach -180 degrees
    if {!$with_gain_margin} {
        return [dict create margin $margin crossover $crossover magnitude $magnitude phase $phase \
            lowest_phase [tcl::mathfunc::min {*}$phases]]
    }

    # Find the first fall of the phase through -180 degrees
    set fall -1
    for {set k 0} {$k < $count - 1} {incr k} {
        if {[lindex $phases $k] > -180.0 && [lindex $phases $k+1] <= -180.0} {
            set fall $k
            break
        }
    }
    if {$fall < 0} {
        error [format "%s: the phase of T does not fall through -180 degrees between %g Hz and %g Hz,\
            so the gain margin is not in the sweep" $mode $lowest $highest]
    }

    # Interpolate the gain margin there
    set k $fall
    set x0 [expr {log([lindex $frequencies $k])}]
    set x1 [expr {log([lindex $frequencies $k+1])}]
    set x [interpolate [lindex $phases $k] [lindex $phases $k+1] $x0 $x1 -180.0]
    set y0 [expr {log([lindex $magnitudes $k])}]
    set y1 [expr {log([lindex $magnitudes $k+1])}]
    set gain_margin [expr {-20.0 * [interpolate $x0 $x1 $y0 $y1 $x] / log(10.0)}]

    return [dict create margin $margin crossover $crossover magnitude $magnitude phase $phase \
        gain_margin $gain_margin]
}

proc main {arguments} {
    global env modes

    # Read the modes to measure, and whether the phase must reach -180 degrees
    set with_gain_margin 1
    while {[string match -* [lindex $arguments 0]]} {
        set option [lindex $arguments 0]
        if {$option eq "-modes"} {
            set modes [lindex $arguments 1]
            set arguments [lrange $arguments 2 end]
            if {[llength $modes] == 0 || ![regexp {^[a-z_ ]+$} $modes]} {
                error "-modes needs one or more mode names, not \"$modes\""
            }
        } elseif {$option eq "-phase-only"} {
            set with_gain_margin 0
            set arguments [lrange $arguments 1 end]
        } else {
            error "unknown option $option"
        }
    }

    # Find the run folder
    if {[llength $arguments] == 1} {
        set folder [lindex $arguments 0]
    } elseif {[llength $arguments] > 1} {
        error "usage: loopgain.tcl ?-modes names? ?-phase-only? ?folder?"
    } elseif {[info exists env(SIGNOFF_DIR)]} {
        set folder $env(SIGNOFF_DIR)
    } else {
        error "SIGNOFF_DIR is not set and no folder was given"
    }
    if {![file isdirectory $folder]} {
        error "$folder: folder not found"
    }

    # Measure every mode
    set figures {}
    foreach mode $modes {
        set voltage [load [file join $folder stab_${mode}_voltage.txt] {v(fb) v(aout)}]
        set current [load [file join $folder stab_${mode}_current.txt] {i(vprobe)}]
        check_frequencies $voltage $current
        set result [measure $mode [dict get $voltage frequencies] [loop_gain $mode $voltage $current] $with_gain_margin]
        lappend figures [format "pm_%s_deg = %.2f" $mode [dict get $result margin]]
        lappend figures [format "crossover_%s_mhz = %.2f" $mode [expr {[dict get $result crossover] / 1e6}]]
        lappend figures [format "loop_mag_%s = %.4f" $mode [dict get $result magnitude]]
        lappend figures [format "loop_phase_%s_deg = %.2f" $mode [dict get $result phase]]
        if {$with_gain_margin} {
            lappend figures [format "gm_%s_db = %.2f" $mode [dict get $result gain_margin]]
        } else {
            lappend figures [format "phase_lowest_%s_deg = %.2f" $mode [dict get $result lowest_phase]]
        }
    }

    # Print only once every figure exists
    puts [join $figures "\n"]
}

if {[catch {main $argv} message]} {
    puts stderr "loopgain: $message"
    exit 1
}
