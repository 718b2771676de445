taphase servo bench: a-node, sensor balance and pin servo loops, broken at their integrator inputs
.include spice/taphase_stage.spice

* supply and PTAT reference current
vdd vdda 0 {vdd}
bref vdda iref_source I = 10u*(temper+273.15)/300.15
rref_out vdda iref_source 20meg
rref_series iref_source iref 1k
ven en 0 {vdd}
ven_b enb 0 0

* bias DAC at code 64, references and their legs
vcode6 code6 0 {vdd}
vcode5 code5 0 0
vcode4 code4 0 0
vcode3 code3 0 0
vcode2 code2 0 0
vcode1 code1 0 0
vcode0 code0 0 0
xdac vdda 0 iref code6 code5 code4 code3 code2 code1 code0 nbias bias_comp sbias taphase_dac
xvmid vdda 0 vmid vpin vkick b0 b1 b2 p0 p1 p2 n0 n1 n2 taphase_vmid

* the ring as in the core, each aux at half its tail (vagc at vmid), near where its loop holds it
xstage0 vdda 0 a0 b0 nbias sbias a1 p0 n0 vmid b0 r0 e1_0 e2_0 vmid taphase_stage
xstage1 vdda 0 a1 b1 nbias sbias a2 p2 n2 vmid b1 r1 e1_1 e2_1 vmid taphase_stage
xstage2 vdda 0 a2 b2 nbias sbias a0 p1 n1 vmid b2 r2 e1_2 e2_2 vmid taphase_stage
vsense_n0 n0 0 0.9
vsense_n1 n1 0 0.9
vsense_n2 n2 0 0.9
csense0 p0 0 1p
csense1 p1 0 1p
csense2 p2 0 1p

* sensor replicas into vpin
xrrep0 r0 vpin 0 sky130_fd_pr__res_high_po_0p35 L=108 mult=1
xrrep1 r1 vpin 0 sky130_fd_pr__res_high_po_0p35 L=108 mult=1
xrrep2 r2 vpin 0 sky130_fd_pr__res_high_po_0p35 L=108 mult=1
xcrep0 r0 vpin sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1
xcrep1 r1 vpin sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1
xcrep2 r2 vpin sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1

* comparator and dummies coupled from the replicas, as in the top
xcpass0 r0 pass0 sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4 MF=1
xrpass0 pass0 vpin 0 sky130_fd_pr__res_high_po_0p35 L=324 mult=1
xcomp vdda 0 pass0 vpin bias_comp clk taphase_comp
xcpass1 r1 pass1 sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4 MF=1
xrpass1 pass1 vpin 0 sky130_fd_pr__res_high_po_0p35 L=324 mult=1
xcomp_dummy1 vdda 0 pass1 vpin bias_comp dummy1 taphase_comp
xcpass2 r2 pass2 sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4 MF=1
xrpass2 pass2 vpin 0 sky130_fd_pr__res_high_po_0p35 L=324 mult=1
xcomp_dummy2 vdda 0 pass2 vpin bias_comp dummy2 taphase_comp

* Stage 0's three servos sense through DC-closed, AC-open breaks on both integrator inputs: the
* inductors hold the operating point, the capacitors inject the test signal on the sensed input and
* hold the reference input still. The reference is broken too because the b legs move vmid with the
* ring's common mode, which would close a second loop around the integrator.
xservo0 vdda 0 en enb sbias vmid vmid_sense a0_sense a0 taphase_servo
lbreak_a a0 a0_sense 1e3
cinject_a a0_sense inject_a 1e3
vinject_a inject_a 0 dc 0 ac 1
lbreak_am vmid vmid_sense 1e3
chold_am vmid_sense 0 1e3
xbalance0 vdda 0 en enb sbias vkick r0_sense vmid_bsense e1_0 e2_0 taphase_balance
lbreak_r r0 r0_sense 1e3
cinject_r r0_sense inject_r 1e3
vinject_r inject_r 0 dc 0 ac 1
lbreak_rp vmid vmid_bsense 1e3
chold_rp vmid_bsense 0 1e3
xpin_servo0 vdda 0 en enb sbias vmid_psense vkick p0_sense p0 taphase_pin_servo
lbreak_p p0 p0_sense 1e3
cinject_p p0_sense inject_p 1e3
vinject_p inject_p 0 dc 0 ac 1
lbreak_pm vmid vmid_psense 1e3
chold_pm vmid_psense 0 1e3
xservo1 vdda 0 en enb sbias vmid vmid a1 a1 taphase_servo
xservo2 vdda 0 en enb sbias vmid vmid a2 a2 taphase_servo
xbalance1 vdda 0 en enb sbias vkick r1 vmid e1_1 e2_1 taphase_balance
xbalance2 vdda 0 en enb sbias vkick r2 vmid e1_2 e2_2 taphase_balance
xpin_servo1 vdda 0 en enb sbias vmid vkick p1 p1 taphase_pin_servo
xpin_servo2 vdda 0 en enb sbias vmid vkick p2 p2 taphase_pin_servo

* The three integrating loops per stage make the operating point stiff; without a start near vmid
* on the pins, gmin and source stepping fail and the transient op can settle a servo on its rail.
.nodeset v(p0)=0.9 v(p1)=0.9 v(p2)=0.9 v(p0_sense)=0.9

.control
* each loop alone: the other injection is shorted for AC
alter vinject_r ac = 0
alter vinject_p ac = 0
ac dec 40 1k 100meg
let a_servo_gain = -(v(a0) - v(vmid))/v(a0_sense)
set wr_singlescale
set wr_vecnames
wrdata servo_a.dat a_servo_gain
alter vinject_a ac = 0
alter vinject_r ac = 1
ac dec 40 1k 100meg
let balance_gain = -v(r0)/v(r0_sense)
wrdata servo_balance.dat balance_gain
alter vinject_r ac = 0
alter vinject_p ac = 1
ac dec 40 1k 100meg
let pin_servo_gain = -v(p0)/v(p0_sense)
wrdata servo_pin.dat pin_servo_gain
.endc
.end
