# molrodamp

molrodamp is an active-antenna preamplifier for a DAB Band III receiver (174 to 240 MHz) on SKY130. A short rod antenna, modelled as 4 ohm in series with 4 pF, drives a capacitive-feedback charge amplifier. The antenna capacitance over a 0.21 pF MIM feedback capacitor sets a gain of about 10, and a 200 ohm series resistor (the phantom-zero resistor) feeds the chip's 1 pF RF ADC. A test path lets a tester check the amplifier without an antenna. Every block is hand-written SPICE for ngspice 45 and uses only the kit's devices.

```
                                  +------||------+      Cf 0.22 pF (MIM)
                                  +-----/\/\-----+      Rf 320 kohm (res_high_po)
 antenna (bench)                  |              |
  EMF --||-- 4 ohm ---- RFIN -----+              FB ====== AOUT   (one net in molrodamp.sp)
       4 pF               |                                  |
                          +--> [cascoded CS nfet] --> x --> [lvt pfet pair, nfet mirror] --> AOUT --Rz--> OUT --> ADC 1 pF
                          |       4.9 mA              |          2.7 mA tail                          200 ohm
                          |                diode load, res_high_po degeneration (A1 about 4.2)
 TEST --[INJ]-- Ctest 1p -+
  VSS --[DUM]-- Cdum  3p -+      molrodamp_tpath: Ctest, Cdum, switches, drivers

 IREF 0.1 mA --> molrodamp_bias --> VBP VBPC VBT VBNC (to the core)
```

## Results

The core (molrodamp_core) is drawn, and every row is judged on its extracted netlist with the bias block and the test path as schematics. doc/datasheet.rst gives the results at every corner with the schematic, extracted and model figures side by side, the DC output level, the noise of each device group, the out-of-band figures, the tester's limits, power, area and plots. In short, from `signoff run signoff/molrodamp.toml` over nine corners in the clean-clone run of `.ci/run`:

| row | limit | extracted, worst |
|---|---|---|
| gain at 207 MHz (V/V) | 8 to 12 | 8.39 to 11.39 |
| gain at 174 and 240 MHz against 207 MHz (dB) | within 2 | +0.73 and -0.72 |
| output noise at slow (nV/rtHz) | at most 22 (stretch 16) | 15.97 |
| phase margin, antenna and test mode (deg) | at least 45 | 102.5 |
| phase margin of the bias block's VBPC loop (deg) | at least 45 | 98.4 (tt) |
| IM3 at slow (dBc) | at most -50 (stretch -60) | -63.8 |
| supply power at tt (mW) | at most 20 | 17.8 |
| test ratio | 0.9 to 1.1 | 0.943 to 1.080 |
| test ratio under mismatch, 30 seeds at slow_cold | 0.9 to 1.1 | 1.0785 to 1.0806 |
| test ratio after test_ready, mode bench | 0.9 to 1.1 | 0.941 to 1.078 |
| margin from OUT settling to test_ready (us) | at least 0 | 1.35 (ff_hot_high) |
| model gain against the transistors (dB) | within 0.5 | +0.011 to +0.027 |
| gain under mismatch, 10 seeds at ff_hot_reslow (V/V) | 8 to 12 | 8.20 to 8.49 |
| sequencer bench failures, unknown outputs | 0 | 0, 0 |
| sequencer slack at the flow's slow and fast corners (ns) | at least 0 | 0.149 (hold, fast) |

Both configurations end in SIGNOFF PASS, and both stretch rows are met. The design's own goal for the test ratio (0.93 to 1.07) is missed at the corners with res and cap high, and the unit that feeds the bias block's VBNC replica runs without the design's 50 mV of headroom at slow. signoff/pending lists both with their reasons. Nothing else is open.

The output noise at slow fell from 17.9 to 15.97 nV/rtHz. The first stage now runs 6.6 mA instead of 5.0 mA, and the second stage's nfet mirror is degenerated with 50 ohm of res_high_po in each source. The noise bench prints the share of each device group (scripts/noise_groups.tcl), and at slow the input device gives 11.4 nV/rtHz of it, the mirror 5.9, the pair 5.4, the x load 5.0, the source units 4.9 and the antenna's 4 ohm 2.6. The power rose from 14.7 to 17.8 mW. The bias block now makes VBPC through a follower, so that the sink of its reference leg stays in saturation at slow_cold, and the bench biasloop holds that loop's phase margin at every corner. Cf was trimmed to 10 x 9.7 um to centre the gain again, which left the noise 0.2 % under the stretch row. doc/design-notes.rst gives the attempts.

The schematic core carries no wiring and gives 9 to 11 % more gain than the extracted core, so it passes 12 V/V at ss_cold_low and ss_cold_reshigh. It is kept for comparison only. The extracted wiring adds about 540 fF to node x, 260 fF to AOUT and 120 fF to RFIN, 10.6 fF of it across Cf.

The loop-gain bench also prints the loop gain at 207 MHz and the gain margin of both loops. On the extracted core, with the antenna, \|L(207 MHz)\| is 0.71 at -80.8 degrees at tt, 0.90 at -80.6 degrees at slow_cold and 0.50 at -82.6 degrees at fast_hot. The gain margin is 22.4 dB at worst with the antenna.

Above the band the gain falls only with the forward amplifier's own roll-off. Over the nine corners the gain at 470 MHz is 4.0 to 5.3 dB and at 900 MHz 11.4 to 13.5 dB under the gain at 207 MHz, and at 100 MHz it is 1.5 to 2.3 dB over it. Two 10 mV tones at 430 and 640 MHz put a product at 210 MHz that is 19.5 to 22.7 dB under a 10 mV tone at 207 MHz. These figures have no limit. The phantom zero at the input, which the specification names as later work, cannot limit the band at this loop gain, so no band-limit mode is built (see below and the design notes).

## Records outside CI

### The phantom zero

Rz (200 ohm) isolates the ADC's 1 pF from AOUT above the band, and its zero with the load adds phase lead at the loop's crossover. The table compares the extracted core (Cf at 10 x 9.7 um) with Rz shorted from outside the core in copies of the stab, ac and test benches. `make crossings` runs them with `signoff sim` outside CI and writes doc/records/rz_and_crossings.rst, from which these figures come.

| figure | tt, with Rz | tt, Rz shorted | slow_cold, with Rz | slow_cold, Rz shorted |
|---|---|---|---|---|
| phase margin, antenna (deg) | 110.5 | 104.8 | 102.5 | 94.4 |
| phase margin, test mode (deg) | 110.5 | 104.6 | 105.5 | 97.9 |
| loop phase at 207 MHz, antenna (deg) | -80.8 | -88.4 | -80.7 | -89.1 |
| gain margin, antenna (dB) | 24.0 | 21.4 | 22.4 | 19.9 |
| gain at 207 MHz (V/V) | 10.04 | 11.14 | 10.13 | 11.40 |
| test ratio | 1.010 | 1.010 | 1.080 | 1.079 |

Without Rz the loop's phase at 207 MHz moves to -89 degrees and the margin falls by 6 to 8 degrees. The gain rises by 11 to 13 %, which Cf would have to take back.

A resistor in series with the antenna does not limit the band in the same way, because the loop gain near 1 cancels most of its pole. `make phantom` adds 40, 60 and 124 ohm to the antenna in copies of the ac and noise benches and writes doc/records/phantom_zero.rst. 60 ohm moves the gain at 470 MHz from -4.51 to -5.28 dB against 207 MHz at tt, costs 10 % of the in-band gain and raises the noise at slow from 15.97 to 16.99 nV/rtHz. The design notes give the relation and the reasons why no band-limit mode is built.

### Crossings run outside CI

The other crossings that the specification's ranges allow are run with the shortest benches (ac and test) on the extracted core, through a scratch copy of the configuration under build/ with them added as corners (`make crossings`, doc/records/rz_and_crossings.rst, the same run as above). Every one meets the specification's limits (8 to 12 V/V and a test ratio of 0.9 to 1.1). The test ratio of 1.081 at ff, 0 C with res and cap high misses the design's own goal of 0.93 to 1.07, as the project's corners with res and cap high do.

| crossing | gain (V/V) | test ratio |
|---|---|---|
| ff, 1.75 V, 0 C, res and cap low | 10.47 | 0.948 |
| ss, 1.75 V, 70 C, res and cap low | 9.70 | 0.955 |
| ff, 1.75 V, 0 C, res and cap high | 9.84 | 1.081 |
| tt, 1.8 V, 0 C | 10.45 | 1.010 |
| tt, 1.8 V, 70 C | 9.43 | 1.011 |

### Layout

The core is 349 x 122 um (42,686 um2). `signoff run signoff/molrodamp_core.toml` passes Magic's full DRC, the kit's KLayout deck, netgen's LVS and the capacitance extraction, and holds core_gain_207 (8 to 12 V/V) at 8.39 to 11.39 V/V over its nine corners, the same figures as the whole amplifier's ac bench, with the bias block and the test path as schematics. A planted fault that merges the pair's n-well into the tail's VDD well is caught by LVS.

![molrodamp_core layout](doc/molrodamp_core_layout.png)

Magic writes every finger as a device of its own, 1339 in all, which made the whole amplifier's start-up bench run for about 20 minutes a corner. `make layout` therefore merges each device's fingers into one device of nf fingers (scripts/merge_fingers.tcl) and keeps every capacitance, and both configurations simulate that netlist through signoff's `extracted` key. Run once outside CI against Magic's own netlist of an earlier core, the merged one gave a gain within 0.4 % at tt, fast, slow_cold, fast_hot and ff_hot_high, and a test ratio within 0.001 at slow_cold and fast. That comparison was not run again on the present core.

## Getting started

You need the machine's sign-off tool, `signoff`. It runs the benches at every corner, judges each figure against the specification, checks the drawn core and prints a verdict on its last line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list. You also need ngspice 45, OpenVAF, Magic, netgen and KLayout, the SKY130 kit under $PDK_ROOT and tclsh 8.6. The sequencer needs Icarus Verilog 13 built with its libvvp (which ngspice's d_cosim loads), Yosys, OpenROAD and the stock OpenROAD flow in $FLOW_HOME. The layout picture needs KLayout's Python module ($PYTHON_EXE). The tester limits and their tests need Python 3 with its standard library only, and `make plots` needs gnuplot (Debian's gnuplot-nox).

On a fresh machine, run the commands below from the project's root.

| command | what it does |
|---|---|
| `make model` | compiles model/molrodamp.va with OpenVAF into build/model/molrodamp.osdi |
| `make layout` | draws the core with Magic into build/gds/molrodamp_core.gds, extracts it with `signoff extract` and merges its fingers into build/extracted/molrodamp_core_merged.spice |
| `make typical` | draws the core if it is not drawn yet, then runs every bench at the typical corner and prints its figures |
| `make picture` | writes doc/molrodamp_core_layout.png from the GDS |
| `make records` | runs the model bench at the slow corner, then the model's IM3 sweep and long two-tone spectrum, into doc/records/model_slow.rst |
| `make phantom` | runs copies of the ac bench (tt, slow_cold) and the noise bench (slow) with 0, 40, 60 and 124 ohm added to the antenna, into doc/records/phantom_zero.rst |
| `make crossings` | runs the stab, ac and test benches with Rz shorted at tt and slow_cold, and the ac and test benches at five crossings, into doc/records/rz_and_crossings.rst |
| `make plots` | runs the benches that the datasheet's plots need on the extracted core and draws doc/gain_corners.png, doc/gain_wideband.png (10 MHz to 3 GHz), doc/noise_density.png, doc/two_tone_spectrum.png and doc/loop_gain.png (needs gnuplot-nox) |
| `make tester-limits` | writes doc/tester_limits.csv, the tester's limits on the test-mode gain, from the last `signoff run`, with a guard band of three times the upper 95 % bound on the test ratio's sigma from 30 mismatch samples at slow_cold |
| `make datasheet` | runs the ac and test benches on the schematic core and fills the datasheet's corner tables from that run and the last `signoff run` (scripts/corner_table.tcl) |
| `make cosim` | compiles the sequencer for ngspice's d_cosim into build/cosim/molrodamp_ctrl_cosim.vvp |
| `make test` | draws the core, compiles the model, runs the scripts' tests, compiles the sequencer for d_cosim, then `signoff run` on each configuration in signoff/, and prints signoff/pending (this is what CI runs) |

`.ci/run` installs the packages it needs, checks the tools, runs `make test` and prints its own time. A whole run in a clean clone took 978 s on 8 cores. The planted faults take 679 s of it, most of that in short_settle_count, which reruns the mode bench (about 80 s a corner) at every corner one after another. The model bench takes 13 to 15 s a corner on one core.

There are two configurations. signoff/molrodamp.toml holds every row of the specification on the whole amplifier, with the core extracted. signoff/molrodamp_core.toml checks the drawn core (DRC, LVS, extraction and the row core_gain_207).

## Blocks

| block | file | ports |
|---|---|---|
| molrodamp | cells/molrodamp.sp | VDD VSS IREF RFIN TEST OUT DUM INJ |
| molrodamp_core | cells/molrodamp_core.sp | VDD VSS IN OUT AOUT FB VBP VBPC VBT VBNC |
| molrodamp_bias | cells/molrodamp_bias.sp | VDD VSS IREF VBP VBPC VBT VBNC |
| molrodamp_tpath | cells/molrodamp_tpath.sp | VDD VSS IN TEST DUM INJ |
| molrodamp_ctrl | rtl/molrodamp_ctrl.sv | clk rst_n test_en dum inj test_ready |

The core's layout is drawn by layout/molrodamp_core.tcl, which places three groups drawn by layout/molrodamp_input.tcl (the input array with its load, replica, degeneration and source units), layout/molrodamp_second.tcl (tail, pair and mirror) and layout/molrodamp_passives.tcl (Cf, Rf, Rz, the VREF filter and the decoupling). doc/architecture.rst describes the floorplan.

The top level only wires the leaf blocks. AOUT and FB are separate pins of the core so that the loop-gain bench can place its probe between them. The bias lines differ from the first plan. VBT is a separate low-density bias for the second stage's tail, because a tail with a cascode does not fit above the pair at slow_cold. The plan's VBF line is gone, because the feedback resistor's bias current is now a small pfet on VBP that pulls AOUT about 0.14 V below the input's Vgs.

## Benches

The decks in benches/ share one fixture (benches/fixture.sp): the antenna as an EMF source with 4 ohm and 4 pF, 1 pF on OUT, IREF from 0.1 mA with 1 Mohm in parallel, VDD through 0.2 ohm, TEST from 50 ohm at 0 V, and DUM and INJ through 100 ohm. The supply source's ac amplitude (asupply) is 0 except in the supply bench. The IM3, out-of-band, function and start-up benches hand their waveforms to scripts/im3.tcl, scripts/oob.tcl and scripts/gain.tcl, and the loop-gain bench hands its probe runs to scripts/loopgain.tcl, which prints the phase margin, the gain margin and the loop gain at 207 MHz of both loops. The bias loop bench uses the same script for its one loop. The model bench writes its own decks from scripts/model.tcl and fits the model with scripts/modelfit.tcl. `tclsh tests/run.tcl` tests those scripts, the model fit, scripts/merge_fingers.tcl, scripts/logic.tcl, the report reader of flow/flow.tcl, scripts/mode.tcl, scripts/corner_table.tcl, the spectrum of scripts/spectrum.tcl, the noise groups of scripts/noise_groups.tcl, the loop opening of scripts/biasloop.tcl, the deck copies and figure reader of scripts/study.tcl and scripts/tester_limits.py (with $PYTHON_EXE when it is set, else python3). A failing test case that must stay in is listed in tests/misses with its reason, and is then reported as a miss without failing the run. The list is empty.

| bench | what it measures |
|---|---|
| ac | gain from the antenna EMF to OUT, 10 MHz to 3 GHz, and the rejection at 100, 470 and 900 MHz against 207 MHz |
| test | antenna-path gain, then test-mode gain from the TEST pin's voltage with the antenna open |
| stab | loop gain by Tian's double injection between AOUT and FB, with the antenna and in test mode |
| biasloop | command bench (scripts/biasloop.tcl): the bias block's VBPC follower loop by Tian's probe at the follower's gate, in a copy of the simulated bias block, measured by scripts/loopgain.tcl |
| noise | output noise over 174 to 240 MHz (.noise estimate, test path off), and the share of each device group from every generator's output noise (scripts/noise_groups.tcl) |
| im3 | two 10 mV tones at 200 and 210 MHz, 150 ns from the operating point, window 50 to 150 ns |
| oob | two 10 mV tones at 430 and 640 MHz, 150 ns from the operating point, window 50 to 150 ns, then the products at 210 and 220 MHz at OUT against the output of a 10 mV tone at 207 MHz (scripts/oob.tcl) |
| power | supply power from the quiet tail of a transient |
| supply | gain from the supply source to OUT at 207 MHz through the fixture's 0.2 ohm, with the antenna connected and its EMF at zero |
| func | transient gain of a 20 mV tone at 207 MHz |
| startup | settling after a 1 us supply ramp against a separate operating point, then the gain of a 207 MHz tone |
| core | gain at 207 MHz of the core alone (extracted), wired with the schematic bias block and test path (signoff/molrodamp_core.toml) |
| logic | the sequencer's self-checking bench and reset test in Icarus (scripts/logic.tcl), failed checks and unknown outputs |
| flow | the sequencer through the stock OpenROAD flow (flow/flow.tcl), slack at the slow and fast corners and violations after routing |
| mode | the whole amplifier with the sequencer in Icarus (d_cosim) after a supply ramp with the antenna open: margin from OUT settling to test_ready, test ratio after test_ready, OUT's recovery after the exit (scripts/mode.tcl) |
| model | command bench (scripts/model.tcl): measures the model's parameters on the transistors, fits its excess phase, compares the model's gain and loop phase at 207 MHz with the transistors', and runs the im3 bench's two tones on both |

Each planted fault is a patch in tests/faults/ that signoff applies to a copy of the project. It must make the named row or check fail.

| fault | slip | caught by |
|---|---|---|
| dummy_switch_polarity | the dummy switch's gate wired to the first inverter, so Cdum is grounded in normal mode and floats in test mode | test_ratio |
| source_sink_half | the bias block's sink for the source units drawn with 5.34 um fingers instead of 10.67 um, which halves the input stage's current and moves the model's gm1 from 63.5 to 37.7 mS at tt | gain_207 (7.70 V/V at ff_hot_reslow) |
| rz_bypassed | the core's AOUT and FB wired to OUT, so Rz carries no current and the gain rises by about 12 % | gain_207 (12.84 V/V at ss_cold_reshigh) |
| short_settle_count | the settle count sized for a 5 MHz clock (15 cycles) | mode_ready (-1.35 us at ff_hot_high) |
| inj_with_dum | the sequencer goes from idle straight to the settle count, so INJ rises with DUM | logic_bench (188 failed checks) |
| pair_well_on_vdd | the pair's n-well merged into the tail's VDD well in the layout (signoff/molrodamp_core.toml) | LVS |

## Documents

| document | contents |
|---|---|
| doc/datasheet.rst | user guide and results per corner |
| doc/architecture.rst | the circuit as built, the model's equations, the floorplan |
| doc/sequencer.rst | the test-mode sequencer, its benches, flow and co-simulation, and the mode bench |
| doc/design-notes.rst | each design failure with its cause and fix |
| doc/design_review.rst | the design review's findings and the run that covers each |
| doc/records/model_slow.rst | the model's IM3 against input level and long two-tone spectrum at slow |
| doc/records/phantom_zero.rst | gain, rejection and noise with resistance added in series with the antenna |
| doc/records/rz_and_crossings.rst | the loop, gain and test ratio with Rz shorted, and the crossings run outside CI |
| doc/tester_limits.csv | the tester's limits on the test-mode gain, written by scripts/tester_limits.py |

