molrodamp architecture
======================

This page describes the amplifier as it is built. It follows the project's first plan ("molrodamp architecture", in the project's shared planning documents) in every block and port, and the last section lists where the built circuit departs from that plan and why.

Loop
----

The antenna drives RFIN directly. The input stage is a cascoded common-source nfet_01v8 (w=400, l=0.15) at 3.6 mA and about 9 uA/um, in moderate inversion. It drives node x, which is loaded by a diode-connected nfet of the same kind and density (w=150) with 49 ohm of source degeneration, so the first stage has a flat gain A1 of about 4.5. A pfet current source of 98 cascoded units feeds the input and the load.

The second stage is a pfet_01v8_lvt differential pair (w=900, l=0.5 each, wells on the tail) with an nfet_01v8 mirror load and a 2.7 mA tail. One input is x. The other, VREF, comes from a tenth-size replica of the degenerated load, fed from the same pfet units and filtered by 7.9 kohm and 1.9 pF. AOUT, the second stage's output, is the only node that integrates in the band.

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
x load of like devices, A1 of 3 to 4      Like devices, with 49 ohm of degeneration and A1 of about 4.5. The
                                          undegenerated diode swung by 40 % of its current at slow and its
                                          square law gave 10 MHz products that raised IM3 to -49 dBc. A1 now
                                          tracks the input's gm only in part, so \|L\| rises at slow_cold.
pole at x above 1.5 GHz                   About 0.75 GHz, set by the pair's gate capacitance. The loop phase at
                                          207 MHz stays between -70 and -78 degrees.
tail of 2.5 to 3 mA, cascoded sources     2.7 mA tail without a cascode, on its own line VBT. At slow_cold the
                                          pair's source sits 0.1 to 0.3 V below VDD, which leaves room for one
                                          low-Vdsat device only.
pfet pair                                 pfet_01v8_lvt. pfet_01v8 needs about 1 V of Vsg at l=0.5, which leaves
                                          no room for a tail at 1.75 V.
Rf bias sink, output near 0.9 V           A 0.4 uA pull-up, output near 0.65 V. At 0.9 V the pair's Vsd fell to
                                          its Vdsat at the top of the swing, which cut the AOUT node's
                                          resistance and the loop gain.
VBF bias line                             Removed with the sink.
========================================  ======================================================================
