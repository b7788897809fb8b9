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

Hold test_en low. The sequencer keeps DUM and INJ low, so the plates of the test capacitor and the dummy that face their switches float and add only the switches' off capacitance to RFIN. The amplifier needs no trim. Its DC output level is set by the input device's Vgs and the feedback resistor and is given untrimmed in the tables below (0.58 to 0.68 V). Allow about 2.3 us after the supply ramp for OUT to settle within 20 mV.

Test mode
---------

Raise test_en with the antenna open. The sequencer raises DUM, which grounds a 3 pF dummy on RFIN in place of the antenna, then raises INJ after a break of 4 cycles, which connects the 1 pF test capacitor to TEST, and raises test_ready 150 cycles later (3 us at 50 MHz). Drive TEST with a 207 MHz tone and measure the test-mode gain Gt from the TEST pin's voltage to OUT. Lower test_en to leave. The sequencer drops test_ready and INJ at once and DUM 4 cycles later. OUT steps by 127 to 168 mV and is back within 1 mV of its normal level 0.35 to 0.57 us after test_ready falls (mode bench, extracted core).

The first entry after power-up drives OUT to about 1.4 V for a microsecond, because DUM grounds a plate that the supply ramp left charged. The settle count covers this with margin at every corner (the row mode_ready below). With a clock slower than 50 MHz the wait only grows.

A part has an antenna-path gain of 8 to 12 V/V at every test ratio from R_low to R_high when its test-mode gain lies within the limits below. scripts/tester_limits.py derives them from the corner and mismatch runs of the test ratio R (the test-mode gain over 0.25 times the antenna-path gain). It takes the lowest and highest R over the corners and widens each by a statistical guard band, three times the upper 95 % confidence bound on R's relative sigma under mismatch. That sigma comes from 30 mismatch samples at the corner of the highest ratio (the row test_ratio_mismatch_high), and its bound from the chi-square law with 29 degrees of freedom, 1.28 times the sample sigma. Where a mismatch sample was seen further out than the guard band, the script widens to that sample instead. It sets the limits to 2 R_high and 3 R_low, rounded inwards. doc/tester_limits.csv holds them, as the script wrote them.

.. list-table::
   :header-rows: 1

   * - figure
     - value
     - seen at
   * - R_low
     - 0.94122
     - ss_cold_reshigh (0.94177), less 0.00055 for mismatch
   * - R_high
     - 1.08126
     - slow_cold (1.08089), plus 0.00036 for mismatch
   * - test-mode gain Gt at 207 MHz
     - 2.163 to 2.823 V/V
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
     - 10.14
     - 8.53 (ff_hot_reslow) and 11.49 (ss_cold_reshigh)
   * - gain at 174 and 240 MHz against 207 MHz (dB)
     - within 2
     - +0.54, -0.55
     - +0.68, -0.68 (fast_hot)
   * - output noise, 174 to 240 MHz (nV/rtHz)
     - at most 22
     - 
     - 17.9 (slow)
   * - phase margin with the antenna (deg)
     - at least 45
     - 109.1
     - 100.9 (slow_cold)
   * - phase margin in test mode (deg)
     - at least 45
     - 109.0
     - 103.9 (slow_cold)
   * - IM3, two 10 mV tones at 200 and 210 MHz (dBc)
     - at most -50
     - 
     - -60.9 (slow)
   * - supply power (mW)
     - at most 20
     - 14.7
     - 
   * - test ratio
     - 0.9 to 1.1
     - 1.010
     - 0.942 (ss_cold_reshigh) and 1.081 (slow_cold)
   * - test ratio after test_ready, mode bench
     - 0.9 to 1.1
     - 1.009
     - 0.941 (ss_cold_reshigh) and 1.079 (slow_cold)
   * - margin from OUT settling to test_ready (us)
     - at least 0
     - 1.70
     - 1.30 (ff_hot_high)
   * - transient gain of a 20 mV tone (V/V)
     - 8 to 12
     - 10.11
     - 8.49 (ff_hot_reslow) and 11.44 (ss_cold_reshigh)
   * - start-up, OUT within 20 mV (us)
     - at most 20
     - 1.89
     - 2.29 (ff_hot_high)
   * - gain under mismatch, 10 seeds (V/V)
     - 8 to 12
     - 9.92 to 10.32
     - 8.35 to 8.69 (ff_hot_reslow)
   * - gain's sigma over mean, 10 seeds at tt
     - at most 0.015
     - 0.0125
     - 
   * - test ratio under mismatch, 10 seeds at tt
     - 0.9 to 1.1
     - 1.0094 to 1.0104
     - 
   * - model gain against the transistors at 207 MHz (dB)
     - within 0.5
     - +0.018
     - +0.031 (ff_hot_high)
   * - model loop phase against the transistors at 207 MHz (deg)
     - within 3
     - -0.78
     - -0.95 (ff_hot_high)
   * - sequencer bench failures and unknown outputs
     - 0
     - 0 and 0
     - 
   * - sequencer slack, setup and hold at the flow's slow and fast corners (ns)
     - at least 0
     - 
     - 14.41 and 0.31 (slow), 15.47 and 0.15 (fast)

The second-order products have no limit. The same two-tone run at slow gives a 10 MHz difference tone of -25.3 dBc, a sum tone at 410 MHz of -31.4 dBc and second harmonics at 400 and 420 MHz of -37.5 and -37.4 dBc at OUT. They lie outside the band but take part of the ADC's range.

The schematic core carries no wiring, so its gain is 8 to 11 % higher than the extracted core's and it passes 12 V/V at ss_cold_low and ss_cold_reshigh. It is given only for comparison (``signoff sim signoff/molrodamp.toml ac test --schematic --samples 0``). The model column comes from the model bench, which fits the model at each corner to that corner's extracted core.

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
     - 11.12
     - 10.14
     - 10.16
     - +0.018
     - 1.009
     - 1.010
   * - slow
     - 10.20
     - 9.42
     - 9.45
     - +0.021
     - 1.077
     - 1.073
   * - fast
     - 11.86
     - 10.65
     - 10.67
     - +0.016
     - 0.942
     - 0.946
   * - slow_cold
     - 10.98
     - 10.18
     - 10.20
     - +0.015
     - 1.084
     - 1.081
   * - fast_hot
     - 10.45
     - 9.31
     - 9.33
     - +0.022
     - 0.949
     - 0.954
   * - ff_hot_high
     - 9.68
     - 8.89
     - 8.92
     - +0.031
     - 1.075
     - 1.071
   * - ss_cold_low
     - 12.20
     - 10.99
     - 11.01
     - +0.013
     - 0.942
     - 0.947
   * - ff_hot_reslow
     - 9.38
     - 8.53
     - 8.55
     - +0.024
     - 1.071
     - 1.068
   * - ss_cold_reshigh
     - 12.64
     - 11.49
     - 11.51
     - +0.015
     - 0.937
     - 0.942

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
     - +0.54
     - -0.55
     - 109.1
     - 109.0
     - 0.631
     - 1.009
     - 1.70
   * - slow
     - +0.52
     - -0.53
     - 103.6
     - 106.9
     - 0.632
     - 1.072
     - 1.57
   * - fast
     - +0.57
     - -0.58
     - 116.6
     - 112.5
     - 0.636
     - 0.945
     - 1.89
   * - slow_cold
     - +0.45
     - -0.46
     - 100.9
     - 103.9
     - 0.644
     - 1.079
     - 1.67
   * - fast_hot
     - +0.68
     - -0.68
     - 124.3
     - 119.0
     - 0.618
     - 0.955
     - 1.76
   * - ff_hot_high
     - +0.53
     - -0.55
     - 108.9
     - 112.5
     - 0.576
     - 1.073
     - 1.30
   * - ss_cold_low
     - +0.59
     - -0.60
     - 111.7
     - 108.2
     - 0.684
     - 0.944
     - 2.01
   * - ff_hot_reslow
     - +0.55
     - -0.57
     - 112.6
     - 116.4
     - 0.618
     - 1.068
     - 1.65
   * - ss_cold_reshigh
     - +0.57
     - -0.58
     - 108.7
     - 105.5
     - 0.644
     - 0.941
     - 1.71

.. corner tables end

Out-of-band behaviour
---------------------

The amplifier has no band-limit mode. Above the band its gain falls only with the forward amplifier's own roll-off, about 4 to 5 dB down at 470 MHz and 11 to 14 dB down at 900 MHz, so a strong signal outside the band reaches OUT with little loss. The design notes explain why a resistor in series with the antenna cannot help at this loop gain. The figures below have no limit. They come from ``signoff sim signoff/molrodamp.toml BENCH --corner CORNER --samples 0`` on the extracted core, one bench at one corner a run, at all nine corners. The ac bench's come from ``make plots`` at commit 842a532, and the oob and supply benches' from commit 118925f.

.. list-table::
   :header-rows: 1

   * - figure
     - bench
     - tt
     - slow
     - fast_hot
     - nine corners
   * - gain at 100 MHz against 207 MHz (dB)
     - ac
     - +1.61
     - +1.56
     - +2.07
     - +1.33 (slow_cold) to +2.07 (fast_hot)
   * - gain at 470 MHz against 207 MHz (dB)
     - ac
     - -4.38
     - -4.42
     - -5.33
     - -3.81 (slow_cold) to -5.33 (fast_hot)
   * - gain at 900 MHz against 207 MHz (dB)
     - ac
     - -12.46
     - -13.66
     - -14.08
     - -11.47 (slow_cold) to -14.08 (fast_hot)
   * - product at 210 MHz (640 - 430 MHz) against a 10 mV tone at 207 MHz (dB)
     - oob
     - -19.45
     - -19.75
     - -20.93
     - -18.89 (ss_cold_low) to -21.08 (ff_hot_high)
   * - product at 220 MHz (2 x 430 - 640 MHz) against a 10 mV tone at 207 MHz (dB)
     - oob
     - -42.38
     - -43.60
     - -44.65
     - -41.29 (fast) to -45.77 (ff_hot_high)
   * - gain from the supply source to OUT at 207 MHz (V/V)
     - supply
     - 0.172
     - 0.200
     - 0.188
     - 0.157 (fast) to 0.220 (ss_cold_reshigh)

The oob bench drives two 10 mV tones at 430 and 640 MHz from the antenna EMF and measures OUT over a coherent window from 50 to 150 ns after the operating point (scripts/oob.tcl). Each product is given against the output of a single 10 mV tone at 207 MHz, which the same deck takes from its ac gain at 207 MHz. The second-order product at 210 MHz is the one to plan for. At about -20 dB, two 10 mV interferers at 430 and 640 MHz put as much into the band as a 1 mV signal at 210 MHz. In the printed spectrum at tt the bins next to both products lie near -62 dB, so the settling from the operating point moves them by less than 1 dB.

The supply bench drives the supply source behind the fixture's 0.2 ohm with the antenna connected and its EMF at zero. The extraction holds capacitance only, so the core's rails are ideal in it, and the figure leaves out their resistance.

Model
-----

model/molrodamp.va describes the loop with the input stage's transconductance and its second- and third-order terms, its input capacitance, the first stage's gain and the pole at node x, the second stage into AOUT's resistance and capacitance, Cf, Rf, Rz and the load, and an excess-phase term. The model bench measures every parameter on the extracted core at the corner it is given and fits the excess phase to the forward gain at 174, 207 and 240 MHz. The architecture page gives the equations and how each parameter is measured.

The model's gain at 207 MHz follows the transistors within 0.04 dB and its loop phase within 1 degree at every corner (columns in the tables above). Its distortion is less exact. The bench also runs the im3 bench's two 10 mV tones on both, and the model's 10 MHz difference tone agrees within 0.5 dB at every corner, but its IM3 lies between 2.3 dB above and 6.1 dB below the transistors' (-67.0 against -60.9 dBc at slow). The design notes give what is left out.

``make records`` uses the model at the slow corner for what CI cannot hold, IM3 against input level and a long two-tone spectrum. doc/records/model_slow.rst holds the results with the command that made them. Read its IM3 for the slope against level, which is third order from 1 to 10 mV a tone, not for the level, which is about 6 dB better than the transistors'.

Plots
-----

``make plots`` draws these from runs of the extracted core (scripts/plots.tcl, which needs gnuplot). Each title names its bench, its corner and the commit it was drawn from. The gain curves come from the ac bench at every corner, in V/V over the band and in dB from 10 MHz to 3 GHz, the noise density from the noise bench at slow over the band it sweeps, the spectrum from the im3 bench's waveform at slow and the loop gain from the stab bench at tt in both modes.

In the two-tone spectrum the 10 MHz difference tone and the second-order products at 400 to 420 MHz stand well above the third-order products at 190 and 220 MHz. The bins between them fall from about -53 dBc at 20 MHz roughly as 1/f. The tones start at the operating point, as the specification's test asks, and the DC loop's own settling from that start leaks into the window. A copy of the im3 deck run once for 1.1 us at slow outside CI gave -62.3 dBc of IM3 measured from 1 us, against -60.9 dBc in the specification's window.

.. image:: gain_corners.png

.. image:: gain_wideband.png

.. image:: noise_density.png

.. image:: two_tone_spectrum.png

.. image:: loop_gain.png

Power and area
--------------

The amplifier takes 14.7 mW at tt and 1.8 V (8.17 mA), most of it in the input stage (3.6 mA), its x load (1.4 mA) and the second stage's tail (2.7 mA). The drawn core is 349 x 122 um (42,686 um2). The bias block and the test path are not drawn. The sequencer synthesises to 80 cells (861 um2) on sky130hd.

.. image:: molrodamp_core_layout.png

What is not met
---------------

The stretch row for noise (16 nV/rtHz) is missed at 17.9 nV/rtHz. The stretch row for IM3 (-60 dBc) is met at -60.9 dBc. The design's own goal of a test ratio of 0.93 to 1.07, which leaves room inside the specification's 0.9 to 1.1, is missed at the corners with res and cap high (up to 1.081) after three recorded attempts. signoff/pending lists both with their reasons, and the design notes give the attempts.
