# Spectrum tests

source [file join $root scripts spectrum.tcl]

# Write an offset and tones
proc spectrum_write {path offset components stop step} {
    write_tones $path $offset $components $stop $step
}

# Give the amplitude at one frequency of a spectrum
proc spectrum_at {lines frequency} {
    foreach {bin amplitude} $lines {
        if {abs($bin - $frequency) < 1.0} {
            return $amplitude
        }
    }
    error "no bin at $frequency Hz"
}

# Check that a window is refused
proc spectrum_refuse {title wave start span tones pattern} {
    set failed [catch {spectrum::lines $wave v(out) $start $span 500e6 $tones} message]
    report [expr {$failed && [regexp -- $pattern $message]}] $title \
        "[expr {$failed ? "error \"$message\"" : "no error"}], expected \"$pattern\""
}

# Recover two tones on exact bins
#
# 100 mV at 200 MHz and 3 mV at 420 MHz on 0.6 V, sampled every 10 ps as the im3 bench writes.
set path [file join $scratch spectrum.txt]
spectrum_write $path 0.6 {200e6 0.1 25.0 420e6 0.003 -60.0} 150e-9 10e-12
set wave [tone::load $path {v(out)}]
set lines [spectrum::lines $wave v(out) 50e-9 100e-9 500e6 {200e6 210e6}]
expect_value "spectrum bins up to 500 MHz" [expr {[llength $lines] / 2}] 51 0
expect_value "spectrum 100 mV at 200 MHz (mV)" [format %.4f [expr {1e3 * [spectrum_at $lines 200e6]}]] 100.0 1.0
expect_value "spectrum 3 mV at 420 MHz (mV)" [format %.5f [expr {1e3 * [spectrum_at $lines 420e6]}]] 3.0 0.03
expect_value "spectrum 0.6 V mean at 0 Hz (V)" [format %.5f [spectrum_at $lines 0.0]] 0.6 0.006
expect_value "spectrum empty bin at 210 MHz (mV)" [format %.5f [expr {1e3 * [spectrum_at $lines 210e6]}]] 0.0 0.001
expect_value "spectrum empty bin at 10 MHz (mV)" [format %.5f [expr {1e3 * [spectrum_at $lines 10e6]}]] 0.0 0.001

# Refuse wrong windows
spectrum_refuse "spectrum window of 95 ns, 210 MHz off the bins" $wave 50e-9 95e-9 {200e6 210e6} \
    {holds 19.95 cycles of 2.1e\+08 Hz}
spectrum_refuse "spectrum window of 100.005 ns, not whole steps" $wave 50e-9 100.005e-9 {} \
    {not a whole number of 1e-11 s steps}
spectrum_refuse "spectrum window past the data" $wave 100e-9 100e-9 {200e6 210e6} \
    {does not cover the window}
spectrum_refuse "spectrum window of zero span" $wave 50e-9 0.0 {} {is not positive}
