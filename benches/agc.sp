taphase agc bench: a +-10% step of loop 0's reference after settling
.include spice/taphase_core.spice

* supply and PTAT reference current
vdd vdda 0 {vdd}
bref vdda iref_source I = 10u*(temper+273.15)/300.15
rref_out vdda iref_source 20meg
rref_series iref_source iref 1k

* enable at 100 ns, code 64
ven en 0 pwl(0 0 99.5n 0 100.5n {vdd})
vcode6 code6 0 {vdd}
vcode5 code5 0 0
vcode4 code4 0 0
vcode3 code3 0 0
vcode2 code2 0 0
vcode1 code1 0 0
vcode0 code0 0 0

* the macro's blocks as in the top, so that loop 0's control node is reachable
xdac vdda 0 iref code6 code5 code4 code3 code2 code1 code0 nbias bias_comp sbias taphase_dac
xvmid vdda 0 vmid vpin vkick b0 b1 b2 iout_p0 iout_p1 iout_p2 iout_n0 iout_n1 iout_n2 taphase_vmid
xcore vdda 0 en nbias sbias vmid vpin vkick a0 a1 a2 b0 b1 b2 r0 r1 r2
+ iout_p0 iout_p1 iout_p2 iout_n0 iout_n1 iout_n2 vagc0 vagc1 vagc2 taphase_core
xcpass0 r0 pass0 sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4 MF=1
xrpass0 pass0 vpin 0 sky130_fd_pr__res_high_po_0p35 L=324 mult=1
xcomp vdda 0 pass0 vpin bias_comp clk_osc taphase_comp
xcpass1 r1 pass1 sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4 MF=1
xrpass1 pass1 vpin 0 sky130_fd_pr__res_high_po_0p35 L=324 mult=1
xcomp_dummy1 vdda 0 pass1 vpin bias_comp dummy1 taphase_comp
xcpass2 r2 pass2 sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4 MF=1
xrpass2 pass2 vpin 0 sky130_fd_pr__res_high_po_0p35 L=324 mult=1
xcomp_dummy2 vdda 0 pass2 vpin bias_comp dummy2 taphase_comp

* electrodes as in the osc bench
relectrode0 iout_p0 electrode0 10k
celectrode0 electrode0 ground0 1p
vsense0 ground0 0 0.9
relectrode1 iout_p1 electrode1 10k
celectrode1 electrode1 ground1 1p
vsense1 ground1 0 0.9
relectrode2 iout_p2 electrode2 10k
celectrode2 electrode2 ground2 1p
vsense2 ground2 0 0.9
vsense_n0 iout_n0 0 0.9
vsense_n1 iout_n1 0 0.9
vsense_n2 iout_n2 0 0.9

* Step loop 0's reference by +10% at 3 us and back at 5 us. Its reference is 6/7 of a 1 uA sbias
* unit at 27 C, so the step is a fixed 86 nA sourced into vagc0; the reference is PTAT, so at -20 C
* and 85 C the same step is 11.9% and 8.4% of it.
* Loop 0 reads stage 1's sensor, which carries phase 2 (vsense2).
istep 0 vagc0 pwl(0 0 3u 0 3.01u 86n 5u 86n 5.01u 0)

.control
save i(vsense0) i(vsense1) i(vsense2) vagc0 vagc1 vagc2
tran 0.5n 7u
set wr_singlescale
set wr_vecnames
wrdata agc.dat i(vsense0) i(vsense1) i(vsense2) v(vagc0) v(vagc1) v(vagc2)
.endc
.end
