# molrodamp

molrodamp is an active-antenna preamplifier for a DAB Band III receiver (174 to 240 MHz) on SKY130. A short rod antenna, modelled as 4 ohm in series with 4 pF, drives a capacitive-feedback charge amplifier. The antenna capacitance over a 0.21 pF MIM feedback capacitor sets a gain of about 10, and a 200 ohm series resistor (the phantom-zero resistor) feeds the chip's 1 pF RF ADC. A test path lets a tester check the amplifier without an antenna. Every block is hand-written SPICE for ngspice 45 and uses only the kit's devices.

```
                                  +------||------+      Cf 0.22 pF (MIM)
                                  +-----/\/\-----+      Rf 320 kohm (res_high_po)
 antenna (bench)                  |              |
  EMF --||-- 4 ohm ---- RFIN -----+              FB ====== AOUT   (one net in molrodamp.sp)
       4 pF               |                                  |
                          +--> [cascoded CS nfet] --> x --> [lvt pfet pair, nfet mirror] --> AOUT --Rz--> OUT --> ADC 1 pF
                          |       3.6 mA              |          2.7 mA tail                          200 ohm
                          |                diode load, res_high_po degeneration (A1 about 4.2)
 TEST --[INJ]-- Ctest 1p -+
  VSS --[DUM]-- Cdum  3p -+      molrodamp_tpath: Ctest, Cdum, switches, drivers

 IREF 0.1 mA --> molrodamp_bias --> VBP VBPC VBT VBNC (to the core)
```

## Results

The core (molrodamp_core) is drawn and every row is judged with its extracted netlist. The bias block and the test path are still schematics. The figures below come from `make test`, which runs `signoff run signoff/molrodamp.toml`, with Cf at 10 x 9.9 um. The corners are tt (1.8 V, 27 C), slow (ss, 1.75 V, 70 C, res and cap high), fast (ff, 1.85 V, 0 C, res and cap low) and slow_cold (ss, 1.75 V, 0 C, res and cap high). The project adds five crossings as corners, all at 1.75 V: fast_hot (ff, 70 C, res and cap low), ff_hot_high (ff, 70 C, res and cap high), ss_cold_low (ss, 0 C, res and cap low), ff_hot_reslow (ff, 70 C, res low, cap high) and ss_cold_reshigh (ss, 0 C, res high, cap low). The last two hold the gain's extremes.

| row | limit | tt | slow | fast | slow_cold | fast_hot | ff_hot_high | ss_cold_low | ff_hot_reslow | ss_cold_reshigh |
|---|---|---|---|---|---|---|---|---|---|---|
| gain at 207 MHz (V/V) | 8 to 12 | 10.14 | 9.42 | 10.65 | 10.18 | 9.31 | 8.89 | 10.99 | 8.53 | 11.49 |
| flatness at 174 MHz (dB) | within 2 | +0.54 | +0.52 | +0.57 | +0.45 | +0.68 | +0.53 | +0.59 | +0.55 | +0.57 |
| flatness at 240 MHz (dB) | within 2 | -0.55 | -0.53 | -0.58 | -0.46 | -0.68 | -0.55 | -0.60 | -0.57 | -0.58 |
| phase margin, antenna (deg) | at least 45 | 109.1 | 103.6 | 116.6 | 100.9 | 124.3 | 108.9 | 111.7 | 112.6 | 108.7 |
| phase margin, test mode (deg) | at least 45 | 109.0 | 106.9 | 112.5 | 103.9 | 119.0 | 112.5 | 108.2 | 116.4 | 105.5 |
| test ratio | 0.9 to 1.1 | 1.010 | 1.073 | 0.946 | 1.081 | 0.954 | 1.071 | 0.947 | 1.068 | 0.942 |
| transient gain, 20 mV at 207 MHz (V/V) | 8 to 12 | 10.11 | 9.39 | 10.62 | 10.15 | 9.25 | 8.84 | 10.96 | 8.49 | 11.44 |
| start-up settling (us) | at most 20 | 1.89 | 2.05 | 1.75 | 2.03 | 1.86 | 2.29 | 1.65 | 1.92 | 1.95 |
| gain 2.8 us after the supply ramp (V/V) | 8 to 12 | 10.13 | 9.42 | 10.63 | 10.17 | 9.27 | 8.86 | 10.99 | 8.51 | 11.46 |

| row | limit | corner | extracted |
|---|---|---|---|
| output noise, 174 to 240 MHz (nV/rtHz) | at most 22 (stretch 16) | slow | 17.9 |
| IM3, two 10 mV tones (dBc) | at most -50 (stretch -60) | slow | -60.9 |
| supply power (mW) | at most 20 | tt | 14.7 |
| gain under mismatch, 10 seeds (V/V) | 8 to 12 | tt | 9.92 to 10.32 |
| gain under mismatch, 10 seeds (V/V) | 8 to 12 | ff_hot_reslow | 8.35 to 8.69 |
| gain's sigma over mean, 10 seeds | at most 0.015 (project row) | tt | 0.0125 |
| test ratio under mismatch, 10 seeds | 0.9 to 1.1 | tt | 1.0094 to 1.0104 |

The schematic carries no wiring. With Cf at 10 x 9.5 um it gave 8 to 11 % more gain than the extracted core at each of the first seven corners (`signoff sim signoff/molrodamp.toml BENCH --schematic`), and it passes 12 V/V at fast and ss_cold_low, so it is kept only for comparison. The extracted core's wiring adds about 530 fF to node x, 250 fF to AOUT and 120 fF to RFIN, 10.6 fF of it across Cf. doc/design-notes.rst gives the moves of more than 2 %, measured with Cf at 10 x 9.5 um. The schematic was not run again after the last trim of Cf to 10 x 9.9 um.

The margins that the design aims for on the extracted core are met for the gain (8.53 to 11.49 against 8.5 to 11.5 V/V, with almost no room at either end) and the phase margin (100.9 degrees at worst against 60). The test ratio's goal of 0.93 to 1.07 is missed at the corners with cap high (1.073, 1.081, 1.071), while the specification's limit of 0.9 to 1.1 holds. Three recorded attempts on the schematic did not close it, and doc/design-notes.rst gives the analysis.

The loop-gain bench also prints the loop gain at 207 MHz and the gain margin of both loops. On the extracted core, with the antenna, \|L(207 MHz)\| is 0.73 at -81.8 degrees at tt, 0.93 at -81.4 degrees at slow_cold and 0.52 at -84.0 degrees at fast_hot. The gain margin is 21.1 dB at worst (slow_cold) with the antenna.

### The phantom zero

Rz (200 ohm) isolates the ADC's 1 pF from AOUT above the band, and its zero with the load adds phase lead at the loop's crossover. The table compares the extracted core (with Cf at 10 x 9.5 um) with Rz shorted from outside the core in a copy of the stab and test benches, run once with `signoff sim` outside CI.

| figure | tt, with Rz | tt, Rz shorted | slow_cold, with Rz | slow_cold, Rz shorted |
|---|---|---|---|---|
| phase margin, antenna (deg) | at least 45 | 110.5 (110.1) | 105.0 (105.2) | 118.3 (117.0) | 102.1 (103.1) | 126.5 (124.3) | 110.5 (110.1) | 113.2 (112.2) |
| phase margin, test mode (deg) | at least 45 | 110.4 (110.2) | 108.3 (108.4) | 114.0 (113.2) | 105.2 (106.0) | 121.0 (119.3) | 114.1 (113.6) | 109.5 (109.1) |
| loop phase at 207 MHz, antenna (deg) | -81.7 | -89.4 | -81.3 | -89.8 |
| gain margin, antenna (dB) | 23.3 | 20.6 | 21.4 | 19.1 |
| gain at 207 MHz (V/V) | 10.31 | 11.49 | 10.40 | 11.74 |
| test ratio | 1.010 | 1.010 | 1.080 | 1.079 |

Without Rz the loop's phase at 207 MHz moves to -90 degrees and the margin falls by 6 to 8 degrees. The gain rises by 12 %, which Cf would have to take back.

### Crossings run outside CI

The other crossings that the specification's ranges allow were run once with the shortest benches (ac and test) on the extracted core with Cf at 10 x 9.5 um, through a copy of the configuration with them added as corners. Every one passes and lies inside the gain goal.

| crossing | gain (V/V) | test ratio |
|---|---|---|
| ff, 1.75 V, 0 C, res and cap low | 10.74 | 0.948 |
| ss, 1.75 V, 70 C, res and cap low | 10.07 | 0.956 |
| ff, 1.75 V, 0 C, res and cap high | 10.02 | 1.081 |
| tt, 1.8 V, 0 C | 10.71 | 1.010 |
| tt, 1.8 V, 70 C | 9.71 | 1.011 |

### The Verilog-A model

model/molrodamp.va is the loop as equations (see doc/architecture.rst, section Model). The model bench measures every parameter from the transistors at the corner it is given, fits the excess phase to the forward gain at 174, 207 and 240 MHz, and runs the model in the ac bench's fixture. The table comes from `signoff sim signoff/molrodamp.toml model --corner CORNER --samples 0` at each corner, on the extracted core with the bias block and the test path as schematics. Each corner's run takes 13 to 15 s on one thread.

| corner | transistors (V/V) | model (V/V) | err_db (dB) | phase_err_deg (deg) |
|---|---|---|---|---|
| tt | 10.139 | 10.159 | +0.018 | -0.78 |
| slow | 9.423 | 9.446 | +0.021 | -0.81 |
| fast | 10.653 | 10.673 | +0.016 | -0.73 |
| slow_cold | 10.184 | 10.202 | +0.015 | -0.76 |
| fast_hot | 9.309 | 9.333 | +0.022 | -0.83 |
| ff_hot_high | 8.893 | 8.925 | +0.031 | -0.95 |
| ss_cold_low | 10.993 | 11.010 | +0.013 | -0.67 |
| ff_hot_reslow | 8.528 | 8.552 | +0.024 | -0.86 |
| ss_cold_reshigh | 11.488 | 11.508 | +0.015 | -0.74 |

The specification's row model_gain holds err_db within 0.5 dB, and the project's row model_loop_phase holds phase_err_deg (the model's loop phase at 207 MHz against the transistors' Tian probe) within 3 degrees. The fitted excess phase is a right-half-plane zero of 107 ps at tt and 122 ps at slow, about 8 degrees at 207 MHz, with a gain factor kex of 1.03.

The planted fault source_sink_half (tests/faults/source_sink_half.patch) draws the bias block's sink for the source units at half its width. On a patched copy, `signoff sim` gave a gm1 of 29.7 mS at tt where the clean bias gives 52.0 mS, and a gain_207 of 7.79 V/V at ff_hot_reslow, below the 8 V/V limit, so the fault's row is gain_207. The model still followed the transistors within 0.03 dB there at tt. `signoff run`'s own fault check was not run on it.

The model's nonlinearities are the input stage's current, x's current and the second stage's current, each measured by a DC sweep at the corner. The bench also runs the im3 bench's two 10 mV tones on the model and on the transistors and prints both IM3 figures and both 10 MHz difference tones, which gate nothing. At slow the model gives -67.02 dBc of IM3 where the transistors give -60.91 dBc, and a difference tone of -25.09 dBc where they give -25.34 dBc. Over the nine corners the difference tone agrees within 0.5 dB, but the model's IM3 lies from 6.1 dB below to 2.3 dB above the transistors', within 3 dB at three corners only. The architecture page, section Model, gives the table and what the model leaves out.

`make records` runs the model bench at the slow corner and then the model's long runs, and writes doc/records/model_slow.rst. Its IM3 sweep measures from 1 us after the tones start, because the loop's settling from the operating point put a floor near -80 dBc into a window from 50 to 150 ns. IM3 then falls by 2 dB for each dB of level, from -109.9 dBc at 1 mV a tone to -68.7 dBc at 10 mV. Use those records for the shape of the curves, not for the level of IM3.

### Layout

The core is 349 x 122 um (42,686 um2). `signoff run signoff/molrodamp_core.toml` passes Magic's full DRC, the kit's KLayout deck, netgen's LVS and the capacitance extraction, and holds core_gain_207 (8 to 12 V/V) at 8.53 to 11.49 V/V over its nine corners, the same figures as the whole amplifier's ac bench, with the bias block and the test path as schematics. A planted fault that merges the pair's n-well into the tail's VDD well is caught by LVS.

![molrodamp_core layout](doc/molrodamp_core_layout.png)

Magic writes every finger as a device of its own, 1301 in all, which made the whole amplifier's start-up bench run for about 20 minutes a corner. `make layout` therefore merges each device's fingers into one device of nf fingers (scripts/merge_fingers.tcl) and keeps every capacitance, and both configurations simulate that netlist through signoff's `extracted` key. Run once outside CI against Magic's own netlist, the merged one gives a gain within 0.4 % at tt, fast, slow_cold, fast_hot and ff_hot_high, and a test ratio within 0.001 at slow_cold and fast.

### Test-mode sequencer

The sequencer molrodamp_ctrl drives DUM and INJ with a break of 4 cycles before and after INJ, and raises test_ready 150 cycles after INJ. Its Icarus bench counts 0 failed checks and its reset test 0 unknown outputs (`signoff sim signoff/molrodamp.toml logic`). Through the stock OpenROAD flow on sky130hd with a 20 ns clock and a 5 % derate, the routed layout has 0 violations and a worst slack of 14.414 ns (setup) and 0.310 ns (hold) at the slow corner and 15.470 ns and 0.149 ns at the fast one (`signoff sim signoff/molrodamp.toml flow`). The settle count is not yet sized from a transistor-level run. The Test-mode sequencer page in doc/ describes its timing, benches, flow and co-simulation.

What is not met or not built yet is listed, with its reason, in signoff/pending. The mode bench and the datasheet are still to come.

## Plots

`make plots` runs scripts/plots.tcl, which runs `signoff sim signoff/molrodamp.toml BENCH --corner CORNER --samples 0` for each curve and draws it with gnuplot into doc/. Every run simulates the extracted core with the bias block and the test path as schematics, and the script stops if a run used the core's schematic, printed no figures or left no data file. `make plots` needs gnuplot-nox, which CI does not install because CI does not draw the plots. Each plot's title names its bench and the commit it was drawn from. The plots below were drawn from commit 4a906a8, and the runs printed the same figures as the results above.

| plot | bench and corner | what it shows |
|---|---|---|
| doc/gain_corners.png | ac, every corner | gain from the antenna EMF to OUT from 10 MHz to 2 GHz, with the band and the 8 to 12 V/V limit |
| doc/noise_density.png | noise, slow | output noise density at OUT from 174 to 240 MHz, the only span that the bench sweeps, with the band average that the bench prints |
| doc/two_tone_spectrum.png | im3, slow | DFT of OUT over the 100 ns window from 50 ns in 10 MHz bins, relative to the mean fundamental |
| doc/loop_gain.png | stab, tt | magnitude and phase of the loop gain with the antenna and in test mode, combined by scripts/loopgain.tcl |

![gain at every corner](doc/gain_corners.png)

![output noise density at slow](doc/noise_density.png)

In the two-tone spectrum the third-order products at 190 and 220 MHz sit at -64.3 and -60.9 dBc, as the im3 bench prints. The second-order products are larger, -25 dBc at the 10 MHz difference tone and -31 to -38 dBc at 400, 410 and 420 MHz, read from the same run. The products at 600 to 630 MHz are of third order. The bins between them fall from -53 dBc at 20 MHz roughly as 1/f, which suggests that OUT's DC level still drifts across the window after the tones start at 0 ns. A longer run to confirm it was not made.

![two-tone spectrum at slow](doc/two_tone_spectrum.png)

![loop gain at tt](doc/loop_gain.png)

## Tester limits

In test mode the tester drives TEST with the antenna open (DUM and INJ high) and measures the gain Gt from TEST to OUT at 207 MHz. A part's antenna-path gain is then G = 4 Gt / R, where R is the test ratio. `make tester-limits` runs scripts/tester_limits.py on the values of the last `signoff run signoff/molrodamp.toml` and writes doc/tester_limits.csv. The script takes the lowest and the highest test ratio over the corners and widens each by the largest excursion of a mismatch sample about its own corner's value. The limits are then 2 R_high and 3 R_low, each rounded inwards to 0.001 V/V, so that every part that passes has a gain of 8 to 12 V/V at every ratio seen. The script stops with an error, and writes no file, when the window is empty or the values file is malformed.

| figure | value | seen at |
|---|---|---|
| R_low | 0.94122 | ss_cold_reshigh (0.94177), less 0.00055 (tt sample 4 against tt) |
| R_high | 1.08126 | slow_cold (1.08089), plus 0.00036 (tt sample 3 against tt) |
| test-mode gain Gt at 207 MHz | 2.163 to 2.823 V/V | |

These figures come from the values of the `signoff run` that gave the results above, with the core extracted and the bias block and the test path as schematics.

## Getting started

You need the machine's sign-off tool, `signoff`. It runs the benches at every corner, judges each figure against the specification, checks the drawn core and prints a verdict on its last line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list. You also need ngspice 45, OpenVAF, Magic, netgen and KLayout, the SKY130 kit under $PDK_ROOT and tclsh 8.6. The sequencer needs Icarus Verilog 13 built with its libvvp (which ngspice's d_cosim loads), Yosys, OpenROAD and the stock OpenROAD flow in $FLOW_HOME. The layout picture needs KLayout's Python module ($PYTHON_EXE). The tester limits and their tests need Python 3 with its standard library only, and `make plots` needs gnuplot (Debian's gnuplot-nox).

On a fresh machine, run the commands below from the project's root.

| command | what it does |
|---|---|
| `make model` | compiles model/molrodamp.va with OpenVAF into build/model/molrodamp.osdi |
| `make layout` | draws the core with Magic into build/gds/molrodamp_core.gds, extracts it with `signoff extract` and merges its fingers into build/extracted/molrodamp_core_merged.spice |
| `make typical` | runs every bench at the typical corner and prints its figures (run `make layout` first) |
| `make picture` | writes doc/molrodamp_core_layout.png from the GDS |
| `make records` | runs the model bench at the slow corner, then the model's IM3 sweep and long two-tone spectrum, into doc/records/model_slow.rst |
| `make plots` | runs the benches that the datasheet's plots need on the extracted core and draws doc/gain_corners.png, doc/noise_density.png, doc/two_tone_spectrum.png and doc/loop_gain.png (needs gnuplot-nox) |
| `make tester-limits` | writes doc/tester_limits.csv, the tester's limits on the test-mode gain, from the last `signoff run` |
| `make cosim` | compiles the sequencer for ngspice's d_cosim into build/cosim/molrodamp_ctrl_cosim.vvp |
| `make test` | draws the core, compiles the model, runs the scripts' tests, compiles the sequencer for d_cosim, then `signoff run` on each configuration in signoff/, and prints signoff/pending (this is what CI runs) |

`.ci/run` installs the packages it needs, checks the tools, runs `make test` and prints its own time. A whole run in a clean clone took 163 s on 8 cores, most of it in the whole amplifier's configuration. That was before the model bench and its fault were added. The model bench takes 13 to 15 s a corner on one core, and the fault reruns gain_207 at every corner, but no whole run has been timed with them.

There are two configurations. signoff/molrodamp.toml holds every row of the specification on the whole amplifier, with the core extracted. signoff/molrodamp_core.toml checks the drawn core (DRC, LVS, extraction and the row core_gain_207).

## Ports

| port | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.75 to 1.85 V |
| IREF | input | 0.1 mA reference current into the chip |
| RFIN | input | antenna |
| TEST | input | tester's signal, 0 V DC, used in test mode |
| OUT | output | ADC input, about 0.65 V DC untrimmed |
| DUM, INJ | input | 1.8 V logic; both high for test mode with the antenna open |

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

The decks in benches/ share one fixture (benches/fixture.sp): the antenna as an EMF source with 4 ohm and 4 pF, 1 pF on OUT, IREF from 0.1 mA with 1 Mohm in parallel, VDD through 0.2 ohm, TEST from 50 ohm at 0 V, and DUM and INJ through 100 ohm. The IM3, function and start-up benches hand their waveforms to scripts/im3.tcl and scripts/gain.tcl, and the loop-gain bench hands its probe runs to scripts/loopgain.tcl, which prints the phase margin, the gain margin and the loop gain at 207 MHz of both loops. The model bench writes its own decks from scripts/model.tcl and fits the model with scripts/modelfit.tcl. `tclsh tests/run.tcl` tests those scripts, the model fit, scripts/merge_fingers.tcl, scripts/logic.tcl, the report reader of flow/flow.tcl, the spectrum of scripts/spectrum.tcl and scripts/tester_limits.py (with $PYTHON_EXE when it is set, else python3). A failing test case that must stay in is listed in tests/misses with its reason, and is then reported as a miss without failing the run. The list is empty.

| bench | what it measures |
|---|---|
| ac | gain from the antenna EMF to OUT, 10 MHz to 2 GHz |
| test | antenna-path gain, then test-mode gain from the TEST pin's voltage with the antenna open |
| stab | loop gain by Tian's double injection between AOUT and FB, with the antenna and in test mode |
| noise | output noise over 174 to 240 MHz (.noise estimate, test path off) |
| im3 | two 10 mV tones at 200 and 210 MHz, 150 ns from the operating point, window 50 to 150 ns |
| power | supply power from the quiet tail of a transient |
| func | transient gain of a 20 mV tone at 207 MHz |
| startup | settling after a 1 us supply ramp against a separate operating point, then the gain of a 207 MHz tone |
| core | gain at 207 MHz of the core alone (extracted), wired with the schematic bias block and test path (signoff/molrodamp_core.toml) |
| logic | the sequencer's self-checking bench and reset test in Icarus (scripts/logic.tcl), failed checks and unknown outputs |
| flow | the sequencer through the stock OpenROAD flow (flow/flow.tcl), slack at the slow and fast corners and violations after routing |
| model | command bench (scripts/model.tcl): measures the model's parameters on the transistors, fits its excess phase, compares the model's gain and loop phase at 207 MHz with the transistors', and runs the im3 bench's two tones on both |

Further notes are in doc/design-notes.rst, and the design review's findings with the run that covers each are in doc/design_review.rst.
