# Out-of-band two-tone measurement

source [file join [file dirname [file normalize [info script]]] spectrum.tcl]

# Set the tones, products and window
set tones {
    tone_low 430e6
    tone_high 640e6
    difference 210e6
    third_order 220e6
}
set start 50e-9
set span 100e-9
set reference_name oob_reference_v

# Refuse tones below 1 uV at OUT, because a dead output reads as deep products.
set tone_floor 1e-6

# Find the waveform and the reference
#
# Takes both files as arguments, or else both names in the run folder that
# signoff gives in SIGNOFF_DIR.
proc input_paths {arguments} {
    global env
    if {[llength $arguments] == 2} {
        return $arguments
    } elseif {[llength $arguments] != 0} {
        error "usage: oob.tcl ?oob.txt oob_reference.txt?"
    } elseif {[info exists env(SIGNOFF_DIR)]} {
        return [list [file join $env(SIGNOFF_DIR) oob.txt] [file join $env(SIGNOFF_DIR) oob_reference.txt]]
    }
    error "SIGNOFF_DIR is not set and no files were given"
}

# Read the reference amplitude that the deck prints
#
# The file must hold exactly one line, "oob_reference_v = number", with a
# positive number.
proc read_reference {path} {
    global reference_name
    set lines {}
    foreach line [split [tone::read_text $path] "\n"] {
        if {[string trim $line] ne ""} {
            lappend lines [string trim $line]
        }
    }
    if {[llength $lines] != 1} {
        error "$path: [llength $lines] lines, expected one \"$reference_name = number\""
    }
    set line [lindex $lines 0]
    if {![regexp "^$reference_name\\s*=\\s*(\\S+)\$" $line -> field]} {
        error "$path: \"$line\" is not \"$reference_name = number\""
    }
    lassign [tone::row $path 1 $field 1] value
    if {!($value > 0.0)} {
        error "$path: reference amplitude $value V is not positive"
    }
    return $value
}

proc main {arguments} {
    global tones start span tone_floor

    # Read the inputs
    lassign [input_paths $arguments] wave_path reference_path
    set wave [tone::load $wave_path {v(out)}]
    set reference [read_reference $reference_path]

    # Check that the window holds whole cycles of every tone and product
    set step [dict get $wave step]
    if {![spectrum::whole [expr {$span / $step}]]} {
        error [format "%s: window of %g s is not a whole number of %g s steps" $wave_path $span $step]
    }
    dict for {name frequency} $tones {
        if {![spectrum::whole [expr {$frequency * $span}]]} {
            error [format "window of %g s holds %g cycles of %g Hz, not a whole number" \
                $span [expr {$frequency * $span}] $frequency]
        }
    }

    # Measure the tones and products against the in-band reference
    dict for {name frequency} $tones {
        set amplitude [lindex [tone::measure $wave v(out) $frequency $start $span] 0]
        if {$amplitude == 0.0} {
            error "$wave_path: $name at [expr {$frequency / 1e6}] MHz is exactly zero"
        }
        if {[string match tone_* $name] && $amplitude < $tone_floor} {
            error [format "%s: no tone at OUT, %.3g V at %g MHz" $wave_path $amplitude [expr {$frequency / 1e6}]]
        }
        set db($name) [expr {20.0 * log10($amplitude / $reference)}]
    }

    # Print only once every figure exists
    puts [format "oob_im2_db = %.2f" $db(difference)]
    puts [format "oob_im3_db = %.2f" $db(third_order)]
    puts [format "oob_430_db = %.2f" $db(tone_low)]
    puts [format "oob_640_db = %.2f" $db(tone_high)]
    puts [format "oob_reference_mv = %.3f" [expr {1e3 * $reference}]]
}

if {[catch {main $argv} message]} {
    puts stderr "oob: $message"
    exit 1
}
