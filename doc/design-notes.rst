Design notes
============

Each note is a failure met while building the amplifier, with its cause and the fix. Figures are from the schematic, through ``signoff sim signoff/molrodamp.toml BENCH --corner CORNER`` or plain ngspice decks of the same circuit, unless a note says otherwise.

Loop gain too low in the first core
-----------------------------------

The first core gave a gain of 5.6 at tt, with \|L(207 MHz)\| of 0.48 at -62 degrees. The lvt pair at l=0.35 had an output resistance of only 1.1 kohm at 0.47 V of Vsd, so AOUT was resistive rather than integrating in the band. Longer pair devices (l=0.5), a higher first-stage gain and an output level about 0.1 V lower raised \|L\| to about 0.9 at tt, and the gain to 10.

IM3 of -49 dBc at slow
----------------------

With an undegenerated diode load on x and a 3 mA tail, IM3 at slow was -49 dBc against the -50 dBc limit and the -56 dBc budget. Node x swings about 25 mV per tone, and a diode at gm/Id of 13 then swings 30 to 40 % of its current. Runs with ideal parts located the cause. A linear load alone gave -52 dBc, a linear second stage alone gave -52 dBc, and both linear gave -67 dBc. The load's square law also put a 10 MHz difference tone of 10 mV (-20 dBc) on OUT, and an ideal 10 MHz trap on x alone improved IM3 by 5 dB. Adding 3 mA of tail current gained only 2 dB.

The fix degenerates the load (res_generic_po, now 24 ohm at 1.4 mA), which lowers its gm and the relative swing of its current, and repeats the degeneration in the replica as ten series units. The pair was widened to 900 um at 1.5 uA/um, which lowers its Vsg and raises its gm, and the mirror to 80 um. IM3 at slow is now -58.7 dBc, and between -55.2 and -61.4 dBc over the four corners. The tail could drop from 4 to 2.7 mA.

The price is tracking. A1 now follows the resistor corner in part, so \|L\| is 1.19 at slow_cold against 0.68 at fast, and the test ratio at slow_cold is 1.086, outside the 0.93 to 1.07 that the plan sets for the schematic (the specification's limit is 1.1). A lower loop gain moved it by only 0.5 %. This is left for the corner work.

Gain below the limit at the fast, hot, low-supply crossing
----------------------------------------------------------

At ff, 70 C and 1.75 V with res and cap low, the gain at 207 MHz was 7.46 V/V against the 8 V/V limit, with \|L\| at 0.46 there and 1.26 at slow_cold. The cap corner gives 1.28 of that spread through beta. The rest came from A1 and A2, which fall with temperature and at ff at fixed bias currents, and from the 49 ohm degeneration, which carried the resistor corner into A1.

Four changes mended it. VREF got 10 pF instead of 1.9 pF, which lets the pair's full transconductance reach AOUT. The degeneration went down to 24 ohm, which brings A1 back to about 3.9 and cuts the resistor corner's share. The input was widened to 560 um, and Cf went back to 0.22 pF. The gain there is now 8.34 V/V, and the crossing is kept as the project's corner fast_hot in signoff/molrodamp.toml.

Tail squeezed at slow_cold
--------------------------

With the degenerated load at 10 uA/um, x rose to 0.89 V at slow_cold and the pair's Vsg to 0.75 V, which left a 1.5 uA/um tail 0.10 V of Vsd against a Vdsat of 0.14 V. Widening the pair to 1.5 uA/um lowered its Vsg, and the tail now runs at 0.75 uA/um (four 900 um parts), with 0.22 V across it against a Vdsat of 0.11 V at slow_cold.

pfet_01v8 pair does not fit
---------------------------

pfet_01v8 has a threshold near 1 V at l=0.5 and 0.7 V at l=0.15, so at moderate density its Vsg leaves no room for a tail above x at 1.75 V. The pair uses pfet_01v8_lvt, with the wells on the tail node to remove the body effect.

Output level near 0.9 V
-----------------------

An Rf bias sink that lifts AOUT to 0.9 V leaves the pair's output device at its Vdsat at the top of a 0.2 V swing. The sink is replaced by a 0.4 uA pull-up (a long pfet on VBP), which puts AOUT about 0.14 V below the input's Vgs, near 0.63 V. Lowering it further to 0.59 V cut the mirror's headroom and IM3 got worse.

Noise just over the 16 nV/rtHz goal
-----------------------------------

Output noise at slow is 16.1 nV/rtHz, against the 16 nV/rtHz goal and stretch row. By the noise run's own breakdown, the input device gives about 11 nV/rtHz of it, a fifth of that power as flicker noise that the kit's model still shows at 200 MHz, and the source units and each mirror device about 5 each. A 55 um mirror met the goal (15.9 nV/rtHz) in an earlier version, but its higher Vgs squeezed the pair at the fast, hot, low-supply crossing, where IM3 rose to -53 dBc. The 80 um mirror was kept for the crossings.

Power above the 14 mW goal
--------------------------

Supply power at tt is 14.7 mW, against the 14 mW goal and the 20 mW limit. The degenerated load needs 1.4 mA to keep its relative swing small, and the input keeps 3.6 mA for noise. By hand, trimming the input to 3.2 mA would meet the goal for about 0.6 nV/rtHz more noise at slow. That was not run, and it is left open.

Devices wider than the model bins
---------------------------------

The kit's models bin by total width up to 1010 um, so a single 1680 um tail failed to load ("could not find a valid modelname"). Wide devices are split into repeated instances.

VBPC from a resistor level shift
--------------------------------

A resistor level shift could not hold both the slow corner and the fast, hot, low-supply crossing, which needed 0.15 to 0.22 V and 0.06 to 0.15 V of shift. VBPC now comes from a pair of source units run in triode at about 80 % of their saturated current, so it tracks the units' Vdsat.

Simulator hazards
-----------------

In ngspice 45 a B source's ``v(x)^3`` gives \|x\|^3, so a cubic term written that way produces no IM3 at all. Write ``v(x)*v(x)*v(x)``.

A switch's on-resistance read as 1/gds is about 15 % low, because the kit adds source and drain resistance outside gds. The test path's switch resistances were measured by forcing a current.

Tcl's expr reads a number with a leading zero as octal. The waveform reader converts each field with scan, and a test covers it.

Gain below the limit at ff with res and cap high
------------------------------------------------

The first cut gave 7.96 V/V at ff, 1.75 V and 70 C with res and cap high, and 11.53 V/V with a test ratio of 0.940 at ss, 1.75 V and 0 C with res and cap low. The cap corner alone spreads Cant/Cf by 1.29, and a loop gain near unity returns only about half of that. The rest of the spread came from process. Probe runs that print A1 and A2 at 207 MHz at eleven corners showed A1 at 3.7 at ff and 4.3 at ss with the ratio of the two devices' gm the same at both. The input device at l=0.15 had an output conductance of 8.1 mS at ff against 3.2 mS at ss, and the x load 1.5 mS against 0.7 mS. Both shunted node x, and the input's also lost part of its current into the cascode's source.

The fix lengthens the input, the load and the replica to l=0.25 and raises the input's Vds from 0.28 V to 0.41 V (the VBNC replica's shift resistor). Over fifteen corners, the locked four, the three project corners and eight crossings run once outside CI, the gain then spans 8.94 to 11.32 V/V (a ratio of 1.27) where it spanned 7.84 to 11.39 (1.45) before. The price is noise: the longer input adds gate capacitance, and the noise at slow rose from 16.1 to 17.7 nV/rtHz.

These attempts on the schematic came first. The first row was run at the configuration's seven corners, the second at five of them (tt, slow_cold, fast_hot and the two crossings that failed), and the rest at all fifteen, through a copy of the configuration with the crossings added as corners:

========================================================  ================  ======
degeneration and input                                    gain (V/V)        ratio
========================================================  ================  ======
res_generic_po, 24 ohm, first cut                         7.96 to 11.53     1.45
triode nfet units, gate on VDD                            8.67 to 12.80     1.48
triode nfet units, gate on x, l=0.5                       8.36 to 12.16     1.45
res_high_po units, 24 ohm                                 7.84 to 11.39     1.45
the same, input Vds 0.41 V                                8.04 to 11.51     1.43
the same, input l=0.25                                    8.35 to 10.56     1.27
the same, load and replica l=0.25 (built)                 8.94 to 11.32     1.27
========================================================  ================  ======

Degeneration that could not be drawn
------------------------------------

The first cut degenerated the x load with a 2 x 1 um res_generic_po. That is shorter than the generator's 1.65 um minimum, its model has no term for its two poly contacts (152 ohm each in the extraction rules), and its mismatch sigma is 8.5 %. Under 10 seeds at tt the gain spanned 9.61 to 10.83 V/V (sigma 4.8 %). The degeneration is now ten res_high_po_5p73 units of 237 ohm in parallel, and the replica has one unit of the same size. Their heads are in the model, and each unit's area (5.73 x 2.9 um) brings the gain's sigma under mismatch to 1.1 % at tt (10 seeds, ``signoff run``, row gain_207_sigma). A triode nfet of the load's kind was tried first and matches better still, but its resistance follows process against the input's gm and gave the wider spread in the table above. A poly unit's resistance follows the res corner. Where the res corner goes with the cap corner, it raises A1 where a high MIM lowers Cant/Cf. Where they go apart the gain moves the other way. With Cf at 10 x 9.5 um the extracted core gave 8.66 V/V at ff, 1.75 V and 70 C with res low and cap high, and 11.69 V/V at ss, 1.75 V and 0 C with res high and cap low (``signoff sim signoff/molrodamp.toml ac``). Both are now project corners (ff_hot_reslow and ss_cold_reshigh), and Cf at 10 x 9.9 um centres the gain between them at 8.53 and 11.49 V/V (``signoff run``).

Test ratio outside the schematic target at the cap-high corners
---------------------------------------------------------------

The plan asks for a test ratio of 0.93 to 1.07 on the schematic, inside the specification's limit of 0.9 to 1.1. The ratio sits near 1.08 at every corner with res and cap high and near 0.94 at every corner with res and cap low. A 1 pF MIM moves by +12.4 % and -11.8 % over the cap corners, and the test mode's feedback factor moves against it by about 8 %, which the loop returns with the factor Re(1/(1+L)). Three attempts were run over the fifteen corners:

==============================================================  ================
attempt                                                         ratio
==============================================================  ================
first cut (\|L\| 0.88 at tt)                                     0.949 to 1.086
input and load at l=0.25 (built, \|L\| 0.88 at tt)               0.939 to 1.087
tail cut to 2 mA (\|L\| 0.74 at tt)                              0.947 to 1.082
x load widened to 250 um (\|L\| 1.02 at slow_cold)               0.944 to 1.084
==============================================================  ================

A lower loop gain barely moves the ratio, because its phase at 207 MHz moves later with it and Re(1/(1+L)) stays near 0.55. The 2 mA tail would also break the plan's rule of at least 2.5 mA for IM3. The target is missed on the schematic, with a best of 1.082, while the specification's limit holds at every corner. The ratio's spread (1.087 over 0.939, or 1.158) is just wider than the target's 1.07 over 0.93 (1.151), so no centring alone can meet it either.

Gain lost to the drawn core's wiring
------------------------------------

The first extraction of the drawn core, with Cf at 10 x 11 um, gave 8.50 to 10.53 V/V over the seven corners, against 8.94 to 11.32 V/V on the schematic, and 8.35 V/V for the lowest of ten mismatch seeds at ff_hot_high. ``signoff extract`` showed 532 fF of wiring on node x, most of it between the interleaved columns of the input array (119 fF to s1, 99 fF to p1) and the pair's fingers (105 fF to t). AOUT carries 248 fF, 154 fF of it to t in the pair's corridors. RFIN carries 118 fF, and 10.6 fF of that lies across Cf's own plates, which the MIM model leaves out, so Cf grows by about 5 %. Cf was trimmed to 10 x 9.5 um on the extracted netlist, which gave 9.04 to 11.17 V/V over those seven corners, and later to 10 x 9.9 um for the two corners with res and cap apart (see the next notes). The schematic now carries no wiring and gives 9.87 to 12.43 V/V, so it passes the 12 V/V limit at fast and ss_cold_low, and it is kept only for comparison.

Moves of more than 2 % between the schematic and the extracted core
--------------------------------------------------------------------

Every figure here is from ``signoff run signoff/molrodamp.toml`` on the extracted core against ``signoff sim ... --schematic`` with the same Cf. The gain falls by 8 to 11 % at every corner and the transient gains with it, for the wiring above. The loop gain at 207 MHz falls by about 13 % at tt, and so the phase margins move by up to 2.3 degrees. Noise at slow falls from 19.1 to 18.2 nV/rtHz with the gain. IM3 at slow improves from -57.7 to -60.5 dBc, with the fundamental at OUT 8 % smaller. The flatness at both band edges grows by 0.01 to 0.06 dB. The test ratio and the start-up time move by less than 1 % and 2 %.

Start-up bench too slow on the extracted core
---------------------------------------------

Magic writes each finger as a device of its own, 1301 MOS devices against 96 instances in the schematic. The start-up bench runs 4.2 us at a 20 ps step, and on that netlist it took about 20 minutes of one core at each corner, while a coarser step did not help because the step is set by the circuit. The build now merges the fingers of each group (same nets, width and length) into one device of nf fingers with the summed junctions and keeps every capacitor, and both configurations simulate that netlist through signoff's ``extracted`` key. The whole amplifier's configuration then takes about 70 s on 8 cores. Against Magic's own netlist the merged one gives a gain within 0.4 % at five corners, because the kit's threshold corner term uses the instance's total width.

Drawing failures
----------------

The three groups and the top cell were drawn with the kit's generators and checked with ``signoff run signoff/molrodamp_core.toml --only drc,lvs``, each group first on its own. These were the failures on the way.

============================================  ==================================================================
failure                                       cause and fix
============================================  ==================================================================
vias off the l=0.15 cascode columns           The generator snaps the gate to the 5 nm grid and draws those
(m1.2, via.5a)                                fingers 0.48 um apart, not 0.475. The pitch is now read from a
                                              generated cell.
m1 short of via1 at 1768 places (via.5a)      A 0.26 um via1 on a 0.23 um column. Each column via gets m1 of
                                              the via's width.
p1 in four pieces, p2 in three (LVS)          The m2 islands that carry p2 cut the p1 band. m1 bridges join p1
                                              past each replica column, and an m1 link joins the p2 drains.
m2 wider than 3 um at 0.2 um (met2.3b)        The tail's source and drain bars. They are now 0.3 um apart.
m1 wider than 3 um at 0.16 um (met1.3b)       A solid m1 block over the decoupling gates. The gates reach VDD
                                              through their own bars and an m2 riser.
overlapping ring contacts (mcon.1, mcon.2)    Guard-ring metal over two whole sides of a MOS capacitor row.
                                              It now covers 90 % of each side.
Cf's top plate open after the trim (LVS)      The m4 stub to FB ended below the smaller MIM. It now reaches
                                              1.25 um into the plate.
vias painted to the metal's edge              A via painted over a whole overlap has no enclosure. Every via of
                                              the top cell is inset by 0.15 um.
============================================  ==================================================================

Reset test passed an output without a reset value
-------------------------------------------------

The first reset test held rst_n high for two clock edges before asserting it. Those edges released the reset synchroniser, and the state decode's default branch turned the unknown state into the exit break, so every output was known before reset came. A copy with inj left out of reset passed with no unknown output. The test now asserts reset before the first clock edge with test_en unknown, and the same copy gives 17 unknown outputs (tests/cases/logic_inj_unreset.patch in ``tclsh tests/run.tcl``).

Slack at each corner of the stock flow
--------------------------------------

The stock flow's final report gives the worst slack over both corners at once, and this OpenROAD's report_worst_slack has no corner option. A hook at the end of the final report (flow/corners.tcl) reads the worst setup and hold slack of each corner with sta::worst_slack_scene, with the routed parasitics loaded, and writes them to the report 6_corners.rpt that flow/flow.tcl reads.

Model gain 0.12 dB high with the input capacitance of a shorted run
-------------------------------------------------------------------

The model bench first took cin from the input admittance with x and AOUT shorted, 1.339 pF at tt on the extracted core. With the excess phase fitted to the forward gain within 0.03 dB, the model still gave 10.28 V/V against the transistors' 10.14 V/V at 207 MHz (+0.12 dB). The input admittance in the closed loop, from the antenna's current less Cf's, was 1.446 pF, because IN couples to x and to the cascode node s1, and x swings about four times IN in the loop. cin is now taken in the closed loop, and the model gives 10.16 V/V (+0.018 dB) at tt (``signoff sim signoff/molrodamp.toml model --corner tt --samples 0``).

Excess-phase fit singular at its start
--------------------------------------

The first fit started Gauss-Newton from no excess, where a pole and a zero move the phase alike and neither moves the magnitude, so its normal equations were singular. The fit now starts with all the lag in the zero and takes damped steps (Levenberg-Marquardt), and it repeats itself without the pole when the pole comes out negative. tests/test_model.tcl recovers a known zero, a known pole and a leading zero of the opposite sign.

Model's distortion below the transistors'
-----------------------------------------

The model's only nonlinearity is the input stage's current. With the slow corner's parameters it gives -69.0 dBc of IM3 for two 10 mV tones, where the im3 bench gives -60.9 dBc on the extracted core, and a 10 MHz difference tone of -32.8 dBc at OUT where the transistors' waveform shows about -26 dBc. The x load's square law and the second stage, which the design notes above found to set most of the IM3, were not in the model.

The model bench now sweeps x by +/- 100 mV with IN and AOUT held and fits cubics to x's current (gx_2, gx_3) and to the second stage's current into AOUT (gm2_2, gm2_3), and it runs the im3 bench's two tones on the model and on the transistors. The difference tone now agrees within 0.5 dB at every corner, -25.09 dBc against -25.34 dBc at slow. IM3 does not. It is 6.1 dB low at slow (-67.02 against -60.91 dBc) and 3.2 dB low at tt (-62.84 against -59.60 dBc), and over the nine corners it lies between 6.1 dB low and 2.3 dB high (``signoff sim signoff/molrodamp.toml model --corner CORNER --samples 0``). The x load's and the second stage's third-order currents nearly cancel at AOUT, so the figure at OUT is sensitive to what the model leaves out, the second stage's even-order current at RF and its cross terms with V(AOUT). The section Model of the architecture page gives the runs that located it. Three attempts at slow gave:

===========================================================  ==============  =============
model                                                        IM3 (dBc)       IM2 (dBc)
===========================================================  ==============  =============
input stage only (first cut)                                 -69.0           -32.8
with the DC cubics of x and of the second stage              -65.1           -25.1
the same, with the second stage's terms scaled (kept)        -67.0           -25.1
the same, with a hand-sized high-pass even-order term        -65.9           -25.2
transistors, im3 bench                                       -60.9           -25.3
===========================================================  ==============  =============

The scaled terms were kept because a two-tone drive of x alone gave the stage's own IM3 within 0.3 dB of them and 2.7 dB from the unscaled ones, even though the unscaled ones come closer at OUT. The IM3 error stays open.

The records' IM3 at 1 and 2 mV a tone sat near -81 dBc and did not fall with the level. A copy of the record's deck with every nonlinear term at zero gave -79.6 dBc at both levels, and a step of 2 ps gave the same, so the floor was neither the model nor the time step. It was the loop's settling after the tones start from the operating point. Its tail decays by about 7.4 dB each 100 ns (a time constant near 120 ns) and leaks into every bin of a window from 50 to 150 ns. The records now run 1.1 us and measure from 1.0 us (scripts/im3.tcl -start), where the same linear deck gives -154 dBc. IM3 in dBc then falls by 2 dB for each dB of level (a third-order product rises by 3 dB), from -109.9 dBc at 1 mV to -68.7 dBc at 10 mV. The transistors' im3 bench keeps its window from 50 to 150 ns. In a 1.1 us copy of its deck at slow, its IM3 is -62.3 dBc from 300 ns on, against -60.9 dBc in the bench's window.

Mode bench voided by a second analysis
--------------------------------------

The first mode bench measured the antenna path with an ``ac`` run before the transient, then reset the circuit for the supply ramp. Icarus refuses to start a simulation twice ("This VVP simulation has already run and can not be reused"), and ngspice restarts every d_cosim instance at each analysis, so the transient ran with an empty sequencer and signoff voided the run on the warning. An ``ac`` run after the transient failed the same way. The bench now runs one transient only. It sets the ramp and the TEST tone with ``.param`` lines after the fixture instead of alterparam and reset, and it measures the antenna path on a second amplifier in the same run, with its own supply, antenna and load, in normal mode. At tt the second amplifier gives 10.15 V/V where the ac bench gives 10.14 V/V.

Amplifier driven to the rail on entering test mode
--------------------------------------------------

The plates of Ctest and Cdum that face their switches float in normal mode, and after the supply ramp Cdum's plate sits well above ground. When DUM grounds it, the step couples through 3 pF into RFIN, and OUT runs up to about 1.4 V and stays there until the feedback resistor has carried the charge away. In the mode bench OUT came back within 1 mV of its test-mode level between 1.0 us (ss_cold_low) and 1.7 us (ff_hot_high) after INJ over the nine corners (``signoff sim signoff/molrodamp.toml mode``, one corner a run). The circuit was left as it is, because only the first entry after power-up is slow and the tester waits for test_ready. The settle count of 150 cycles (3 us at 50 MHz) covers it with 1.3 us of margin, and the planted fault tests/faults/short_settle_count.patch (15 cycles) is caught by the row mode_ready.

Phantom zero at the input does not limit the band
-------------------------------------------------

A resistor Rin in series with the antenna was meant to give the gain a pole at 1/(2 pi Rs Cant) above the band, as Rz does with the ADC's load, with Rs = 4 ohm + Rin. Inside the loop it does not. The gain with Rin against the gain without it is

.. code-block:: text

    G_Rin / G = 1 / (1 + s Rs Cant k),    k = (rho + L) / (1 + L),    rho = (Cp + Cf) / (Cant + Cp + Cf)

where L is the loop gain and Cp is the rest of the input node's capacitance, so rho is about 0.32. The pole stands at 1/(2 pi Rs Cant) only where \|L\| is much larger than 1. Here \|L\| at 207 MHz is 0.73 at -81.8 degrees at tt and 0.93 at -81.4 degrees at slow_cold (stab bench, extracted core), and it falls above the band, so k tends to rho and the zero that Rin puts in the loop gain cancels most of the pole. With those loop gains the relation gives 9.51, 9.19 and 8.18 V/V at tt for 40, 60 and 124 ohm added, and the runs below give 9.47, 9.14 and 8.12 V/V.

``make phantom`` adds each resistance to the antenna in copies of the ac bench at tt and slow_cold and of the noise bench at slow, on the extracted core (doc/records/phantom_zero.rst, commit 910dbdbd9e74, Cf at 10 x 9.9 um):

=====  ===========  ============  ============  ================  =================  =================  =============
added  gain at tt   470 MHz, tt   900 MHz, tt   gain, slow_cold   470 MHz,           900 MHz,           noise at slow
(ohm)  (V/V)        (dB)          (dB)          (V/V)             slow_cold (dB)     slow_cold (dB)     (nV/rtHz)
=====  ===========  ============  ============  ================  =================  =================  =============
0      10.139       -4.38         -12.46        10.184            -3.81              -11.47             17.94
40     9.474        -4.94         -12.66        9.482             -4.58              -11.89             18.41
60     9.140        -5.17         -12.77        9.124             -4.91              -12.07             18.52
124    8.118        -5.79         -13.11        8.023             -5.71              -12.49             18.49
=====  ===========  ============  ============  ================  =================  =================  =============

The columns at 470 and 900 MHz are the gain there against the gain at 207 MHz. 124 ohm buys 1.4 dB at 470 MHz and 0.7 dB at 900 MHz for 20 % of the in-band gain, and at slow_cold it takes the gain to 8.02 V/V, next to the 8 V/V limit. The noise rises by 0.5 nV/rtHz with the resistor's own noise and then stops rising, because the gain falls with it.

No band-limit mode is built, for these reasons:

- At \|L\| of 0.5 to 0.9 in the band, and less above it, the pole is mostly cancelled by the zero that it puts in the loop gain, so a useful resistance buys about 1 dB.
- The in-band gain and the noise pay for it, 10 % of gain and 0.6 nV/rtHz at 60 ohm.
- A switch that bypasses Rin would sit on RFIN at the input's Vgs, 0.77 V at slow and 0.82 V at ss_cold_low. An nfet_01v8 with its gate at VDD has about 0.12 V of overdrive there at slow and 0.02 V at ss_cold_low, so a 10 ohm switch would be about 540 um wide and put 1.24 pF on IN, which costs 11.6 % of gain and takes the noise to about 21.7 nV/rtHz (figures worked by hand in the design review of the plan beyond the specification, not run).
- The loop gain cannot be raised to make the pole stand. The test ratio stays within 0.9 to 1.1 over the MIM corners only because \|T\| follows the test mode's feedback factor with the sensitivity Re(1/(1+L)), which is large only while \|L\| is near 1.

The out-of-band figures are printed instead, with no limit: the ac bench's reject_100_db, reject_470_db and reject_900_db, and the oob bench's products of two tones at 430 and 640 MHz.

Noise of the first stage at slow
--------------------------------

The extracted core gave 17.94 nV/rtHz at slow, against the 16 nV/rtHz stretch row. Summed as powers over each device's generators in the noise run's list (noise_generators.txt), the input device, the x load with its degeneration and the source units made 219 nV^2/Hz (14.8 nV/rtHz) of it. The input's channel noise alone was 130 nV^2/Hz and its flicker noise 20 nV^2/Hz. The input was already close to its best width for its current, because in moderate inversion a wider input gains less transconductance than its gate capacitance adds to the noise gain. The source units sit at their headroom, so their noise current per mA is fixed too. That left the first stage's current as the lever, with the load scaled so that A1 and the level of x stay put.

The source units now carry 67 uA instead of 50 uA, set by the bias block's sink, and the first stage takes 6.6 mA instead of 5.0 mA. The load grew from 30 to 36 fingers and its units shortened from l=2.9 to l=2.2 (about 200 ohm each), so it takes 1.7 mA at the old current density. The replica gained a fourth finger in place of a dummy, so its three units again carry 50 uA a finger. The runs below are ``signoff sim signoff/molrodamp.toml BENCH --corner CORNER --samples 0``. The first four rows are on the schematic core, whose noise at slow is 18.78 nV/rtHz before any change, and the last three on the extracted core. A replica of 4 and a load of 36 are fingers.

====================================================  ==============  ============  =======  ===================  ===========
change                                                noise at slow   first stage   A1 at    x (mV change)        power at tt
                                                      (nV/rtHz)       (nV^2/Hz)     slow                          (mW)
====================================================  ==============  ============  =======  ===================  ===========
units at 60 uA, nothing else (schematic)              18.17           not summed    4.45     +25 at slow          not run
units at 67 uA, replica of 4, load of 36 (schematic)  17.64           not summed    4.54     +16 at slow          not run
the same, units at l=2.4 (schematic)                  17.44           not summed    4.35     +8 at slow           not run
the same, units at l=2.2 (schematic)                  17.36           not summed    4.27     +4 at slow_cold      not run
before the change (extracted)                         17.94           219           4.28     0                    14.7
units at 67 uA and l=2.2 (extracted, built)           16.53           176           4.28     +4 at tt, slow_cold  17.8
units at 70 uA, bias block only (extracted)           16.38           172           4.31     +9 at slow_cold      18.4
====================================================  ==============  ============  =======  ===================  ===========

Three failures were met on the way. Raising the units' current alone raised the replica's current density with it, so x rose by 25 mV and A1 by 4 %. The wider load with the old units gave A1 6 % high, until the units were shortened. Units at 70 uA left the source units 48 mV above their Vdsat at slow_cold, against the 50 mV that the headroom rule asks, and took the power to 18.4 mW, so they were not kept. The built change leaves the source units 58 mV above their Vdsat at slow_cold, where they had 88 mV, and 56 mV at ss_cold_low.

The gain fell by about 2 % at every corner although A1 held (9.94 V/V at tt, 8.38 V/V at ff_hot_reslow and 11.25 V/V at ss_cold_reshigh, extracted). The wider load raised the pole at x from 816 to 976 MHz at slow, so the loop's phase at 207 MHz moved about 2 degrees earlier and \|T\| fell. Cf is left as it is. Because the output noise scales with the gain, a Cf trim that restores the gain will raise the noise by about the same 2 %, to about 16.9 nV/rtHz at slow.

Second stage's noise
--------------------

At slow the second stage gave 92 nV^2/Hz of the 322 nV^2/Hz at OUT on the extracted core, the mirror 59 of it, the pair 31 and the tail 1.5 (noise_generators.txt of ``signoff sim signoff/molrodamp.toml noise --corner slow --samples 0``). The pair's share is set by gm2, which the loop gain holds, so only the mirror could move. Its noise per mS of gm was 2.4 to 2.9 times the pair's, because it ran at 17 uA/um with 0.24 V of Vdsat. A source resistor R brings its noise current to about 4kT/R once gm R is above 1, so every halving costs twice the drop. That drop comes out of the pair's headroom above da at the fast, hot corners, where the lvt pair's Vsg is only 0.4 V and the tail node sits at 1.2 V, and out of the output unit's headroom at the bottom of AOUT's swing.

The mirror is now 112 um of nfet_01v8 at l=0.3 a side, with two res_high_po units of 101 ohm in parallel in each source. The second stage gives 68 nV^2/Hz at slow (pair 31, mirror 24, its units 12, tail 1.6) and the output noise is 17.29 nV/rtHz, down from 17.94. The 45 nV^2/Hz aim and the 16 nV/rtHz stretch row are missed. gm2, AOUT's output resistance and its capacitance stay within 1.2 %, 1.8 % and 3.7 % of their old values at tt, slow_cold and slow. These were the failures on the way.

=================================================  ==================================================================
failure                                            cause and fix
=================================================  ==================================================================
da 0.22 V higher with 2 x 237 ohm under the old    The drop adds to the mirror's Vgs. At fast_hot the pair's x side
mirror, gain 7.6 to 8.3 V/V at fast_hot            fell to -0.05 to 0.07 V above its Vdsat (plain ngspice runs of the
                                                   extracted netlist with signoff's model set and ngbehavior=hsa,
                                                   nfet_01v8 at l=0.15 to 0.25). The mirror now runs at lower Vgs
                                                   (l=0.3, 12 uA/um) and the units are 101 ohm.
AOUT's capacitance 13 % high (200 um mirror)       The output unit's junctions and Cgd sit on AOUT. The drains are on
                                                   the inner stripes and the mirror is 112 um a side.
AOUT's output resistance 6 % high (l=0.3,          The degeneration multiplies the output unit's ro. The units are
2 x 237 ohm)                                       shorter, and l stays at 0.3.
IM3 of -53 dBc at ff_hot_high (2 x 202 ohm)        AOUT sits lowest there (0.58 V) while the res corner raises the drop,
                                                   so the output unit left saturation at the bottom of the swing.
                                                   Shorter units fixed it (-57.3 dBc, against -58.0 before).
gate contacts top and bottom at l=0.25             The generator alternates them below a 0.59 um pitch, which the
                                                   mirror's wiring cannot reach. l is 0.3.
met1.3b at 80 places over the mirror's gates       The m1 that ties the gates to the da line grew to 3.3 um tall and
                                                   became wide metal. The mirror row moves up with its finger width,
                                                   which keeps that m1 at 2.7 um.
source lines of 0.8 um for 1.35 mA                 The m3 lines from the units to the mirror are now 1.5 um wide.
=================================================  ==================================================================

The attempts below were run on the extracted core of the old mirror with its two devices edited in the merged netlist and the schematic edited to match, so they carry the old mirror's wiring, except the last three, which were drawn (``signoff sim signoff/molrodamp.toml BENCH --corner CORNER --samples 0``). Noise and IM3 are at slow unless the column says otherwise, and the gains are at 207 MHz.

==================================================  ======  =======  ===========  ============  =======================  ======
mirror a side, degeneration a side                  noise   gm2 tt   IM3 slow,    IM3           gain tt, ff_hot_reslow,  cout
                                                    (nV)    (mS)     fast_hot     ff_hot_high   ss_cold_reshigh (V/V)    tt (fF)
==================================================  ======  =======  ===========  ============  =======================  ======
old, 80 um nfet_01v8 l=0.5, none                    17.94   11.49    -60.9 -58.4  -58.0         10.14 8.53 11.49         578
200 um lvt l=0.25, 2 x 237 ohm                      16.80   11.27    -65.5 -59.3                10.03 8.34 11.46         651
100 um lvt l=0.25, 2 x 237 ohm                      16.88   11.11    -59.0 -59.5                10.19 8.45 11.64         566
140 um lvt l=0.25, 2 x 237 ohm                      16.89   11.20    -62.9 -60.7                10.14 8.43 11.58         594
141 um lvt l=0.3, 2 x 237 ohm                       17.01   11.22    -60.9 -60.5                10.20 8.51 11.64         591
141 um lvt l=0.3, 2 x 202 ohm                       16.99   11.30    -63.5 -58.7  -53.2         10.14 8.47 11.56         596
128 um lvt l=0.3, 2 x 163 ohm                       16.97   11.38    -63.3 -57.2  -57.3         10.05 8.42 11.47         594
128 um nfet_01v8 l=0.3, 2 x 101 ohm                 17.28   11.41    -64.0 -60.3  -59.3         10.12 8.47 11.50         604
112 um nfet_01v8 l=0.3, 2 x 101 ohm                 17.31   11.37    -64.0 -62.6  -57.3         10.17 8.49 11.56         592
drawn, 141 um lvt l=0.3, 2 x 202 ohm                16.96   11.30    -63.6 -58.7  -53.3         10.12 8.46 11.54         604
drawn, 128 um lvt l=0.3, 2 x 163 ohm                16.94   11.38    -63.4 -57.2  -57.3         10.04 8.41 11.45         601
drawn, 112 um nfet_01v8 l=0.3, 2 x 101 ohm (built)  17.29   11.37    -64.0 -62.6  -57.3         10.15 8.48 11.54         599
==================================================  ======  =======  ===========  ============  =======================  ======

The lvt mirror gave 0.35 nV/rtHz less, because its lower threshold leaves room for twice the resistance, and it kept more headroom on the pair's x side at fast_hot (0.24 V against 0.14 V). It was not kept, because the specification names nfet_01v8 for the mirror load.

DC wiring short of the drawing rule
-----------------------------------

When the first stage's current rose from 5.0 to 6.6 mA, three pieces of the input array carried more mA than they had um of width. The right end of the input array's VDD strap carried the row's 6.8 mA on 6.5 um, and so did the 5 um m2 bridge to the second stage, with VDD labelled on the second stage's strap. The input array's VSS strap was 6.5 um tall left of the resistor row, where all 9.5 mA of the core passes when the ground lands on its left end. The m1 bridges over the two outer replica cuts in the p1 band carried 1.15 mA each on 0.95 um, boxed in by the gate strips above and below.

The VDD strap now starts 0.33 um above the p1 stripes and is 7.25 um tall, the bridge is as tall, and VDD is labelled on the bridge between the two groups. The VSS strap's left end is 11.5 um tall, the height of the plane over the resistor row, and VSS is labelled there. An m3 bar as tall as the band crosses each p1 cut, tied down by via2 columns between the cascode's via1 columns. No device or net changed, and LVS still matches. x's 5.5 um strap and its 5 um m3 crossing were not widened, because they carry only the pair's gate current and their width would add to x.

``signoff sim signoff/molrodamp.toml BENCH --corner CORNER --samples 0``, on the extracted core after the change, gave the same figures as before to the printed precision.

========================  =================  ========  ========
figure                    corner             before    after
========================  =================  ========  ========
gain_207 (V/V)            tt                 10.035    10.035
gain_207 (V/V)            ff_hot_reslow      8.390     8.3896
gain_207 (V/V)            ss_cold_reshigh    11.387    11.387
vout_avg_nv (nV/rtHz)     slow               15.973    15.973
test ratio                slow_cold          1.0799    1.0799
pm_antenna_deg (deg)      slow_cold          102.6     102.58
========================  =================  ========  ========

Gain and noise after both stages' changes
-----------------------------------------

With the first stage's higher current and the degenerated mirror together, and Cf still at 10 x 9.9 um, the extracted core gave 15.85 nV/rtHz at slow and a gain of 8.33 V/V at ff_hot_reslow and 11.29 V/V at ss_cold_reshigh (``signoff sim signoff/molrodamp.toml BENCH --corner CORNER --samples 0``). The first stage's wider load raised the pole at x, so the loop's phase at 207 MHz came earlier and the gain fell by about 2 % at every corner. The window's worst margin was then 4.1 % at the low end, and under the ten mismatch seeds at ff_hot_reslow the lowest gain had been 2.1 % under its corner's figure. Cf was trimmed in steps of 0.1 um in length, each drawn:

=============  ===================  =====================  ===============
Cf (um)        gain, ff_hot_reslow  gain, ss_cold_reshigh  noise at slow
               (V/V)                (V/V)                  (nV/rtHz)
=============  ===================  =====================  ===============
10 x 9.9       8.33                 11.29                  15.85
10 x 9.8       8.36                 11.34                  15.91
10 x 9.7       8.39                 11.39                  15.97
=============  ===================  =====================  ===============

Cf is now 10 x 9.7 um, which leaves 4.9 % of margin at the low end and 5.1 % at the high end. The output noise scales with the gain, so the trim took it to 15.97 nV/rtHz, 0.2 % under the stretch row. Any capacitance that later work adds on RFIN raises it past the stretch row, and the whole IP's Cf trim must weigh the two again.

VBPC's sink in triode at slow_cold
----------------------------------

The bias block's two diode replicas of the source cascode (w=0.7, l=0.15) drew their current straight out of VBPC through the nfet sink. At slow_cold VBPC is only 0.093 V, because the cascodes' pfet_01v8 has a threshold near 1 V at ss and 0 C and the units need about 0.45 V of Vsd. The sink had 0.093 V of Vds against a Vdsat of 0.097 V, so it sat in triode and carried 94 uA instead of about 106 uA. At slow it had 0.122 V against 0.118 V. The plan's headroom rule asks for Vdsat + 50 mV.

The sink now works at the replicas' drain. The replicas are no longer diodes. An lvt nfet follower (w=4, l=0.5) drives their gates, which are VBPC, one Vgs below their drain, and a 20 kohm res_high_po is its load. The sink sits at 0.64 to 0.85 V, and the follower and the resistor need no headroom at VBPC. Nothing in the core or its drawing changed. Raising VBPC itself was not tried. It needs other cascodes in the core, either pfet_01v8_lvt, whose models in the kit start at l=0.35 um, or wider ones at lower overdrive, and either one moves node x and has to be redrawn beside the units.

These attempts were run on the schematic with an operating-point deck that prints each bias device's Vds and Vdsat, through a scratch copy of the configuration with it as a bench (``signoff sim CONFIG biasop --corner CORNER --samples 0 --schematic``). Neither the deck nor the copy is kept.

=============================================  ==================================================================
attempt                                        result
=============================================  ==================================================================
replicas 0.7 um, nfet_01v8 follower            VBPC fell to 0 V at slow_cold and slow. At 0.6 V less Vsd than a
(w=2, l=0.5)                                   diode, the replicas could not carry 107 uA even with their gates
                                               at 0 V, and the follower turned off.
replicas 0.84 to 1.65 um, the same follower    VBPC came back (0.073 V at slow_cold with 1.3 um), but the
                                               follower's Vgs reached 0.8 V at tt, and with 1.2 um the replicas
                                               had 0.40 V of Vsd against a Vdsat of 0.48 V at fast_hot.
lvt follower (w=4, l=0.5), replicas 0.92 um    VBPC at tt as before (0.193 V), and 12 mV lower at slow. The
                                               output noise at slow rose from 15.973 to 15.979 nV/rtHz, mostly
                                               in the source units.
replicas 0.96 um (built)                       VBPC at slow as before (0.123 V), and the noise unchanged.
=============================================  ==================================================================

The sink also went from 85.36 to 80 um. At 0.8 V of Vds instead of 0.19 V, its output conductance raised its current from 106 to 113 uA at tt.

VBPC cannot follow the diodes' figures at every corner. The old VBPC at slow_cold and ss_cold_low was held up by the current that the sink lost in triode, and with the sink's full current it falls by 24 and 30 mV there. That gives the units more margin and the cascodes less. The table gives the operating point of the schematic before and after, as Vds minus Vdsat for the source units and their cascodes.

=============  ============  ============  ======================  ==================  ===================
corner         VBPC (V)      sink Vds (V)  sink Vdsat (V)          units' margin (mV)  cascodes' margin
               before/after  before/after  before/after            before/after        (mV) before/after
=============  ============  ============  ======================  ==================  ===================
slow_cold      0.093 0.069   0.093 0.641   0.097 0.097             58.3 78.4           182.0 161.4
slow           0.123 0.123   0.122 0.695   0.118 0.118             78.9 78.2           108.1 108.8
ss_cold_low    0.091 0.061   0.091 0.639   0.097 0.097             55.9 81.0           188.2 162.5
tt             0.193 0.204   0.193 0.821   0.105 0.105             99.6 91.1           206.4 215.0
fast_hot       0.264 0.249   0.263 0.849   0.117 0.117             108.5 119.8         155.4 144.2
=============  ============  ============  ======================  ==================  ===================

The other sinks, the mirror and its cascode kept their margins within 1 mV. The bias block's tail mirror (xp_tail), whose cascode also takes VBPC, gained up to 25 mV and lost 8 mV at tt, with at least 428 mV left. The replicas keep 91 mV above their Vdsat at fast_hot and at least 200 mV at the other four corners. The units lose 0.7 mV at slow and 8.5 mV at tt, and the cascodes lose 11 to 26 mV at slow_cold, ss_cold_low and fast_hot, though they keep at least 108 mV everywhere.

The follower's threshold and the replicas' mismatch move VBPC by about 11 mV sigma, which the source units see. In ``signoff run`` the lowest of the ten mismatch seeds at ff_hot_reslow fell from 8.29 V/V with the old bias block to 8.20 V/V with the new one, and the gain's sigma at tt stayed at 1.1 %. The lowest seed keeps 2.5 % over the 8 V/V limit.

The amplifier's figures on the extracted core, one bench at one corner (``signoff sim signoff/molrodamp.toml BENCH --corner CORNER --samples 0``), moved by 0.2 % or less:

=========================  =================  ========  ========
figure                     corner             before    after
=========================  =================  ========  ========
gain_207 (V/V)             tt                 10.035    10.035
gain_207 (V/V)             ff_hot_reslow      8.390     8.389
gain_207 (V/V)             ss_cold_reshigh    11.387    11.389
vout_avg_nv (nV/rtHz)      slow               15.9733   15.9729
test ratio                 slow_cold          1.0799    1.0799
pm_antenna_deg (deg)       slow_cold          102.58    102.54
p_mw (mW)                  tt                 17.807    17.828
im3_dbc (dBc)              slow               -63.84    -63.84
settle_us (us)             slow_cold          2.030     2.034
=========================  =================  ========  ========

The follower's 10 uA at tt costs 0.02 mW.

VBNC replica's unit short of headroom at slow
---------------------------------------------

The unit that feeds the VBNC replica runs on VBP like the core's source units, and since the first stage's current rose it carries 67 uA into a replica at 13 uA/um, where the core's cascode runs at 8.7 uA/um. The replica's Vgs, and with it VBNC, sits high (1.31 V at slow), so the unit keeps only 29 mV over its Vdsat at slow_cold and falls 5 mV under it at slow, where it carries 65 uA instead of 68 uA (operating points of the schematic through ``signoff sim ... --schematic``). A replica of 10 um in two fingers lowered VBNC by 40 mV and gave the unit 35 mV at slow, but the input's Vds fell to 0.35 V at fast_hot and the gain at ff_hot_reslow from 8.39 to 8.34 V/V, so it was not kept. A VBNC generator that takes its current from its own low-Vdsat source, not from a source unit, would fix both, and it is left open in signoff/pending.
