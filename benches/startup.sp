molrodamp start-up bench

.include cells/molrodamp.sp
.include benches/fixture.sp
xamplifier vdd 0 iref rfin test out dum inj molrodamp

.control
set num_threads=1

* take the settled level from a separate operating point
op
let out_op = v(out)

* ramp the supply from zero in 1 us, then drive 20 mV at 207 MHz from 3.8 us
alterparam supplystart=0
alterparam ramp=1u
alterparam tone1=20m
alterparam freq1=207meg
alterparam toneat=3.8u
reset
tran 20p 4.2u 0 20p

* find the last time OUT leaves a 20 mV band around the operating point
let deviation = abs(v(out) - op1.out_op)
meas tran settle_time when deviation=0.02 fall=last to=3.8u
meas tran deviation_before_tone max deviation from=3u to=3.8u

* report a stuck or drifting output as never settled
let settle_us = settle_time*1e6
if deviation_before_tone > 0.02
  let settle_us = 1000
end
let out_op_v = op1.out_op
print out_op_v settle_us

* keep the tone for the gain after start-up
linearize v(emf) v(out)
set wr_singlescale
set wr_vecnames
wrdata startup.txt v(emf) v(out)
.endc

.end
