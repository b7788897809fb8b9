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
                          |                degenerated diode load (A1 about 4.5)
 TEST --[INJ]-- Ctest 1p -+
  VSS --[DUM]-- Cdum  3p -+      molrodamp_tpath: Ctest, Cdum, switches, drivers

 IREF 0.1 mA --> molrodamp_bias --> VBP VBPC VBT VBNC (to the core)
```

## Results

Every figure below comes from the schematic (no layout is drawn yet), with junction areas and estimated wire loads, through `make test`, which runs `signoff run signoff/molrodamp.toml`. The corners are tt (1.8 V, 27 C), slow (ss, 1.75 V, 70 C, res and cap high), fast (ff, 1.85 V, 0 C, res and cap low) and slow_cold (ss, 1.75 V, 0 C, res and cap high).

| row | limit | tt | slow | fast | slow_cold |
|---|---|---|---|---|---|
| gain at 207 MHz (V/V) | 8 to 12 | 9.77 | 9.70 | 8.95 | 10.51 |
| flatness at 174 / 240 MHz (dB) | within 2 | +0.49 / -0.51 | +0.43 / -0.45 | +0.59 / -0.60 | +0.35 / -0.38 |
| output noise, 174 to 240 MHz (nV/rtHz) | 22 at slow (stretch 16) | | 16.2 | | |
| phase margin, antenna (deg) | at least 45 | 111.8 | 101.5 | 130.4 | 97.9 |
| phase margin, test mode (deg) | at least 45 | 111.9 | 105.2 | 124.8 | 101.4 |
| IM3, two 10 mV tones (dBc) | -50 at slow (stretch -60) | | -60.9 | | |
| supply power (mW) | 20 at tt | 14.7 | | | |
| test ratio | 0.9 to 1.1 | 1.010 | 1.077 | 0.956 | 1.086 |
| transient gain, 20 mV at 207 MHz (V/V) | 8 to 12 | 9.73 | 9.66 | 8.92 | 10.46 |
| start-up settling (us) | at most 20 | 1.81 | 1.97 | 1.67 | 1.97 |
| gain 2.8 us after the supply ramp (V/V) | 8 to 12 | 9.76 | 9.68 | 8.94 | 10.48 |

Under mismatch (10 fixed seeds at tt) the gain at 207 MHz spans 9.27 to 10.38 V/V and the test ratio 1.009 to 1.011.

The loop-gain bench also prints the loop gain at 207 MHz. On the schematic it is 0.85 at -73 degrees at tt, 1.03 at -78 degrees at slow, 0.61 at -69 degrees at fast and 1.26 at -76 degrees at slow_cold, with the antenna. These came from `signoff sim signoff/molrodamp.toml stab --corner CORNER`. Runs of the same kind gave IM3 of -61.5, -60.1 and -58.0 dBc and output noise of 15.6, 15.1 and 14.6 nV/rtHz at tt, fast and slow_cold, where the specification sets no limit.

Two of the first cut's design goals are missed, though the specification's limits are met. Output noise at slow is 16.2 nV/rtHz against a goal of 16 (which is also the stretch row), and supply power at tt is 14.7 mW against a goal of 14. The test ratio meets the goal of 0.93 to 1.07 at tt but not at slow (1.077) or slow_cold (1.086). doc/design-notes.rst gives the causes and what was tried.

One crossing fails. At ff, 70 C and 1.75 V with res and cap low, the gain at 207 MHz falls to 7.46 V/V, below the 8 V/V limit, because the loop gain drops to 0.46. The crossings of ff with res and cap high (test ratio 1.079) and ss at 70 C with res and cap low (test ratio 0.955) pass. These runs used the same benches with the crossing added as a corner, outside CI.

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

The decks in benches/ share one fixture (benches/fixture.sp): the antenna as an EMF source with 4 ohm and 4 pF, 1 pF on OUT, IREF from 0.1 mA with 1 Mohm in parallel, VDD through 0.2 ohm, TEST from 50 ohm at 0 V, and DUM and INJ through 100 ohm. The IM3, function and start-up benches hand their waveforms to scripts/im3.tcl and scripts/gain.tcl, and the loop-gain bench hands its probe runs to scripts/loopgain.tcl. `tclsh tests/run.tcl` tests those scripts.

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
