* taphase top: core, bias DAC, comparator and mid-supply reference

.subckt taphase vdda vssa iref en code6 code5 code4 code3 code2 code1 code0
+ iout_p0 iout_p1 iout_p2 iout_n0 iout_n1 iout_n2 clk_osc

* bias DAC: nbias follows the code, sbias and bias_comp follow iref alone
xdac vdda vssa iref code6 code5 code4 code3 code2 code1 code0 nbias bias_comp sbias taphase_dac

* mid-supply references (vmid for the ring, vpin for the pins), kick level and the nine legs
xvmid vdda vssa vmid vpin vkick b0 b1 b2 iout_p0 iout_p1 iout_p2 iout_n0 iout_n1 iout_n2 taphase_vmid

xcore vdda vssa en nbias sbias vmid vpin vkick a0 a1 a2 b0 b1 b2 r0 r1 r2
+ iout_p0 iout_p1 iout_p2 iout_n0 iout_n1 iout_n2 vagc0 vagc1 vagc2 taphase_core

* zero-crossing comparator on stage 0's sensor replica, coupled through 1 pF onto 300 kOhm to vpin
* The balance servo nulls r0 against vpin only while its trim is in range. In mismatch samples the
* trim runs out and r0 sits from -140 to +230 mV off vpin, more than its own swing and beyond the
* comparator's input range, so the comparator sees only r0's swing (2.7% lost at 20 MHz), on vpin.
xcpass0 r0 pass0 sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4 MF=1
xrpass0 pass0 vpin vssa sky130_fd_pr__res_high_po_0p35 L=324 mult=1
xcomp vdda vssa pass0 vpin bias_comp clk_osc taphase_comp

* Dummy comparators and networks load replicas 1 and 2 as replica 0 is loaded, to keep the three
* balance loops equal.
xcpass1 r1 pass1 sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4 MF=1
xrpass1 pass1 vpin vssa sky130_fd_pr__res_high_po_0p35 L=324 mult=1
xcomp_dummy1 vdda vssa pass1 vpin bias_comp dummy1 taphase_comp
xcpass2 r2 pass2 sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4 MF=1
xrpass2 pass2 vpin vssa sky130_fd_pr__res_high_po_0p35 L=324 mult=1
xcomp_dummy2 vdda vssa pass2 vpin bias_comp dummy2 taphase_comp

* estimated wire loads
cw_nbias nbias vssa 30f
cw_sbias sbias vssa 30f
cw_vmid vmid vssa 30f
cw_clk clk_osc vssa 10f

.ends
