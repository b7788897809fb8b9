molrodamp_ctrl d_cosim smoke test

* Clock at 50 MHz, reset released at 100 ns, test mode from 300 ns to 4 us
vclk clk 0 pulse(0 1.8 5n 0.5n 0.5n 9.5n 20n)
vreset rst_n 0 pwl(0 0 100n 0 100.5n 1.8)
vtest test_en 0 pwl(0 0 300n 0 300.5n 1.8 4u 1.8 4.0005u 0)

* Sequencer
aadc [test_en rst_n clk] [test_en_d rst_n_d clk_d] to_logic
actrl [test_en_d rst_n_d clk_d] [ready_d inj_d dum_d] sequencer
adac [ready_d inj_d dum_d] [test_ready inj dum] to_volts
.model to_logic adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)
.model sequencer d_cosim simulation="ivlng" sim_args=["build/cosim/molrodamp_ctrl_cosim.vvp"] delay=1p
.model to_volts dac_bridge(out_low=0 out_high=1.8 t_rise=1n t_fall=1n)
rdum dum 0 1meg
rinj inj 0 1meg
rready test_ready 0 1meg

.control
set num_threads=1
tran 1n 4.5u
meas tran dum_on when v(dum)=0.9 rise=1
meas tran inj_on when v(inj)=0.9 rise=1
meas tran ready_on when v(test_ready)=0.9 rise=1
meas tran ready_off when v(test_ready)=0.9 fall=1
meas tran inj_off when v(inj)=0.9 fall=1
meas tran dum_off when v(dum)=0.9 fall=1

* Give the orders in clock cycles
let break_enter_cycles = (inj_on - dum_on) / 20n
let settle_cycles = (ready_on - inj_on) / 20n
let ready_before_inj_ns = (inj_off - ready_off) / 1n
let break_leave_cycles = (dum_off - inj_off) / 20n
print break_enter_cycles settle_cycles ready_before_inj_ns break_leave_cycles
.endc
.end
