* merge test netlist, written for the finger merge tests
.subckt pair VDD VSS A B G OUT
X0 A G VSS VSS sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.25
X1 VSS G A VSS sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=0.725 ps=5.29 w=5 l=0.25
X2 A G VSS VSS sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=1.45 ps=10.58 w=5 l=0.25
X3 B G VSS VSS sky130_fd_pr__nfet_01v8 ad=2.9 pd=12.58 as=3.1 ps=13.58 w=10 l=0.25
X4 A B VDD VDD sky130_fd_pr__pfet_01v8 ad=0.5k pd=1.0k as=250m ps=2.5 w=5 l=0.5
X5 A B VDD VDD sky130_fd_pr__pfet_01v8 ad=0.5k pd=1.0k as=250m ps=2.5 w=5 l=0.15
X6 A OUT VSS sky130_fd_pr__res_high_po_5p73 l=2.9
C0 A VSS 1.5e-15
.ends pair
