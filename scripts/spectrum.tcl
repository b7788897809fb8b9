# Spectrum over a coherent window

source [file join [file dirname [info script]] tone.tcl]

namespace eval spectrum {
    # Allow 1 ppm off a whole count, because wrdata prints times to nine digits.
    variable whole_tolerance 1e-6
}

# Check that a count is whole
proc spectrum::whole {count} {
    variable whole_tolerance
    expr {abs($count - round($count)) <= $whole_tolerance * max(1.0, abs($count))}
}

# Take the DFT of one column over a window
#
# The window must hold a whole number of samples and a whole number of cycles
# of every tone in tones. Returns frequency and peak amplitude pairs from 0 Hz
# to highest at a spacing of 1/span, with the window's mean at 0 Hz.
proc spectrum::lines {wave name start span highest tones} {
    set path [dict get $wave path]
    set step [dict get $wave step]

    # Check the window
    if {$span <= 0} {
        error "window span $span s is not positive"
    }
    if {![whole [expr {$span / $step}]]} {
        error [format "%s: window of %g s is not a whole number of %g s steps" $path $span $step]
    }
    foreach tone $tones {
        if {![whole [expr {$tone * $span}]]} {
            error [format "%s: window of %g s holds %g cycles of %g Hz, not a whole number" \
                $path $span [expr {$tone * $span}] $tone]
        }
    }
    set resolution [expr {1.0 / $span}]
    set bins [expr {int(floor($highest / $resolution + 1e-6))}]
    if {$bins < 1} {
        error [format "highest frequency %g Hz is below the first bin at %g Hz" $highest $resolution]
    }

    # Correlate bin by bin
    set result [list 0.0 [tone::mean $wave $name $start $span]]
    for {set bin 1} {$bin <= $bins} {incr bin} {
        set frequency [expr {$bin * $resolution}]
        lassign [tone::measure $wave $name $frequency $start $span] amplitude
        lappend result $frequency $amplitude
    }
    return $result
}
