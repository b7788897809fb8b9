molrodamp loop-gain bench

.include cells/molrodamp.sp
.include benches/fixture.sp
.param av=0 ai=0

* wire the blocks by hand with Tian's probe between AOUT and FB
xbias vdd 0 iref vbp vbpc vbt vbnc molrodamp_bias
xcore vdd 0 rfin out aout fb vbp vbpc vbt vbnc molrodamp_core
xtpath vdd 0 rfin test dum inj molrodamp_tpath
vprobe fb aout dc 0 ac {av}
iprobe 0 aout dc 0 ac {ai}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* check the wiring with the probe at zero
ac lin 1 207meg 207meg
let gain_207_probe_off = mag(v(out)/v(emf))
print gain_207_probe_off

* inject voltage, then current, with the antenna
alterparam aemf=0
alterparam av=1
reset
ac dec 50 1k 5g
wrdata stab_antenna_voltage.txt v(fb) v(aout)
alterparam av=0
alterparam ai=1
reset
ac dec 50 1k 5g
wrdata stab_antenna_current.txt i(vprobe)

* repeat in test mode with the antenna open
* Open the antenna after each reset, which would undo it.
alterparam dumlevel=1
alterparam injlevel=1
alterparam ai=0
alterparam av=1
reset
alter rantenna 1e12
ac dec 50 1k 5g
wrdata stab_test_voltage.txt v(fb) v(aout)
alterparam av=0
alterparam ai=1
reset
alter rantenna 1e12
ac dec 50 1k 5g
wrdata stab_test_current.txt i(vprobe)
.endc

.end
