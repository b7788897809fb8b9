* molrodamp bias generator

.subckt molrodamp_bias VDD VSS IREF VBP VBPC VBT VBNC

* sink IREF into a self-biased wide-swing mirror
* 3.3 kohm drops 0.33 V, so the mirror drain sits near 0.3 V
xr_mirror IREF mirror_gate VSS sky130_fd_pr__res_high_po_0p35 l=2.4
* ten 8 um fingers, 10 uA each, same unit as xn_mirror
xn_mirror_cascode mirror_gate IREF mirror_drain VSS sky130_fd_pr__nfet_01v8 w=80 l=1 nf=10 ad=11.6 as=13.92 pd=82.9 ps=99.48
* 1.25 uA/um keeps vdsat near 0.1 V, l=1 for matching
xn_mirror mirror_drain mirror_gate VSS VSS sky130_fd_pr__nfet_01v8 w=80 l=1 nf=10 ad=11.6 as=13.92 pd=82.9 ps=99.48

* sink the tail leg, cascoded
* three fingers, 30 uA
xn_tail_cascode vbt_raw IREF tail_sink VSS sky130_fd_pr__nfet_01v8 w=24 l=1 nf=3 ad=4.64 as=4.64 pd=33.16 ps=33.16
* three fingers, 30 uA, 1/90 of the tail
xn_tail_sink tail_sink mirror_gate VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=1 nf=3 ad=4.64 as=4.64 pd=33.16 ps=33.16

* sink the source leg
* Leave this sink without a cascode, because its drain is VBP, only 0.27 V at slow_cold.
* five fingers of 10.67 um, 67 uA, one source unit
xn_source_sink vbp_raw mirror_gate VSS VSS sky130_fd_pr__nfet_01v8 w=53.35 l=1 nf=5 ad=9.28 as=9.28 pd=65.76 ps=65.76

* sink the cascode bias leg
* Sink this leg at the replicas' drain, not at VBPC, because VBPC falls to 0.06 V at ss and 0 C.
* eight fingers of 10 um, 107 uA with its drain at 0.64 to 0.92 V
xn_bias_sink bias_drain mirror_gate VSS VSS sky130_fd_pr__nfet_01v8 w=80 l=1 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9

* mirror the source unit, low-voltage cascode
* one source unit, 13 uA/um as in the core
xp_source source_drain vbp_raw VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* one cascode unit, so the reference sees the units' Vsd
xp_source_cascode vbp_raw vbpc_raw source_drain VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* set VBPC from a triode replica
* Run this source pair at about 80 % of its saturated current, so it sits in triode at a fixed
* fraction of the units' Vdsat and VBPC tracks that Vdsat over the corners.
* Repeat single-finger instances here, so the kit picks the same
* model bin as for the core's units whether it bins by total or by finger width.
* two source units, 107 uA
xp_triode_1 triode_drain vbp_raw VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xp_triode_2 triode_drain vbp_raw VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* cascode length at 56 uA/um, its extra overdrive adds the rest of the units' Vsd
* Make these 0.96 um wide, because at 0.6 to 0.84 V of Vsd they need more width than
* a diode at 1.3 V for the same Vsg, and 0.96 um gives VBPC at slow as the diodes did.
xp_bias_replica_1 bias_drain vbpc_raw triode_drain VDD sky130_fd_pr__pfet_01v8 w=0.96 l=0.15 nf=1 ad=0.2784 as=0.2784 pd=2.5 ps=2.5
xp_bias_replica_2 bias_drain vbpc_raw triode_drain VDD sky130_fd_pr__pfet_01v8 w=0.96 l=0.15 nf=1 ad=0.2784 as=0.2784 pd=2.5 ps=2.5

* close the replicas' loop through a follower
* Drive the replicas' gates one Vgs below their drain, so that the sink sits 0.6 V up
* while VBPC stays where the cascodes need it.
* lvt, Vgs near 0.6 V, keeps the replicas 90 mV above Vdsat at fast_hot
* 3 to 16 uA over the corners, its low gm keeps the loop's pole at VBPC dominant
xn_bias_follower VDD bias_drain vbpc_raw VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 20 kohm, a resistor needs no headroom
xr_bias_follower vbpc_raw VSS VSS sky130_fd_pr__res_high_po_0p35 l=19

* mirror the tail
* four tail fingers at 0.75 uA/um, 1/90 of the tail
xp_tail tail_drain vbt_raw VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
* 10 uA/um like the unit cascodes, holds xp_tail at the units' Vsd, about 0.47 V
xp_tail_cascode vbt_raw vbpc_raw tail_drain VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* replicate the input cascode
* one source unit, 67 uA
xp_replica_source vbnc_raw vbp_raw VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* 6.1 kohm drops 0.41 V, so the replica's Vds matches the core cascode's
xr_replica_drain vbnc_raw replica_drain VSS sky130_fd_pr__res_high_po_0p35 l=5.4
* input cascode length at 13 uA/um, denser than the core cascode's 8.7 uA/um, which lifts VBNC
xn_replica replica_drain vbnc_raw replica_source VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* 5.4 kohm sets about 0.41 V, the input device's Vds, which keeps its output conductance low at ff
xr_replica_shift replica_source VSS VSS sky130_fd_pr__res_high_po_0p35 l=4.83

* decouple the raw lines
* about 1.5 pF each, 2 um long fingers keep the channel resistance low
xc_vbp_raw VDD vbp_raw VDD VDD sky130_fd_pr__pfet_01v8 w=100 l=2 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.38
xc_vbpc_raw VDD vbpc_raw VDD VDD sky130_fd_pr__pfet_01v8 w=100 l=2 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.38
xc_vbnc_raw VSS vbnc_raw VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=2 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.38

* filter VBP
* Keep the line capacitors on MIM, because a MOS capacitor's channel resistance adds noise
* in the band that the device models do not show.
* 14 kohm
xr_vbp vbp_raw VBP VSS sky130_fd_pr__res_high_po_0p35 l=13.1
* 3.6 pF in two 30 um units
xc_vbp_1 VBP VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc_vbp_2 VBP VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* filter VBPC
* 12 kohm
xr_vbpc vbpc_raw VBPC VSS sky130_fd_pr__res_high_po_0p35 l=11.09
* 7.3 pF in four 30 um units
xc_vbpc_1 VBPC VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc_vbpc_2 VBPC VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc_vbpc_3 VBPC VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc_vbpc_4 VBPC VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* filter VBT
* 20 kohm, the tail gate adds about 8.5 pF of its own
xr_vbt vbt_raw VBT VSS sky130_fd_pr__res_high_po_0p35 l=19.13
* 1.8 pF in one 30 um unit
xc_vbt VBT VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* filter VBNC
* 9 kohm
xr_vbnc vbnc_raw VBNC VSS sky130_fd_pr__res_high_po_0p35 l=8.08
* 7.3 pF in four 30 um units
xc_vbnc_1 VBNC VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc_vbnc_2 VBNC VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc_vbnc_3 VBNC VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc_vbnc_4 VBNC VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30

.ends molrodamp_bias
