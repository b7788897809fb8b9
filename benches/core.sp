molrodamp core bench

* Include the bias block and the test path here, because the core's own configuration lists only the core.
.include cells/molrodamp_bias.sp
.include cells/molrodamp_tpath.sp
.include cells/molrodamp_core.sp
.include benches/fixture.sp

* wire the blocks as the top level does
xbias vdd 0 iref vbp vbpc vbt vbnc molrodamp_bias
xcore vdd 0 rfin out aout aout vbp vbpc vbt vbnc molrodamp_core
xtpath vdd 0 rfin test dum inj molrodamp_tpath

.control
set num_threads=1

* measure the antenna path at the band centre
ac lin 1 207meg 207meg
let gain_207 = mag(v(out)/v(emf))
print gain_207
.endc

.end
