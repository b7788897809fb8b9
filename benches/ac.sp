molrodamp ac bench

.include cells/molrodamp.sp
.include benches/fixture.sp
xamplifier vdd 0 iref rfin test out dum inj molrodamp

.control
set num_threads=1

* sweep the antenna path
ac dec 100 10meg 2g
let gain = mag(v(out)/v(emf))
wrdata ac_gain.txt gain

* measure band edges
meas ac gain_207 find gain at=207e6
meas ac gain_174 find gain at=174e6
meas ac gain_240 find gain at=240e6
let flat_174_db = 20*log10(gain_174/gain_207)
let flat_240_db = 20*log10(gain_240/gain_207)
print flat_174_db flat_240_db
.endc

.end
