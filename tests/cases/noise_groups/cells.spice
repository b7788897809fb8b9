* noise group test netlist, written for tests/test_noise_groups.tcl

.subckt molrodamp_core VDD VSS IN OUT AOUT FB VBP VBPC VBT VBNC
X1 s1 IN VSS VSS sky130_fd_pr__nfet_01v8 w=560 l=0.25 nf=112
X2 ls x x VSS sky130_fd_pr__nfet_01v8 w=150 l=0.25 nf=30
X3 ls VSS VSS sky130_fd_pr__res_high_po_5p73 l=2.9
X4 VDD VBP p1 VDD sky130_fd_pr__pfet_01v8 w=490 l=0.5 nf=98
X5 p1 VBPC x VDD sky130_fd_pr__pfet_01v8 w=490 l=0.15 nf=98
X6 da x t t sky130_fd_pr__pfet_01v8_lvt w=900 l=0.5 nf=180
X7 AOUT vref t t sky130_fd_pr__pfet_01v8_lvt w=900 l=0.5 nf=180
X8 t VBT VDD VDD sky130_fd_pr__pfet_01v8 w=3600 l=0.5 nf=360
X9 md da da VSS sky130_fd_pr__nfet_01v8 w=80 l=0.5 nf=16
X10 AOUT da mo VSS
+ sky130_fd_pr__nfet_01v8 w=80 l=0.5 nf=16
X11 md VSS VSS sky130_fd_pr__res_high_po_0p35 l=4
X12 AOUT OUT VSS sky130_fd_pr__res_high_po_5p73 l=2.24
X13 FB net_1 VSS sky130_fd_pr__res_high_po_0p35 l=19.15
X14 net_1 IN VSS sky130_fd_pr__res_high_po_0p35 l=19.15
X15 IN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=7 nf=1
X16 r r rs VSS sky130_fd_pr__nfet_01v8 w=15 l=0.25 nf=3
X17 x VBNC s1 VSS sky130_fd_pr__nfet_01v8 w=560 l=0.15 nf=112
X18 FB IN sky130_fd_pr__cap_mim_m3_1 l=9.9 w=10
.ends

.subckt molrodamp_bias VDD VSS IREF VBP VBPC VBT VBNC
xr_vbp vbp_raw VBP VSS sky130_fd_pr__res_high_po_0p35 l=13.1
.ends
