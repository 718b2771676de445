taphase_cal d_cosim smoke test

* reference clock, reset and start
vclk_ref clk_ref_v 0 pulse(0 1.8 0 2n 2n 498n 1u)
vrst_n rst_n_v 0 pwl(0 0 3.3u 0 3.302u 1.8)
vstart start_v 0 pwl(0 0 6.4u 0 6.402u 1.8 9.4u 1.8 9.402u 0)
abridge_in [clk_ref_v rst_n_v start_v] [clk_ref rst_n start] bridge_in
.model bridge_in adc_bridge(in_low=0.6 in_high=1.2 rise_delay=100p fall_delay=100p)

* calibration logic
acal [clk_ref rst_n start clk_osc] [code6 code5 code4 code3 code2 code1 code0 en done err] cal
.model cal d_cosim(simulation="./build/cosim/taphase_cal_cosim.so" delay=100p)

* outputs as voltages
abridge_out [code6 code5 code4 code3 code2 code1 code0 en done err]
+ [code6_v code5_v code4_v code3_v code2_v code1_v code0_v en_v done_v err_v] bridge_out
.model bridge_out dac_bridge(out_low=0 out_high=1 out_undef=0.5 input_load=1f t_rise=1n t_fall=1n)

* ring model, an 18 MHz part: f = 18 MHz (74 + code)/138, running while en is high
bunits units 0 v = 74 + 64*v(code6_v) + 32*v(code5_v) + 16*v(code4_v) + 8*v(code3_v)
+ + 4*v(code2_v) + 2*v(code1_v) + v(code0_v)
aring units ring ring
.model ring d_osc(cntl_array=[74 201] freq_array=[9.6521739e6 26.217391e6] duty_cycle=0.5
+ init_phase=0 rise_delay=100p fall_delay=100p)
agate [ring en] clk_osc gate
.model gate d_and(rise_delay=100p fall_delay=100p)

.control
tran 10n 215u
meas tran done_time when v(done_v)=0.5 rise=1
let done_us = done_time * 1e6
let last = length(time) - 1
let code_end = 64*v(code6_v)[last] + 32*v(code5_v)[last] + 16*v(code4_v)[last] + 8*v(code3_v)[last] + 4*v(code2_v)[last] + 2*v(code1_v)[last] + v(code0_v)[last]
let done_end = v(done_v)[last]
let err_end = v(err_v)[last]
echo "cosim done at $&done_us us"
echo "cosim code $&code_end done $&done_end err $&err_end"
.endc

.end
