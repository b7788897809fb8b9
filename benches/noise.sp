molrodamp noise bench

.include cells/molrodamp.sp
.include benches/fixture.sp
xamplifier vdd 0 iref rfin test out dum inj molrodamp

.control
set num_threads=1

* integrate output noise over the band
noise v(out) vemf lin 67 174meg 240meg 1
setplot noise2
let noise_band_hz = 66e6
let vout_avg_nv = onoise_total/sqrt(noise_band_hz)*1e9
print vout_avg_nv

* list every generator for the breakdown
print all > noise_generators.txt
wrdata noise_density.txt noise1.onoise_spectrum
.endc

.end
