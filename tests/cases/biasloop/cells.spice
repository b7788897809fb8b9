* bias loop test netlist, written for tests/test_biasloop.tcl

.subckt molrodamp_core VDD VSS IN OUT AOUT FB VBP VBPC VBT VBNC
X1 s1 IN VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.25 nf=1
.ends

.subckt molrodamp_bias VDD VSS IREF VBP VBPC VBT VBNC
xn_bias_sink bias_drain mirror_gate VSS VSS sky130_fd_pr__nfet_01v8 w=80 l=1 nf=8
xp_bias_replica_1 bias_drain vbpc_raw triode_drain VDD sky130_fd_pr__pfet_01v8 w=0.96 l=0.15 nf=1
xn_bias_follower VDD bias_drain vbpc_raw VSS
+ sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1
xr_vbpc vbpc_raw VBPC VSS sky130_fd_pr__res_high_po_0p35 l=11.09
.ends molrodamp_bias
