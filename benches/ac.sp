molrodamp ac bench

.include cells/molrodamp.sp
.include benches/fixture.sp
xamplifier vdd 0 iref rfin test out dum inj molrodamp

.control
set num_threads=1

* sweep the antenna path
* Stop at 3.03 GHz, because ngspice spreads a decade sweep evenly to its stop
* and this stop keeps the points of a sweep to 2 GHz, so the band figures stay.
ac dec 100 10meg 3.0276844g
let gain = mag(v(out)/v(emf))
wrdata ac_gain.txt gain

* measure band edges
meas ac gain_207 find gain at=207e6
meas ac gain_174 find gain at=174e6
meas ac gain_240 find gain at=240e6
let flat_174_db = 20*log10(gain_174/gain_207)
let flat_240_db = 20*log10(gain_240/gain_207)
print flat_174_db flat_240_db

* measure out-of-band rejection
meas ac gain_100 find gain at=100e6
meas ac gain_470 find gain at=470e6
meas ac gain_900 find gain at=900e6
let reject_100_db = 20*log10(gain_100/gain_207)
let reject_470_db = 20*log10(gain_470/gain_207)
let reject_900_db = 20*log10(gain_900/gain_207)
print reject_100_db reject_470_db reject_900_db
.endc

.end
