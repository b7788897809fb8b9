* molrodamp amplifier core

.subckt molrodamp_core VDD VSS IN OUT AOUT FB VBP VBPC VBT VBNC

* input stage
* 3.6 mA at 6.5 uA/um holds the input in moderate inversion (gm 53 mS)
* Keep the input at l=0.25, because at l=0.15 its output conductance at ff was three times that at ss
* and carried A1, and with it the gain, 18 % over process.
xinput s1 IN VSS VSS sky130_fd_pr__nfet_01v8 w=560 l=0.25 nf=112 ad=81.2 as=82.65 pd=592.5 ps=603.1
* cascode of the same width keeps the input's Cgd off node x
xcascode x VBNC s1 VSS sky130_fd_pr__nfet_01v8 w=560 l=0.15 nf=112 ad=81.2 as=82.65 pd=592.5 ps=603.1

* x load
* diode of the input's kind and length, 1.4 mA at 9 uA/um (gm 18 mS)
* Degenerate the load by 24 ohm, because an undegenerated diode swings by a third of its current
* and its square law then makes 10 MHz products that raise IM3. A1 is then about 4.2.
xload x x ls VSS sky130_fd_pr__nfet_01v8 w=150 l=0.25 nf=30 ad=21.75 as=23.2 pd=158.7 ps=169.3
* Degenerate with ten res_high_po units of 237 ohm in parallel, each the replica's own unit.
* Their resistor corner raises A1 where the cap corner lowers Cant/Cf, which narrows the gain's spread.
xloaddeg1 ls VSS VSS sky130_fd_pr__res_high_po_5p73 l=2.9
xloaddeg2 ls VSS VSS sky130_fd_pr__res_high_po_5p73 l=2.9
xloaddeg3 ls VSS VSS sky130_fd_pr__res_high_po_5p73 l=2.9
xloaddeg4 ls VSS VSS sky130_fd_pr__res_high_po_5p73 l=2.9
xloaddeg5 ls VSS VSS sky130_fd_pr__res_high_po_5p73 l=2.9
xloaddeg6 ls VSS VSS sky130_fd_pr__res_high_po_5p73 l=2.9
xloaddeg7 ls VSS VSS sky130_fd_pr__res_high_po_5p73 l=2.9
xloaddeg8 ls VSS VSS sky130_fd_pr__res_high_po_5p73 l=2.9
xloaddeg9 ls VSS VSS sky130_fd_pr__res_high_po_5p73 l=2.9
xloaddeg10 ls VSS VSS sky130_fd_pr__res_high_po_5p73 l=2.9

* input-stage current source
* 98 units of 50 uA feed the input (3.6 mA) and the load (1.4 mA), long and strongly inverted for low gm
xsource p1 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=490 l=0.5 nf=98 ad=71.05 as=72.5 pd=518.4 ps=529
xsourcecascode x VBPC p1 VDD sky130_fd_pr__pfet_01v8 w=490 l=0.15 nf=98 ad=71.05 as=72.5 pd=518.4 ps=529

* VREF replica
* 3 units into a tenth-size copy of the load give the level of x at the designed split
xreplicasource p2 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=15 l=0.5 nf=3 ad=2.9 as=2.9 pd=21.16 ps=21.16
xreplicacascode r VBPC p2 VDD sky130_fd_pr__pfet_01v8 w=15 l=0.15 nf=3 ad=2.9 as=2.9 pd=21.16 ps=21.16
xreplica r r rs VSS sky130_fd_pr__nfet_01v8 w=15 l=0.25 nf=3 ad=2.9 as=2.9 pd=21.16 ps=21.16
* one degeneration unit, ten times the load's 24 ohm
xreplicadeg rs VSS VSS sky130_fd_pr__res_high_po_5p73 l=2.9

* VREF filter
* 7.9 kohm and 10 pF keep the replica's noise out of the band
xvreffilter r vref VSS sky130_fd_pr__res_high_po_0p35 l=7
* Hold VREF with 10 pF, because the pair's 1.7 pF of gate would otherwise drag it after the tail node.
xvrefcap VSS vref VSS VSS sky130_fd_pr__nfet_01v8 w=600 l=2 nf=60 ad=87 as=89.9 pd=617.4 ps=638

* second stage tail
* 2.7 mA at 0.75 uA/um keeps Vdsat near 0.11 V, well inside the headroom above the pair at slow_cold
xtaila t VBT VDD VDD sky130_fd_pr__pfet_01v8 w=900 l=0.5 nf=90 ad=130.5 as=133.4 pd=926.1 ps=946.7
xtailb t VBT VDD VDD sky130_fd_pr__pfet_01v8 w=900 l=0.5 nf=90 ad=130.5 as=133.4 pd=926.1 ps=946.7
xtailc t VBT VDD VDD sky130_fd_pr__pfet_01v8 w=900 l=0.5 nf=90 ad=130.5 as=133.4 pd=926.1 ps=946.7
xtaild t VBT VDD VDD sky130_fd_pr__pfet_01v8 w=900 l=0.5 nf=90 ad=130.5 as=133.4 pd=926.1 ps=946.7

* pfet pair
* lvt devices with their well on the tail node leave room for the tail
* 1.5 uA/um (gm 14 mS each) lowers Vsg for the tail and raises gm, so x swings less
xpairx da x t t sky130_fd_pr__pfet_01v8_lvt w=900 l=0.5 nf=180 ad=130.5 as=131.9 pd=952.2 ps=962.8
xpairref AOUT vref t t sky130_fd_pr__pfet_01v8_lvt w=900 l=0.5 nf=180 ad=130.5 as=131.9 pd=952.2 ps=962.8

* nfet mirror load
* 17 uA/um keeps the mirror's gm, and so its noise, below the pair's, and its Vgs low enough for the pair
xmirrordiode da da VSS VSS sky130_fd_pr__nfet_01v8 w=80 l=0.5 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22
xmirrorout AOUT da VSS VSS sky130_fd_pr__nfet_01v8 w=80 l=0.5 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22

* feedback
* Cf of 0.22 pF sets the gain against the 4 pF antenna through the loop's complex T
xcf FB IN sky130_fd_pr__cap_mim_m3_1 w=10 l=11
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
xdecap VSS VDD VSS VSS sky130_fd_pr__nfet_01v8 w=200 l=4 nf=20 ad=29 as=31.9 pd=211.6 ps=232.8

* estimated wire loads
cwirein IN VSS 50f
cwirex x VSS 30f
cwireaout AOUT VSS 50f
cwireout OUT VSS 30f

.ends molrodamp_core
