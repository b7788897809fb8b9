molrodamp test-mode bench

.include cells/molrodamp.sp
.include benches/fixture.sp
xamplifier vdd 0 iref rfin test out dum inj molrodamp

.control
set num_threads=1

* measure the antenna path
ac lin 1 207meg 207meg
let gain_antenna = mag(v(out)/v(emf))

* enter test mode
alterparam aemf=0
alterparam atest=1
alterparam dumlevel=1
alterparam injlevel=1
reset

* open the antenna after the reset, which would undo it
alter rantenna 1e12

* measure from the TEST pin's own voltage
ac lin 1 207meg 207meg
let gain_test = mag(v(out)/v(test))
let ratio = gain_test/(0.25*ac1.gain_antenna)
let gain_antenna = ac1.gain_antenna
print gain_antenna gain_test ratio
.endc

.end
