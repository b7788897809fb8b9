# molrodamp

molrodamp is an active-antenna preamplifier for a DAB Band III receiver (174 to 240 MHz) on SKY130. A short rod antenna, modelled as 4 ohm in series with 4 pF, drives a capacitive-feedback charge amplifier. The antenna capacitance over a 0.22 pF MIM feedback capacitor sets a gain of about 10, and a 200 ohm series resistor (the phantom-zero resistor) feeds the chip's 1 pF RF ADC. A test path lets a tester check the amplifier without an antenna. Every block is hand-written SPICE for ngspice 45 and uses only the kit's devices.

```
                                  +------||------+      Cf 0.22 pF (MIM)
                                  +-----/\/\-----+      Rf 320 kohm (res_high_po)
 antenna (bench)                  |              |
  EMF --||-- 4 ohm ---- RFIN -----+              FB ====== AOUT   (one net in molrodamp.sp)
       4 pF               |                                  |
                          +--> [cascoded CS nfet] --> x --> [lvt pfet pair, nfet mirror] --> AOUT --Rz--> OUT --> ADC 1 pF
                          |       3.6 mA              |          2.7 mA tail                          200 ohm
                          |                degenerated diode load (A1 about 3.9)
 TEST --[INJ]-- Ctest 1p -+
  VSS --[DUM]-- Cdum  3p -+      molrodamp_tpath: Ctest, Cdum, switches, drivers

 IREF 0.1 mA --> molrodamp_bias --> VBP VBPC VBT VBNC (to the core)
```

## Results

Every figure below comes from the schematic (no layout is drawn yet), with junction areas and estimated wire loads, through `make test`, which runs `signoff run signoff/molrodamp.toml`. The corners are tt (1.8 V, 27 C), slow (ss, 1.75 V, 70 C, res and cap high), fast (ff, 1.85 V, 0 C, res and cap low) and slow_cold (ss, 1.75 V, 0 C, res and cap high). The project adds fast_hot (ff, 1.75 V, 70 C, res and cap low), a crossing that once took the gain below its limit.

| row | limit | tt | slow | fast | slow_cold | fast_hot |
|---|---|---|---|---|---|---|
| gain at 207 MHz (V/V) | 8 to 12 | 10.17 | 9.67 | 9.86 | 10.28 | 8.34 |
| flatness at 174 / 240 MHz (dB) | within 2 | +0.50 / -0.52 | +0.46 / -0.48 | +0.59 / -0.60 | +0.41 / -0.43 | +0.72 / -0.72 |
| output noise, 174 to 240 MHz (nV/rtHz) | 22 at slow (stretch 16) | | 16.1 | | | |
| phase margin, antenna (deg) | at least 45 | 107.3 | 100.8 | 119.7 | 99.8 | 129.6 |
| phase margin, test mode (deg) | at least 45 | 107.6 | 104.1 | 115.6 | 102.9 | 123.8 |
| IM3, two 10 mV tones (dBc) | -50 at slow (stretch -60) | | -58.7 | | | |
| supply power (mW) | 20 at tt | 14.7 | | | | |
| test ratio | 0.9 to 1.1 | 1.009 | 1.078 | 0.949 | 1.086 | 0.959 |
| transient gain, 20 mV at 207 MHz (V/V) | 8 to 12 | 10.12 | 9.62 | 9.81 | 10.24 | 8.27 |
| start-up settling (us) | at most 20 | 1.89 | 2.06 | 1.74 | 2.03 | 1.89 |
| gain 2.8 us after the supply ramp (V/V) | 8 to 12 | 10.14 | 9.65 | 9.83 | 10.26 | 8.29 |

Under mismatch (10 fixed seeds at tt) the gain at 207 MHz spans 9.61 to 10.83 V/V and the test ratio 1.008 to 1.010.

The loop-gain bench also prints the loop gain at 207 MHz. On the schematic it is 0.88 at -76 degrees at tt, 1.00 at -79 degrees at slow, 0.68 at -73 degrees at fast and 1.19 at -76 degrees at slow_cold, with the antenna. These came from `signoff sim signoff/molrodamp.toml stab --corner CORNER`. Runs of the same kind gave IM3 of -57.3, -55.2 and -61.4 dBc and output noise of 15.8, 15.5 and 14.3 nV/rtHz at tt, fast and slow_cold, where the specification sets no limit.

Two more crossings were run once outside CI, with the same benches and the crossing added as a corner. With ff, 1.85 V and 0 C and res and cap high, the gain is 9.13 V/V and the test ratio 1.081. With ss at 70 C and res and cap low, the gain is 10.60 V/V and the test ratio 0.948.

Three of the first cut's design goals are missed, though the specification's limits are met. Output noise at slow is 16.1 nV/rtHz against a goal of 16 (which is also the stretch row), supply power at tt is 14.7 mW against a goal of 14, and the test ratio meets the goal of 0.93 to 1.07 at tt but not at slow (1.078) or slow_cold (1.086). doc/design-notes.rst gives the causes and what was tried.

What is not met or not built yet is listed, with its reason, in signoff/pending. The core is not drawn yet, so no row has been judged on an extracted layout. The Verilog-A model, the test-mode sequencer and its flow, the tester limits and the datasheet are still to come.

## Getting started

You need the machine's sign-off tool, `signoff`. It runs the benches at every corner, judges each figure against the specification and prints a verdict on its last line. Only SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the pending list. You also need ngspice 45, the SKY130 kit under $PDK_ROOT and tclsh 8.6.

On a fresh machine, run the two commands below from the project's root.

| command | what it does |
|---|---|
| `make typical` | runs every bench at the typical corner and prints its figures |
| `make test` | runs the measurement scripts' tests, then `signoff run` on each configuration in signoff/, and prints signoff/pending (this is what CI runs) |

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

The top level only wires the leaf blocks. AOUT and FB are separate pins of the core so that the loop-gain bench can place its probe between them. The bias lines differ from the first plan. VBT is a separate low-density bias for the second stage's tail, because a tail with a cascode does not fit above the pair at slow_cold. The plan's VBF line is gone, because the feedback resistor's bias current is now a small pfet on VBP that pulls AOUT about 0.14 V below the input's Vgs.

## Benches

The decks in benches/ share one fixture (benches/fixture.sp): the antenna as an EMF source with 4 ohm and 4 pF, 1 pF on OUT, IREF from 0.1 mA with 1 Mohm in parallel, VDD through 0.2 ohm, TEST from 50 ohm at 0 V, and DUM and INJ through 100 ohm. The IM3, function and start-up benches hand their waveforms to scripts/im3.tcl and scripts/gain.tcl, and the loop-gain bench hands its probe runs to scripts/loopgain.tcl. `tclsh tests/run.tcl` tests those scripts. A failing test case that must stay in is listed in tests/misses with its reason, and is then reported as a miss without failing the run. The list is empty.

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

Further notes are in doc/design-notes.rst, and the design review's findings with the run that covers each are in doc/design_review.rst.
