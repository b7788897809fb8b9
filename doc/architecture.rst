molrodamp architecture
======================

This page describes the amplifier as it is built. It follows the project's first plan ("molrodamp architecture", in the project's shared planning documents) in every block and port, and the last section lists where the built circuit departs from that plan and why.

Loop
----

The antenna drives RFIN directly. The input stage is a cascoded common-source nfet_01v8 (w=560, l=0.25) at 4.9 mA and about 8.7 uA/um, in moderate inversion, with its drain held at about 0.41 V by the cascode. It drives node x, which is loaded by a diode-connected nfet of the same kind and length (w=180, 1.7 mA) with 20 ohm of source degeneration, so the first stage has a flat gain A1 of about 4.2 with its pole near 1.1 GHz at tt. The degeneration is ten res_high_po units of 200 ohm in parallel. A pfet current source of 98 cascoded units of 67 uA feeds the input and the load.

The second stage is a pfet_01v8_lvt differential pair (w=900, l=0.5 each, wells on the tail) with an nfet_01v8 mirror load (w=112, l=0.3 a side) and a 2.7 mA tail at 0.75 uA/um. Each side of the mirror has 50 ohm of res_high_po in its source, which cuts the mirror's noise at AOUT by about 40 %. The drop across it is bounded by the pair's headroom above da at the fast, hot corners and by the output unit's headroom at the bottom of AOUT's swing. One input is x. The other, VREF, comes from a replica of the degenerated load (4 of the load's 36 fingers and one of its ten degeneration units, fed 201 uA by three of the same pfet units against the load's 1.7 mA), filtered by 7.9 kohm and held by a 10 pF MOS capacitor. AOUT, the second stage's output, is the only node that integrates in the band, and the second stage's gain at 207 MHz is about 5 at tt.

Cf (a 10 x 9.7 um MIM, about 0.2 pF) and Rf (sixteen res_high_po segments, 300 kohm) return from FB to RFIN, and FB is AOUT at the top level. Rz (200 ohm) feeds OUT and the 1 pF ADC. A 0.4 uA pull-up into RFIN sets AOUT about 0.14 V below the input's Vgs.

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
VBP       pfet source units (w=5, l=0.5, 67 uA) of the input stage and replica
VBPC      their cascodes (w=5, l=0.15), set from a triode replica of the units
VBT       the second stage's tail (pfet_01v8, l=0.5) at 0.75 uA/um, low Vdsat
VBNC      the input stage's cascode, from a replica of the input and cascode
========  ====================================================================

VBPC must sit low, at 0.069 V at slow_cold and 0.204 V at tt in an operating-point run of the schematic, because the cascodes' pfet_01v8 has a threshold near 1 V at ss and 0 C and the units need about 0.45 V of Vsd. Two source units run in triode at about 80 % of their saturated current, and two short replicas of the cascode (w=0.96, l=0.15) carry their 107 uA down to an nfet sink. The replicas' gates are VBPC, and an lvt nfet follower drives them one Vgs, about 0.6 V, below the replicas' drain. The sink therefore works at 0.64 to 0.92 V instead of at VBPC, and the replicas stay in saturation. The follower carries 3 to 16 uA over the corners, and its 20 kohm load needs no headroom. The loop through the replicas and the follower is a feedback loop of its own, so the bench biasloop measures it at every corner by Tian's probe at the follower's gate, in a copy of the bias block that scripts/biasloop.tcl makes from the simulated netlist, and the row pm_bias holds its phase margin to at least 45 degrees. Its phase stays above -150 degrees up to 200 GHz, so it has no gain margin to print, and the bench prints the lowest phase instead. The follower's load stays connected, so a power-down mode that pulls VBPC to VDD must open it, or it draws about 0.1 mA.

Departures from the first plan
------------------------------

========================================  ======================================================================
plan                                      as built, and why
========================================  ======================================================================
x load of like devices, A1 of 3 to 4      Like devices with 20 ohm of degeneration, A1 of about 4.2. The
                                          undegenerated diode swung by a third of its current and its square
                                          law gave 10 MHz products that raised IM3 to -49 dBc. A1 now follows
                                          the resistor corner in part, which widens the spread of \|L\|.
pole at x above 1.5 GHz                   About 1.1 GHz at tt and 1.0 GHz at slow on the extracted core, set by
                                          the pair's gate capacitance and the wiring. The loop phase at 207 MHz
                                          stays between -77 and -83 degrees.
tail of 2.5 to 3 mA, cascoded sources     2.7 mA tail at 0.75 uA/um without a cascode, on its own line VBT. At
                                          slow_cold the pair's source sits about 0.20 V below VDD (0.203 V
                                          against a Vdsat of 0.107 V in an operating point of the schematic),
                                          which leaves room for one low-Vdsat device only.
pfet pair                                 pfet_01v8_lvt. pfet_01v8 needs about 1 V of Vsg at l=0.5, which leaves
                                          no room for a tail at 1.75 V.
VREF from a replica                       The same, held by 10 pF. With the first 1.9 pF, the pair's own gate
                                          capacitance dragged VREF after the tail node and cut the pair's
                                          transconductance by about a third.
Rf bias sink, output near 0.9 V           A 0.4 uA pull-up, output near 0.65 V. At 0.9 V the pair's Vsd fell to
                                          its Vdsat at the top of the swing, which cut the AOUT node's
                                          resistance and the loop gain.
VBF bias line                             Removed with the sink.
Cf of about 0.3 pF                        About 0.2 pF (10 x 9.7 um), sized from the loop's complex T.
input device gm about 55 mS at slow       63 mS at tt and 58 mS at slow, at 4.9 mA. The first cut ran 3.6 mA
                                          (53 mS at tt) to keep the power near 15 mW, and its noise at slow
                                          missed the stretch row by 1.9 nV/rtHz.
input array at l=0.15                     The input, the x load and the replica at l=0.25. At l=0.15 the
                                          input's and the load's output conductance at ff was two to three
                                          times that at ss, which carried A1 and the gain 18 % over process,
                                          and a crossing of ff with res and cap high gave 7.96 V/V.
input drain near 0.26 V                   0.41 V, set by the VBNC replica, for the same reason.
degeneration of the first cut             Ten res_high_po_5p73 units of 200 ohm in parallel for the load and
(res_generic_po, 24 ohm)                  one for the replica. The first cut's resistor was shorter than the
                                          generator draws, had no contact term in its model and an 8.5 %
                                          mismatch sigma. A res_high_po unit follows the res corner. Where the
                                          res corner goes with the cap corner, it raises A1 where a high MIM
                                          lowers Cant/Cf. The two can also move apart, and the corners
                                          ff_hot_reslow and ss_cold_reshigh hold those cases.
Cf sized at tt on the schematic           Trimmed on the extracted core, whose wiring lowered the gain by
                                          about 5 %, and again to 10 x 9.7 um after the noise changes below
                                          moved the loop's phase.
Rf Cf corner below 2 MHz                  About 2.7 MHz at tt with the smaller Cf, and 3.6 MHz with res and
                                          cap low. The corner only sets how fast the DC level settles.
current split from the replica ratio      The replica's 3 units of 101 into four fingers and one unit would give
                                          1.8 mA to the load of 36 fingers and ten units and 4.7 mA to the input.
                                          The pair's systematic offset (x 10 to 15 mV below VREF) moves the split
                                          to about 1.7 and 4.9 mA, the currents the page gives.
input stage and x load at 4 to 5 mA,      6.6 mA, and 17.8 mW at tt. The first stage's current is the only
power goal of 12 mW                       lever on the input device's channel noise that does not add gate
                                          capacitance. With the mirror below, it brought the noise at slow to
                                          15.97 nV/rtHz (noise bench, signoff run), under the stretch row of
                                          16. The limit of 20 mW holds.
nfet mirror load                          nfet_01v8 at l=0.3, 112 um a side, with 50 ohm of res_high_po in
                                          each source. The undegenerated 80 um mirror gave 18 % of the noise
                                          power at slow. The drop across the resistors is bounded by the
                                          pair's headroom above da at the fast, hot corners.
========================================  ======================================================================

Model
-----

model/molrodamp.va is the loop as a Verilog-A module, ``molrodamp_model`` with terminals IN, OUT, AOUT, FB and VSS, so that it stands in for the core in the benches' fixture. It is incremental about the operating point, so every node sits at 0 V at DC. OpenVAF compiles it (``make model``), and signoff loads it for every run. Only ``ddt`` is used, because OpenVAF's event and delay functions compile but give wrong results.

The input stage sinks gm1 v + gm1_2 v^2 + gm1_3 v^3 from node x, where v is the voltage at IN. Node x sinks gm1/a1 vx + gx_2 vx^2 + gx_3 vx^3, the x load's current with the input's and the source's output conductance, and has the capacitance that puts its pole at fx. Two unit-conductance nodes then give the excess factor kex (1 - s tzero)/(1 + s tpole), driven by vx plus the second stage's curvature over gm2, and the second stage drives gm2 times their output into AOUT, which has rout and cout to ground. At low frequency the second stage's current is then gm2 kex vx + gm2_2 vx^2 + gm2_3 vx^3. The equations below are the small-signal part, which the curvature leaves unchanged about the operating point. Cf and Rf join FB to IN, Rz joins AOUT to OUT, and cwire is the core's wiring on OUT beside the bench's 1 pF. The forward gain from IN to AOUT in the loop is then

.. code-block:: text

    A = (gm2 Hx Hex + Yf) / (Yo + Yf + Yz)
    Hx = -gm1 / (gm1/a1 + s Cx),   Hex = kex (1 - s tzero) / (1 + s tpole)
    Yf = 1/rf + s cf,   Yo = 1/rout + s cout,   Yz = 1 / (rz + 1/(s (1 pF + cwire)))

The model bench (scripts/model.tcl, with the arithmetic in scripts/modelfit.tcl) runs the transistors at the corner it is given and measures each parameter as the table says. Each short in the table is a 1 F capacitor through an ammeter, so the operating point stays that of the whole amplifier.

==========  ===================================================================================
parameter   measured as
==========  ===================================================================================
gm1         linear term of a quartic fitted to x's current while IN is swept by +/- 20 mV with
            IN, x and AOUT held at their operating point
gm1_2/_3    second- and third-order terms of the same fit
gx_2/_3     second- and third-order terms of a cubic fitted to x's current while x is swept by
            +/- 100 mV with IN and AOUT held at their operating point
gm2_2/_3    second- and third-order terms of a cubic fitted to the current into AOUT in the same
            sweep, times (gm2/g)^2 and (gm2/g)^3, with g the fit's linear term
a1          \|v(x)/v(IN)\| at 10 MHz with AOUT and OUT shorted
fx          from x's capacitance at 207 MHz, the short-circuit current into x over v(x)
cin         input admittance at 207 MHz in the closed loop, less the antenna's and Cf's currents
cf, rf      current through the feedback into a shorted IN, at 207 MHz and at 100 kHz
gm2         current into a shorted AOUT over v(x) at 10 MHz
rout, cout  AOUT's admittance at 207 MHz with IN, x and OUT shorted, less Cf and Rz
rz, cwire   current into a shorted OUT, and the closed loop's divider from AOUT to OUT
kex, tpole  fitted by damped Gauss-Newton so that A matches the transistors' v(AOUT)/v(IN) at
and tzero   174, 207 and 240 MHz in log magnitude and phase
==========  ===================================================================================

cin is taken in the closed loop, not with x and AOUT shorted, because IN couples to x and to the cascode node s1, and in the loop that Miller part adds about 107 fF (8 %) at tt. The excess factor collects what the listed parts leave out, the phase of the input stage through its cascode, the mirror's pole and x's departure from one pole. On the extracted core it comes out as a right-half-plane zero of 97 to 124 ps and a kex of 1.018 to 1.024 over the nine corners, 7 to 9 degrees at 207 MHz. Only the product of gm2 and kex is fixed by the measurements.

The bench then runs the model in the ac bench's fixture, and Tian's probe between AOUT and FB on both the model and the transistors. It prints err_db (the model's gain at 207 MHz over the transistors', in dB), phase_err_deg (the model's loop phase at 207 MHz less the transistors'), both gains and loop gains, and every parameter, and it fails if the compiled model and the fit's own equations differ by more than 0.01 dB.

The bench's last step runs the im3 bench's two tones (10 mV at 200 and 210 MHz from the antenna EMF, 150 ns from the operating point) on the transistors and on the model, and measures both with scripts/im3.tcl over its window from 50 to 150 ns. It prints im3_model_dbc, im3_transistor_dbc and im3_err_db (the model's IM3 less the transistors'), and the same three for im2, the 10 MHz difference tone. These figures gate nothing. A corner's whole run takes about 13 s on one thread.

The second stage's curvature is scaled by the ratio of gm2 to the sweep's slope g (0.92 at slow), because above VREF's filter corner the pair's gate capacitance drags VREF after the tail node, so the pair's differential input is that fraction of vx. A two-tone drive of x alone at 200 and 210 MHz, with IN and AOUT shorted, gave the stage's own IM3 at -45.0 dBc of its current at slow, where the scaled cubic gives -44.7 dBc and the unscaled one -42.3 dBc. That run was made once outside the bench.

=====================  ===============  =================  ===========  ===============  ==================  ===========
corner                 im3_model (dBc)  im3_transistor     im3_err      im2_model (dBc)  im2_transistor      im2_err
                                        (dBc)              (dB)                          (dBc)               (dB)
=====================  ===============  =================  ===========  ===============  ==================  ===========
tt                     -63.14           -61.03             -2.11        -24.66           -24.63              -0.03
slow                   -67.82           -63.84             -3.98        -25.64           -25.61              -0.03
fast                   -58.60           -57.54             -1.06        -23.43           -23.31              -0.12
slow_cold              -69.53           -64.71             -4.82        -26.52           -26.39              -0.13
fast_hot               -57.71           -61.63             +3.92        -23.08           -22.47              -0.61
ff_hot_high            -62.68           -57.40             -5.28        -26.19           -26.59              +0.40
ss_cold_low            -62.65           -59.86             -2.79        -23.49           -23.16              -0.33
ff_hot_reslow          -61.51           -64.20             +2.69        -24.73           -24.13              -0.60
ss_cold_reshigh        -65.90           -61.97             -3.93        -24.41           -24.32              -0.09
=====================  ===============  =================  ===========  ===============  ==================  ===========

The table comes from ``signoff sim signoff/molrodamp.toml model --corner CORNER --samples 0`` on the extracted core with the bias block and the test path as schematics, after the first stage's current was raised, the mirror degenerated and Cf trimmed to 10 x 9.7 um. The difference tone agrees within 0.7 dB at every corner. The model's IM3 lies within 3 dB of the transistors' at tt, fast, ss_cold_low and ff_hot_reslow, from 3.9 to 5.3 dB below it at slow, slow_cold, ff_hot_high and ss_cold_reshigh, and 3.9 dB above it at fast_hot, so it misses the aim of 3 dB. Its two products also differ, because the model's third-order parts nearly cancel at AOUT. The runs that follow were made once outside the bench at slow, before the first stage's current was raised and the mirror degenerated, when the model's IM3 lay 6.1 dB below the transistors'. A copy of the two-tone deck that also saved x gave x's IM3 within 0.2 dB and 20 degrees of the model's (before the scaling above), so the error arises between x and AOUT. A two-tone drive of IN alone with AOUT shorted gave x's products within 0.6 dB and 6 degrees of the model's, so the first stage is well described. A two-tone drive of x alone showed that the second stage's even-order current at the 410 MHz sum tone is -31.4 dBc of its current, where the DC term gives about -53 dBc. A likely cause is the mirror's pole, which breaks the pair's even-order cancellation at RF, and the model leaves it out. A trial high-pass term of that kind, sized by hand to the 410 MHz figure, brought the model's second harmonics within 5 degrees of the transistors' phase but did not bring its IM3 closer, so it was not kept. The model also leaves out the cross terms between vx and V(AOUT). A DC sweep at slow gave 0.8 mA/V^2 for the change of the stage's slope with V(AOUT).

Layout
------

The core is one cell, drawn by layout/molrodamp_core.tcl from three groups, each a Tcl procedure in its own file that places the kit's device generators and draws straight wires. The picture doc/molrodamp_core_layout.png is made by ``make picture`` from the GDS that ``make layout`` writes. The cell is 349 x 122 um.

.. image:: molrodamp_core_layout.png

==================  ==============================================================================
group               contents and arrangement
==================  ==============================================================================
input array         The input, the x load and the replica as one common-centroid pair of rows of
(left)              5 um fingers at l=0.25, with two dummy fingers at each row end. The input is
                    eight parts of 14 fingers, the load six of 6 and the replica four of 1, so that
                    each has half its fingers in each row about the array's centre. The nfet
                    cascode is one row above, the eleven degeneration units one row below with the
                    replica's unit in the middle, and the 101 pfet source units with their
                    cascodes sit at the top in one VDD well, the replica's units near a quarter,
                    a half and three quarters of the row.
second stage        The tail as eight units of 45 fingers of 10 um in one VDD well, the lvt pair
(upper right)       as A B B A in two rows of 45-finger units in its own well on the tail node,
                    3 um from the VDD well, and the mirror ABBA twice on each side of the AOUT strap.
                    The mirror's four degeneration units lie in one row to its left, ABBA.
passives            Rf's sixteen straight segments with the pull-up, Cf, Rz, the VREF filter and
(lower right)       its 10 pF MOS capacitor, and the decoupling. Cf and Rz lie right under the
                    pair's output, which drops to them on m4.
==================  ==============================================================================

Inside the groups the wiring uses li, m1 and m2, with m3 for the mirror's two source lines, for three bars over the p1 band and at Cf, and m4 at Cf. Between the groups it runs on m3 and m4 in a 14 um channel and a 14 um gap. IN runs on its own m3 track under the second stage, apart from x, which crosses the channel on m3 at the level of the pair.

The plan asks for at least 1 um of metal width for each mA on the wires that carry DC. The table gives, for each such net, the pieces of metal that carry its current and the largest current in each. The currents are the schematic's design values (98 source units of 67 uA, 3 replica units, a 2.7 mA tail), split by where each device sits along the wire. A piece that carries only gate current is not sized for current.

=========  ==========  ==============================================================
net        current     metal that carries it, largest current in it
=========  ==========  ==============================================================
x          6.6 mA      12.3 um m2 plane between the cascode rows, which takes 6.6 mA
                       from the pfet cascodes down to the nfet cascode and 1.7 mA to
                       its right end, 2 um m2 trunk and 2 um m1 bar to the load at
                       1.7 mA, load stripes of 0.26 um at 0.19 mA
p1         6.6 mA      2.3 um m2 band at 1.41 mA in its worst segment, 2.3 um m3 bar
                       beside the 0.95 um m1 bridge at each outer replica cut, which
                       carries 1.15 mA, source stripes of 0.26 um at 0.13 mA
s1         4.9 mA      2.3 um m2 band at 0.48 mA in its worst segment, input stripes
                       of 0.26 um at 0.18 mA
t          2.7 mA      two 1.93 um corridors of 1.35 mA each
AOUT       1.35 mA     1.93 um corridor, 3 um strap and m4 drop
sd, so     1.35 mA     1.5 um m3 lines
VDD        9.5 mA      7.25 um strap along the input array at up to 6.8 mA, 7.25 um
                       bridge to the second stage at 6.8 mA, 5 um strap along the
                       second stage at up to 2.7 mA
VSS        9.5 mA      11.5 um at the input array's left end and over its resistor
                       row at up to 9.5 mA, 6.5 um right of the row, 4 um m3 bar and
                       6.5 um straps in the second stage at 2.7 mA
=========  ==========  ==============================================================

Node x's 5.5 um strap at the input array's right edge and its 5 um m3 crossing carry only the pair's gate current, so they keep their width, which holds x's capacitance. The p1 band is fed by the source units over 90 um and drained by the cascodes over the middle 58 um, so its current peaks near the ends of the cascode row. Where a replica's p2 path cuts the band, the cut near each end carries 1.15 mA, more than the m1 bridge's 0.95 um can take, and an m3 bar over the band carries it too. The s1 band joins the inputs below it to a cascode of the same width above it, so it carries little current along its length. The widening left the extracted wiring capacitance of IN at 118.0 fF and of AOUT at 261.2 fF and raised that of x from 537.5 to 538.4 fF, through the m3 bars beside the x plane (``make layout``, its Cw lines summed).

Connect the supplies at their pins. VDD is labelled on the bridge between the input array and the second stage, so that each group's strap carries only its own current. VSS is labelled at the input array's lower left corner, where its strap is 11.5 um tall. A supply that lands elsewhere on the straps can carry up to 9.5 mA along the second stage's 5 um VDD strap or the 6.5 um end of the input array's VSS strap. The current figures come from the geometry of the layout scripts and the schematic's currents, not from an extraction, because the extraction is capacitance only.

Every port is labelled on metal in the top cell, and AOUT and FB are two pins. The extraction is capacitance only, so the rails are ideal in every simulation and supply coupling is not judged.
