# Datasheet plots

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source [file join $root scripts spectrum.tcl]

set configuration signoff/molrodamp.toml
set limits_file signoff/molrodamp.limits.toml
set data_folder [file join build plots]
set output_folder doc
set size "640,400"

# Set the two-tone window and tones as the im3 bench and its script use them
set window_start 50e-9
set window_span 100e-9
set fundamentals {200e6 210e6}
set third_order {190e6 220e6}
set second_order {10e6 400e6 410e6 420e6}
set spectrum_top 700e6

# Report progress
proc progress {message} {
    puts "plots: $message"
    flush stdout
}

# Read the corner names of both configuration files
proc corner_names {} {
    global configuration limits_file
    set names {}
    foreach path [list $limits_file $configuration] {
        set channel [open $path r]
        set text [read $channel]
        close $channel
        set found 0
        foreach {match name} [regexp -all -inline {\[\[corner\]\]\s*\nname\s*=\s*"([^"]+)"} $text] {
            lappend names $name
            incr found
        }
        if {$found != [regexp -all {\[\[corner\]\]} $text]} {
            error "$path: a \[\[corner\]\] does not begin with its name"
        }
    }
    if {[llength $names] == 0} {
        error "no \[\[corner\]\] in $limits_file or $configuration"
    }
    progress "found [llength $names] corners: [join $names {, }]"
    return $names
}

# Name the source state for the titles
proc source_state {} {
    global root
    if {[catch {exec git -C $root describe --always --dirty} state]} {
        return "an unversioned tree"
    }
    return "commit $state"
}

# Run one bench at one corner and keep its data files
#
# Returns a dict of the bench's printed figures and the kept paths (file name to path).
proc simulate {bench corner files} {
    global configuration data_folder
    progress "running signoff sim $configuration $bench --corner $corner"
    set log [file join $data_folder ${bench}_${corner}.log]
    if {[catch {exec signoff sim $configuration $bench --corner $corner --samples 0 > $log 2>@1} message]} {
        error "signoff sim $bench --corner $corner failed ($message), see $log"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel

    # Check that the core was the extracted netlist
    set netlists [file join build signoff molrodamp.sim.$bench netlists]
    if {![file exists [file join $netlists molrodamp_core.spice]] ||
        [file exists [file join $netlists molrodamp_core.schematic.spice]]} {
        error "$bench at $corner did not simulate the extracted core (see $netlists); run make layout first"
    }

    # Collect the printed figures
    set figures [dict create]
    if {![regexp -line "^$bench $corner: (.*)\$" $text -> line]} {
        error "$log: no line of figures for $bench at $corner"
    }
    foreach pair [split $line ","] {
        if {![regexp {^\s*([a-z0-9_]+)=(\S+)\s*$} $pair -> name value]} {
            error "$log: cannot read figure \"$pair\""
        }
        dict set figures $name $value
    }

    # Copy each data file before the next run of the bench empties the folder
    set kept [dict create]
    set run_folder [file join build signoff molrodamp.sim.$bench spec $bench $corner]
    set copy_folder [file join $data_folder ${bench}_$corner]
    file mkdir $copy_folder
    foreach file $files {
        set path [file join $run_folder $file]
        if {![file exists $path]} {
            error "$path: file not found"
        }
        if {[file size $path] == 0} {
            error "$path: file is empty"
        }
        set copy [file join $copy_folder $file]
        file copy -force $path $copy
        dict set kept $file $copy
    }
    return [dict create figures $figures files $kept]
}

# Read a wrdata file written without a header
#
# Returns the rows as lists of numbers, each with the given count of columns.
proc read_columns {path width} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set rows {}
    set line_number 0
    foreach line [split [string trimright $text "\n"] "\n"] {
        incr line_number
        lappend rows [tone::row $path $line_number $line $width]
    }
    if {[llength $rows] < 2} {
        error "$path: [llength $rows] data rows, expected at least 2"
    }
    return $rows
}

# Write rows for gnuplot
proc write_data {name rows} {
    global data_folder
    set path [file join $data_folder $name]
    set channel [open $path w]
    foreach row $rows {
        puts $channel [join $row " "]
    }
    close $channel
    return $path
}

# Draw one plot with gnuplot
proc draw {name script} {
    global data_folder output_folder size
    set output [file join $output_folder $name.png]
    set path [file join $data_folder $name.gp]
    set channel [open $path w]
    puts $channel "set terminal pngcairo noenhanced size $size font 'sans,9'"
    puts $channel "set output '$output'"
    puts $channel "set grid lc rgb '#d0d0d0'"
    puts $channel $script
    close $channel
    file delete -force $output
    if {[catch {exec gnuplot $path 2>@1} message]} {
        file delete -force $output
        error "gnuplot $path failed: $message"
    }
    if {![file exists $output] || [file size $output] == 0} {
        error "gnuplot wrote no $output"
    }
    progress "wrote $output ([file size $output] bytes)"
}

# Run the ac bench at every corner once for both gain plots
#
# Returns pairs of corner and the path of its gain data.
proc gain_curves {} {
    global gain_curves
    if {![info exists gain_curves]} {
        set gain_curves {}
        foreach corner [corner_names] {
            set run [simulate ac $corner {ac_gain.txt}]
            set rows [read_columns [dict get $run files ac_gain.txt] 2]
            lappend gain_curves $corner [write_data gain_$corner.dat $rows]
        }
    }
    return $gain_curves
}

# Plot the gain at every corner
proc plot_gain {state} {
    set curves {}
    foreach {corner path} [gain_curves] {
        lappend curves $path $corner
    }
    set plots {}
    set style 0
    foreach {path corner} $curves {
        incr style
        lappend plots "'$path' using 1:2 with lines lw 1.5 dt [expr {$style > 5 ? 2 : 1}] title '$corner'"
    }
    draw gain_corners [join [list \
        "set title \"Gain from the antenna EMF to OUT at every corner\\nextracted core, signoff sim ac, $state\"" \
        "set logscale x" \
        "set format x '%.0s%c'" \
        "set xrange \[10e6:2e9\]" \
        "set yrange \[0:16\]" \
        "set xlabel 'frequency (Hz)'" \
        "set ylabel 'gain (V/V)'" \
        "set key top right font ',8' maxrows 5" \
        "set object 1 rectangle from 174e6, graph 0 to 240e6, graph 1 behind fillcolor rgb '#e4ecf7' fillstyle solid noborder" \
        "set label 1 'band' at 190e6, graph 0.05" \
        "set arrow 1 from 174e6, 8 to 240e6, 8 nohead dt 3 lc rgb 'red'" \
        "set arrow 2 from 174e6, 12 to 240e6, 12 nohead dt 3 lc rgb 'red'" \
        "plot [join $plots {, }]"] "\n"]
}

# Plot the gain in dB from 10 MHz to 3 GHz at every corner
proc plot_wideband {state} {
    set plots {}
    set style 0
    foreach {corner path} [gain_curves] {
        incr style
        lappend plots "'$path' using 1:(20.0 * log10(\$2)) with lines lw 1.5 dt [expr {$style > 5 ? 2 : 1}] title '$corner'"
    }
    set marks {}
    set index 0
    foreach frequency {100e6 470e6 900e6} {
        incr index
        lappend marks "set arrow [expr {$index + 2}] from $frequency, graph 0 to $frequency, graph 1 nohead dt 3 lc rgb '#808080'" \
            "set label [expr {$index + 1}] '[format %.0f [expr {$frequency / 1e6}]] MHz' at $frequency, graph 0.95 offset 0.3, 0 font ',8'"
    }
    draw gain_wideband [join [list \
        "set title \"Gain from the antenna EMF to OUT, 10 MHz to 3 GHz, at every corner\\nextracted core, signoff sim ac, $state\"" \
        "set logscale x" \
        "set format x '%.0s%c'" \
        "set xrange \[10e6:3e9\]" \
        "set yrange \[-30:30\]" \
        "set ytics 10" \
        "set xlabel 'frequency (Hz)'" \
        "set ylabel 'gain (dB)'" \
        "set key bottom left font ',8' maxrows 5" \
        "set object 1 rectangle from 174e6, graph 0 to 240e6, graph 1 behind fillcolor rgb '#e4ecf7' fillstyle solid noborder" \
        "set label 1 'band' at 180e6, graph 0.6" \
        {*}$marks \
        "plot [join $plots {, }]"] "\n"]
}

# Plot the output noise density at slow
proc plot_noise {state} {
    set run [simulate noise slow {noise_density.txt}]
    if {![dict exists $run figures vout_avg_nv]} {
        error "the noise bench printed no vout_avg_nv"
    }
    set average [dict get $run figures vout_avg_nv]
    set rows {}
    foreach row [read_columns [dict get $run files noise_density.txt] 2] {
        lassign $row frequency density
        lappend rows [list [expr {$frequency / 1e6}] [expr {$density * 1e9}]]
    }
    set path [write_data noise_slow.dat $rows]
    draw noise_density [join [list \
        "set title \"Output noise density at OUT, slow corner, test path off (.noise estimate)\\nextracted core, signoff sim noise, $state\"" \
        "set xrange \[174:240\]" \
        "set yrange \[0:25\]" \
        "set xlabel 'frequency (MHz), the bench sweeps the band only'" \
        "set ylabel 'noise density (nV/rtHz)'" \
        "set key bottom right" \
        [join [list "plot '$path' using 1:2 with lines lw 2 title 'density'" \
            "$average with lines dt 2 lc rgb 'black' title sprintf('band average %.2f', $average)" \
            "22 with lines dt 3 lc rgb 'red' title 'limit on the average, 22'" \
            "16 with lines dt 3 lc rgb 'orange' title 'stretch row, 16'"] ", "]] "\n"]
}

# List frequencies in MHz
proc megahertz {frequencies} {
    join [lmap frequency $frequencies {format %.0f [expr {$frequency / 1e6}]}] ", "
}

# Plot the two-tone spectrum at slow
proc plot_spectrum {state} {
    global window_start window_span fundamentals third_order second_order spectrum_top
    set run [simulate im3 slow {im3.txt}]
    set wave [tone::load [dict get $run files im3.txt] {v(out)}]
    progress "taking the DFT over [expr {$window_span * 1e9}] ns from [expr {$window_start * 1e9}] ns"
    set lines [spectrum::lines $wave v(out) $window_start $window_span $spectrum_top $fundamentals]

    # Refer every bin to the mean fundamental
    set reference 0.0
    foreach tone $fundamentals {
        lassign [tone::measure $wave v(out) $tone $window_start $window_span] amplitude
        set reference [expr {$reference + $amplitude / [llength $fundamentals]}]
    }
    set groups [dict create other {} fundamental {} third {} second {}]
    foreach {frequency amplitude} [lrange $lines 2 end] {
        set level [expr {max(-140.0, 20.0 * log10(max($amplitude, 1e-30) / $reference))}]
        set group other
        foreach {name list} [list fundamental $fundamentals third $third_order second $second_order] {
            foreach tone $list {
                if {abs($frequency - $tone) < 1.0} {
                    set group $name
                }
            }
        }
        dict lappend groups $group [list [expr {$frequency / 1e6}] $level]
    }
    set plots {}
    foreach {group title colour} [list other {other bins} #a0a0a0 \
        fundamental "fundamentals ([megahertz $fundamentals] MHz)" black \
        third "third order ([megahertz $third_order] MHz)" red \
        second "second order ([megahertz $second_order] MHz)" blue] {
        set rows [dict get $groups $group]
        if {[llength $rows] == 0} {
            error "no bin of the $group group below [expr {$spectrum_top / 1e6}] MHz"
        }
        set path [write_data spectrum_$group.dat $rows]
        lappend plots "'$path' using 1:(-140):(0):(\$2 + 140) with vectors nohead lw 2 lc rgb '$colour' title '$title'"
    }
    draw two_tone_spectrum [join [list \
        "set title \"Two 10 mV tones at 200 and 210 MHz, spectrum at OUT, slow corner\\nextracted core, signoff sim im3, 100 ns from 50 ns, $state\"" \
        "set xrange \[0:[expr {$spectrum_top / 1e6}]\]" \
        "set yrange \[-140:10\]" \
        "set xlabel 'frequency (MHz)'" \
        "set ylabel 'level (dBc)'" \
        "set key top right font ',8'" \
        "plot [join $plots {, }]"] "\n"]
}

# Plot the loop gain at tt in both modes
#
# scripts/loopgain.tcl is sourced into its own interpreter with the run folder
# as its argument, because it runs its main procedure when sourced and defines a
# procedure named load. Its exit is replaced, so that a failure stops this script
# with an error and not by leaving the process.
proc plot_loop {state} {
    global root
    set run [simulate stab tt {stab_antenna_voltage.txt stab_antenna_current.txt
        stab_test_voltage.txt stab_test_current.txt}]
    set folder [file dirname [dict get $run files stab_antenna_voltage.txt]]
    set loop [interp create]
    interp hide $loop exit
    interp alias $loop exit {} error "scripts/loopgain.tcl stopped"
    progress "running scripts/loopgain.tcl on $folder"
    $loop eval [list set argv [list $folder]]
    $loop eval [list source [file join $root scripts loopgain.tcl]]

    set plots {}
    foreach mode {antenna test} title {{with the antenna} {test mode}} colour {#1f5fa8 #c0392b} {
        set voltage [$loop eval [list load [file join $folder stab_${mode}_voltage.txt] {v(fb) v(aout)}]]
        set current [$loop eval [list load [file join $folder stab_${mode}_current.txt] {i(vprobe)}]]
        set gains [$loop eval [list loop_gain $mode $voltage $current]]

        # Unwrap the phase from the lowest frequency
        set rows {}
        set phase {}
        foreach frequency [dict get $voltage frequencies] gain $gains {
            lassign $gain real imaginary
            set angle [expr {atan2($imaginary, $real) * 180.0 / acos(-1.0)}]
            if {$phase eq {}} {
                set phase $angle
            } else {
                set step [expr {$angle - $previous}]
                set phase [expr {$phase + $step - 360.0 * round($step / 360.0)}]
            }
            set previous $angle
            lappend rows [list $frequency [expr {20.0 * log10(hypot($real, $imaginary))}] $phase]
        }
        set path [write_data loop_$mode.dat $rows]
        lappend plots [list $path $title $colour]
    }
    interp delete $loop

    set magnitude {}
    set phase {}
    foreach plot $plots {
        lassign $plot path title colour
        lappend magnitude "'$path' using 1:2 with lines lw 2 lc rgb '$colour' title '$title'"
        lappend phase "'$path' using 1:3 with lines lw 2 lc rgb '$colour' notitle"
    }
    draw loop_gain [join [list \
        "set multiplot layout 2,1 title \"Loop gain at tt, Tian's probe between AOUT and FB\\nextracted core, signoff sim stab, $state\" font ',10'" \
        "set logscale x" \
        "set format x '%.0s%c'" \
        "set xrange \[1e3:5e9\]" \
        "set lmargin 10" \
        "set ylabel '|T| (dB)'" \
        "set format x ''" \
        "set key top right" \
        "set object 1 rectangle from 174e6, graph 0 to 240e6, graph 1 behind fillcolor rgb '#e4ecf7' fillstyle solid noborder" \
        "plot [join $magnitude {, }], 0 with lines dt 3 lc rgb 'black' notitle" \
        "set format x '%.0s%c'" \
        "set xlabel 'frequency (Hz)'" \
        "set ylabel 'phase of T (deg)'" \
        "set yrange \[-270:45\]" \
        "set ytics 45" \
        "plot [join $phase {, }], -180 with lines dt 3 lc rgb 'black' notitle" \
        "unset multiplot"] "\n"]
}

proc main {arguments} {
    global data_folder
    set known {gain wideband noise spectrum loop}
    set chosen [expr {[llength $arguments] > 0 ? $arguments : $known}]
    foreach name $chosen {
        if {$name ni $known} {
            error "usage: plots.tcl ?[join $known |] ...?"
        }
    }
    if {[catch {exec gnuplot --version} version]} {
        error "gnuplot is missing (install gnuplot-nox): $version"
    }
    progress "using $version"
    file mkdir $data_folder
    set state [source_state]
    foreach name $chosen {
        plot_$name $state
    }
}

if {[catch {main $argv} message]} {
    puts stderr "plots: $message"
    exit 1
}
