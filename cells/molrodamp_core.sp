* molrodamp amplifier core

.subckt molrodamp_core VDD VSS IN OUT AOUT FB VBP VBPC VBT VBNC

* input stage
* 4 mA at 10 uA/um puts the input in moderate inversion (gm/Id about 14, gm about 57 mS)
xinput s1 IN VSS VSS sky130_fd_pr__nfet_01v8 w=400 l=0.15 nf=80 ad=58 as=59.45 pd=423.2 ps=433.8
* cascode keeps the input's Cgd off node x
xcascode x VBNC s1 VSS sky130_fd_pr__nfet_01v8 w=400 l=0.15 nf=80 ad=58 as=59.45 pd=423.2 ps=433.8

* x load
* diode of the input's own kind and density, so A1 = gm1/gm_load = 400/85 tracks process and temperature
xload x x VSS VSS sky130_fd_pr__nfet_01v8 w=85 l=0.15 nf=17 ad=13.05 as=13.05 pd=95.22 ps=95.22

* input-stage current source
* 93 units of 50 uA feed the input (4 mA) and the load (0.85 mA); long and strongly inverted for low gm
xsource p1 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=465 l=0.5 nf=93 ad=68.15 as=68.15 pd=497.2 ps=497.2
xsourcecascode x VBPC p1 VDD sky130_fd_pr__pfet_01v8 w=465 l=0.15 nf=93 ad=68.15 as=68.15 pd=497.2 ps=497.2

* VREF replica
* 3 units into a diode at the load's density give the level of x at the designed current split
xreplicasource p2 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=15 l=0.5 nf=3 ad=2.9 as=2.9 pd=21.16 ps=21.16
xreplicacascode r VBPC p2 VDD sky130_fd_pr__pfet_01v8 w=15 l=0.15 nf=3 ad=2.9 as=2.9 pd=21.16 ps=21.16
xreplica r r VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=0.15 nf=3 ad=2.9 as=2.9 pd=21.16 ps=21.16

* VREF filter
* 6.5 kohm and 2 pF put the replica's noise 20 dB down in the band
xvreffilter r vref VSS sky130_fd_pr__res_high_po_0p35 l=7
xvrefcap vref VSS sky130_fd_pr__cap_mim_m3_1 w=31 l=31

* second stage tail
* 4 mA at 1.5 uA/um keeps Vdsat near 0.15 V, the headroom left above the pair at slow_cold
* three parts because the kit's models bin no device wider than 1010 um
xtaila t VBT VDD VDD sky130_fd_pr__pfet_01v8 w=900 l=0.5 nf=90 ad=130.5 as=133.4 pd=926.1 ps=946.9
xtailb t VBT VDD VDD sky130_fd_pr__pfet_01v8 w=900 l=0.5 nf=90 ad=130.5 as=133.4 pd=926.1 ps=946.9
xtailc t VBT VDD VDD sky130_fd_pr__pfet_01v8 w=900 l=0.5 nf=90 ad=130.5 as=133.4 pd=926.1 ps=946.9

* pfet pair
* lvt devices with their well on the tail node leave room for the tail; 5 uA/um gives a Vov near 0.2 V for IM3
xpairx da x t t sky130_fd_pr__pfet_01v8_lvt w=575 l=0.5 nf=115 ad=84.1 as=84.1 pd=613.6 ps=613.6
xpairref AOUT vref t t sky130_fd_pr__pfet_01v8_lvt w=575 l=0.5 nf=115 ad=84.1 as=84.1 pd=613.6 ps=613.6

* nfet mirror load
* strongly inverted so that its gm adds little noise to the pair's
xmirrordiode da da VSS VSS sky130_fd_pr__nfet_01v8 w=60 l=0.5 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06
xmirrorout AOUT da VSS VSS sky130_fd_pr__nfet_01v8 w=60 l=0.5 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06

* feedback
* Cf sets the gain against the 4 pF antenna
xcf FB IN sky130_fd_pr__cap_mim_m3_1 w=10.5 l=11
* Rf sets the DC level, corner near 2 MHz
xrf FB IN VSS sky130_fd_pr__res_high_po_0p35 l=320
* Rf bias current
* about 0.3 uA into IN sets AOUT 0.1 V below the input's Vgs, which leaves the pair room to swing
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
