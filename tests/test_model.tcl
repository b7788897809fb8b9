# Loop model fitting tests

source [file join $root scripts modelfit.tcl]
set model_cases [file join $root tests cases]

# Set a parameter set near the tt corner's
set model_known [dict create cin 1.45e-12 gm1 52e-3 gm1_2 0.25 gm1_3 0.044 a1 4.2 fx 930e6 \
    gx_2 0.022 gx_3 -0.039 gm2 11.5e-3 gm2_2 0.0006 gm2_3 -0.058 rout 1180.0 cout 0.58e-12 cf 0.212e-12 rf 320e3 rz 200.0 cwire 7e-15 \
    kex 1.03 tpole 0.0 tzero 107e-12]

# Write a complex wrdata file as ngspice does
proc model_write {path names rows} {
    set channel [open $path w]
    set header [list frequency]
    foreach name $names {
        lappend header $name $name
    }
    puts $channel " [join [lmap name $header {format %-17s $name}] { }]"
    foreach row $rows {
        set line [format "% .10e " [lindex $row 0]]
        foreach value [lrange $row 1 end] {
            append line [format "% .10e % .10e " {*}$value]
        }
        puts $channel $line
    }
    close $channel
}

# Write the transistor deck's files for a circuit that is exactly the model
#
# Each file holds what the deck's run would give if the core were the
# model's equations, so derive must return the parameters it was given.
# Offset is the hold's current at the sweep's middle, none at the operating point.
# Ratio is the second stage's 10 MHz transconductance over its DC slope.
proc model_write_case {folder parameters {offset_current 0.0} {ratio 1.0}} {
    file mkdir $folder
    set feedback_of [list apply {{parameters frequency} {
        modelfit::add [list [expr {1.0 / [dict get $parameters rf]}] 0.0] \
            [modelfit::scale [modelfit::jw $frequency] [dict get $parameters cf]]}}]

    # Sweep the input stage about 0.77 V
    set channel [open [file join $folder sweep.txt] w]
    puts $channel " v-sweep           i(vholdx)        "
    for {set k -4} {$k <= 4} {incr k} {
        set offset [expr {0.005 * $k}]
        set current [expr {$offset_current + [dict get $parameters gm1] * $offset + [dict get $parameters gm1_2] * $offset ** 2 \
            + [dict get $parameters gm1_3] * $offset ** 3}]
        puts $channel [format "% .10e % .10e " [expr {0.77 + $offset}] [expr {-$current}]]
    }
    close $channel

    # Sweep x about 0.83 V
    # x sinks gm1/a1 v + gx_2 v^2 + gx_3 v^3, and the second stage drives its DC terms into AOUT.
    set gx [expr {[dict get $parameters gm1] / [dict get $parameters a1]}]
    set slope [expr {[dict get $parameters gm2] * [dict get $parameters kex] / $ratio}]
    set channel [open [file join $folder sweep_x.txt] w]
    puts $channel " v-sweep           i(vholdx)         i(vholdaout)     "
    for {set k -10} {$k <= 10} {incr k} {
        set offset [expr {0.01 * $k}]
        set sunk [expr {$gx * $offset + [dict get $parameters gx_2] * $offset ** 2 + [dict get $parameters gx_3] * $offset ** 3}]
        set driven [expr {$slope * $offset + [dict get $parameters gm2_2] / $ratio ** 2 * $offset ** 2 \
            + [dict get $parameters gm2_3] / $ratio ** 3 * $offset ** 3}]
        puts $channel [format "% .10e % .10e % .10e " [expr {0.83 + $offset}] [expr {-$sunk}] $driven]
    }
    close $channel

    # Give the parts at every frequency the deck uses
    set rows [dict create]
    foreach frequency {1e5 1e7 174e6 207e6 240e6} {
        set parts [modelfit::parts $parameters $frequency]
        set feedback [{*}$feedback_of $parameters $frequency]
        set x [dict get $parts x]

        # Drive IN with x, AOUT and OUT shorted
        set input [modelfit::add [modelfit::scale [modelfit::jw $frequency] [dict get $parameters cin]] $feedback]
        dict lappend rows input $frequency [list 1.0 0.0] [modelfit::scale $input -1.0] \
            [list [expr {-[dict get $parameters gm1]}] 0.0] $feedback
        dict lappend rows first $frequency [list 1.0 0.0] $x

        # Drive x with the others shorted
        set second [modelfit::scale [dict get $parts excess] [dict get $parameters gm2]]
        dict lappend rows second $frequency [list 1.0 0.0] $second

        # Drive AOUT with 1 A and the others shorted
        set total [modelfit::add [modelfit::add [dict get $parts output] $feedback] \
            [list [expr {1.0 / [dict get $parameters rz]}] 0.0]]
        set voltage [modelfit::divide {1.0 0.0} $total]
        dict lappend rows output $frequency $voltage [modelfit::multiply $feedback $voltage] \
            [modelfit::scale $voltage [expr {1.0 / [dict get $parameters rz]}]]

        # Close the loop with the antenna
        set gain [modelfit::closed $parameters $frequency]
        set forward [modelfit::forward $parameters $frequency]
        set aout [modelfit::divide $gain [dict get $parts divider]]
        set rfin [modelfit::divide $aout $forward]
        dict lappend rows closed $frequency {1.0 0.0} $rfin [modelfit::multiply $x $rfin] $aout $gain
    }

    # Write each file at its frequencies
    set files {
        input {1e5} input_low {v(rfin) i(vdrivein) i(vshortx) i(vshortaout)}
        input {174e6 207e6 240e6} input {v(rfin) i(vdrivein) i(vshortx) i(vshortaout)}
        first {1e7} first_low {v(rfin) v(xcore.x)}
        first {174e6 207e6 240e6} first {v(rfin) v(xcore.x)}
        second {1e7} second_low {v(xcore.x) i(vshortaout)}
        output {174e6 207e6 240e6} output {v(aout) i(vshortin) i(vshortout)}
        closed {174e6 207e6 240e6} closed {v(emf) v(rfin) v(xcore.x) v(aout) v(out)}
    }
    foreach {kind frequencies name names} $files {
        set selected {}
        set width [expr {[llength $names] + 1}]
        foreach row [model_rows [dict get $rows $kind] $width] {
            if {[lsearch -real $frequencies [lindex $row 0]] >= 0} {
                lappend selected $row
            }
        }
        model_write [file join $folder $name.txt] $names $selected
    }
}

# Split a flat list into rows of a given width
proc model_rows {flat width} {
    set rows {}
    for {set k 0} {$k < [llength $flat]} {incr k $width} {
        lappend rows [lrange $flat $k [expr {$k + $width - 1}]]
    }
    return $rows
}

# Fit a known quartic
set offsets {}
set currents {}
for {set k -4} {$k <= 4} {incr k} {
    set offset [expr {0.005 * $k}]
    lappend offsets $offset
    lappend currents [expr {1e-3 + 0.052 * $offset + 0.25 * $offset ** 2 - 0.044 * $offset ** 3 + 3.0 * $offset ** 4}]
}
lassign [modelfit::polyfit $offsets $currents 4] constant linear square cube quartic
expect_value "polyfit, linear term" $linear 0.052 1e-9
expect_value "polyfit, square term" $square 0.25 1e-7
expect_value "polyfit, cubic term with its sign" $cube -0.044 1e-5

# Refuse too few points
report [catch {modelfit::polyfit {0.0 0.1 0.2} {1.0 2.0 3.0} 4} message] "polyfit, too few points" $message

# Fit an excess factor made of a known zero
proc model_targets {kex tpole tzero} {
    set targets {}
    foreach frequency {174e6 207e6 240e6} {
        set s [modelfit::jw $frequency]
        lappend targets [modelfit::scale [modelfit::divide [modelfit::subtract {1.0 0.0} [modelfit::scale $s $tzero]] \
            [modelfit::add {1.0 0.0} [modelfit::scale $s $tpole]]] $kex]
    }
    return $targets
}
set fit [modelfit::fit_excess {174e6 207e6 240e6} [model_targets 1.03 0.0 107e-12]]
expect_value "excess zero, kex" [dict get $fit kex] 1.03 1e-4
expect_value "excess zero, tzero (ps)" [expr {[dict get $fit tzero] * 1e12}] 107.0 0.5
expect_value "excess zero, tpole (ps)" [expr {[dict get $fit tpole] * 1e12}] 0.0 0.5

# Find a known extra pole
set fit [modelfit::fit_excess {174e6 207e6 240e6} [model_targets 0.97 150e-12 0.0]]
expect_value "excess pole, kex" [dict get $fit kex] 0.97 1e-4
expect_value "excess pole, tpole (ps)" [expr {[dict get $fit tpole] * 1e12}] 150.0 0.5
expect_value "excess pole, tzero (ps)" [expr {[dict get $fit tzero] * 1e12}] 0.0 0.5

# Keep the sign of a zero that leads
set fit [modelfit::fit_excess {174e6 207e6 240e6} [model_targets 2.0 0.0 -60e-12]]
expect_value "excess lead, kex of 2" [dict get $fit kex] 2.0 1e-3
expect_value "excess lead, tzero (ps)" [expr {[dict get $fit tzero] * 1e12}] -60.0 0.5

# Refuse a zero target
report [catch {modelfit::fit_excess {174e6 207e6} {{1.0 0.0} {0.0 0.0}}} message] "excess, zero target" $message

# Read the loop's phase from the loop-gain bench's ideal case
set ideal [file join $model_cases loopgain_ideal]
set voltage [modelfit::load [file join $ideal stab_antenna_voltage.txt] frequency {v(fb) v(aout)} 2]
set current [modelfit::load [file join $ideal stab_antenna_current.txt] frequency {i(vprobe)} 2]
lassign [modelfit::loop_at_centre $voltage $current] magnitude phase
expect_value "ideal loop, magnitude at 207 MHz" $magnitude 0.917708 0.001
expect_value "ideal loop, phase at 207 MHz" $phase -125.109 0.05

# Recover every parameter from a circuit that is exactly the model
set folder [file join $scratch model_known]
model_write_case $folder $model_known
set result [modelfit::derive $folder]
set recovered [dict get $result parameters]
foreach {name tolerance} {cin 0.002 gm1 1e-6 gm1_2 1e-4 gm1_3 0.01 a1 0.001 fx 0.002 gx_2 1e-6 gx_3 1e-6 gm2_2 0.01 gm2_3 0.01 rout 0.001
    cout 0.001 cf 0.001 rf 0.001 rz 0.001 cwire 0.01} {
    set expected [dict get $model_known $name]
    expect_value "known model, $name (relative)" [expr {[dict get $recovered $name] / $expected}] 1.0 $tolerance
}
# Compare gm2 and kex as their product
# The second stage's run at 10 MHz already carries kex, so only the product is determined.
expect_value "known model, gm2 kex (relative)" \
    [expr {[dict get $recovered gm2] * [dict get $recovered kex] / ([dict get $model_known gm2] * [dict get $model_known kex])}] 1.0 0.001
foreach name {tpole tzero} {
    expect_value "known model, $name (ps)" [expr {[dict get $recovered $name] * 1e12}] \
        [expr {[dict get $model_known $name] * 1e12}] 0.5
}
set known_gain [modelfit::magnitude [modelfit::closed $model_known 207e6]]
set fitted_gain [modelfit::magnitude [modelfit::closed $recovered 207e6]]
expect_value "known model, gain at 207 MHz (dB)" [expr {20.0 * log10($fitted_gain / $known_gain)}] 0.0 0.005

# Scale the second stage's curvature when its DC slope is 10 % above its 10 MHz transconductance
set folder [file join $scratch model_dragged]
model_write_case $folder $model_known 0.0 [expr {1.0 / 1.1}]
set recovered [dict get [modelfit::derive $folder] parameters]
expect_value "dragged VREF, gm2_2 (relative)" [expr {[dict get $recovered gm2_2] / [dict get $model_known gm2_2]}] 1.0 0.01
expect_value "dragged VREF, gm2_3 (relative)" [expr {[dict get $recovered gm2_3] / [dict get $model_known gm2_3]}] 1.0 0.01

# Fit two known cubics from a sweep of x
# x sinks 11 mS, +20 mA/V^2 and -30 mA/V^3, and the stage drives 12 mS, -2 mA/V^2 and -50 mA/V^3.
set path [file join $scratch sweep_known.txt]
set channel [open $path w]
puts $channel " v-sweep           i(vholdx)         i(vholdaout)     "
for {set k -10} {$k <= 10} {incr k} {
    set v [expr {0.01 * $k}]
    puts $channel [format "% .10e % .10e % .10e " [expr {0.8 + $v}] \
        [expr {-(0.011 * $v + 0.020 * $v ** 2 - 0.030 * $v ** 3)}] [expr {0.012 * $v - 0.002 * $v ** 2 - 0.050 * $v ** 3}]]
}
close $channel
lassign [modelfit::sweep_cubics $path] load second
foreach title {"x's conductance" "x's square term" "x's cubic term with its sign"} value $load expected {0.011 0.020 -0.030} {
    expect_value "sweep of x, $title" $value $expected 1e-7
}
foreach title {"stage's slope" "stage's square term with its sign" "stage's cubic term"} value $second expected {0.012 -0.002 -0.050} {
    expect_value "sweep of x, $title" $value $expected 1e-7
}

# Fail on a sweep of x with a column missing, and on one off the operating point
set channel [open $path r]
set lines [split [string trimright [read $channel] "\n"] "\n"]
close $channel
set garbled [file join $scratch sweep_garbled.txt]
set channel [open $garbled w]
puts $channel [lindex $lines 0]
foreach line [lrange $lines 1 end] {
    puts $channel [join [lrange [regexp -all -inline {\S+} $line] 0 1] " "]
}
close $channel
report [expr {[catch {modelfit::sweep_cubics $garbled} message] && [string match "*2 fields, expected 3*" $message]}] \
    "sweep of x without the AOUT column" $message
set shifted [file join $scratch sweep_shifted.txt]
set channel [open $shifted w]
puts $channel [lindex $lines 0]
foreach line [lrange $lines 1 end] {
    lassign [regexp -all -inline {\S+} $line] v ix ia
    puts $channel [format "% .10e % .10e % .10e " $v $ix [expr {$ia + 1e-4}]]
}
close $channel
report [expr {[catch {modelfit::sweep_cubics $shifted} message] && [string match "*hold on AOUT*expected none*" $message]}] \
    "sweep of x off the operating point" $message

# Recover a pole in place of the zero
set with_pole [dict merge $model_known {kex 1.0 tpole 120e-12 tzero 0.0}]
set folder [file join $scratch model_pole]
model_write_case $folder $with_pole
set recovered [dict get [modelfit::derive $folder] parameters]
expect_value "known pole, tpole (ps)" [expr {[dict get $recovered tpole] * 1e12}] 120.0 0.5
expect_value "known pole, tzero (ps)" [expr {[dict get $recovered tzero] * 1e12}] 0.0 0.5
expect_value "known pole, gm2 (relative)" [expr {[dict get $recovered gm2] / [dict get $with_pole gm2]}] 1.0 0.001

# Fail on a missing file
file delete [file join $scratch model_pole output.txt]
report [expr {[catch {modelfit::derive [file join $scratch model_pole]} message] && [string match "*file not found*" $message]}] \
    "missing output file" $message

# Fail on a missing band-centre row
set folder [file join $scratch model_short]
model_write_case $folder $model_known
set channel [open [file join $folder first.txt] r]
set lines [split [string trimright [read $channel] "\n"] "\n"]
close $channel
set channel [open [file join $folder first.txt] w]
puts $channel [join [lreplace $lines 2 2] "\n"]
close $channel
report [expr {[catch {modelfit::derive $folder} message] && [string match "*no row at 2.07e+08 Hz*" $message]}] \
    "missing 207 MHz row" $message

# Fail on garbled, empty, non-finite and foreign files
foreach {name pattern} {garbled.txt "*header*" empty.txt "*file is empty*" nan.txt "*header*"} {
    set path [file join $model_cases $name]
    report [expr {[catch {modelfit::load $path frequency {v(fb) v(aout)} 2} message] && [string match $pattern $message]}] \
        "load $name" $message
}
set folder [file join $scratch model_nan]
model_write_case $folder $model_known
set channel [open [file join $folder output.txt] r]
set text [read $channel]
close $channel
set channel [open [file join $folder output.txt] w]
puts -nonewline $channel [regsub {(\n\s*2\.07\S+\s+)\S+} $text {\1nan}]
close $channel
report [expr {[catch {modelfit::derive $folder} message] && [string match "*not a finite number*" $message]}] \
    "non-finite value" $message

# Fail on a negative AOUT resistance
set folder [file join $scratch model_negative]
model_write_case $folder [dict merge $model_known {rout -5000.0}]
report [expr {[catch {modelfit::derive $folder} message] && [string match "*AOUT's conductance*" $message]}] \
    "negative AOUT resistance" $message

# Fail on a sweep whose holds missed the operating point
set folder [file join $scratch model_offset]
model_write_case $folder $model_known 1e-4
report [expr {[catch {modelfit::derive $folder} message] && [string match "*expected none at the operating point*" $message]}] \
    "sweep off the operating point" $message

# Refuse to run outside signoff
set saved [array get env SIGNOFF_*]
foreach name [array names env SIGNOFF_*] {
    unset env($name)
}
expect_failure "model bench without signoff" model.tcl {} {SIGNOFF_DIR is not set}
array set env $saved
