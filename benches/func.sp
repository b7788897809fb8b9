molrodamp function bench

.include cells/molrodamp.sp
.include benches/fixture.sp
xamplifier vdd 0 iref rfin test out dum inj molrodamp

.control
set num_threads=1

* drive 20 mV peak at 207 MHz
alterparam tone1=20m
alterparam freq1=207meg
reset

* run from the operating point
tran 10p 400n
linearize v(emf) v(out)
set wr_singlescale
set wr_vecnames
wrdata func.txt v(emf) v(out)
.endc

.end
