molrodamp supply bench

.include cells/molrodamp.sp
.include benches/fixture.sp
xamplifier vdd 0 iref rfin test out dum inj molrodamp

.control
set num_threads=1
save out supply

* drive the supply with the antenna quiet
alterparam aemf=0
alterparam asupply=1
reset

* measure through the package resistance
ac lin 1 207meg 207meg
let supply_out_207 = mag(v(out)/v(supply))
print supply_out_207
.endc

.end
