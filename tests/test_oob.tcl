# Out-of-band two-tone tests

set oob_cases [file join $root tests cases]

# Write an out-of-band waveform
proc oob_write {path components {offset 0.6} {stop 150e-9} {step 10e-12} {disturbed 0}} {
    write_tones $path $offset $components $stop $step $disturbed
}

# Write the reference file as the deck's print does
proc oob_reference {path text} {
    set channel [open $path w]
    puts $channel $text
    close $channel
}

# Set tones of 60 and 30 mV with a 100 mV reference
#
# 60 mV is -4.44 dB, 30 mV -10.46 dB, 1 mV -40.00 dB and 0.25 mV -52.04 dB.
set oob_tones {430e6 0.06 10.0 640e6 0.03 -50.0}
set oob_reference_file [file join $scratch oob_reference.txt]
oob_reference $oob_reference_file "oob_reference_v = 1.0000000000e-01"

# Measure a larger difference product
set path [file join $scratch oob_im2_larger.txt]
oob_write $path [concat $oob_tones {210e6 1e-3 30.0 220e6 0.25e-3 -120.0}]
expect_figures "oob 210 MHz larger" oob.tcl [list $path $oob_reference_file] {
    oob_im2_db -40.00 0.05
    oob_im3_db -52.04 0.05
    oob_430_db -4.44 0.05
    oob_640_db -10.46 0.05
    oob_reference_mv 100.0 0.001
}

# Measure a larger third-order product
set path [file join $scratch oob_im3_larger.txt]
oob_write $path [concat $oob_tones {210e6 0.25e-3 30.0 220e6 1e-3 -120.0}]
expect_figures "oob 220 MHz larger" oob.tcl [list $path $oob_reference_file] {
    oob_im2_db -52.04 0.05
    oob_im3_db -40.00 0.05
}

# Scale by the reference
set path [file join $scratch oob_reference_half.txt]
oob_reference $path "oob_reference_v = 5.0000000000e-02"
expect_figures "oob 50 mV reference" oob.tcl [list [file join $scratch oob_im3_larger.txt] $path] {
    oob_im2_db -46.02 0.05
    oob_im3_db -33.98 0.05
    oob_reference_mv 50.0 0.001
}

# Keep the tones out of the products
set path [file join $scratch oob_tones_only.txt]
oob_write $path $oob_tones
set result [run_script oob.tcl [list $path $oob_reference_file]]
report [expr {[dict get $result status] == 0
    && [regexp -line {^oob_im2_db = (\S+)$} [dict get $result output] -> im2] && $im2 < -150.0
    && [regexp -line {^oob_im3_db = (\S+)$} [dict get $result output] -> im3] && $im3 < -150.0}] \
    "oob tones alone, products below -150 dB" [string map {"\n" ", "} [dict get $result output]]

# Ignore offset and early disturbance
set path [file join $scratch oob_disturbed.txt]
oob_write $path [concat $oob_tones {210e6 1e-3 30.0 220e6 0.25e-3 -120.0}] 0.9 150e-9 10e-12 1
expect_figures "oob 0.9 V offset, disturbance before 50 ns" oob.tcl [list $path $oob_reference_file] {
    oob_im2_db -40.00 0.05
    oob_im3_db -52.04 0.05
}

# Read from the run folder
set folder [file join $scratch oob_run]
file mkdir $folder
oob_write [file join $folder oob.txt] [concat $oob_tones {210e6 1e-3 30.0 220e6 0.25e-3 -120.0}]
oob_reference [file join $folder oob_reference.txt] " oob_reference_v = 1.0000000000e-01"
set env(SIGNOFF_DIR) $folder
expect_figures "oob from SIGNOFF_DIR" oob.tcl {} {
    oob_im2_db -40.00 0.05
    oob_im3_db -52.04 0.05
}
unset env(SIGNOFF_DIR)

# Reject bad waveforms
set good [file join $scratch oob_im2_larger.txt]
expect_failure "oob missing waveform" oob.tcl [list [file join $scratch absent.txt] $oob_reference_file] {file not found}
expect_failure "oob no files and no SIGNOFF_DIR" oob.tcl {} {SIGNOFF_DIR is not set}
expect_failure "oob one argument" oob.tcl [list $good] {usage}
expect_failure "oob garbled waveform" oob.tcl [list [file join $oob_cases garbled.txt] $oob_reference_file] {"9.0772631Be-01" is not a finite number}
expect_failure "oob short waveform" oob.tcl [list [file join $oob_cases truncated.txt] $oob_reference_file] {does not cover the window}
expect_failure "oob waveform with no header" oob.tcl [list [file join $oob_cases noheader.txt] $oob_reference_file] {header is}

set path [file join $scratch oob_short.txt]
oob_write $path [concat $oob_tones {210e6 1e-3 30.0 220e6 0.25e-3 -120.0}] 0.6 120e-9
set channel [open $path r]
set text [read $channel]
close $channel
set channel [open $path w]
puts -nonewline $channel [string range $text 0 end-12]
close $channel
expect_failure "oob waveform cut at 120 ns" oob.tcl [list $path $oob_reference_file] {does not cover the window}

set path [file join $scratch oob_uneven.txt]
oob_write $path [concat $oob_tones {210e6 1e-3 30.0 220e6 0.25e-3 -120.0}] 0.6 150e-9 30e-12
expect_failure "oob window not a whole number of steps" oob.tcl [list $path $oob_reference_file] {not a whole number}

set path [file join $scratch oob_flat.txt]
oob_write $path {}
expect_failure "oob output without tones" oob.tcl [list $path $oob_reference_file] {no tone at OUT}

# Reject bad references
set path [file join $scratch oob_bad_reference.txt]
expect_failure "oob missing reference" oob.tcl [list $good [file join $scratch absent_reference.txt]] {file not found}
oob_reference $path ""
expect_failure "oob empty reference" oob.tcl [list $good $path] {file is empty}
oob_reference $path "oob_reference_v = 1.0O00000000e-01"
expect_failure "oob garbled reference" oob.tcl [list $good $path] {is not a finite number}
oob_reference $path "gain_207 = 1.0000000000e-01"
expect_failure "oob reference of another name" oob.tcl [list $good $path] {is not "oob_reference_v = number"}
oob_reference $path "oob_reference_v = 0.0000000000e+00"
expect_failure "oob zero reference" oob.tcl [list $good $path] {not positive}
oob_reference $path "oob_reference_v = 1.0000000000e-01,  2.0000000000e-02"
expect_failure "oob complex reference" oob.tcl [list $good $path] {is not "oob_reference_v = number"}
oob_reference $path "oob_reference_v = 1.0000000000e-01\noob_reference_v = 2.0000000000e-01"
expect_failure "oob two references" oob.tcl [list $good $path] {2 lines}
