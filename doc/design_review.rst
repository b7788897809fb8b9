Design review
=============

The first plan was reviewed before any design work by reviewers who had no part in it and worked concrete cases by hand. A second set of cases came later from reading the plan and the specification. After the first cut departed from the plan (see the molrodamp architecture page, section Departures from the first plan), a reviewer who had no part in the design got only the specification, the first plan and that page, and worked the departures through by hand with single-device runs of the kit's models. The first cut itself was then reviewed from its netlists, decks and run folders, with runs on scratch copies. The table keeps each fault, the fix, and the run that covers it. "Passes" means that the run exists and its figure meets the limit. Since the core is drawn, every row runs on the extracted core (with the bias block and the test path as schematics), and the figures below are from there unless a line says schematic.

.. list-table::
   :header-rows: 1
   :widths: 22 8 25 30

   * - Failing case
     - Severity
     - Fix
     - Test or run, and its state
   * - Two integrating nodes in the band (x behind a current-source load, and AOUT). At \|L\| of 1.35 the phase margin is 7 to 24 degrees and flatness reaches -4 and +5 dB.
     - blocker
     - Node x is low impedance, loaded by a diode of the input's kind, so AOUT alone integrates in the band.
     - stab at every corner in both modes prints \|L\| and its phase at 207 MHz. Passes: phase margin 102.5 degrees at worst (slow_cold), loop phase -80.7 to -82.6 degrees at tt, slow_cold and fast_hot, gain margin 22.4 dB at worst. ac flatness passes within 0.73 dB. noise at slow passes at 15.97 nV/rtHz.
   * - A loop-gain window of 1.2 to 1.5 leaves the test ratio no margin over the MIM spread (1.10 at slow_cold, 0.90 at fast).
     - blocker
     - \|L(207 MHz)\| of 0.8 to 1.0 at tt with phase no later than -95 degrees, INJ switch at most 25 ohm at slow, test gain taken from the TEST pin's voltage, floating plates counted in normal mode.
     - test at every corner and 10 mismatch seeds. Passes the 0.9 to 1.1 limit: 0.943 to 1.080 over the nine corners, 1.0101 to 1.0106 under 10 mismatch seeds at tt and 1.0785 to 1.0806 under 30 at slow_cold. The mode bench, with the sequencer switching the transistors, gives 0.941 to 1.078. Misses the 0.93 to 1.07 target at slow (1.072), slow_cold (1.080) and ff_hot_high (1.070), after three recorded attempts (design notes, and signoff/pending). The crossing of ff at 0 C with res and cap high, run outside CI by ``make crossings``, gave 1.081.
   * - Cf sized for T = 0.8 at -90 degrees gives a gain of 14.2 at tt.
     - blocker
     - Cf sized from the loop's complex T.
     - ac at tt. Passes: 10.14 on the extracted core.
   * - The loop probe has no place to go while AOUT and FB are inside the core.
     - blocker
     - AOUT and FB are separate core pins, one net in molrodamp.sp. The stab deck wires the leaf blocks itself.
     - stab on the extracted core at every corner. With the probe at zero it gives 10.139 V/V at tt, equal to ac's gain_207. The margin code is tested on loops of known margin in tests/test_loopgain.tcl, which passes.
   * - The model leaves out 5 to 12 degrees of excess phase, which is 0.4 to 1.0 dB of gain near \|L\| = 1.
     - major
     - An excess-phase term fitted at 174, 207 and 240 MHz.
     - model_gain and the project row model_loop_phase at every corner, from the model bench on the extracted core. Passes: the model is within 0.013 to 0.031 dB of the transistors' gain and within 0.67 to 0.95 degrees of their loop phase at 207 MHz.
   * - No bench drives the transistors from the sequencer, so a wrong switch order or a short settle count passes every row.
     - major
     - A mode bench with the sequencer in d_cosim, at every corner.
     - The mode bench (benches/mode.sp) runs the extracted core with the sequencer in d_cosim at every corner, and the rows mode_ready and mode_ratio hold its margin to test_ready (at least 1.35 us, at ff_hot_high) and its test ratio (0.941 to 1.078). The planted fault short_settle_count (15 cycles) makes mode_ready fail (-1.35 us at ff_hot_high). The sequencer's own orders and counts are checked in Icarus by the logic bench (logic_bench, 0 failed checks), and the planted fault inj_with_dum makes it fail.
   * - The IM3 budget added products of the same tones as powers.
     - minor
     - Budget in amplitude, tail of at least 2.5 mA.
     - im3 at slow. Passes: -63.8 dBc on the extracted core. The model bench's two-tone run on the transistors gives -57.4 to -64.7 dBc over the nine corners of the extracted core (``signoff sim ... model``, no limit).
   * - The settle count is sized without the charge that power-up leaves on the floating test capacitors.
     - major
     - The mode bench starts from a supply ramp with the antenna open and raises test_en soon after, at slow_cold with the 50 MHz clock, and the settle count is sized from that run.
     - A schematic run at slow_cold first showed the case: Cdum's plate holds 0.77 V after the ramp, DUM pulls RFIN to 0.16 V, OUT goes to 1.67 V and settles within 1 mV after 1.5 us. The mode bench now runs it on the extracted core at every corner. OUT is back within 1 mV 1.0 to 1.7 us after INJ, and the settle count of 150 cycles (3 us at 50 MHz) leaves at least 1.35 us (row mode_ready, ff_hot_high).
   * - The start-up row passes an amplifier that never starts, because a settling time measured against the run's own end level accepts a stuck output.
     - major
     - Settling is measured against OUT from a separate operating point, and a drift before the tone counts as never settled. A 207 MHz tone after the ramp must show a gain of 8 to 12 (row startup_gain).
     - startup at every corner. Passes: 1.65 to 2.29 us, and a gain of 8.51 to 11.46 after the ramp.
   * - Degenerating the x load with poly carries the resistor corner into A1, which the specification pairs with the cap corner, so \|L\| spreads by about 2.4 over the corners. The gain at the fast, hot, low-supply crossing falls toward 8 V/V and the test ratio at slow_cold passes 1.07.
     - minor
     - Less degeneration (49 to 24 ohm), a 10 pF VREF capacitor and a wider input. The suggested triode-nfet degeneration was not tried.
     - The crossing, run on the schematic, gave 7.46 V/V before the fix and 8.34 V/V after it, and is now the project's corner fast_hot in every row (9.31 V/V on the extracted core). The degeneration is now made of res_high_po units (see the findings below), and the test ratio at slow_cold is still 1.080 against the 1.07 target.
   * - The tail without a cascode is squeezed at slow_cold, where the degeneration's drop raises x by about 70 mV. The tail has 0.18 V against the 0.19 V that its Vdsat and 50 mV need.
     - minor
     - Tail widened to 0.75 uA/um (four 900 um parts), with its bias reference at the same density.
     - ac at slow_cold, operating point read from the run: 0.22 V across the tail against a Vdsat of 0.11 V.
   * - The cascoded source units run short of headroom at slow_cold if VBPC's sink is cascoded, since VBPC must sit at 0.2 V or below.
     - minor
     - None needed. The VBPC sink has no cascode, for this reason.
     - ac at slow_cold, operating point read from the run: the units carry 50.3 uA each with 0.44 V across the unit against a Vdsat of 0.34 V.
   * - VREF is not an AC ground at 207 MHz. The pair's 1.7 pF of gate against the 1.9 pF filter capacitor lets VREF follow the tail node, which cuts the pair's transconductance to about 0.69 and lets tail noise reach OUT.
     - minor
     - VREF is held by a 10 pF MOS capacitor.
     - Probe runs at tt on the schematic show VREF following the tail node by 0.44 before the fix and 0.17 after it, and the second stage's gain at 207 MHz rising from 3.0 to 5.6.
   * - The list of departures left out Cf (0.22 pF against about 0.3) and the input device's gm (54 mS at tt, 51 mS at slow, against about 55 at slow).
     - minor
     - Both are now in the departures table.
     - Not a run.
   * - A crossing fails the gain limit. ff, 1.75 V, 70 C with res and cap high gave 7.96 V/V on the schematic, and ss, 1.75 V, 0 C with res and cap low gave 11.53 V/V with a test ratio of 0.940.
     - blocker
     - The input, the x load and the replica lengthened to l=0.25 and the input's drain raised to 0.41 V, which took the gain's spread over process from 18 % to 4 %. The degeneration follows the res corner (see the next line). Both crossings are project corners (ff_hot_high and ss_cold_low) in both configurations.
     - ac, test, stab and every other bench at both corners in CI. Passes: 8.89 and 10.99 V/V, test ratio 1.071 and 0.947. The other crossings, run once with ac and test, give 9.71 to 10.74 V/V (README, Crossings run outside CI).
   * - The x load's 2 x 1 um res_generic_po degeneration is shorter than the generator draws, its model lacks its 152 ohm contacts, and its mismatch sigma is 8.5 %. With the contacts added the gain was 13.46 V/V at tt.
     - blocker
     - Ten res_high_po_5p73 units of 237 ohm in parallel for the load and one for the replica, drawn by the generator in one row with the replica's unit in the middle. Their heads are in the model.
     - LVS of the drawn core passes with the units' sizes compared. ac and test at every corner on the extracted core pass (8.39 to 11.39 V/V).
   * - The gain spreads 4.8 % (sigma) under mismatch at tt, so about one part in five would fall under 8 V/V at the low corner.
     - major
     - The res_high_po units above. A triode nfet of the load's kind was tried first and matched better, but its resistance follows process and widened the gain's spread over the corners.
     - gain_207_mismatch (10 seeds, tt): 9.92 to 10.32 V/V. gain_207_mismatch_low (10 seeds, ff_hot_reslow): 8.35 to 8.69 V/V. gain_207_sigma (sigma over mean at tt, at most 0.015): 0.0125. All pass.
   * - Wiring takes the fast_hot margin. 100 fF on IN, 120 fF on AOUT and 5 fF from IN to FB, estimated by hand, gave 8.05 V/V at fast_hot on the schematic.
     - major
     - Cf and Rz sit right under the pair's output, AOUT drops to them on m4, and IN runs on its own m3 track away from x. The extraction was read before any bench. It gives 120 fF on IN (10.6 fF of it across Cf), 530 fF on x and 250 fF on AOUT, and Cf was trimmed from 10 x 11 to 10 x 9.5 um for it.
     - Every row on the extracted core. Passes: gain 8.39 to 11.39 V/V over nine corners, phase margin 102.5 degrees at worst. The moves from the schematic are in the design notes.
   * - The two views might use different model cards (checked, no fault under signoff's settings).
     - minor
     - None in the design. Magic writes every finger as its own device (1339 MOS lines of one finger each on the present core, with the shared diffusion split between neighbours), and the build merges them into one device of nf fingers per group, the form the schematic uses.
     - ac and test run once outside CI on Magic's own netlist against the merged one: the gain within 0.4 % at tt, fast, slow_cold, fast_hot and ff_hot_high, and the test ratio within 0.001 at slow_cold and fast.
   * - The im3 waveform at slow shows the 10 MHz difference tone at -26 dBc and the second harmonics at -31 to -37 dBc at OUT.
     - minor
     - scripts/im3.tcl prints im2_dbc (10 MHz), im2_sum_dbc (410 MHz) and hd2_dbc (the worse of 400 and 420 MHz), with no limit, and the datasheet shows them with the two-tone spectrum. tests/test_tone.tcl holds known answers with either harmonic the larger.
     - im3 at slow on the extracted core: IM3 -63.8 dBc, im2 -25.6 dBc, sum tone -32.3 dBc, hd2 -38.3 dBc.
   * - The degeneration's argument assumed that the res corner moves with the cap corner. The kit lets them move apart. At ff, 1.75 V, 70 C with res low and cap high the gain fell to 8.66 V/V, and at ss, 1.75 V, 0 C with res high and cap low it rose to 11.69 V/V (found by the review of the changes, run on the extracted core).
     - major
     - Both crossings are project corners (ff_hot_reslow and ss_cold_reshigh) in both configurations, and Cf was trimmed to 10 x 9.9 um to centre the gain between them.
     - Every bench at both corners in CI. Passes: 8.39 and 11.39 V/V, test ratio 1.067 and 0.943.
   * - The noise budget no longer holds with the l=0.25 input. The review's own partial loop gave 12.1 nV/rtHz from the input device alone at slow, against its 8 nV/rtHz line.
     - minor
     - None at first, because the noise row held with margin. Later the first stage's current was raised to 6.6 mA and the mirror degenerated, which brought the input device to 11.4 nV/rtHz at slow.
     - noise at slow: 15.97 nV/rtHz against 22, and the stretch row of 16 is met since the first stage's current was raised and the mirror degenerated (review of the noise changes, below).
   * - The tail's headroom at slow_cold is tight. The review's hand figures leave 0.170 V at the positive AOUT peak against 0.159 V of Vdsat and 50 mV.
     - minor
     - The tail's length and density are stated once in the architecture page (l=0.5, 0.75 uA/um). The headroom was not run at the AOUT peak.
     - func at slow_cold passes at 10.15 V/V. The Vsd at the AOUT peak was not logged.
   * - The architecture page gave A1 as both 4.2 and 3.9, claimed a current split from the replica ratio that the pair's offset moves, and did not list the Rf Cf corner's move to 2.7 MHz.
     - minor
     - The page is corrected, and both are listed as departures.
     - Not a run.

The plan beyond the specification
---------------------------------

Once the specification stood on the extracted core, the plan for the work beyond it (lower noise, out-of-band behaviour, power-down and the whole IP drawn) was first written with a band-limit mode, a resistor in series with the antenna that a switch could bypass. A reviewer who had no part in that plan worked it by hand on a three-node loop model fitted to the measured tt figures, and the first case was then run on the extracted core in a scratch copy. The plan was fixed as the table says, and no limit was eased. Two findings concern the power-down mode, which is not built yet, and their lines say so.

.. list-table::
   :header-rows: 1
   :widths: 22 8 25 30

   * - Failing case
     - Severity
     - Fix
     - Test or run, and its state
   * - The phantom zero at the input cannot limit the band at this loop gain. With Rs = 4 ohm + Rin, G_Rin/G = 1/(1 + s Rs Cant k) with k = (rho + L)/(1 + L) and rho about 0.32, and with \|L\| of 0.52 to 0.93 at 207 MHz and falling above it, the pole is mostly cancelled by the zero it puts in the loop gain. 60 ohm added moved the gain at 470 MHz from -4.4 to -5.2 dB against 207 MHz at tt and cut the in-band gain by 10 %.
     - blocker
     - No band-limit mode. The study is recorded with its runs, and the out-of-band figures are printed with no limit.
     - ``make phantom`` (doc/records/phantom_zero.rst) on the extracted core, Rin of 0, 40, 60 and 124 ohm: at tt the gain falls from 10.14 to 9.47, 9.14 and 8.12 V/V, and the gain at 470 MHz moves from -4.38 to -4.94, -5.17 and -5.79 dB. The design notes hold the relation, which predicts those gains within 0.8 %. The ac bench prints reject_100_db, reject_470_db and reject_900_db at every corner, and the oob bench the products of two tones at 430 and 640 MHz. Neither has a limit.
   * - A bypass switch for Rin would have almost no overdrive. RFIN sits at the input's Vgs, 0.77 V at slow and 0.82 V at ss_cold_low, so an nfet_01v8 with its gate at VDD has about 0.12 V and 0.02 V of overdrive, and a 10 ohm switch would be 540 um wide with 1.24 pF on IN (11.6 % of gain, noise 21.7 nV/rtHz).
     - major
     - Moot without a band-limit mode. A switch on RFIN or IN is to be sized from the input's DC level at ss_cold_low, with its resistance and capacitance in the noise budget.
     - None. The figures are the review's hand calculation and were not run.
   * - The power-down current row would count the diverted reference. The fixture draws IREF from the node behind the supply source, so in power-down that source still carries 100 uA plus 1.65 uA through the reference's 1 Mohm, against a 1 uA limit.
     - major
     - The row is to measure the current into the IP's own VDD pin through a 0 V source in the bench, with the current into IREF printed beside it, and the datasheet is to say that the chip's 0.1 mA keeps flowing unless the chip switches its reference off.
     - None yet. The power-down mode is not built, so neither the row pd_current nor its bench exists.
   * - The plan changed the drawn core without redrawing it. Every noise lever and the power-down clamps on AOUT and OUT sit in molrodamp_core, and LVS holds the layout to the schematic, so a netlist change without a redraw fails CI or leaves the rows judging the old core.
     - major
     - Each change to the core's netlist is drawn in the same change. The first stage's higher current and wider x load and the second stage's degenerated mirror were each drawn with their netlist change, and Cf's trim with them.
     - The core's configuration (Magic and KLayout DRC, LVS, pex and core_gain_207) in CI, and every row of the whole amplifier on the extracted core.
   * - A mode pin outside the sequencer would leave test_ready high during its transient. Switching a wide switch on the input node moves 0.2 to 0.55 pC onto IN, stepping AOUT by 0.66 V or to the rail, and OUT settles within 1 mV only after 0.6 to 0.8 us.
     - minor
     - Moot for Rin, since no band-limit mode is built. EN is to go through the sequencer, which drops ready and test_ready before any change and counts the wake time.
     - None yet. The power-down mode and its enable are not built.

Review of the noise changes
---------------------------

The first stage's current rose from 5.0 to 6.6 mA, the second stage's mirror was degenerated and Cf was trimmed, which changes the plan's power budget and the second stage. A reviewer who had no part in the change got only the specification, the plan and the architecture page as built, and worked the change by hand arithmetic and single-device runs of the kit's models. The table keeps its findings, with what was done. The fix of the first finding, a new way to make VBPC inside the bias block, was not reviewed again by a separate reviewer. Cases it found sound include the mirror's and the pair's headroom at the bottom and top of AOUT's swing at slow_cold, fast_hot and ff_hot_high, the source stack at every corner, the power (17.8 mW against 20), the noise by group (its own scaling gave about 15.7 nV/rtHz), the test ratio's dependence on the loop gain and the wiring's current density. It did not work IM3, the loop's phase or the gain rows.

.. list-table::
   :header-rows: 1
   :widths: 22 8 25 30

   * - Failing case
     - Severity
     - Fix
     - Test or run, and its state
   * - At 67 uA a source unit needs VBP of about 0.27 V and VBPC of about 0.10 V at slow_cold, so the nfet that sinks the VBPC line's current cannot keep its Vdsat plus 50 mV.
     - major
     - The sink now works above VBPC. The VBPC replicas' gates are VBPC, driven by an lvt nfet follower one Vgs below the replicas' drain, and the sink sits at that drain. The core is unchanged.
     - An operating point of the schematic with the old bias block gave the sink 0.093 V against a Vdsat of 0.097 V at slow_cold, so it ran in triode at 94 uA instead of 106 uA. With the new one the sink has 0.64 to 0.85 V against 0.097 to 0.117 V at slow_cold, slow, ss_cold_low, tt and fast_hot, and every row of ``signoff run`` holds. The follower's loop was checked once outside CI by plain ngspice AC runs (phase margin 101 to 124 degrees), and its start-up is in the startup bench at every corner.
   * - The architecture page gave the tail's Vsd at slow_cold as about 0.22 V. With x 20 mV higher it is about 0.20 V against a Vdsat of 0.11 V, 87 mV above it at rest by the review's figures.
     - minor
     - The page now gives 0.20 V.
     - An operating point of the schematic core at slow_cold gave the tail 0.203 V against a Vdsat of 0.107 V.
   * - A supply that lands on the straps away from the pins carries up to 9.5 mA on the second stage's 5 um VDD strap or the 6.5 um end of the input array's VSS strap.
     - minor
     - None in the core. The architecture page says where to connect the supplies, and the top level's drawing must land them at the pins.
     - None yet. The top level is not drawn.
   * - The architecture page said the change brought the noise under the stretch row without a figure or a run.
     - minor
     - The page gives 15.97 nV/rtHz from the noise bench at slow.
     - noise and noise_stretch at slow in ``signoff run``: 15.97 nV/rtHz.
   * - The architecture page called the VREF replica tenth-size, but it is 4 of 36 fingers and one of ten units, fed 201 uA against 1.7 mA, so x sits 11 to 14 mV under VREF and the current split rests on the pair's offset.
     - minor
     - The page now gives the replica's ratio and says that the split rests on the pair's offset.
     - None. The split is read from the schematic's operating point (x 14.8 mV under VREF at slow_cold).

The new way to make VBPC was then reviewed by a second reviewer who had no part in it, given the specification, the plan, the architecture page and the bias block's schematic. It worked the bias block alone with its own decks at six corners, over 40 mismatch seeds a corner, from supply ramps and forced starting states, and found no second operating point, headroom of at least 114 mV on every device of the new loop, and negligible noise on VBPC in the band.

.. list-table::
   :header-rows: 1
   :widths: 22 8 25 30

   * - Failing case
     - Severity
     - Fix
     - Test or run, and its state
   * - The loop through the VBPC replicas and their follower is a feedback loop whose stability was shown only once, outside CI.
     - major
     - A bench biasloop opens the loop at the follower's gate with Tian's probe in a copy of the simulated bias block, and the row pm_bias holds its phase margin to at least 45 degrees at every corner.
     - pm_bias in ``signoff run`` at every corner. The bench gave 98.4 degrees at tt, 122.0 at slow_cold, 108.7 at slow, 112.2 at fast_hot and 100.3 at fast (``signoff sim``).
   * - The phase margins first quoted for that loop left out the follower's gate load, 2 to 3 degrees too high.
     - minor
     - Tian's probe keeps every load, and the architecture page now takes its figures from the bench.
     - The same runs, which agree with the reviewer's figures with the gate load kept (98.4 degrees at tt).
   * - The follower's current and the sink's drain voltage were given over too narrow a range (3 to 13 uA, 0.64 to 0.85 V), because the fast corner was left out.
     - minor
     - The comment and the page now give 3 to 16 uA and 0.64 to 0.92 V.
     - Not a run of the project's. The reviewer's operating points at six corners.
   * - If a later power-down mode pulls VBPC to VDD, the follower's 20 kohm load draws about 0.1 mA against the plan's 1 uA.
     - minor
     - None now. The architecture page says that the power-down mode must open that load.
     - None yet. The power-down mode is not built.
   * - Outside the change, the unit that feeds the VBNC replica (xp_replica_source) keeps only 29 mV over its Vdsat at slow_cold and falls 5 mV under it at slow, against the 50 mV the plan asks. The replica runs at 13 uA/um, denser than the core's cascode at 8.7 uA/um since the first stage's current was raised, so VBNC sits high.
     - minor
     - Not fixed. A replica of 10 um in two fingers gave 35 mV at slow but moved the input's Vds down to 0.35 V at fast_hot and the gain down by 0.6 % at ff_hot_reslow, so it was not kept. signoff/pending lists it.
     - An operating point of the schematic at slow and slow_cold with the bias block as built. Every row of ``signoff run`` holds.
