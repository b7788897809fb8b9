# Loop model bench

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts modelfit.tcl]
source [file join $root scripts spice.tcl]

# Say what is happening on stderr
proc progress {message} {
    puts stderr "model: $message"
    flush stderr
}

# Write a file
proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Run one ngspice deck in the run folder
proc run_deck {folder deck outputs} {
    progress "running $deck"
    spice::run $folder $deck $outputs
}

# Write the transistors' deck
#
# The core's inner nets x and s1 keep their names in the extracted netlist,
# so the deck reaches x as xcore.x. Each short is an ammeter in series with a
# capacitor that is switched between 1e-30 F (open) and 1 F (an AC short that
# leaves the operating point alone).
proc transistor_deck {header netlist} {
    global root
    set fixture [file join $root benches fixture.sp]
    return [string map [list @HEADER@ $header @NETLIST@ $netlist @FIXTURE@ $fixture] {molrodamp model bench, transistors

.include @HEADER@
.include @NETLIST@
.include @FIXTURE@

* wire the blocks with Tian's probe between AOUT and FB
xbias vdd 0 iref vbp vbpc vbt vbnc molrodamp_bias
xcore vdd 0 rfin out aout fb vbp vbpc vbt vbnc molrodamp_core
xtpath vdd 0 rfin test dum inj molrodamp_tpath
vprobe fb aout dc 0 ac 0
iprobe 0 aout dc 0 ac 0

* AC shorts
vshortin rfin shortin 0
cshortin shortin 0 1e-30
vshortx xcore.x shortx 0
cshortx shortx 0 1e-30
vshortaout aout shortaout 0
cshortaout shortaout 0 1e-30
vshortout out shortout 0
cshortout shortout 0 1e-30

* AC drives
vdrivein drivein 0 dc 0 ac 0
cdrivein drivein rfin 1e-30
vdrivex drivex 0 dc 0 ac 0
cdrivex drivex xcore.x 1e-30

* DC holds for the input stage's sweep
vholdin holdin 0 dc 0
rholdin holdin rfin 1e15
vholdx holdx 0 dc 0
rholdx holdx xcore.x 1e15
vholdaout holdaout 0 dc 0
rholdaout holdaout aout 1e15

.control
set wr_singlescale
set wr_vecnames

* hold IN, x and AOUT at the operating point and sweep IN
op
let vin0 = v(rfin)
let vx0 = v(xcore.x)
let va0 = v(aout)
print vin0 vx0 va0
alter vholdin dc = $&vin0
alter vholdx dc = $&vx0
alter vholdaout dc = $&va0
alter rholdin = 1e-3
alter rholdx = 1e-3
alter rholdaout = 1e-3
let low = vin0 - 0.02
let high = vin0 + 0.02
let lowx = vx0 - 0.1
let highx = vx0 + 0.1
set lowx = "$&lowx"
set highx = "$&highx"
dc vholdin $&low $&high 0.005
wrdata sweep.txt i(vholdx)

* sweep x with IN and AOUT held, for the x load's and the second stage's currents
dc vholdx $lowx $highx 0.01
wrdata sweep_x.txt i(vholdx) i(vholdaout)

alter rholdin = 1e15
alter rholdx = 1e15
alter rholdaout = 1e15

* run the antenna path as the ac bench does
ac lin 3 174meg 240meg
wrdata closed.txt v(emf) v(rfin) v(xcore.x) v(aout) v(out)

* inject voltage, then current, with the antenna
alter vemf ac = 0
alter vprobe ac = 1
ac dec 10 1k 207meg
wrdata probe_voltage.txt v(fb) v(aout)
alter vprobe ac = 0
alter iprobe ac = 1
ac dec 10 1k 207meg
wrdata probe_current.txt i(vprobe)
alter iprobe ac = 0

* drive IN with x, AOUT and OUT shorted, antenna open
alter rantenna = 1e12
alter cshortx = 1
alter cshortaout = 1
alter cshortout = 1
alter cdrivein = 1
alter vdrivein ac = 1
ac lin 3 174meg 240meg
wrdata input.txt v(rfin) i(vdrivein) i(vshortx) i(vshortaout)
ac lin 1 100k 100k
wrdata input_low.txt v(rfin) i(vdrivein) i(vshortx) i(vshortaout)

* free x
alter cshortx = 1e-30
ac lin 3 174meg 240meg
wrdata first.txt v(rfin) v(xcore.x)
ac lin 1 10meg 10meg
wrdata first_low.txt v(rfin) v(xcore.x)

* drive x with IN, AOUT and OUT shorted
alter vdrivein ac = 0
alter cdrivein = 1e-30
alter cshortin = 1
alter cdrivex = 1
alter vdrivex ac = 1
ac lin 1 10meg 10meg
wrdata second_low.txt v(xcore.x) i(vshortaout)

* drive AOUT with IN, x and OUT shorted
alter vdrivex ac = 0
alter cdrivex = 1e-30
alter cshortx = 1
alter cshortaout = 1e-30
alter iprobe ac = 1
ac lin 3 174meg 240meg
wrdata output.txt v(aout) i(vshortin) i(vshortout)
.endc

.end
}]
}

# Give the model's parameters as continuation lines of its .model card
proc model_card {parameters} {
    set card ""
    foreach name $modelfit::parameter_names {
        append card [format "+ %s=%.10g\n" $name [dict get $parameters $name]]
    }
    return $card
}

# Write the model's deck
#
# The model stands in for the core in the same fixture, with the probe
# between AOUT and FB as in the transistors' deck.
proc model_deck {parameters} {
    global root
    set fixture [file join $root benches fixture.sp]
    set card [model_card $parameters]
    return [string map [list @FIXTURE@ $fixture @CARD@ $card] {molrodamp model bench, model

.include @FIXTURE@
.param vdd=1.8

* the model in place of the core, with Tian's probe between AOUT and FB
nloop rfin out aout fb 0 molrodamp_loop
.model molrodamp_loop molrodamp_model
@CARD@
vprobe fb aout dc 0 ac 0
iprobe 0 aout dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames

* run the antenna path
ac lin 3 174meg 240meg
wrdata model_closed.txt v(emf) v(rfin) v(aout) v(out)

* inject voltage, then current
alter vemf ac = 0
alter vprobe ac = 1
ac dec 10 1k 207meg
wrdata model_probe_voltage.txt v(fb) v(aout)
alter vprobe ac = 0
alter iprobe ac = 1
ac dec 10 1k 207meg
wrdata model_probe_current.txt i(vprobe)
.endc

.end
}]
}

# Write the transistors' two-tone deck
#
# It is the im3 bench's deck: two 10 mV tones at 200 and 210 MHz from the
# antenna EMF, 150 ns from the operating point at the im3 bench's step and
# tolerances.
proc transistor_two_tone_deck {header netlist} {
    global root
    set fixture [file join $root benches fixture.sp]
    return [string map [list @HEADER@ $header @NETLIST@ $netlist @FIXTURE@ $fixture] {molrodamp model bench, transistors' two tones

.include @HEADER@
.include @NETLIST@
.include @FIXTURE@

* wire the blocks as the top level does
xbias vdd 0 iref vbp vbpc vbt vbnc molrodamp_bias
xcore vdd 0 rfin out aout aout vbp vbpc vbt vbnc molrodamp_core
xtpath vdd 0 rfin test dum inj molrodamp_tpath

.control
* drive 10 mV peak at 200 and 210 MHz
alterparam tone1=10m
alterparam freq1=200meg
alterparam tone2=10m
alterparam freq2=210meg
reset

* run from the operating point
tran 10p 150n
linearize v(out)
set wr_singlescale
set wr_vecnames
wrdata two_tone.txt v(out)
.endc

.end
}]
}

# Write the model's two-tone deck
#
# Tighten the tolerances, because the model is small and its products are
# far below the tones.
proc model_two_tone_deck {parameters} {
    global root
    set fixture [file join $root benches fixture.sp]
    set card [model_card $parameters]
    return [string map [list @FIXTURE@ $fixture @CARD@ $card] {molrodamp model bench, model's two tones

.include @FIXTURE@
.param vdd=1.8
.options reltol=1e-6 abstol=1e-15 vntol=1e-9

* the model in place of the core, FB on AOUT
nloop rfin out aout aout 0 molrodamp_loop
.model molrodamp_loop molrodamp_model
@CARD@
.control
* drive 10 mV peak at 200 and 210 MHz
alterparam tone1=10m
alterparam freq1=200meg
alterparam tone2=10m
alterparam freq2=210meg
reset

* run from the operating point
tran 10p 150n
linearize v(out)
set wr_singlescale
set wr_vecnames
wrdata model_two_tone.txt v(out)
.endc

.end
}]
}

# Measure a two-tone waveform with the im3 bench's script
#
# Returns the IM3 and the difference tone, both in dBc.
proc measure_two_tone {path} {
    global root
    progress "measuring $path"
    if {[catch {exec [info nameofexecutable] [file join $root scripts im3.tcl] $path 2>@1} result]} {
        error "im3.tcl failed on $path: $result"
    }
    if {![regexp -line {^im3_dbc = (\S+)$} $result -> im3] || ![regexp -line {^im2_dbc = (\S+)$} $result -> im2]} {
        error "im3.tcl printed \"$result\" for $path"
    }
    list $im3 $im2
}

# Print the figures of one corner
proc report {fit model_gain transistor_loop model_loop transistor_tones model_tones} {
    set centre_index 1
    set transistor_gain [modelfit::magnitude [lindex [dict get $fit gains] $centre_index]]
    set error_db [expr {20.0 * log10($model_gain / $transistor_gain)}]
    lassign $transistor_loop transistor_magnitude transistor_phase
    lassign $model_loop model_magnitude model_phase
    set parameters [dict get $fit parameters]

    # Scale each parameter to a unit of the field
    set units {
        cin cin_ff 1e15 gm1 gm1_ms 1e3 gm1_2 gm1_2_ma_per_v2 1e3 gm1_3 gm1_3_ma_per_v3 1e3
        a1 a1 1 fx fx_mhz 1e-6 gx_2 gx_2_ma_per_v2 1e3 gx_3 gx_3_ma_per_v3 1e3
        gm2 gm2_ms 1e3 gm2_2 gm2_2_ma_per_v2 1e3 gm2_3 gm2_3_ma_per_v3 1e3 rout rout_ohm 1 cout cout_ff 1e15
        cf cf_ff 1e15 rf rf_kohm 1e-3 rz rz_ohm 1 cwire cwire_ff 1e15
        kex kex 1 tpole tpole_ps 1e12 tzero tzero_ps 1e12
    }
    set lines {}
    lappend lines [format "err_db = %.4f" $error_db]
    lappend lines [format "phase_err_deg = %.3f" [expr {$model_phase - $transistor_phase}]]
    lappend lines [format "gain_transistor = %.4f" $transistor_gain]
    lappend lines [format "gain_model = %.4f" $model_gain]
    lappend lines [format "loop_mag_transistor = %.4f" $transistor_magnitude]
    lappend lines [format "loop_mag_model = %.4f" $model_magnitude]
    lappend lines [format "loop_phase_transistor_deg = %.3f" $transistor_phase]
    lappend lines [format "loop_phase_model_deg = %.3f" $model_phase]
    lassign $transistor_tones transistor_im3 transistor_im2
    lassign $model_tones model_im3 model_im2
    lappend lines [format "im3_model_dbc = %.2f" $model_im3]
    lappend lines [format "im3_transistor_dbc = %.2f" $transistor_im3]
    lappend lines [format "im3_err_db = %.2f" [expr {$model_im3 - $transistor_im3}]]
    lappend lines [format "im2_model_dbc = %.2f" $model_im2]
    lappend lines [format "im2_transistor_dbc = %.2f" $transistor_im2]
    lappend lines [format "im2_err_db = %.2f" [expr {$model_im2 - $transistor_im2}]]
    lappend lines [format "fit_residual_db = %.4f" [dict get $fit residual_db]]
    lappend lines [format "fit_residual_deg = %.4f" [dict get $fit residual_deg]]
    foreach {name printed factor} $units {
        lappend lines [format "%s = %.6f" $printed [expr {[dict get $parameters $name] * $factor}]]
    }
    lappend lines [format "gx_dc_ms = %.6f" [expr {[dict get $fit gx_dc] * 1e3}]]
    lappend lines [format "gm2_dc_ms = %.6f" [expr {[dict get $fit gm2_dc] * 1e3}]]
    puts [join $lines "\n"]
}

# Write the parameters in SI units for the records
proc write_parameters {path corner parameters} {
    set text "# model parameters at $corner, written by scripts/model.tcl\n"
    foreach name $modelfit::parameter_names {
        append text [format "%s = %.10g\n" $name [dict get $parameters $name]]
    }
    write_file $path $text
}

proc main {arguments} {
    global env root

    # Read the run's settings
    if {[llength $arguments] != 0} {
        error "usage: model.tcl, under signoff with SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST set"
    }
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER} {
        if {![info exists env($name)] || $env($name) eq ""} {
            error "$name is not set"
        }
    }
    set folder $env(SIGNOFF_DIR)
    set corner $env(SIGNOFF_CORNER)
    foreach path [list $folder $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST)] {
        if {![file exists $path]} {
            error "$path: not found"
        }
    }
    set osdi [file join $root build model molrodamp.osdi]
    if {![file exists $osdi]} {
        error "$osdi: not found (run make model)"
    }
    progress "corner $corner in $folder"
    cd $folder
    spice::settings $folder $osdi

    # Measure the transistors
    write_file transistors.sp [transistor_deck $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST)]
    run_deck $folder transistors.sp {sweep.txt sweep_x.txt closed.txt probe_voltage.txt probe_current.txt
        input.txt input_low.txt first.txt first_low.txt second_low.txt output.txt}
    progress "fitting the model"
    set fit [modelfit::derive $folder]
    set parameters [dict get $fit parameters]
    write_parameters model_parameters.txt $corner $parameters
    set voltage [modelfit::load probe_voltage.txt frequency {v(fb) v(aout)} 2]
    set current [modelfit::load probe_current.txt frequency {i(vprobe)} 2]
    set transistor_loop [modelfit::loop_at_centre $voltage $current]

    # Run the model in the fixture
    write_file model.sp [model_deck $parameters]
    run_deck $folder model.sp {model_closed.txt model_probe_voltage.txt model_probe_current.txt}
    set closed [modelfit::load model_closed.txt frequency {v(emf) v(rfin) v(aout) v(out)} 2]
    set centre $modelfit::band_centre
    set model_gain [modelfit::magnitude [modelfit::divide [modelfit::at $closed v(out) $centre] \
        [modelfit::at $closed v(emf) $centre]]]

    # Check the compiled model against the fit's own equations
    # A mismatch here means that model/molrodamp.va and modelfit::parts differ.
    set equations [modelfit::magnitude [modelfit::closed $parameters $centre]]
    if {abs(20.0 * log10($model_gain / $equations)) > 0.01} {
        error [format "the compiled model gives %.4f V/V and the fit's equations %.4f V/V at %g Hz" \
            $model_gain $equations $centre]
    }
    set voltage [modelfit::load model_probe_voltage.txt frequency {v(fb) v(aout)} 2]
    set current [modelfit::load model_probe_current.txt frequency {i(vprobe)} 2]
    set model_loop [modelfit::loop_at_centre $voltage $current]

    # Run two tones on the transistors and on the model
    write_file two_tone.sp [transistor_two_tone_deck $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST)]
    run_deck $folder two_tone.sp {two_tone.txt}
    set transistor_tones [measure_two_tone two_tone.txt]
    write_file model_two_tone.sp [model_two_tone_deck $parameters]
    run_deck $folder model_two_tone.sp {model_two_tone.txt}
    set model_tones [measure_two_tone model_two_tone.txt]

    # Print only once every figure exists
    report $fit $model_gain $transistor_loop $model_loop $transistor_tones $model_tones
    progress "done"
}

if {[catch {main $argv} message]} {
    puts stderr "model: $message"
    exit 1
}
