# Tone measurement library

namespace eval tone {
    # Allow a step error of 1 %, because wrdata prints times to nine digits.
    variable step_tolerance 0.01

    # Refuse coarser sampling, because harmonics would alias onto the bins.
    variable minimum_samples_per_cycle 10

    # Match numbers by pattern, because string is double also takes nan, inf and hex.
    variable number_pattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

# Find a post step's waveform
#
# Takes the script's remaining arguments, which may name the file, or else finds
# name in the run folder that signoff gives in SIGNOFF_DIR.
proc tone::waveform_path {arguments name usage} {
    global env
    if {[llength $arguments] == 1} {
        return [lindex $arguments 0]
    } elseif {[llength $arguments] > 1} {
        error "usage: $usage"
    } elseif {[info exists env(SIGNOFF_DIR)]} {
        return [file join $env(SIGNOFF_DIR) $name]
    }
    error "SIGNOFF_DIR is not set and no file was given"
}

# Read a whole data file, which must exist and hold more than blanks
proc tone::read_text {path} {
    if {![file exists $path]} {
        error "$path: file not found"
    }
    if {[catch {open $path r} channel]} {
        error "$path: cannot open: $channel"
    }
    set text [read $channel]
    close $channel
    if {[string trim $text] eq ""} {
        error "$path: file is empty"
    }
    return $text
}

# Read one row of numbers
#
# Checks the count of fields and converts each with scan, because expr reads a
# leading zero as octal.
proc tone::row {path line_number line width} {
    variable number_pattern
    set fields [regexp -all -inline {\S+} $line]
    if {[llength $fields] != $width} {
        error "$path: line $line_number has [llength $fields] fields, expected $width"
    }
    set numbers {}
    foreach field $fields {
        if {![regexp $number_pattern $field] || [scan $field %g number] != 1 || abs($number) > 1e300} {
            error "$path: line $line_number: \"$field\" is not a finite number"
        }
        lappend numbers $number
    }
    return $numbers
}

# Load an ngspice wrdata file
#
# Expects wrdata after linearize, with wr_singlescale and wr_vecnames set.
# Returns a dict of path, first, step, count and columns (name to values).
proc tone::load {path names} {
    variable step_tolerance

    set text [read_text $path]

    # Split lines, dropping only the final newline
    if {[string index $text end] eq "\n"} {
        set text [string range $text 0 end-1]
    }
    set lines [split $text "\n"]

    # Check the header
    set expected [linsert $names 0 time]
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    if {$header ne $expected} {
        error "$path: header is \"$header\", expected \"$expected\""
    }
    set width [llength $expected]

    # Parse the rows
    set times {}
    set values [lrepeat [llength $names] {}]
    set line_number 1
    foreach line [lrange $lines 1 end] {
        incr line_number
        set numbers [row $path $line_number $line $width]
        lappend times [lindex $numbers 0]
        set column 0
        foreach number [lrange $numbers 1 end] {
            lset values $column end+1 $number
            incr column
        }
    }
    set count [llength $times]
    if {$count < 2} {
        error "$path: $count data rows, expected at least 2"
    }

    # Check every step against the median step
    set steps {}
    set previous [lindex $times 0]
    foreach time [lrange $times 1 end] {
        lappend steps [expr {$time - $previous}]
        set previous $time
    }
    set median [lindex [lsort -real $steps] [expr {[llength $steps] / 2}]]
    if {$median <= 0} {
        error "$path: time does not increase"
    }
    set line_number 2
    foreach step $steps {
        incr line_number
        if {abs($step - $median) > $step_tolerance * $median} {
            error [format "%s: line %d: time step %g s differs from the median step %g s\
                (missing linearize?)" $path $line_number $step $median]
        }
    }

    # Take the step from the ends, because each printed time is rounded
    set first [lindex $times 0]
    set step [expr {([lindex $times end] - $first) / ($count - 1)}]

    # Collect the result
    set columns [dict create]
    foreach name $names column $values {
        dict set columns $name $column
    }
    return [dict create path $path first $first step $step count $count columns $columns]
}

# Find the window [start, start + span)
#
# Returns the first sample at or after start and round(span / step) samples.
proc tone::window {wave start span} {
    set path [dict get $wave path]
    set first [dict get $wave first]
    set step [dict get $wave step]
    set count [dict get $wave count]

    # Check the request
    if {$span <= 0} {
        error "window span $span s is not positive"
    }
    set samples [expr {round($span / $step)}]
    if {$samples < 2} {
        error "$path: window of $span s holds fewer than 2 samples"
    }

    # Place the window on the grid
    set index [expr {int(ceil(($start - $first) / $step - 1e-6))}]
    set last [expr {$index + $samples - 1}]
    if {$index < 0 || $last > $count - 1} {
        set end [expr {$first + ($count - 1) * $step}]
        error [format "%s: data from %g s to %g s does not cover the window from %g s to %g s" \
            $path $first $end $start [expr {$start + $span}]]
    }
    return [list $index $samples]
}

# Measure one tone of one column
#
# Returns peak amplitude and phase in degrees, as in A sin(2 pi f t + phase)
# with t the file's time. The window must be coherent with every tone present.
proc tone::measure {wave name frequency start span} {
    variable minimum_samples_per_cycle
    set path [dict get $wave path]
    set first [dict get $wave first]
    set step [dict get $wave step]

    # Check the request
    if {![dict exists $wave columns $name]} {
        error "$path: no column $name"
    }
    if {$frequency <= 0} {
        error "frequency $frequency Hz is not positive"
    }
    if {1.0 / ($frequency * $step) < $minimum_samples_per_cycle} {
        error [format "%s: step %g s is too coarse for %g Hz" $path $step $frequency]
    }
    lassign [window $wave $start $span] index samples

    # Correlate with sine and cosine
    set column [lrange [dict get $wave columns $name] $index [expr {$index + $samples - 1}]]
    set omega [expr {2.0 * acos(-1.0) * $frequency}]
    set in_phase 0.0
    set quadrature 0.0
    set k $index
    foreach value $column {
        set angle [expr {$omega * ($first + $k * $step)}]
        set in_phase [expr {$in_phase + $value * sin($angle)}]
        set quadrature [expr {$quadrature + $value * cos($angle)}]
        incr k
    }
    set in_phase [expr {2.0 * $in_phase / $samples}]
    set quadrature [expr {2.0 * $quadrature / $samples}]

    # Convert to amplitude and phase
    set amplitude [expr {hypot($in_phase, $quadrature)}]
    set phase [expr {atan2($quadrature, $in_phase) * 180.0 / acos(-1.0)}]
    return [list $amplitude $phase]
}

# Average one column over the window
proc tone::mean {wave name start span} {
    set path [dict get $wave path]
    if {![dict exists $wave columns $name]} {
        error "$path: no column $name"
    }
    lassign [window $wave $start $span] index samples
    set sum 0.0
    foreach value [lrange [dict get $wave columns $name] $index [expr {$index + $samples - 1}]] {
        set sum [expr {$sum + $value}]
    }
    return [expr {$sum / $samples}]
}
