# Model records

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts tone.tcl]
source [file join $root scripts spice.tcl]

# Set the runs
set levels {1 2 5 10 15 20 25}
set sweep_stop 1.1e-6
set sweep_start 1.0e-6
set long_level 10
set long_stop 5.0e-6
set long_start 1.0e-6
set long_span 4e-6
set sweep_span_mv 20.0
set sweep_x_span_mv 100.0
set spectrum_lines {
    10e6 "difference tone"
    190e6 "lower third-order product"
    200e6 "lower fundamental"
    210e6 "upper fundamental"
    220e6 "upper third-order product"
    400e6 "second harmonic of 200 MHz"
    410e6 "sum tone"
    420e6 "second harmonic of 210 MHz"
    600e6 "third harmonic of 200 MHz"
    630e6 "third harmonic of 210 MHz"
}

# Say what is happening on stderr
proc progress {message} {
    puts stderr "records: $message"
    flush stderr
}

# Read the model bench's parameters
proc read_parameters {path} {
    if {![file exists $path]} {
        error "$path: not found (run signoff sim signoff/molrodamp.toml model --corner slow --samples 0)"
    }
    set channel [open $path r]
    set parameters [dict create]
    foreach line [split [read $channel] "\n"] {
        if {[string trim $line] eq "" || [string match "#*" $line]} {
            continue
        }
        if {![regexp {^([a-z0-9_]+) = (\S+)$} $line -> name value] || [scan $value %g number] != 1} {
            close $channel
            error "$path: cannot read \"$line\""
        }
        dict set parameters $name $number
    }
    close $channel
    foreach name {cin gm1 gm1_2 gm1_3 a1 fx gx_2 gx_3 gm2 gm2_2 gm2_3 rout cout cf rf rz cwire kex tpole tzero} {
        if {![dict exists $parameters $name]} {
            error "$path: no parameter $name"
        }
    }
    return $parameters
}

# Write and run one two-tone deck of the model
#
# Returns the path of the waveform it writes.
proc run_two_tone {folder parameters level stop name} {
    global root
    set card ""
    dict for {key value} $parameters {
        append card [format "+ %s=%.10g\n" $key $value]
    }
    set deck [file join $folder $name.sp]
    set channel [open $deck w]
    puts $channel [string map [list @FIXTURE@ [file join $root benches fixture.sp] @CARD@ $card \
        @LEVEL@ ${level}m @STOP@ $stop @NAME@ $name] {molrodamp model two-tone record

.include @FIXTURE@
.param vdd=1.75
.options reltol=1e-6 abstol=1e-15 vntol=1e-9

* the model in place of the core
nloop rfin out aout aout 0 molrodamp_loop
.model molrodamp_loop molrodamp_model
@CARD@
.control
alterparam tone1=@LEVEL@
alterparam freq1=200meg
alterparam tone2=@LEVEL@
alterparam freq2=210meg
reset
tran 10p @STOP@
linearize v(out) v(rfin) v(nloop#x)
set wr_singlescale
set wr_vecnames
wrdata @NAME@.txt v(out)
wrdata @NAME@_in.txt v(rfin)
wrdata @NAME@_x.txt v(nloop#x)
.endc

.end}]
    close $channel

    # Run it from the folder, where its .spiceinit loads the model
    spice::run $folder $name.sp
    return [file join $folder $name.txt]
}

# Give the peak of a column over a window
proc peak {wave name start span} {
    lassign [tone::window $wave $start $span] index samples
    set largest 0.0
    foreach value [lrange [dict get $wave columns $name] $index [expr {$index + $samples - 1}]] {
        set largest [expr {max($largest, abs($value))}]
    }
    return $largest
}

proc main {arguments} {
    global root levels sweep_stop sweep_start long_level long_stop long_start long_span spectrum_lines
    global sweep_span_mv sweep_x_span_mv
    if {[llength $arguments] != 2} {
        error "usage: records.tcl parameters.txt output.rst"
    }
    lassign $arguments parameter_path output
    set parameters [read_parameters $parameter_path]

    # Prepare the work folder
    set folder [file join $root build records]
    file mkdir $folder
    set osdi [file join $root build model molrodamp.osdi]
    if {![file exists $osdi]} {
        error "$osdi: not found (run make model)"
    }
    spice::settings $folder $osdi

    # Sweep the level of two tones
    set im3_rows {}
    foreach level $levels {
        progress "two tones of $level mV"
        if {[catch {
            set path [run_two_tone $folder $parameters $level $sweep_stop im3_$level]
            set result [exec [info nameofexecutable] [file join $root scripts im3.tcl] -start $sweep_start $path 2>@1]
            if {![regexp -line {^im3_dbc = (\S+)$} $result -> im3] || ![regexp -line {^fund_mv = (\S+)$} $result -> fundamental]
                || ![regexp -line {^im2_dbc = (\S+)$} $result -> im2]} {
                error "im3.tcl printed \"$result\""
            }
            set wave [tone::load [file rootname $path]_in.txt {v(rfin)}]
            set input [expr {1e3 * [peak $wave v(rfin) $sweep_start 100e-9]}]
            set wave [tone::load [file rootname $path]_x.txt {v(nloop#x)}]
            set swing [expr {1e3 * [peak $wave v(nloop#x) $sweep_start 100e-9]}]
            set row [format "%-10s %-12.2f %-12.2f %-15.2f %-14.2f %-14.2f" $level $im3 $im2 $fundamental $input $swing]
            if {$input > $sweep_span_mv || $swing > $sweep_x_span_mv} {
                append row " beyond the sweep"
            }
        } message]} {
            set row [format "%-10s failed: %s" $level [string map {"\n" " "} $message]]
        }
        lappend im3_rows $row
    }

    # Run the long two-tone spectrum
    progress "long two-tone run of $long_level mV"
    set spectrum_rows {}
    if {[catch {
        set path [run_two_tone $folder $parameters $long_level $long_stop long]
        set wave [tone::load $path {v(out)}]
        set low [lindex [tone::measure $wave v(out) 200e6 $long_start $long_span] 0]
        set high [lindex [tone::measure $wave v(out) 210e6 $long_start $long_span] 0]
        set reference [expr {($low + $high) / 2.0}]
        foreach {frequency label} $spectrum_lines {
            set amplitude [lindex [tone::measure $wave v(out) $frequency $long_start $long_span] 0]
            lappend spectrum_rows [format "%-10.0f %-12.2f %-28s" [expr {$frequency / 1e6}] \
                [expr {20.0 * log10(max($amplitude, 1e-30) / $reference)}] $label]
        }
    } message]} {
        lappend spectrum_rows "failed: $message"
    }

    # Write the record
    set rule_im3 "========== ============ ============ =============== ============== ============== ================"
    set rule_spectrum "========== ============ ============================"
    set lines [list \
        ".. Generated by make records (scripts/records.tcl) from a model bench run at the slow corner." \
        "" \
        "Model records at the slow corner" \
        "================================" \
        "" \
        "Made by \`\`make records\`\`, which runs \`\`signoff sim signoff/molrodamp.toml model --corner slow --samples 0\`\`" \
        "and then \`\`tclsh scripts/records.tcl $parameter_path $output\`\`." \
        "" \
        "Every figure here comes from the Verilog-A model (model/molrodamp.va), not from the transistors." \
        "Its parameters are those that the model bench measured on the extracted core and the schematic bias" \
        "and test path at the slow corner (ss, 1.75 V, 70 C, res and cap high). Its nonlinearities are the input" \
        "stage's current, fitted as a quartic over +/- $sweep_span_mv mV at IN, and x's current and the second stage's" \
        "current, each fitted as a cubic over +/- $sweep_x_span_mv mV at x. The model bench's own two-tone run at this" \
        "corner gives its IM3 and difference tone against the transistors' (im3_model_dbc, im3_transistor_dbc)." \
        "A level marked \"beyond the sweep\" drives IN or x past its fitted span, and its products are extrapolated." \
        "" \
        "Parameters" \
        "----------" \
        "" \
        "========== ================" \
        "parameter  value (SI units)" \
        "========== ================"]
    dict for {name value} $parameters {
        lappend lines [format "%-10s %.6g" $name $value]
    }
    lappend lines "========== ================" ""
    lappend lines "IM3 against input level" "-----------------------" ""
    lappend lines [format "Two equal tones at 200 and 210 MHz from the antenna EMF, %.1f us from the operating point," \
        [expr {$sweep_stop * 1e6}]] \
        [format "with the coherent window from %.1f to %.1f us, measured at OUT by scripts/im3.tcl -start %g." \
        [expr {$sweep_start * 1e6}] [expr {($sweep_start + 100e-9) * 1e6}] $sweep_start] \
        "IM2 is the 10 MHz difference tone. The window starts 1 us after the tones, because the tones' start" \
        "from the operating point sets off the loop's slow settling (about 120 ns), and in a window from 50 to" \
        "150 ns its tail leaks into every bin at about -80 dBc of the tones, whatever their level." ""
    lappend lines $rule_im3 \
        [format "%-10s %-12s %-12s %-15s %-14s %-14s %s" "tone (mV)" "IM3 (dBc)" "IM2 (dBc)" "fundamental" "IN peak (mV)" "x peak (mV)" "note"] \
        [format "%-10s %-12s %-12s %-15s %-14s %-14s %s" "" "" "" "at OUT (mV)" "" "" ""] \
        $rule_im3
    lappend lines {*}$im3_rows $rule_im3 ""
    lappend lines "Long two-tone spectrum" "----------------------" ""
    lappend lines [format "Two tones of %s mV, %.1f us from the operating point, with the window from %.1f to %.1f us" \
        $long_level [expr {$long_stop * 1e6}] [expr {$long_start * 1e6}] [expr {($long_start + $long_span) * 1e6}]] \
        "(250 kHz bins). Each line is given relative to the mean of the two fundamentals at OUT." ""
    lappend lines $rule_spectrum [format "%-10s %-12s %s" "line (MHz)" "level (dBc)" "component"] $rule_spectrum
    lappend lines {*}$spectrum_rows $rule_spectrum
    set channel [open $output w]
    puts $channel [join $lines "\n"]
    close $channel
    progress "wrote $output"
}

if {[catch {main $argv} message]} {
    puts stderr "records: $message"
    exit 1
}
