# Two-tone IM3 measurement

source [file join [file dirname [file normalize [info script]]] tone.tcl]

# Set the tones and window
set tones {
    fundamental_low 200e6
    fundamental_high 210e6
    product_low 190e6
    product_high 220e6
    difference 10e6
    harmonic_low 400e6
    sum 410e6
    harmonic_high 420e6
}
set start 50e-9
set span 100e-9

proc main {arguments} {
    global tones start span

    # Read the options
    while {[string match -* [lindex $arguments 0]]} {
        set arguments [lassign $arguments option value]
        switch -- $option {
            -start {
                if {![string is double -strict $value] || !($value >= 0.0)} {
                    error "-start needs a time in seconds, not \"$value\""
                }
                set start $value
            }
            default {error "unknown option $option"}
        }
    }

    # Find the waveform
    set path [tone::waveform_path $arguments im3.txt {im3.tcl ?-start seconds? ?im3.txt?}]
    set wave [tone::load $path {v(out)}]

    # Measure the tones and products
    dict for {name frequency} $tones {
        set amplitude($name) [lindex [tone::measure $wave v(out) $frequency $start $span] 0]
    }

    # Relate the products to the mean fundamental
    set fundamental [expr {($amplitude(fundamental_low) + $amplitude(fundamental_high)) / 2.0}]
    if {$fundamental == 0.0} {
        error "$path: no fundamental at the output"
    }
    foreach name {product_low product_high} {
        if {$amplitude($name) == 0.0} {
            error "$path: $name is exactly zero"
        }
        set dbc($name) [expr {20.0 * log10($amplitude($name) / $fundamental)}]
    }
    set worst [expr {max($dbc(product_low), $dbc(product_high))}]

    # Relate the second-order products, which have no limit
    foreach name {difference harmonic_low sum harmonic_high} {
        if {$amplitude($name) == 0.0} {
            error "$path: $name is exactly zero"
        }
        set dbc($name) [expr {20.0 * log10($amplitude($name) / $fundamental)}]
    }
    set harmonic [expr {max($dbc(harmonic_low), $dbc(harmonic_high))}]

    # Print only once every figure exists
    puts [format "im3_dbc = %.2f" $worst]
    puts [format "im3_low_dbc = %.2f" $dbc(product_low)]
    puts [format "im3_high_dbc = %.2f" $dbc(product_high)]
    puts [format "fund_mv = %.3f" [expr {1e3 * $fundamental}]]
    puts [format "im2_dbc = %.2f" $dbc(difference)]
    puts [format "im2_sum_dbc = %.2f" $dbc(sum)]
    puts [format "hd2_dbc = %.2f" $harmonic]
    puts [format "hd2_low_dbc = %.2f" $dbc(harmonic_low)]
    puts [format "hd2_high_dbc = %.2f" $dbc(harmonic_high)]
}

if {[catch {main $argv} message]} {
    puts stderr "im3: $message"
    exit 1
}
