molrodamp supply power bench

.include cells/molrodamp.sp
.include benches/fixture.sp
xamplifier vdd 0 iref rfin test out dum inj molrodamp

.control
set num_threads=1

* take the idle current from a transient
tran 1n 400n
meas tran supply_current avg i(vsupply) from=300n to=400n
meas tran supply_v avg v(supply) from=300n to=400n
let p_mw = -supply_current*supply_v*1e3
print p_mw
.endc

.end
