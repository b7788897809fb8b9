molrodamp two-tone bench

.include cells/molrodamp.sp
.include benches/fixture.sp
xamplifier vdd 0 iref rfin test out dum inj molrodamp

.control
set num_threads=1

* drive 10 mV peak at 200 and 210 MHz
alterparam tone1=10m
alterparam freq1=200meg
alterparam tone2=10m
alterparam freq2=210meg
reset

* run from the operating point
tran 10p 150n
linearize v(out)
set wr_singlescale
set wr_vecnames
wrdata im3.txt v(out)
.endc

.end
