molrodamp architecture
======================

This page describes the amplifier as it is built. It follows the project's first plan ("molrodamp architecture", in the project's shared planning documents) in every block and port, and the last section lists where the built circuit departs from that plan and why.

Loop
----

The antenna drives RFIN directly. The input stage is a cascoded common-source nfet_01v8 (w=560, l=0.15) at 3.6 mA and about 6.5 uA/um, in moderate inversion. It drives node x, which is loaded by a diode-connected nfet of the same kind (w=150, 1.4 mA) with 24 ohm of source degeneration, so the first stage has a flat gain A1 of about 3.9 with its pole near 1.2 GHz. A pfet current source of 98 cascoded units feeds the input and the load.

The second stage is a pfet_01v8_lvt differential pair (w=900, l=0.5 each, wells on the tail) with an nfet_01v8 mirror load and a 2.7 mA tail at 0.75 uA/um. One input is x. The other, VREF, comes from a tenth-size replica of the degenerated load, fed from the same pfet units, filtered by 7.9 kohm and held by a 10 pF MOS capacitor. AOUT, the second stage's output, is the only node that integrates in the band, and the second stage's gain at 207 MHz is about 5.6 at tt.

Cf (0.22 pF MIM) and Rf (320 kohm res_high_po) return from FB to RFIN, and FB is AOUT at the top level. Rz (200 ohm) feeds OUT and the 1 pF ADC. A 0.4 uA pull-up into RFIN sets AOUT about 0.14 V below the input's Vgs.

With beta = Cf/(Cf + Cant + Cin + Cpar) and L = beta A, the gain is

.. code-block:: text

    G = (Cant/Cf) * L/(1+L) * 1/(1 + jw Rz CL)

and the test ratio is (Ctest/1 pF) times \|Tt\|/\|T\|, where Tt is the closed-loop factor in test mode.

Bias
----

molrodamp_bias takes 0.1 mA at IREF into a wide-swing nfet mirror and makes four lines, each filtered by res_high_po and MIM.

========  ====================================================================
line      what it biases
========  ====================================================================
VBP       pfet source units (w=5, l=0.5, 50 uA) of the input stage and replica
VBPC      their cascodes (w=5, l=0.15), set from a triode replica of the units
VBT       the second stage's tail at 1.5 uA/um, low Vdsat
VBNC      the input stage's cascode, from a replica of the input and cascode
========  ====================================================================

Departures from the first plan
------------------------------

========================================  ======================================================================
plan                                      as built, and why
========================================  ======================================================================
x load of like devices, A1 of 3 to 4      Like devices with 24 ohm of degeneration, A1 of about 3.9. The
                                          undegenerated diode swung by a third of its current and its square
                                          law gave 10 MHz products that raised IM3 to -49 dBc. A1 now follows
                                          the resistor corner in part, which widens the spread of \|L\|.
pole at x above 1.5 GHz                   About 1.2 GHz, set by the pair's gate capacitance. The loop phase at
                                          207 MHz stays between -73 and -79 degrees.
tail of 2.5 to 3 mA, cascoded sources     2.7 mA tail at 0.75 uA/um without a cascode, on its own line VBT. At
                                          slow_cold the pair's source sits about 0.22 V below VDD, which leaves
                                          room for one low-Vdsat device only.
pfet pair                                 pfet_01v8_lvt. pfet_01v8 needs about 1 V of Vsg at l=0.5, which leaves
                                          no room for a tail at 1.75 V.
VREF from a replica                       The same, held by 10 pF. With the first 1.9 pF, the pair's own gate
                                          capacitance dragged VREF after the tail node and cut the pair's
                                          transconductance by about a third.
Rf bias sink, output near 0.9 V           A 0.4 uA pull-up, output near 0.65 V. At 0.9 V the pair's Vsd fell to
                                          its Vdsat at the top of the swing, which cut the AOUT node's
                                          resistance and the loop gain.
VBF bias line                             Removed with the sink.
Cf of about 0.3 pF                        0.22 pF, sized from the loop's complex T at tt.
input device gm about 55 mS at slow       54 mS at tt and 51 mS at slow, at 3.6 mA, to keep the power near
                                          15 mW.
========================================  ======================================================================
