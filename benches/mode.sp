molrodamp test-mode bench

.include cells/molrodamp.sp
.include benches/fixture.sp
xamplifier vdd 0 iref rfin test out dum inj molrodamp

* clock, reset and test request from chip logic
vclock clocksource 0 pulse(0 {vdd} 5n 0.5n 0.5n 9.5n 20n)
rclock clocksource clk 50
cclock clk 0 5f
vreset resetsource 0 pwl(0 0 1u 0 1.001u {vdd})
rreset resetsource rst_n 50
vrequest requestsource 0 pwl(0 0 1.2u 0 1.201u {vdd} 5.0u {vdd} 5.001u 0)
rrequest requestsource test_en 50

* sequencer in Icarus
aadc [test_en rst_n clk] [test_en_d rst_n_d clk_d] to_logic
actrl [test_en_d rst_n_d clk_d] [ready_d inj_d dum_d] sequencer
adac [ready_d inj_d dum_d] [test_ready inj_logic dum_logic] to_volts
.model to_logic adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1p fall_delay=1p)
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/molrodamp_ctrl_cosim.vvp"] delay=1p
.model to_volts dac_bridge(out_low=0 out_high={vdd} t_rise=1n t_fall=1n)

* ramp the supply from zero and drive 20 mV at 207 MHz on TEST from 4.6 us
* Override the fixture's defaults here, because a reset would restart the co-simulation,
* which Icarus refuses.
.param supplystart=0 ramp=1u testtone=20m testat=4.6u

* drive DUM and INJ through the fixture's 100 ohm
rdumlogic dum_logic dum 100
rinjlogic inj_logic inj 100
rready test_ready 0 1meg

* second amplifier with its antenna, in normal mode, for the antenna-path gain
* Measure the antenna path on a copy in the same run, because ngspice cannot run a
* second analysis with the co-simulation.
vsupplyreference supplyreference 0 dc {vdd} pwl(0 0 {ramp} {vdd})
rsupplyreference supplyreference vddreference 0.2
ireference vddreference irefreference 100u
rreference vddreference irefreference 1meg
vemfreference emfreference 0 dc 0 sin(0 20m {freq1} {testat})
rantennareference emfreference antennareference 4
cantennareference antennareference rfinreference 4p
rtestreference testreference 0 50
rdumreference dumreference 0 100
rinjreference injreference 0 100
cloadreference outreference 0 1p
xreference vddreference 0 irefreference rfinreference testreference outreference dumreference injreference molrodamp

.control
set num_threads=1

* open the antenna and the fixture's own DUM and INJ drives
alter rantenna 1e12
alter rdum 1e12
alter rinj 1e12

* ramp the supply, enter test mode, drive TEST from 4.6 us and leave at 5 us
tran 50p 6u 0 50p

* hand both amplifiers' waveforms to the post step
linearize v(out) v(test) v(test_ready) v(emfreference) v(outreference)
set wr_singlescale
set wr_vecnames
wrdata mode.txt v(out) v(test) v(test_ready) v(emfreference) v(outreference)
.endc

.end
