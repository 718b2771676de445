taphase cal bench: calibration logic on the model
.include @HEADER@
.include @MODEL_CARD@

* supply
vdd vdda 0 {vdd}

* reference clock at 1 MHz, reset released at 2.3 us, start at 5.4 us
vclk_ref clk_ref_v 0 pulse(0 {vdd} 0.3u 2n 2n 498n 1u)
vrst_n rst_n_v 0 pwl(0 0 2.3u 0 2.302u {vdd})
vstart start_v 0 pwl(0 0 5.4u 0 5.402u {vdd})

* logic: inputs through bridges, outputs back to analog levels
* Every XSPICE delay is set, because the bridges and d_cosim default to 1 ns.
abridge_in [clk_ref_v rst_n_v start_v clk_osc] [clk_ref rst_n start clk_osc_d] bridge_in
.model bridge_in adc_bridge(in_low={0.4*vdd} in_high={0.6*vdd} rise_delay=100p fall_delay=100p)
acal [clk_ref rst_n start clk_osc_d] [code6 code5 code4 code3 code2 code1 code0 en done err] cal
.model cal d_cosim(simulation="@LIBRARY@" delay=100p)
abridge_out [code6 code5 code4 code3 code2 code1 code0 en done err]
+ [code6_v code5_v code4_v code3_v code2_v code1_v code0_v en_v done_v err_v] bridge_out
.model bridge_out dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} input_load=1f t_rise=1n t_fall=1n)

* the macro's model
nmacro vdda 0 en_v code6_v code5_v code4_v code3_v code2_v code1_v code0_v
+ iout_p0 iout_p1 iout_p2 iout_n0 iout_n1 iout_n2 clk_osc taphase_fit

* electrodes: 10 kOhm + 1 pF to the 0.9 V virtual ground, complements into it
relectrode0 iout_p0 electrode0 10k
celectrode0 electrode0 ground 1p
relectrode1 iout_p1 electrode1 10k
celectrode1 electrode1 ground 1p
relectrode2 iout_p2 electrode2 10k
celectrode2 electrode2 ground 1p
vground ground 0 0.9
vsense_n0 iout_n0 0 0.9
vsense_n1 iout_n1 0 0.9
vsense_n2 iout_n2 0 0.9

* comparator load as in the transistor benches
cload clk_osc 0 5f

.control
pre_osdi @OSDI@
save clk_osc en_v done_v err_v code6_v code5_v code4_v code3_v code2_v code1_v code0_v
tran 1n 225u
set wr_singlescale
set wr_vecnames
wrdata cal_model.dat v(clk_osc) v(en_v) v(done_v) v(err_v) v(code6_v) v(code5_v) v(code4_v) v(code3_v) v(code2_v) v(code1_v) v(code0_v)
.endc
.end
