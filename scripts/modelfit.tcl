# Loop model fitting library

source [file join [file dirname [file normalize [info script]]] tone.tcl]

namespace eval modelfit {
    variable pi [expr {acos(-1.0)}]
    variable degrees [expr {180.0 / acos(-1.0)}]

    # Allow frequencies to differ by 1 ppm, because wrdata prints ten digits.
    variable frequency_tolerance 1e-6

    # bench elements of the antenna fixture
    variable antenna_resistance 4.0
    variable antenna_capacitance 4e-12
    variable load_capacitance 1e-12

    # fit frequencies and band centre
    variable fit_frequencies {174e6 207e6 240e6}
    variable band_centre 207e6

    # Refuse a loop-gain sweep that starts far from 0 degrees, because the phase is unwrapped from there.
    variable start_phase_limit 45.0

    # model parameters in the order they are printed
    variable parameter_names {
        cin gm1 gm1_2 gm1_3 a1 fx gx_2 gx_3 gm2 gm2_2 gm2_3 rout cout cf rf rz cwire kex tpole tzero
    }
}

# Complex arithmetic on {real imaginary} pairs
proc modelfit::add {a b} {
    list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]
}

proc modelfit::subtract {a b} {
    list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}]
}

proc modelfit::multiply {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}

proc modelfit::divide {a b} {
    lassign $a ar ai
    lassign $b br bi
    set norm [expr {$br * $br + $bi * $bi}]
    if {$norm == 0.0} {
        error "division by a complex zero"
    }
    list [expr {($ar * $br + $ai * $bi) / $norm}] [expr {($ai * $br - $ar * $bi) / $norm}]
}

proc modelfit::scale {a factor} {
    list [expr {[lindex $a 0] * $factor}] [expr {[lindex $a 1] * $factor}]
}

proc modelfit::magnitude {a} {
    expr {hypot([lindex $a 0], [lindex $a 1])}
}

proc modelfit::angle {a} {
    variable degrees
    expr {atan2([lindex $a 1], [lindex $a 0]) * $degrees}
}

# Give j omega at a frequency
proc modelfit::jw {frequency} {
    variable pi
    list 0.0 [expr {2.0 * $pi * $frequency}]
}

# Load an ngspice wrdata file
#
# Expects wr_singlescale and wr_vecnames. A complex vector has a real and an
# imaginary column under its name (width 2), a real one a single column
# (width 1). Returns a dict of path, scale (the first column) and columns,
# each a list of numbers or of {real imaginary} pairs.
proc modelfit::load {path scale_name names width} {
    set text [tone::read_text $path]
    set lines [split [string trimright $text "\n"] "\n"]

    # Check the header
    set expected [list $scale_name]
    foreach name $names {
        lappend expected {*}[lrepeat $width $name]
    }
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    if {$header ne $expected} {
        error "$path: header is \"$header\", expected \"$expected\""
    }
    set count [llength $expected]

    # Parse the rows
    set scale {}
    set values [lrepeat [llength $names] {}]
    set line_number 1
    foreach line [lrange $lines 1 end] {
        incr line_number
        set numbers [tone::row $path $line_number $line $count]
        lappend scale [lindex $numbers 0]
        for {set k 0} {$k < [llength $names]} {incr k} {
            set first [expr {1 + $k * $width}]
            if {$width == 2} {
                lset values $k end+1 [lrange $numbers $first [expr {$first + 1}]]
            } else {
                lset values $k end+1 [lindex $numbers $first]
            }
        }
    }
    if {[llength $scale] == 0} {
        error "$path: no data rows"
    }

    # Collect the result
    set columns [dict create]
    foreach name $names column $values {
        dict set columns $name $column
    }
    return [dict create path $path scale $scale columns $columns]
}

# Give a column's value at one frequency of the scale
proc modelfit::at {data name frequency} {
    variable frequency_tolerance
    set path [dict get $data path]
    if {![dict exists $data columns $name]} {
        error "$path: no column $name"
    }
    set index 0
    foreach value [dict get $data scale] {
        if {abs($value - $frequency) <= $frequency_tolerance * $frequency} {
            return [lindex [dict get $data columns $name] $index]
        }
        incr index
    }
    error [format "%s: no row at %g Hz" $path $frequency]
}

# Fit a polynomial by least squares
#
# Returns the coefficients from the constant term up. The abscissae are scaled
# to [-1, 1] before the normal equations are solved, and the coefficients are
# scaled back.
proc modelfit::polyfit {xs ys degree} {
    set count [llength $xs]
    if {$count != [llength $ys]} {
        error "polyfit: [llength $xs] abscissae and [llength $ys] ordinates"
    }
    if {$count < $degree + 2} {
        error "polyfit: $count points are too few for degree $degree"
    }
    set span 0.0
    foreach x $xs {
        set span [expr {max($span, abs($x))}]
    }
    if {$span == 0.0} {
        error "polyfit: every abscissa is zero"
    }

    # Build the normal equations
    set size [expr {$degree + 1}]
    set matrix {}
    for {set row 0} {$row < $size} {incr row} {
        lappend matrix [lrepeat [expr {$size + 1}] 0.0]
    }
    foreach x $xs y $ys {
        set u [expr {$x / $span}]
        for {set row 0} {$row < $size} {incr row} {
            for {set column 0} {$column < $size} {incr column} {
                lset matrix $row $column [expr {[lindex $matrix $row $column] + pow($u, $row + $column)}]
            }
            lset matrix $row $size [expr {[lindex $matrix $row $size] + $y * pow($u, $row)}]
        }
    }

    # Solve them and scale back
    set solution [solve $matrix]
    set coefficients {}
    for {set power 0} {$power < $size} {incr power} {
        lappend coefficients [expr {[lindex $solution $power] / pow($span, $power)}]
    }
    return $coefficients
}

# Solve an augmented linear system by elimination with partial pivoting
proc modelfit::solve {matrix} {
    set size [llength $matrix]
    for {set pivot 0} {$pivot < $size} {incr pivot} {
        set best $pivot
        for {set row [expr {$pivot + 1}]} {$row < $size} {incr row} {
            if {abs([lindex $matrix $row $pivot]) > abs([lindex $matrix $best $pivot])} {
                set best $row
            }
        }
        if {[lindex $matrix $best $pivot] == 0.0} {
            error "solve: the system is singular"
        }
        set swap [lindex $matrix $pivot]
        lset matrix $pivot [lindex $matrix $best]
        lset matrix $best $swap
        for {set row 0} {$row < $size} {incr row} {
            if {$row == $pivot} {
                continue
            }
            set factor [expr {[lindex $matrix $row $pivot] / [lindex $matrix $pivot $pivot]}]
            for {set column $pivot} {$column <= $size} {incr column} {
                lset matrix $row $column \
                    [expr {[lindex $matrix $row $column] - $factor * [lindex $matrix $pivot $column]}]
            }
        }
    }
    set solution {}
    for {set row 0} {$row < $size} {incr row} {
        lappend solution [expr {[lindex $matrix $row $size] / [lindex $matrix $row $row]}]
    }
    return $solution
}

# Give Tian's loop gain from the voltage and current injections
#
# Tv = -v(aout)/v(fb) and Ti = -(1 + i)/i, with i the current into FB through
# the probe, give T = (Tv Ti - 1)/(Tv + Ti + 2).
proc modelfit::tian {feedback output probe} {
    set voltage_gain [scale [divide $output $feedback] -1.0]
    set current_gain [scale [divide [add {1.0 0.0} $probe] $probe] -1.0]
    set numerator [subtract [multiply $voltage_gain $current_gain] {1.0 0.0}]
    set denominator [add [add $voltage_gain $current_gain] {2.0 0.0}]
    divide $numerator $denominator
}

# Give the loop's magnitude and unwrapped phase at the band centre
#
# Voltage holds v(fb) and v(aout), current holds i(vprobe), on one sweep that
# starts where |T| is above 1 and its phase near 0 and reaches the band
# centre. The phase is unwrapped from the start and both are interpolated in
# log frequency.
proc modelfit::loop_at_centre {voltage current} {
    variable band_centre
    variable start_phase_limit
    variable frequency_tolerance
    set frequencies [dict get $voltage scale]
    set path [dict get $current path]
    if {[llength $frequencies] != [llength [dict get $current scale]]} {
        error "$path: [llength [dict get $current scale]] rows, but [dict get $voltage path] has [llength $frequencies]"
    }

    # Unwrap the phase along the sweep
    set phases {}
    set magnitudes {}
    foreach frequency $frequencies other [dict get $current scale] \
        feedback [dict get $voltage columns v(fb)] output [dict get $voltage columns v(aout)] \
        probe [dict get $current columns i(vprobe)] {
        if {abs($other - $frequency) > $frequency_tolerance * $frequency} {
            error "$path: frequency $other Hz differs from $frequency Hz in [dict get $voltage path]"
        }
        set gain [tian $feedback $output $probe]
        set phase [angle $gain]
        if {[llength $phases] > 0} {
            set step [expr {$phase - $previous}]
            set phase [expr {[lindex $phases end] + $step - 360.0 * round($step / 360.0)}]
        }
        set previous [angle $gain]
        lappend phases $phase
        lappend magnitudes [magnitude $gain]
    }

    # Check the start
    if {[lindex $magnitudes 0] < 1.0 || abs([lindex $phases 0]) > $start_phase_limit} {
        error [format "%s: T is %g at %.1f degrees at %g Hz, expected above 1 and near 0 degrees" \
            $path [lindex $magnitudes 0] [lindex $phases 0] [lindex $frequencies 0]]
    }

    # Interpolate at the band centre
    set count [llength $frequencies]
    if {$band_centre < [lindex $frequencies 0] || $band_centre > [lindex $frequencies end] * (1.0 + $frequency_tolerance)} {
        error [format "%s: %g Hz is outside the sweep" $path $band_centre]
    }
    set k 0
    while {$k < $count - 2 && [lindex $frequencies $k+1] < $band_centre} {
        incr k
    }
    set x0 [expr {log([lindex $frequencies $k])}]
    set x1 [expr {log([lindex $frequencies $k+1])}]
    set share [expr {(log($band_centre) - $x0) / ($x1 - $x0)}]
    set phase [expr {[lindex $phases $k] + $share * ([lindex $phases $k+1] - [lindex $phases $k])}]
    set magnitude [expr {exp(log([lindex $magnitudes $k]) \
        + $share * (log([lindex $magnitudes $k+1]) - log([lindex $magnitudes $k])))}]
    list $magnitude $phase
}

# Give the model's parts at one frequency
#
# These are the equations of model/molrodamp.va. Returns a dict of x (the first
# stage's gain to node x), excess, feedback, output (AOUT's own admittance)
# and phantom (the branch of Rz into the load).
proc modelfit::parts {parameters frequency} {
    variable pi
    variable load_capacitance
    dict with parameters {}
    set s [jw $frequency]
    set gx [expr {$gm1 / $a1}]
    set cx [expr {$gx / (2.0 * $pi * $fx)}]
    set x [divide [list [expr {-$gm1}] 0.0] [add [list $gx 0.0] [scale $s $cx]]]
    set excess [scale [divide [subtract {1.0 0.0} [scale $s $tzero]] [add {1.0 0.0} [scale $s $tpole]]] $kex]
    set feedback [add [list [expr {1.0 / $rf}] 0.0] [scale $s $cf]]
    set output [add [list [expr {1.0 / $rout}] 0.0] [scale $s $cout]]
    set load [expr {$load_capacitance + $cwire}]
    set phantom [divide {1.0 0.0} [add [list $rz 0.0] [divide {1.0 0.0} [scale $s $load]]]]
    dict create x $x excess $excess feedback $feedback output $output phantom $phantom \
        divider [divide {1.0 0.0} [add {1.0 0.0} [scale $s [expr {$rz * $load}]]]]
}

# Give the model's forward gain from IN to AOUT in the closed loop
#
# A = (gm2 Hx Hex + Yf)/(Yo + Yf + Yz), where Yf carries Cf's feedthrough.
proc modelfit::forward {parameters frequency} {
    set gm2 [dict get $parameters gm2]
    set model_parts [parts $parameters $frequency]
    dict with model_parts {}
    set numerator [add [scale [multiply $x $excess] $gm2] $feedback]
    divide $numerator [add [add $output $feedback] $phantom]
}

# Give the model's gain from the antenna EMF to OUT
proc modelfit::closed {parameters frequency} {
    variable antenna_resistance
    variable antenna_capacitance
    set s [jw $frequency]
    set forward [forward $parameters $frequency]
    set model_parts [parts $parameters $frequency]
    dict with model_parts {}
    set antenna [divide {1.0 0.0} [add [list $antenna_resistance 0.0] \
        [divide {1.0 0.0} [scale $s $antenna_capacitance]]]]
    set input [scale $s [dict get $parameters cin]]
    set returned [multiply $feedback [subtract {1.0 0.0} $forward]]
    set share [divide $antenna [add [add $antenna $input] $returned]]
    multiply [multiply $forward $share] $divider
}

# Give the excess factor that makes the model's forward gain equal a target
#
# Solves A = (gm2 Hx H + Yf)/(Yo + Yf + Yz) for H with the other parts known.
proc modelfit::required_excess {parameters frequency target} {
    set gm2 [dict get $parameters gm2]
    set model_parts [parts $parameters $frequency]
    dict with model_parts {}
    set total [add [add $output $feedback] $phantom]
    divide [subtract [multiply $target $total] $feedback] [scale $x $gm2]
}

# Fit the excess factor kex (1 - s tzero)/(1 + s tpole) to required values
#
# Frequencies and targets are lists. The residual is the complex logarithm's
# difference (log magnitude and phase in radians) at each frequency, and
# damped Gauss-Newton (Levenberg-Marquardt) steps refine log(kex), tpole and
# tzero. The start puts all the lag in the zero, because at no excess the pole
# and the zero have the same first-order effect and the step is undetermined.
# Time constants are scaled by the first frequency's period. A negative tpole
# has no meaning, so the fit is repeated with tpole at 0 if it goes there.
# Returns a dict of kex, tpole, tzero and the largest residuals in dB and degrees.
proc modelfit::fit_excess {frequencies targets} {
    variable pi
    if {[llength $frequencies] != [llength $targets] || [llength $frequencies] < 2} {
        error "fit_excess: needs at least two frequencies with a target each"
    }
    set unit [expr {1.0 / (2.0 * $pi * [lindex $frequencies 0])}]

    # Start from the mean magnitude and the middle frequency's lag
    set sum 0.0
    foreach frequency $frequencies target $targets {
        if {[magnitude $target] == 0.0} {
            error "fit_excess: the target at $frequency Hz is zero"
        }
        set sum [expr {$sum + log([magnitude $target])}]
    }
    set middle [expr {[llength $frequencies] / 2}]
    set lag [expr {-atan2([lindex $targets $middle 1], [lindex $targets $middle 0])}]
    set w [expr {[lindex $frequencies $middle] / [lindex $frequencies 0]}]
    set start [list [expr {$sum / [llength $frequencies]}] 0.0 [expr {tan($lag) / $w}]]

    # Fit with all three, then without the pole if it came out negative
    set result [fit_excess_run $frequencies $targets $unit $start {1 1 1}]
    if {[dict get $result tpole] < 0.0} {
        set result [fit_excess_run $frequencies $targets $unit $start {1 0 1}]
    }
    return $result
}

# Give the sum of squares of a list
proc modelfit::squares {values} {
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value * $value}]
    }
    return $sum
}

# Run one damped Gauss-Newton fit of the excess factor
#
# Free is a list of three flags for log(kex), tpole and tzero.
proc modelfit::fit_excess_run {frequencies targets unit guess free} {
    variable degrees
    set damping 1e-3
    set residuals [excess_residuals $frequencies $targets $unit $guess]
    set cost [squares $residuals]
    for {set iteration 0} {$iteration < 200} {incr iteration} {

        # Take numerical derivatives of the free parameters
        set jacobian {}
        set columns {}
        for {set k 0} {$k < 3} {incr k} {
            if {![lindex $free $k]} {
                continue
            }
            lappend columns $k
            set moved $guess
            lset moved $k [expr {[lindex $guess $k] + 1e-7}]
            set column {}
            foreach a [excess_residuals $frequencies $targets $unit $moved] b $residuals {
                lappend column [expr {($a - $b) / 1e-7}]
            }
            lappend jacobian $column
        }

        # Solve the damped normal equations for the step
        set size [llength $columns]
        set matrix {}
        for {set row 0} {$row < $size} {incr row} {
            set line {}
            for {set column 0} {$column < $size} {incr column} {
                set sum 0.0
                foreach a [lindex $jacobian $row] b [lindex $jacobian $column] {
                    set sum [expr {$sum + $a * $b}]
                }
                if {$row == $column} {
                    set sum [expr {$sum * (1.0 + $damping) + 1e-15}]
                }
                lappend line $sum
            }
            set sum 0.0
            foreach a [lindex $jacobian $row] b $residuals {
                set sum [expr {$sum - $a * $b}]
            }
            lappend line $sum
            lappend matrix $line
        }
        set step [solve $matrix]
        set trial $guess
        set largest 0.0
        foreach k $columns delta $step {
            lset trial $k [expr {[lindex $guess $k] + $delta}]
            set largest [expr {max($largest, abs($delta))}]
        }

        # Keep a step that lowers the cost, otherwise damp harder
        set trial_residuals [excess_residuals $frequencies $targets $unit $trial]
        set trial_cost [squares $trial_residuals]
        if {$trial_cost <= $cost} {
            set guess $trial
            set residuals $trial_residuals
            set cost $trial_cost
            set damping [expr {max($damping / 10.0, 1e-12)}]
            if {$largest < 1e-10} {
                break
            }
        } else {
            set damping [expr {$damping * 10.0}]
            if {$damping > 1e12} {
                break
            }
        }
    }

    # Report the fit and its largest residuals
    set worst_db 0.0
    set worst_degrees 0.0
    foreach {magnitude phase} $residuals {
        set worst_db [expr {max($worst_db, abs($magnitude) * 20.0 / log(10.0))}]
        set worst_degrees [expr {max($worst_degrees, abs($phase) * $degrees)}]
    }
    dict create kex [expr {exp([lindex $guess 0])}] tpole [expr {[lindex $guess 1] * $unit}] \
        tzero [expr {[lindex $guess 2] * $unit}] residual_db $worst_db residual_deg $worst_degrees
}

# Give the log-magnitude and phase residuals of an excess factor
proc modelfit::excess_residuals {frequencies targets unit guess} {
    variable pi
    lassign $guess logarithm pole zero
    set residuals {}
    foreach frequency $frequencies target $targets {
        set w [expr {2.0 * $pi * $frequency * $unit}]
        set model_log [expr {$logarithm + 0.5 * log(1.0 + $w * $zero * $w * $zero) \
            - 0.5 * log(1.0 + $w * $pole * $w * $pole)}]
        set model_phase [expr {-atan($w * $zero) - atan($w * $pole)}]
        set target_phase [expr {atan2([lindex $target 1], [lindex $target 0])}]
        set difference [expr {$model_phase - $target_phase}]
        set difference [expr {$difference - 2.0 * $pi * round($difference / (2.0 * $pi))}]
        lappend residuals [expr {$model_log - log([magnitude $target])}] $difference
    }
    return $residuals
}

# Give the imaginary part over omega, a capacitance
proc modelfit::capacitance {admittance frequency} {
    variable pi
    expr {[lindex $admittance 1] / (2.0 * $pi * $frequency)}
}

# Check that a measured parameter is positive
proc modelfit::positive {name value what} {
    if {!($value > 0.0)} {
        error [format "%s (%s) is %g, expected a positive value" $name $what $value]
    }
    return $value
}

# Measure the model's parameters from the transistors' runs
#
# Folder holds the wrdata files of the transistor deck. Returns a dict of
# parameters (SI units), gains (the transistors' gain at each fit frequency,
# complex), forward (their forward gain) and the excess fit's residuals.
proc modelfit::derive {folder} {
    variable pi
    variable band_centre
    variable fit_frequencies
    variable load_capacitance
    variable antenna_resistance
    variable antenna_capacitance
    set centre $band_centre
    set low_frequency 10e6
    set rf_frequency 100e3
    set complex {frequency}

    # Fit the input stage's current to a quartic about the operating point
    set sweep [load [file join $folder sweep.txt] v-sweep {i(vholdx)} 1]
    set voltages [dict get $sweep scale]
    if {[llength $voltages] < 7} {
        error "[dict get $sweep path]: [llength $voltages] sweep points, expected at least 7"
    }
    set middle [expr {([lindex $voltages 0] + [lindex $voltages end]) / 2.0}]
    set offsets [lmap voltage $voltages {expr {$voltage - $middle}}]
    set currents [lmap current [dict get $sweep columns i(vholdx)] {expr {-$current}}]
    lassign [polyfit $offsets $currents 4] constant gm1 gm1_2 gm1_3
    positive gm1 $gm1 "the input stage's transconductance"

    # Check that the holds sat at the operating point, where they carry no current
    set span [expr {[lindex $voltages end] - $middle}]
    if {abs($constant) > 0.01 * $gm1 * $span} {
        error [format "%s: the hold on x carries %g A at the sweep's middle, expected none at the operating point" \
            [dict get $sweep path] [expr {-$constant}]]
    }

    # Fit x's current and the second stage's current into AOUT to cubics about the operating point
    # Keep only their curvature, because the linear terms come from the small-signal runs.
    lassign [sweep_cubics [file join $folder sweep_x.txt]] load second
    lassign $load gx_dc gx_2 gx_3
    lassign $second gm2_dc gm2_2 gm2_3
    positive "x's conductance" $gx_dc "the DC sweep of x"
    positive "the second stage's DC transconductance" $gm2_dc "the DC sweep of x"

    # Measure the first stage's gain and the capacitance at x
    set first_low [load [file join $folder first_low.txt] frequency {v(rfin) v(xcore.x)} 2]
    set a1 [magnitude [divide [at $first_low v(xcore.x) $low_frequency] [at $first_low v(rfin) $low_frequency]]]
    set input [load [file join $folder input.txt] frequency {v(rfin) i(vdrivein) i(vshortx) i(vshortaout)} 2]
    set first [load [file join $folder first.txt] frequency {v(rfin) v(xcore.x)} 2]
    set input_voltage [at $input v(rfin) $centre]
    set shorted [scale [divide [at $input i(vshortx) $centre] $input_voltage] -1.0]
    set stage [divide [at $first v(xcore.x) $centre] [at $first v(rfin) $centre]]
    set node [scale [divide $shorted $stage] -1.0]
    set cx [positive "capacitance at x" [capacitance $node $centre] "from the first stage's gain"]
    set fx [expr {$gm1 / $a1 / (2.0 * $pi * $cx)}]

    # Take Rf where Cf's admittance is small
    set input_low [load [file join $folder input_low.txt] frequency {v(rfin) i(vdrivein) i(vshortx) i(vshortaout)} 2]
    set through [divide [at $input_low i(vshortaout) $rf_frequency] [at $input_low v(rfin) $rf_frequency]]
    set rf [expr {1.0 / [positive "Rf's conductance" [lindex $through 0] "at 100 kHz"]}]

    # Measure the second stage's transconductance into a shorted AOUT
    set second_low [load [file join $folder second_low.txt] frequency {v(xcore.x) i(vshortaout)} 2]
    set gm2 [positive gm2 [lindex [divide [at $second_low i(vshortaout) $low_frequency] \
        [at $second_low v(xcore.x) $low_frequency]] 0] "the second stage's transconductance"]

    # Refer the second stage's curvature to x above VREF's filter corner
    # Scale the DC sweep's terms by powers of gm2 over its DC slope, because at 10 MHz and above the
    # pair's gate capacitance drags VREF after the tail, so the pair's differential input is that
    # fraction of v(x). A direct two-tone drive of x at 200 MHz gave the stage's own IM3 within 0.3 dB
    # of the scaled cubic at slow, and 2.7 dB below the unscaled one.
    set ratio [expr {$gm2 / $gm2_dc}]
    set gm2_2 [expr {$gm2_2 * $ratio * $ratio}]
    set gm2_3 [expr {$gm2_3 * $ratio * $ratio * $ratio}]

    # Split AOUT's admittance into Cf, Rz and its own
    set output [load [file join $folder output.txt] frequency {v(aout) i(vshortin) i(vshortout)} 2]
    set voltage [at $output v(aout) $centre]
    set feedback [divide [at $output i(vshortin) $centre] $voltage]
    set cf [positive cf [capacitance $feedback $centre] "Cf from AOUT into a shorted IN"]
    set rz [positive rz [lindex [divide $voltage [at $output i(vshortout) $centre]] 0] "Rz into a shorted OUT"]
    set own [divide [subtract [subtract {1.0 0.0} [at $output i(vshortin) $centre]] \
        [at $output i(vshortout) $centre]] $voltage]
    set rout [expr {1.0 / [positive "AOUT's conductance" [lindex $own 0] "at the band centre"]}]
    set cout [positive cout [capacitance $own $centre] "AOUT's capacitance"]

    # Take OUT's wiring from the closed loop's divider
    set closed [load [file join $folder closed.txt] frequency {v(emf) v(rfin) v(xcore.x) v(aout) v(out)} 2]
    set divider [divide [at $closed v(out) $centre] [at $closed v(aout) $centre]]
    set cwire [expr {[capacitance [divide {1.0 0.0} $divider] $centre] / $rz - $load_capacitance}]
    if {$cwire < -0.05 * $load_capacitance} {
        error [format "%s: OUT's wiring comes out at %g F, expected at least none" [dict get $closed path] $cwire]
    }
    set cwire [expr {max($cwire, 0.0)}]

    # Take the input capacitance from the closed loop
    # Take it there, not with x and AOUT shorted, because IN couples to x and s1, and that Miller
    # part adds about 8 % at tt. The antenna's and Cf's currents are known, and the rest enters the core.
    set emf [at $closed v(emf) $centre]
    set input_voltage [at $closed v(rfin) $centre]
    set s [jw $centre]
    set antenna [divide {1.0 0.0} [add [list $antenna_resistance 0.0] [divide {1.0 0.0} [scale $s $antenna_capacitance]]]]
    set feedback [add [list [expr {1.0 / $rf}] 0.0] [scale $s $cf]]
    set current [subtract [multiply [subtract $emf $input_voltage] $antenna] \
        [multiply [subtract $input_voltage [at $closed v(aout) $centre]] $feedback]]
    set cin [positive cin [capacitance [divide $current $input_voltage] $centre] "the input capacitance in the closed loop"]

    # Fit the excess factor to the forward gain
    set parameters [dict create cin $cin gm1 $gm1 gm1_2 $gm1_2 gm1_3 $gm1_3 a1 $a1 fx $fx \
        gx_2 $gx_2 gx_3 $gx_3 gm2 $gm2 gm2_2 $gm2_2 gm2_3 $gm2_3 rout $rout cout $cout cf $cf rf $rf rz $rz cwire $cwire kex 1.0 tpole 0.0 tzero 0.0]
    set gains {}
    set forwards {}
    set targets {}
    foreach frequency $fit_frequencies {
        set forward [divide [at $closed v(aout) $frequency] [at $closed v(rfin) $frequency]]
        lappend forwards $forward
        lappend gains [divide [at $closed v(out) $frequency] [at $closed v(emf) $frequency]]
        lappend targets [required_excess $parameters $frequency $forward]
    }
    set fit [fit_excess $fit_frequencies $targets]
    foreach name {kex tpole tzero} {
        dict set parameters $name [dict get $fit $name]
    }
    dict create parameters $parameters gains $gains forward $forwards \
        residual_db [dict get $fit residual_db] residual_deg [dict get $fit residual_deg] \
        gx_dc $gx_dc gm2_dc $gm2_dc
}

# Fit the DC sweep of x to two cubics
#
# Path holds V(x) and the holds' currents i(vholdx) and i(vholdaout) with IN
# and AOUT held at the operating point. Returns the coefficients of the
# current that x sinks and of the current that the second stage drives into
# AOUT, each from the first order to the third, in the offset from the
# sweep's middle. Fails unless both holds carry no current there.
proc modelfit::sweep_cubics {path} {
    set sweep [load $path v-sweep {i(vholdx) i(vholdaout)} 1]
    set voltages [dict get $sweep scale]
    if {[llength $voltages] < 7} {
        error "$path: [llength $voltages] sweep points, expected at least 7"
    }
    set middle [expr {([lindex $voltages 0] + [lindex $voltages end]) / 2.0}]
    set span [expr {[lindex $voltages end] - $middle}]
    if {!($span > 0.0)} {
        error "$path: the sweep does not rise"
    }
    set offsets [lmap voltage $voltages {expr {$voltage - $middle}}]

    # Turn the holds' currents into the circuit's
    # The hold on x supplies what x sinks, and the hold on AOUT sinks what the stage drives.
    set sunk [lmap current [dict get $sweep columns i(vholdx)] {expr {-$current}}]
    set driven [dict get $sweep columns i(vholdaout)]
    set result {}
    foreach currents [list $sunk $driven] name {x AOUT} {
        lassign [polyfit $offsets $currents 3] constant linear square cube
        if {abs($constant) > 0.01 * abs($linear) * $span} {
            error [format "%s: the hold on %s carries %g A at the sweep's middle, expected none at the operating point" \
                $path $name $constant]
        }
        lappend result [list $linear $square $cube]
    }
    return $result
}
