* taphase top: core, bias DAC, comparator and mid-supply reference

.subckt taphase vdda vssa iref en code6 code5 code4 code3 code2 code1 code0
+ iout_p0 iout_p1 iout_p2 iout_n0 iout_n1 iout_n2 clk_osc

* bias DAC: nbias follows the code, sbias and bias_comp follow iref alone
xdac vdda vssa iref code6 code5 code4 code3 code2 code1 code0 nbias bias_comp sbias taphase_dac

* mid-supply references (vmid for the ring, vpin for the pins), kick level and the nine legs
xvmid vdda vssa vmid vpin vkick b0 b1 b2 iout_p0 iout_p1 iout_p2 iout_n0 iout_n1 iout_n2 taphase_vmid

xcore vdda vssa en nbias sbias vmid vpin vkick a0 a1 a2 b0 b1 b2
+ iout_p0 iout_p1 iout_p2 iout_n0 iout_n1 iout_n2 vagc0 vagc1 vagc2 taphase_core

* zero-crossing comparator on stage 0, in phase with iout_p0
xcomp vdda vssa a0 b0 bias_comp clk_osc taphase_comp

* Dummy comparators load stages 1 and 2 exactly as stage 0 is loaded, to keep the three phases equal.
xcomp_dummy1 vdda vssa a1 b1 bias_comp dummy1 taphase_comp
xcomp_dummy2 vdda vssa a2 b2 bias_comp dummy2 taphase_comp

* estimated wire loads
cw_nbias nbias vssa 30f
cw_sbias sbias vssa 30f
cw_vmid vmid vssa 30f
cw_clk clk_osc vssa 10f

.ends
