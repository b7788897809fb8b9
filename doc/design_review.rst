Design review
=============

The first plan was reviewed before any design work by reviewers who had no part in it and worked concrete cases by hand. A second set of cases came later from reading the plan and the specification. The table keeps each fault, the fix, and the run that covers it. "Passes" means that the run exists and its figure meets the limit on the schematic. No layout is drawn yet, so no run is on an extracted netlist.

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
     - stab at every corner in both modes prints \|L\| and its phase at 207 MHz. Passes: phase margin 97.9 degrees at worst, loop phase -69 to -78 degrees. ac flatness passes within 0.6 dB. noise at slow passes at 16.2 nV/rtHz.
   * - A loop-gain window of 1.2 to 1.5 leaves the test ratio no margin over the MIM spread (1.10 at slow_cold, 0.90 at fast).
     - blocker
     - \|L(207 MHz)\| of 0.8 to 1.0 at tt with phase no later than -95 degrees, INJ switch at most 25 ohm at slow, test gain taken from the TEST pin's voltage, floating plates counted in normal mode.
     - test at every corner and 10 mismatch seeds. Passes the 0.9 to 1.1 limit: 0.956 to 1.086, and 1.009 to 1.011 under mismatch. Misses the 0.93 to 1.07 schematic target at slow (1.077) and slow_cold (1.086). The crossing of ff with res and cap high, run once outside CI, gives 1.079.
   * - Cf sized for T = 0.8 at -90 degrees gives a gain of 14.2 at tt.
     - blocker
     - Cf sized from the loop's complex T.
     - ac at tt. Passes: 9.77.
   * - The loop probe has no place to go while AOUT and FB are inside the core.
     - blocker
     - AOUT and FB are separate core pins, one net in molrodamp.sp. The stab deck wires the leaf blocks itself.
     - stab with the probe at zero gives 9.7682 at tt, equal to ac's gain. The margin code is tested on loops of known margin in tests/test_loopgain.tcl, which passes. The run on the extracted core waits for the layout.
   * - The model leaves out 5 to 12 degrees of excess phase, which is 0.4 to 1.0 dB of gain near \|L\| = 1.
     - major
     - An excess-phase term fitted at 174, 207 and 240 MHz.
     - model_gain. Not built yet, listed in signoff/pending.
   * - No bench drives the transistors from the sequencer, so a wrong switch order or a short settle count passes every row.
     - major
     - A mode bench with the sequencer in d_cosim, at every corner.
     - Not built yet, listed in signoff/pending.
   * - The IM3 budget added products of the same tones as powers.
     - minor
     - Budget in amplitude, tail of at least 2.5 mA.
     - im3 at slow. Passes: -60.9 dBc. The fast, hot, low-supply crossing, run once outside CI, gives -60.1 dBc, but its gain fails (see signoff/pending). The extracted run waits for the layout.
   * - The settle count is sized without the charge that power-up leaves on the floating test capacitors.
     - major
     - The mode bench starts from a supply ramp with the antenna open and raises test_en soon after, at slow_cold with the 50 MHz clock, and the settle count is sized from that run.
     - A schematic run at slow_cold shows the case: Cdum's plate holds 0.79 V after the ramp, DUM pulls RFIN to 0.14 V, OUT goes to 1.73 V and settles within 1 mV after 1.5 us. The sequencer and mode bench are not built yet, and the rule stands with them in signoff/pending.
   * - The start-up row passes an amplifier that never starts, because a settling time measured against the run's own end level accepts a stuck output.
     - major
     - Settling is measured against OUT from a separate operating point, and a drift before the tone counts as never settled. A 207 MHz tone after the ramp must show a gain of 8 to 12 (row startup_gain).
     - startup at every corner. Passes: 1.67 to 1.97 us, and a gain of 8.94 to 10.48 after the ramp.
