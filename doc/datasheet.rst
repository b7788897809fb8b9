molrodamp datasheet
===================

molrodamp is an active-antenna preamplifier for a DAB Band III receiver (174 to 240 MHz) on SKY130. You connect a short rod antenna to RFIN and the chip's RF ADC to OUT. The amplifier gives a gain of about 10 V/V (20 dB) from the antenna's open-circuit voltage to the ADC pin, flat within 0.7 dB over the band, with low noise density at the ADC pin. It is a capacitive-feedback charge amplifier. The antenna's own 4 pF against a 0.2 pF MIM feedback capacitor sets the gain, and a 200 ohm phantom-zero resistor between the amplifier and the ADC's 1 pF keeps the loop stable. A test mode lets a production tester check the gain without an antenna, and a small sequencer switches it.

Every figure in this datasheet comes from a named run of the project's sign-off tool. It says whether the core was simulated from its schematic or from its extracted layout, or whether the figure comes from the Verilog-A model. The bias block and the test path are always schematics.

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - function
   * - VDD, VSS
     - supply
     - 1.75 to 1.85 V
   * - IREF
     - input
     - 0.1 mA reference current sunk from VDD into the pin
   * - RFIN
     - input
     - rod antenna, about 4 pF in series with 4 ohm
   * - OUT
     - output
     - RF ADC input, 1 pF, 0.5 Vpp full scale
   * - TEST
     - input
     - tester's signal at 0 V DC, used only in test mode
   * - DUM, INJ
     - input
     - test-mode switches, 1.8 V logic, driven by the sequencer

The sequencer molrodamp_ctrl (rtl/molrodamp_ctrl.sv) drives DUM and INJ.

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - function
   * - clk
     - input
     - clock up to 50 MHz
   * - rst_n
     - input
     - asynchronous reset, active low
   * - test_en
     - input
     - asks for test mode, synchronised inside
   * - dum, inj
     - output
     - to DUM and INJ
   * - test_ready
     - output
     - high once the amplifier has settled in test mode

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - condition
     - value
   * - supply
     - 1.75 to 1.85 V
   * - temperature
     - 0 to 70 C
   * - reference current
     - 0.1 mA
   * - antenna
     - 4 pF in series with 4 ohm, up to 20 mV peak open-circuit
   * - load
     - 1 pF
   * - process
     - SKY130, every corner of MOS, resistor and MIM

Normal operation
----------------

Hold test_en low. The sequencer keeps DUM and INJ low, so the plates of the test capacitor and the dummy that face their switches float and add only the switches' off capacitance to RFIN. The amplifier needs no trim. Its DC output level is set by the input device's Vgs and the feedback resistor and is given untrimmed in the tables below (0.55 to 0.67 V). Allow about 2.3 us after the supply ramp for OUT to settle within 20 mV.

Test mode
---------

Raise test_en with the antenna open. The sequencer raises DUM, which grounds a 3 pF dummy on RFIN in place of the antenna, then raises INJ after a break of 4 cycles, which connects the 1 pF test capacitor to TEST, and raises test_ready 150 cycles later (3 us at 50 MHz). Drive TEST with a 207 MHz tone and measure the test-mode gain Gt from the TEST pin's voltage to OUT. Lower test_en to leave. The sequencer drops test_ready and INJ at once and DUM 4 cycles later. OUT steps by 130 to 171 mV and is back within 1 mV of its normal level 0.34 to 0.56 us after test_ready falls (mode bench, extracted core).

The first entry after power-up drives OUT to about 1.4 V for a microsecond, because DUM grounds a plate that the supply ramp left charged. The settle count covers this with margin at every corner (the row mode_ready below). With a clock slower than 50 MHz the wait only grows.

A part has an antenna-path gain of 8 to 12 V/V at every test ratio from R_low to R_high when its test-mode gain lies within the limits below. scripts/tester_limits.py derives them from the corner and mismatch runs of the test ratio R (the test-mode gain over 0.25 times the antenna-path gain). It takes the lowest and highest R over the corners and widens each by a statistical guard band, three times the upper 95 % confidence bound on R's relative sigma under mismatch. That sigma comes from 30 mismatch samples at the corner of the highest ratio (the row test_ratio_mismatch_high), and its bound from the chi-square law with 29 degrees of freedom, 1.28 times the sample sigma. Where a mismatch sample was seen further out than the guard band, the script widens to that sample instead. It sets the limits to 2 R_high and 3 R_low, rounded inwards. doc/tester_limits.csv holds them, as the script wrote them.

.. list-table::
   :header-rows: 1

   * - figure
     - value
     - seen at
   * - R_low
     - 0.94129
     - ss_cold_reshigh (0.94319), less 0.00190 for mismatch
   * - R_high
     - 1.08208
     - slow_cold (1.07990), plus 0.00218 for mismatch
   * - relative sigma of R under mismatch
     - 0.000525, bounded at 0.000672
     - 30 samples at slow_cold
   * - test-mode gain Gt at 207 MHz
     - 2.165 to 2.823 V/V
     - 

Results
-------

The figures below come from ``signoff run signoff/molrodamp.toml`` in the clean clone that ``.ci/run`` tested, with the core extracted, unless a line says otherwise. The sequencer's figures come from its Icarus benches and from its routed layout in the stock OpenROAD flow, whose slow corner is ss, 100 C, 1.60 V and whose fast corner is ff, -40 C, 1.95 V. The corners are those of the specification, tt (1.8 V, 27 C), slow (ss, 1.75 V, 70 C, res and cap high), fast (ff, 1.85 V, 0 C, res and cap low) and slow_cold (ss, 1.75 V, 0 C, res and cap high), and five crossings that the project adds, all at 1.75 V. These are fast_hot (ff, 70 C, res and cap low), ff_hot_high (ff, 70 C, res and cap high), ss_cold_low (ss, 0 C, res and cap low), ff_hot_reslow (ff, 70 C, res low, cap high) and ss_cold_reshigh (ss, 0 C, res high, cap low).

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - tt
     - worst, and where
   * - gain at 207 MHz (V/V)
     - 8 to 12
     - 10.04
     - 8.39 (ff_hot_reslow) and 11.39 (ss_cold_reshigh)
   * - gain at 174 and 240 MHz against 207 MHz (dB)
     - within 2
     - +0.59, -0.59
     - +0.73, -0.72 (fast_hot)
   * - output noise, 174 to 240 MHz (nV/rtHz)
     - at most 22 (stretch 16)
     - 
     - 15.97 (slow)
   * - phase margin with the antenna (deg)
     - at least 45
     - 110.5
     - 102.5 (slow_cold)
   * - phase margin in test mode (deg)
     - at least 45
     - 110.5
     - 105.5 (slow_cold)
   * - phase margin of the bias block's VBPC loop (deg)
     - at least 45
     - 98.4
     - 98.4 (tt)
   * - IM3, two 10 mV tones at 200 and 210 MHz (dBc)
     - at most -50 (stretch -60)
     - 
     - -63.8 (slow)
   * - supply power (mW)
     - at most 20
     - 17.8
     - 
   * - test ratio
     - 0.9 to 1.1
     - 1.010
     - 0.943 (ss_cold_reshigh) and 1.080 (slow_cold)
   * - test ratio after test_ready, mode bench
     - 0.9 to 1.1
     - 1.009
     - 0.941 (ss_cold_reshigh) and 1.078 (slow_cold)
   * - margin from OUT settling to test_ready (us)
     - at least 0
     - 1.69
     - 1.35 (ff_hot_high)
   * - transient gain of a 20 mV tone (V/V)
     - 8 to 12
     - 10.01
     - 8.36 (ff_hot_reslow) and 11.35 (ss_cold_reshigh)
   * - start-up, OUT within 20 mV (us)
     - at most 20
     - 1.90
     - 2.28 (ff_hot_high)
   * - gain under mismatch, 10 seeds (V/V)
     - 8 to 12
     - 9.80 to 10.13
     - 8.20 to 8.49 (ff_hot_reslow)
   * - gain's sigma over mean, 10 seeds at tt
     - at most 0.015
     - 0.0110
     - 
   * - test ratio under mismatch, 10 seeds at tt
     - 0.9 to 1.1
     - 1.0101 to 1.0106
     - 
   * - test ratio under mismatch, 30 seeds at slow_cold
     - 0.9 to 1.1
     - 
     - 1.0785 to 1.0806
   * - model gain against the transistors at 207 MHz (dB)
     - within 0.5
     - +0.015
     - +0.027 (ff_hot_high)
   * - model loop phase against the transistors at 207 MHz (deg)
     - within 3
     - -0.74
     - -0.90 (ff_hot_high)
   * - sequencer bench failures and unknown outputs
     - 0
     - 0 and 0
     - 
   * - sequencer slack, setup and hold at the flow's slow and fast corners (ns)
     - at least 0
     - 
     - 14.41 and 0.31 (slow), 15.47 and 0.15 (fast)

The second-order products have no limit. The same two-tone run at slow gives a 10 MHz difference tone of -25.6 dBc, a sum tone at 410 MHz of -32.3 dBc and second harmonics at 400 and 420 MHz of -38.4 and -38.3 dBc at OUT. They lie outside the band but take part of the ADC's range.

The noise bench also gives each device group's share of the output noise at slow (scripts/noise_groups.tcl, which sums every generator's power by the nets of the core's devices). The groups add as powers to the total.

.. list-table::
   :header-rows: 1

   * - group
     - output noise at slow (nV/rtHz)
     - share of the power
   * - input device
     - 11.37
     - 51 %
   * - mirror, with its source resistors
     - 5.94
     - 14 %
   * - pair
     - 5.45
     - 12 %
   * - x load, with its degeneration
     - 4.99
     - 10 %
   * - source units and their cascodes
     - 4.90
     - 9 %
   * - antenna's 4 ohm
     - 2.57
     - 3 %
   * - Rz
     - 1.56
     - 1 %
   * - tail
     - 1.14
     - 0.5 %
   * - bias lines
     - 0.80
     - 0.3 %
   * - Rf and its pull-up
     - 0.69
     - 0.2 %
   * - the rest (input cascode, replica, VREF filter, test path, fixture)
     - 0.82
     - 0.3 %
   * - total
     - 15.97
     - 

The schematic core carries no wiring, so its gain is 9 to 11 % higher than the extracted core's and it passes 12 V/V at ss_cold_low and ss_cold_reshigh. It is given only for comparison (``signoff sim signoff/molrodamp.toml ac test --schematic --samples 0``). The model column comes from the model bench, which fits the model at each corner to that corner's extracted core.

.. corner tables begin

The tables below were generated by scripts/corner_table.tcl (``make datasheet``) from the runs of ``signoff sim signoff/molrodamp.toml ac test --schematic --samples 0`` in build/signoff/schematic/spec for the schematic core and of ``signoff run signoff/molrodamp.toml`` in build/signoff/molrodamp/spec for the extracted core and the model. Do not edit them by hand.

Gain at 207 MHz and test ratio
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - corner
     - gain, schematic (V/V)
     - gain, extracted (V/V)
     - gain, model (V/V)
     - model error (dB)
     - test ratio, schematic
     - test ratio, extracted
   * - tt
     - 11.06
     - 10.04
     - 10.05
     - +0.015
     - 1.009
     - 1.010
   * - slow
     - 10.11
     - 9.30
     - 9.32
     - +0.018
     - 1.076
     - 1.072
   * - fast
     - 11.81
     - 10.54
     - 10.56
     - +0.014
     - 0.943
     - 0.947
   * - slow_cold
     - 10.95
     - 10.13
     - 10.14
     - +0.013
     - 1.083
     - 1.080
   * - fast_hot
     - 10.33
     - 9.14
     - 9.16
     - +0.018
     - 0.950
     - 0.954
   * - ff_hot_high
     - 9.63
     - 8.79
     - 8.82
     - +0.026
     - 1.074
     - 1.070
   * - ss_cold_low
     - 12.03
     - 10.79
     - 10.80
     - +0.011
     - 0.944
     - 0.948
   * - ff_hot_reslow
     - 9.29
     - 8.39
     - 8.41
     - +0.020
     - 1.071
     - 1.067
   * - ss_cold_reshigh
     - 12.57
     - 11.39
     - 11.41
     - +0.013
     - 0.939
     - 0.943

Extracted core
~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - corner
     - flatness at 174 MHz (dB)
     - flatness at 240 MHz (dB)
     - phase margin, antenna (deg)
     - phase margin, test (deg)
     - OUT DC level (V)
     - test ratio after test_ready
     - test_ready margin (us)
   * - tt
     - +0.59
     - -0.59
     - 110.5
     - 110.5
     - 0.614
     - 1.009
     - 1.69
   * - slow
     - +0.57
     - -0.58
     - 105.4
     - 108.5
     - 0.617
     - 1.070
     - 1.60
   * - fast
     - +0.62
     - -0.62
     - 117.7
     - 113.8
     - 0.620
     - 0.946
     - 1.90
   * - slow_cold
     - +0.49
     - -0.50
     - 102.5
     - 105.5
     - 0.625
     - 1.078
     - 1.70
   * - fast_hot
     - +0.73
     - -0.72
     - 125.2
     - 120.2
     - 0.606
     - 0.955
     - 1.76
   * - ff_hot_high
     - +0.60
     - -0.61
     - 109.8
     - 113.1
     - 0.554
     - 1.073
     - 1.35
   * - ss_cold_low
     - +0.64
     - -0.64
     - 113.8
     - 110.3
     - 0.674
     - 0.944
     - 2.00
   * - ff_hot_reslow
     - +0.61
     - -0.62
     - 114.1
     - 117.7
     - 0.606
     - 1.067
     - 1.68
   * - ss_cold_reshigh
     - +0.61
     - -0.62
     - 110.0
     - 107.0
     - 0.625
     - 0.941
     - 1.69

Out-of-band behaviour
~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - corner
     - 100 MHz against 207 MHz (dB)
     - 470 MHz against 207 MHz (dB)
     - 900 MHz against 207 MHz (dB)
     - product at 210 MHz (dB)
     - product at 220 MHz (dB)
     - supply to OUT at 207 MHz (V/V)
   * - tt
     - +1.78
     - -4.51
     - -12.17
     - -20.1
     - -43.2
     - 0.154
   * - slow
     - +1.74
     - -4.54
     - -13.28
     - -20.4
     - -44.5
     - 0.179
   * - fast
     - +1.87
     - -4.63
     - -11.65
     - -19.9
     - -42.1
     - 0.140
   * - slow_cold
     - +1.47
     - -3.99
     - -11.42
     - -19.6
     - -43.9
     - 0.187
   * - fast_hot
     - +2.27
     - -5.34
     - -13.47
     - -21.8
     - -46.1
     - 0.164
   * - ff_hot_high
     - +1.81
     - -4.83
     - -13.48
     - -22.7
     - -47.6
     - 0.166
   * - ss_cold_low
     - +1.95
     - -4.73
     - -12.02
     - -19.5
     - -42.3
     - 0.189
   * - ff_hot_reslow
     - +1.85
     - -4.78
     - -12.76
     - -21.5
     - -45.6
     - 0.152
   * - ss_cold_reshigh
     - +1.87
     - -4.67
     - -12.45
     - -19.6
     - -43.5
     - 0.208

.. corner tables end

Out-of-band behaviour
---------------------

The amplifier has no band-limit mode. Above the band its gain falls only with the forward amplifier's own roll-off, 4.0 to 5.3 dB down at 470 MHz and 11.4 to 13.5 dB down at 900 MHz over the nine corners, so a strong signal outside the band reaches OUT with little loss. At 100 MHz, in the FM band, the gain is 1.5 to 2.3 dB above its value at 207 MHz. The design notes explain why a resistor in series with the antenna cannot help at this loop gain. These figures have no limit. The table Out-of-band behaviour above gives them at every corner, from the ac, oob and supply benches of the same ``signoff run``, and the wideband plot below shows the gain from 10 MHz to 3 GHz.

The oob bench drives two 10 mV tones at 430 and 640 MHz from the antenna EMF and measures OUT over a coherent window from 50 to 150 ns after the operating point (scripts/oob.tcl). Each product is given against the output of a single 10 mV tone at 207 MHz, which the same deck takes from its ac gain at 207 MHz. The second-order product at 210 MHz is the one to plan for. At 19.5 to 22.7 dB under the reference, two 10 mV interferers at 430 and 640 MHz put about as much into the band as a 1 mV signal at 210 MHz. In a spectrum printed once at tt on an earlier core the bins next to both products lay near -62 dB, so the settling from the operating point moves them by less than 1 dB.

The supply bench drives the supply source behind the fixture's 0.2 ohm with the antenna connected and its EMF at zero. The extraction holds capacitance only, so the core's rails are ideal in it, and the figure leaves out their resistance.

Model
-----

model/molrodamp.va describes the loop with the input stage's transconductance and its second- and third-order terms, its input capacitance, the first stage's gain and the pole at node x, the second stage into AOUT's resistance and capacitance, Cf, Rf, Rz and the load, and an excess-phase term. The model bench measures every parameter on the extracted core at the corner it is given and fits the excess phase to the forward gain at 174, 207 and 240 MHz. The architecture page gives the equations and how each parameter is measured.

The model's gain at 207 MHz follows the transistors within 0.03 dB and its loop phase within 1 degree at every corner (columns in the tables above). Its distortion is less exact. The bench also runs the im3 bench's two 10 mV tones on both, and the model's 10 MHz difference tone agrees within 0.7 dB at every corner, but its IM3 lies between 3.9 dB above and 5.3 dB below the transistors' (-67.8 against -63.8 dBc at slow, from ``signoff sim signoff/molrodamp.toml model`` at each corner). The design notes give what is left out.

``make records`` uses the model at the slow corner for what CI cannot hold, IM3 against input level and a long two-tone spectrum. doc/records/model_slow.rst holds the results with the command that made them. Read its IM3 for the slope against level, which is third order from 1 to 10 mV a tone, not for the level, which is about 5 dB better than the transistors'.

Plots
-----

``make plots`` draws these from runs of the extracted core (scripts/plots.tcl, which needs gnuplot). Each title names its bench, its corner and the commit it was drawn from. The gain curves come from the ac bench at every corner, in V/V over the band and in dB from 10 MHz to 3 GHz, the noise density from the noise bench at slow over the band it sweeps, the spectrum from the im3 bench's waveform at slow and the loop gain from the stab bench at tt in both modes.

In the two-tone spectrum the 10 MHz difference tone and the second-order products at 400 to 420 MHz stand well above the third-order products at 190 and 220 MHz. The bins between them fall from about -53 dBc at 20 MHz roughly as 1/f. The tones start at the operating point, as the specification's test asks, and the DC loop's own settling from that start leaks into the window. A copy of the im3 deck run once for 1.1 us at slow outside CI, on an earlier core, gave -62.3 dBc of IM3 measured from 1 us, against -60.9 dBc in the specification's window at the time. It was not run again on the present core.

.. image:: gain_corners.png

.. image:: gain_wideband.png

.. image:: noise_density.png

.. image:: two_tone_spectrum.png

.. image:: loop_gain.png

Power and area
--------------

The amplifier takes 17.8 mW at tt and 1.8 V (9.90 mA), most of it in the input stage (4.9 mA), its x load (1.7 mA) and the second stage's tail (2.7 mA). The drawn core is 349 x 122 um (42,686 um2). The bias block and the test path are not drawn. The sequencer synthesises to 80 cells (861 um2) on sky130hd.

.. image:: molrodamp_core_layout.png

What is not met
---------------

Both stretch rows are met, noise at 15.97 nV/rtHz against 16 and IM3 at -63.8 dBc against -60. The noise's margin is only 0.2 %, and capacitance added on RFIN later raises it. The design's own goal of a test ratio of 0.93 to 1.07, which leaves room inside the specification's 0.9 to 1.1, is missed at the corners with res and cap high (up to 1.080) after three recorded attempts. signoff/pending lists it with its reason, and the design notes give the attempts. The goal of 12 mW for the power in the plan is missed at 17.8 mW, the price of the lower noise. The limit of 20 mW holds. The unit that feeds the bias block's VBNC replica runs 5 mV under its Vdsat at slow, against the 50 mV of headroom the design asks, and signoff/pending lists it too.
