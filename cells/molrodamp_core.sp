* molrodamp amplifier core

.subckt molrodamp_core VDD VSS IN OUT AOUT FB VBP VBPC VBT VBNC

* input stage
* 4.9 mA at 8.7 uA/um holds the input in moderate inversion (gm 63 mS)
* Raise the input's current rather than its width, because its gate capacitance adds to the noise gain.
* Keep the input at l=0.25, because at l=0.15 its output conductance at ff was three times that at ss
* and carried A1, and with it the gain, 18 % over process.
* Draw the input, the x load and the replica as one common-centroid pair of rows of 5 um fingers,
* the input in eight parts of 14 fingers, the load in six of 6 and the replica in four of 1.
xinput_1 s1 IN VSS VSS sky130_fd_pr__nfet_01v8 w=70 l=0.25 nf=14 ad=10.15 as=11.6 pd=74.06 ps=84.64
xinput_2 s1 IN VSS VSS sky130_fd_pr__nfet_01v8 w=70 l=0.25 nf=14 ad=10.15 as=11.6 pd=74.06 ps=84.64
xinput_3 s1 IN VSS VSS sky130_fd_pr__nfet_01v8 w=70 l=0.25 nf=14 ad=10.15 as=11.6 pd=74.06 ps=84.64
xinput_4 s1 IN VSS VSS sky130_fd_pr__nfet_01v8 w=70 l=0.25 nf=14 ad=10.15 as=11.6 pd=74.06 ps=84.64
xinput_5 s1 IN VSS VSS sky130_fd_pr__nfet_01v8 w=70 l=0.25 nf=14 ad=10.15 as=11.6 pd=74.06 ps=84.64
xinput_6 s1 IN VSS VSS sky130_fd_pr__nfet_01v8 w=70 l=0.25 nf=14 ad=10.15 as=11.6 pd=74.06 ps=84.64
xinput_7 s1 IN VSS VSS sky130_fd_pr__nfet_01v8 w=70 l=0.25 nf=14 ad=10.15 as=11.6 pd=74.06 ps=84.64
xinput_8 s1 IN VSS VSS sky130_fd_pr__nfet_01v8 w=70 l=0.25 nf=14 ad=10.15 as=11.6 pd=74.06 ps=84.64

* x load
* diode of the input's kind and length, 1.7 mA at 9.4 uA/um (gm 22 mS)
* Widen the load with the input's gm and cut its degeneration to match, which holds A1 and the level of x.
* Degenerate the load by 20 ohm, because an undegenerated diode swings by a third of its current
* and its square law then makes 10 MHz products that raise IM3. A1 is then about 4.2.
xload_1 x x ls VSS sky130_fd_pr__nfet_01v8 w=30 l=0.25 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
xload_2 x x ls VSS sky130_fd_pr__nfet_01v8 w=30 l=0.25 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
xload_3 x x ls VSS sky130_fd_pr__nfet_01v8 w=30 l=0.25 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
xload_4 x x ls VSS sky130_fd_pr__nfet_01v8 w=30 l=0.25 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
xload_5 x x ls VSS sky130_fd_pr__nfet_01v8 w=30 l=0.25 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
xload_6 x x ls VSS sky130_fd_pr__nfet_01v8 w=30 l=0.25 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
* Degenerate with ten res_high_po units of 200 ohm in parallel, each the replica's own unit.
* Where the res and cap corners move together, their res corner raises A1 as a high MIM lowers Cant/Cf.
xloaddeg1 ls VSS VSS sky130_fd_pr__res_high_po_5p73 l=2.2
xloaddeg2 ls VSS VSS sky130_fd_pr__res_high_po_5p73 l=2.2
xloaddeg3 ls VSS VSS sky130_fd_pr__res_high_po_5p73 l=2.2
xloaddeg4 ls VSS VSS sky130_fd_pr__res_high_po_5p73 l=2.2
xloaddeg5 ls VSS VSS sky130_fd_pr__res_high_po_5p73 l=2.2
xloaddeg6 ls VSS VSS sky130_fd_pr__res_high_po_5p73 l=2.2
xloaddeg7 ls VSS VSS sky130_fd_pr__res_high_po_5p73 l=2.2
xloaddeg8 ls VSS VSS sky130_fd_pr__res_high_po_5p73 l=2.2
xloaddeg9 ls VSS VSS sky130_fd_pr__res_high_po_5p73 l=2.2
xloaddeg10 ls VSS VSS sky130_fd_pr__res_high_po_5p73 l=2.2

* array dummies, two fingers at each row end
xinputdummy_1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.25 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
xinputdummy_2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.25 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
xinputdummy_3 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.25 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
xinputdummy_4 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.25 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16

* input cascode
* the input's width keeps its Cgd off node x
xcascode x VBNC s1 VSS sky130_fd_pr__nfet_01v8 w=560 l=0.15 nf=112 ad=92.4 as=93.85 pd=596.96 ps=607.54

* input-stage current source
* 98 units of 67 uA feed the input (4.9 mA) and the load (1.7 mA), long and strongly inverted for low gm
xsource_1 p1 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=120 l=0.5 nf=24 ad=17.4 as=18.85 pd=126.96 ps=137.54
xsource_2 p1 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=125 l=0.5 nf=25 ad=18.85 as=18.85 pd=137.54 ps=137.54
xsource_3 p1 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=125 l=0.5 nf=25 ad=18.85 as=18.85 pd=137.54 ps=137.54
xsource_4 p1 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=120 l=0.5 nf=24 ad=17.4 as=18.85 pd=126.96 ps=137.54
xsourcecascode_1 x VBPC p1 VDD sky130_fd_pr__pfet_01v8 w=35 l=0.15 nf=7 ad=6.5 as=6.5 pd=42.6 ps=42.6
xsourcecascode_2 x VBPC p1 VDD sky130_fd_pr__pfet_01v8 w=210 l=0.15 nf=42 ad=34.65 as=36.1 pd=223.86 ps=234.44
xsourcecascode_3 x VBPC p1 VDD sky130_fd_pr__pfet_01v8 w=210 l=0.15 nf=42 ad=34.65 as=36.1 pd=223.86 ps=234.44
xsourcecascode_4 x VBPC p1 VDD sky130_fd_pr__pfet_01v8 w=35 l=0.15 nf=7 ad=6.5 as=6.5 pd=42.6 ps=42.6

* VREF replica
* 3 units into a copy of one degeneration unit's share of the load give the level of x at the designed split
* Give the replica four fingers against its share of 3.6 of the load's 36, because its 3 units
* carry the load's 50 uA a finger only at that count. Its unit's drop then sits 11 % above the load's.
* Spread the replica's source units through the source row, each cascode under its source.
xreplicasource_1 p2 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xreplicasource_2 p2 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xreplicasource_3 p2 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xreplicacascode_1 r VBPC p2 VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xreplicacascode_2 r VBPC p2 VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xreplicacascode_3 r VBPC p2 VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xreplica_1 r r rs VSS sky130_fd_pr__nfet_01v8 w=5 l=0.25 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xreplica_2 r r rs VSS sky130_fd_pr__nfet_01v8 w=5 l=0.25 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xreplica_3 r r rs VSS sky130_fd_pr__nfet_01v8 w=5 l=0.25 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xreplica_4 r r rs VSS sky130_fd_pr__nfet_01v8 w=5 l=0.25 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* one degeneration unit, ten times the load's 20 ohm, in the middle of the load's units
xreplicadeg rs VSS VSS sky130_fd_pr__res_high_po_5p73 l=2.2

* VREF filter
* 7.9 kohm and 10 pF keep the replica's noise out of the band
xvreffilter r vref VSS sky130_fd_pr__res_high_po_0p35 l=7
* Hold VREF with 10 pF, because the pair's 1.7 pF of gate would otherwise drag it after the tail node.
xvrefcap_1 VSS vref VSS VSS sky130_fd_pr__nfet_01v8 w=300 l=2 nf=30 ad=43.5 as=46.4 pd=308.7 ps=329.28
xvrefcap_2 VSS vref VSS VSS sky130_fd_pr__nfet_01v8 w=300 l=2 nf=30 ad=43.5 as=46.4 pd=308.7 ps=329.28

* second stage tail
* 2.7 mA at 0.75 uA/um keeps Vdsat near 0.11 V, well inside the headroom above the pair at slow_cold
* Each of the four tail devices is two units of 45 fingers of 10 um, one in each tail row.
xtaila_1 t VBT VDD VDD sky130_fd_pr__pfet_01v8 w=450 l=0.5 nf=45 ad=66.7 as=66.7 pd=473.34 ps=473.34
xtaila_2 t VBT VDD VDD sky130_fd_pr__pfet_01v8 w=450 l=0.5 nf=45 ad=66.7 as=66.7 pd=473.34 ps=473.34
xtailb_1 t VBT VDD VDD sky130_fd_pr__pfet_01v8 w=450 l=0.5 nf=45 ad=66.7 as=66.7 pd=473.34 ps=473.34
xtailb_2 t VBT VDD VDD sky130_fd_pr__pfet_01v8 w=450 l=0.5 nf=45 ad=66.7 as=66.7 pd=473.34 ps=473.34
xtailc_1 t VBT VDD VDD sky130_fd_pr__pfet_01v8 w=450 l=0.5 nf=45 ad=66.7 as=66.7 pd=473.34 ps=473.34
xtailc_2 t VBT VDD VDD sky130_fd_pr__pfet_01v8 w=450 l=0.5 nf=45 ad=66.7 as=66.7 pd=473.34 ps=473.34
xtaild_1 t VBT VDD VDD sky130_fd_pr__pfet_01v8 w=450 l=0.5 nf=45 ad=66.7 as=66.7 pd=473.34 ps=473.34
xtaild_2 t VBT VDD VDD sky130_fd_pr__pfet_01v8 w=450 l=0.5 nf=45 ad=66.7 as=66.7 pd=473.34 ps=473.34

* pfet pair
* lvt devices with their well on the tail node leave room for the tail
* 1.5 uA/um (gm 13 mS each) lowers Vsg for the tail and raises gm, so x swings less
* Interleave each half as four units of 45 fingers, A B B A in both rows.
xpairx_1 da x t t sky130_fd_pr__pfet_01v8_lvt w=225 l=0.5 nf=45 ad=33.35 as=33.35 pd=243.34 ps=243.34
xpairx_2 da x t t sky130_fd_pr__pfet_01v8_lvt w=225 l=0.5 nf=45 ad=33.35 as=33.35 pd=243.34 ps=243.34
xpairx_3 da x t t sky130_fd_pr__pfet_01v8_lvt w=225 l=0.5 nf=45 ad=33.35 as=33.35 pd=243.34 ps=243.34
xpairx_4 da x t t sky130_fd_pr__pfet_01v8_lvt w=225 l=0.5 nf=45 ad=33.35 as=33.35 pd=243.34 ps=243.34
xpairref_1 AOUT vref t t sky130_fd_pr__pfet_01v8_lvt w=225 l=0.5 nf=45 ad=33.35 as=33.35 pd=243.34 ps=243.34
xpairref_2 AOUT vref t t sky130_fd_pr__pfet_01v8_lvt w=225 l=0.5 nf=45 ad=33.35 as=33.35 pd=243.34 ps=243.34
xpairref_3 AOUT vref t t sky130_fd_pr__pfet_01v8_lvt w=225 l=0.5 nf=45 ad=33.35 as=33.35 pd=243.34 ps=243.34
xpairref_4 AOUT vref t t sky130_fd_pr__pfet_01v8_lvt w=225 l=0.5 nf=45 ad=33.35 as=33.35 pd=243.34 ps=243.34

* nfet mirror load
* 12 uA/um at l=0.3 puts Vgs 0.04 to 0.06 V under the old mirror's, which makes room below for the degeneration
* Keep l short, because the degeneration multiplies the output unit's ro and AOUT's output resistance
* must stay within 5 %. At 0.25 the generator alternates the gate contacts top and bottom, so l is 0.3.
* Keep the width at 112 um, because the output unit's junctions and Cgd add to AOUT.
* Put the drains on the inner stripes, which keeps the output side's junctions off AOUT.
* eight units of 4 fingers a side, ABBA twice on each side of the AOUT strap
xmirrordiode_1 da da sd VSS sky130_fd_pr__nfet_01v8 w=14 l=0.3 nf=4 ad=2.03 as=3.045 pd=15.16 ps=22.74
xmirrordiode_2 da da sd VSS sky130_fd_pr__nfet_01v8 w=14 l=0.3 nf=4 ad=2.03 as=3.045 pd=15.16 ps=22.74
xmirrordiode_3 da da sd VSS sky130_fd_pr__nfet_01v8 w=14 l=0.3 nf=4 ad=2.03 as=3.045 pd=15.16 ps=22.74
xmirrordiode_4 da da sd VSS sky130_fd_pr__nfet_01v8 w=14 l=0.3 nf=4 ad=2.03 as=3.045 pd=15.16 ps=22.74
xmirrordiode_5 da da sd VSS sky130_fd_pr__nfet_01v8 w=14 l=0.3 nf=4 ad=2.03 as=3.045 pd=15.16 ps=22.74
xmirrordiode_6 da da sd VSS sky130_fd_pr__nfet_01v8 w=14 l=0.3 nf=4 ad=2.03 as=3.045 pd=15.16 ps=22.74
xmirrordiode_7 da da sd VSS sky130_fd_pr__nfet_01v8 w=14 l=0.3 nf=4 ad=2.03 as=3.045 pd=15.16 ps=22.74
xmirrordiode_8 da da sd VSS sky130_fd_pr__nfet_01v8 w=14 l=0.3 nf=4 ad=2.03 as=3.045 pd=15.16 ps=22.74
xmirrorout_1 AOUT da so VSS sky130_fd_pr__nfet_01v8 w=14 l=0.3 nf=4 ad=2.03 as=3.045 pd=15.16 ps=22.74
xmirrorout_2 AOUT da so VSS sky130_fd_pr__nfet_01v8 w=14 l=0.3 nf=4 ad=2.03 as=3.045 pd=15.16 ps=22.74
xmirrorout_3 AOUT da so VSS sky130_fd_pr__nfet_01v8 w=14 l=0.3 nf=4 ad=2.03 as=3.045 pd=15.16 ps=22.74
xmirrorout_4 AOUT da so VSS sky130_fd_pr__nfet_01v8 w=14 l=0.3 nf=4 ad=2.03 as=3.045 pd=15.16 ps=22.74
xmirrorout_5 AOUT da so VSS sky130_fd_pr__nfet_01v8 w=14 l=0.3 nf=4 ad=2.03 as=3.045 pd=15.16 ps=22.74
xmirrorout_6 AOUT da so VSS sky130_fd_pr__nfet_01v8 w=14 l=0.3 nf=4 ad=2.03 as=3.045 pd=15.16 ps=22.74
xmirrorout_7 AOUT da so VSS sky130_fd_pr__nfet_01v8 w=14 l=0.3 nf=4 ad=2.03 as=3.045 pd=15.16 ps=22.74
xmirrorout_8 AOUT da so VSS sky130_fd_pr__nfet_01v8 w=14 l=0.3 nf=4 ad=2.03 as=3.045 pd=15.16 ps=22.74
* Degenerate each side by two res_high_po units of 101 ohm in parallel, which takes the mirror's
* noise with the units' own from 59 to 36 nV^2/Hz at slow. Most of each unit is its two heads.
* Keep the units short, because more drop lifts da into the pair's headroom at the fast, hot corners.
* four equal units in one row, ABBA
xmirrordegdiode_1 sd VSS VSS sky130_fd_pr__res_high_po_5p73 l=0.6
xmirrordegdiode_2 sd VSS VSS sky130_fd_pr__res_high_po_5p73 l=0.6
xmirrordegout_1 so VSS VSS sky130_fd_pr__res_high_po_5p73 l=0.6
xmirrordegout_2 so VSS VSS sky130_fd_pr__res_high_po_5p73 l=0.6

* feedback
* Cf of 0.22 pF sets the gain against the 4 pF antenna through the loop's complex T
xcf FB IN sky130_fd_pr__cap_mim_m3_1 w=10 l=9.7
* Rf as sixteen equal segments, 300 kohm with their heads, sets the DC level with its corner near 2.4 MHz
xrf1 FB rf1 VSS sky130_fd_pr__res_high_po_0p35 l=19.15
xrf2 rf1 rf2 VSS sky130_fd_pr__res_high_po_0p35 l=19.15
xrf3 rf2 rf3 VSS sky130_fd_pr__res_high_po_0p35 l=19.15
xrf4 rf3 rf4 VSS sky130_fd_pr__res_high_po_0p35 l=19.15
xrf5 rf4 rf5 VSS sky130_fd_pr__res_high_po_0p35 l=19.15
xrf6 rf5 rf6 VSS sky130_fd_pr__res_high_po_0p35 l=19.15
xrf7 rf6 rf7 VSS sky130_fd_pr__res_high_po_0p35 l=19.15
xrf8 rf7 rf8 VSS sky130_fd_pr__res_high_po_0p35 l=19.15
xrf9 rf8 rf9 VSS sky130_fd_pr__res_high_po_0p35 l=19.15
xrf10 rf9 rf10 VSS sky130_fd_pr__res_high_po_0p35 l=19.15
xrf11 rf10 rf11 VSS sky130_fd_pr__res_high_po_0p35 l=19.15
xrf12 rf11 rf12 VSS sky130_fd_pr__res_high_po_0p35 l=19.15
xrf13 rf12 rf13 VSS sky130_fd_pr__res_high_po_0p35 l=19.15
xrf14 rf13 rf14 VSS sky130_fd_pr__res_high_po_0p35 l=19.15
xrf15 rf14 rf15 VSS sky130_fd_pr__res_high_po_0p35 l=19.15
xrf16 rf15 IN VSS sky130_fd_pr__res_high_po_0p35 l=19.15
* Rf bias current
* About 0.4 uA into IN sets AOUT 0.14 V below the input's Vgs, which leaves the pair room to swing.
xpullup IN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=7 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* phantom-zero resistor
* 200 ohm with the 1 pF load puts the zero near 0.8 GHz
xrz AOUT OUT VSS sky130_fd_pr__res_high_po_5p73 l=2.24

* local decoupling
xdecap_1 VSS VDD VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=4 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xdecap_2 VSS VDD VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=4 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48

.ends molrodamp_core
