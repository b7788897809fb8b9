molrodamp out-of-band two-tone bench

.include cells/molrodamp.sp
.include benches/fixture.sp
xamplifier vdd 0 iref rfin test out dum inj molrodamp

.control
set num_threads=1
save out emf

* take the in-band reference from the ac gain
* A 10 mV tone at 207 MHz is not coherent with the 100 ns window, so its output
* is the ac gain at 207 MHz times 10 mV, from the same operating point.
ac lin 1 207meg 207meg
let oob_reference_v = 10m*mag(v(out)/v(emf))
print oob_reference_v > oob_reference.txt

* drive 10 mV peak at 430 and 640 MHz
alterparam tone1=10m
alterparam freq1=430meg
alterparam tone2=10m
alterparam freq2=640meg
reset

* run from the operating point
tran 10p 150n
linearize v(out)
set wr_singlescale
set wr_vecnames
wrdata oob.txt v(out)
.endc

.end
