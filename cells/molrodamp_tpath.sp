* molrodamp test path

.subckt molrodamp_tpath VDD VSS IN TEST DUM INJ

* Couple Cdum to IN
* three 1 pF units, the same cell as Ctest
xdummy_capacitor1 IN dummy_plate sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xdummy_capacitor2 IN dummy_plate sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xdummy_capacitor3 IN dummy_plate sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

* Couple Ctest to IN
* 1 pF with the kit's 0.15 um edge growth at 2 fF/um2
xtest_capacitor IN test_plate sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

* Ground Cdum's plate
* Put the drains on the floating plates, because at an even finger count they have the fewer diffusion strips.
* 8.8 ohm at slow against 10, 80 fF off
xdummy_switch dummy_plate dummy_gate VSS VSS sky130_fd_pr__nfet_01v8 w=108 l=0.15 nf=12 ad=15.66 as=18.27 pd=111.48 ps=130.06

* Connect Ctest to TEST
* 20.5 ohm at slow against 25, 34 fF off
xinject_switch test_plate inject_gate TEST VSS sky130_fd_pr__nfet_01v8 w=46 l=0.15 nf=4 ad=6.67 as=10.005 pd=47.16 ps=70.74

* Buffer DUM
* minimum, drives one small gate
xdummy_input_n dummy_inverted DUM VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* twice the nfet, threshold near mid-supply
xdummy_input_p dummy_inverted DUM VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* Drive the dummy switch gate
* Keep these drivers weak, because the 1 ns gate edges spread the switches' charge injection.
* 1 ns fall into 0.16 pF of gate at tt
xdummy_driver_n dummy_gate dummy_inverted VSS VSS sky130_fd_pr__nfet_01v8 w=0.56 l=0.15 nf=1 ad=0.1624 as=0.1624 pd=1.7 ps=1.7
* 1 ns rise at tt, about three times the nfet
xdummy_driver_p dummy_gate dummy_inverted VDD VDD sky130_fd_pr__pfet_01v8 w=1.74 l=0.15 nf=1 ad=0.5046 as=0.5046 pd=4.06 ps=4.06

* Buffer INJ
* minimum, drives one small gate
xinject_input_n inject_inverted INJ VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* twice the nfet, threshold near mid-supply
xinject_input_p inject_inverted INJ VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* Drive the inject switch gate
* long minimum-width, 1 ns fall into 70 fF of gate at tt
xinject_driver_n inject_gate inject_inverted VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* long, 1 ns rise at tt
xinject_driver_p inject_gate inject_inverted VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.3 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58

.ends molrodamp_tpath
