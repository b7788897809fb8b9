Design review
=============

The first plan was reviewed before any design work by reviewers who had no part in it and worked concrete cases by hand. A second set of cases came later from reading the plan and the specification. After the first cut departed from the plan (see the molrodamp architecture page, section Departures from the first plan), a reviewer who had no part in the design got only the specification, the first plan and that page, and worked the departures through by hand with single-device runs of the kit's models. The table keeps each fault, the fix, and the run that covers it. "Passes" means that the run exists and its figure meets the limit on the schematic. No layout is drawn yet, so no run is on an extracted netlist.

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
     - stab at every corner in both modes prints \|L\| and its phase at 207 MHz. Passes: phase margin 99.8 degrees at worst, loop phase -73 to -79 degrees. ac flatness passes within 0.8 dB. noise at slow passes at 16.1 nV/rtHz.
   * - A loop-gain window of 1.2 to 1.5 leaves the test ratio no margin over the MIM spread (1.10 at slow_cold, 0.90 at fast).
     - blocker
     - \|L(207 MHz)\| of 0.8 to 1.0 at tt with phase no later than -95 degrees, INJ switch at most 25 ohm at slow, test gain taken from the TEST pin's voltage, floating plates counted in normal mode.
     - test at every corner and 10 mismatch seeds. Passes the 0.9 to 1.1 limit: 0.949 to 1.086 over the corners and fast_hot, and 1.008 to 1.010 under mismatch. Misses the 0.93 to 1.07 schematic target at slow (1.078) and slow_cold (1.086). The crossing of ff with res and cap high, run once outside CI, gives 1.081.
   * - Cf sized for T = 0.8 at -90 degrees gives a gain of 14.2 at tt.
     - blocker
     - Cf sized from the loop's complex T.
     - ac at tt. Passes: 10.17.
   * - The loop probe has no place to go while AOUT and FB are inside the core.
     - blocker
     - AOUT and FB are separate core pins, one net in molrodamp.sp. The stab deck wires the leaf blocks itself.
     - stab with the probe at zero gives 10.174 at tt, equal to ac's gain. The margin code is tested on loops of known margin in tests/test_loopgain.tcl, which passes. The run on the extracted core waits for the layout.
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
     - im3 at slow. Passes: -58.7 dBc. Runs at the other corners and at the fast, hot, low-supply crossing give -55.2 to -61.4 dBc. The extracted run waits for the layout.
   * - The settle count is sized without the charge that power-up leaves on the floating test capacitors.
     - major
     - The mode bench starts from a supply ramp with the antenna open and raises test_en soon after, at slow_cold with the 50 MHz clock, and the settle count is sized from that run.
     - A schematic run at slow_cold shows the case: Cdum's plate holds 0.77 V after the ramp, DUM pulls RFIN to 0.16 V, OUT goes to 1.67 V and settles within 1 mV after 1.5 us. The sequencer and mode bench are not built yet, and the rule stands with them in signoff/pending.
   * - The start-up row passes an amplifier that never starts, because a settling time measured against the run's own end level accepts a stuck output.
     - major
     - Settling is measured against OUT from a separate operating point, and a drift before the tone counts as never settled. A 207 MHz tone after the ramp must show a gain of 8 to 12 (row startup_gain).
     - startup at every corner and fast_hot. Passes: 1.74 to 2.06 us, and a gain of 8.29 to 10.26 after the ramp.
   * - Degenerating the x load with poly carries the resistor corner into A1, which the specification pairs with the cap corner, so \|L\| spreads by about 2.4 over the corners. The gain at the fast, hot, low-supply crossing falls toward 8 V/V and the test ratio at slow_cold passes 1.07.
     - minor
     - Less degeneration (49 to 24 ohm), a 10 pF VREF capacitor and a wider input. The suggested triode-nfet degeneration was not tried.
     - The crossing, run on the schematic, gave 7.46 V/V before the fix and 8.34 V/V after it, and is now the project's corner fast_hot in every row. The test ratio at slow_cold is still 1.086 against the 1.07 target.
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
