# Transient gain measurement

source [file join [file dirname [file normalize [info script]]] tone.tcl]

# Set the tone and window
set frequency 207e6
set start 250e-9
set span [expr {29 / $frequency}]

proc main {arguments} {
    global frequency start span

    # Read the options
    set prefix ""
    set name func.txt
    while {[string match -* [lindex $arguments 0]]} {
        set arguments [lassign $arguments option value]
        switch -- $option {
            -start {
                if {![string is double -strict $value]} {
                    error "-start needs a time in seconds, not \"$value\""
                }
                set start $value
            }
            -prefix {set prefix $value}
            -name {set name $value}
            default {error "unknown option $option"}
        }
    }

    # Find the waveform
    set path [tone::waveform_path $arguments $name {gain.tcl ?-start seconds? ?-prefix word? ?-name file? ?path?}]
    set wave [tone::load $path {v(emf) v(out)}]

    # Measure input and output
    set input [lindex [tone::measure $wave v(emf) $frequency $start $span] 0]
    set output [lindex [tone::measure $wave v(out) $frequency $start $span] 0]
    if {$input == 0.0} {
        error "$path: no tone on v(emf)"
    }
    set level [tone::mean $wave v(out) $start $span]

    # Print only once every figure exists
    puts [format "%sgain = %.2f" $prefix [expr {$output / $input}]]
    puts [format "%sout_dc_v = %.4f" $prefix $level]
}

if {[catch {main $argv} message]} {
    puts stderr "gain: $message"
    exit 1
}
