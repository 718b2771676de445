taphase stage bench: follower loop of the drawn stage at code 64
.include build/xschem/taphase_dac.spice
.include build/xschem/taphase_vmid.spice
.include build/xschem/taphase_ota.spice
.include build/xschem/taphase_gl.spice

* supply and PTAT reference current
vdd vdda 0 {vdd}
bref vdda iref_source I = 10u*(temper+273.15)/300.15
rref_out vdda iref_source 20meg
rref_series iref_source iref 1k

* bias DAC at code 64
vcode6 code6 0 {vdd}
vcode5 code5 0 0
vcode4 code4 0 0
vcode3 code3 0 0
vcode2 code2 0 0
vcode1 code1 0 0
vcode0 code0 0 0
xdac vdda 0 iref code6 code5 code4 code3 code2 code1 code0 nbias bias_comp sbias taphase_dac
xvmid vdda 0 vmid vpin vkick b_loop b_spare1 b_spare2 s0 s1 s2 s3 s4 s5 taphase_vmid
vs0 s0 0 0.9
vs1 s1 0 0.9
vs2 s2 0 0.9
vs3 s3 0 0.9
vs4 s4 0 0.9
vs5 s5 0 0.9
cspare1 b_spare1 0 1p
cspare2 b_spare2 0 1p

* The stage's follower loop, broken at inn by a DC-closed, AC-open pair. vagc sits at vmid, the aux
* at half its tail, near where its loop holds it.
xstage vdda 0 a_loop b_loop nbias sbias next_loop sp_loop sn_loop vmid inn_loop rep_loop e1_loop e2_loop vmid taphase_stage
lbreak b_loop inn_loop 1e3
cinject inn_loop inject 1e3
vinject inject 0 dc 0 ac 1
vsp sp_loop 0 0.9
vsn sn_loop 0 0.9

* inn replica keeps the b node loaded by the input it drives in the ring
xota_replica vdda 0 vmid b_loop nbias sbias rep_fb rep_next rep_sp rep_sn rep_rep e1_rep e2_rep taphase_ota
vrep_fb rep_fb 0 0.9
vrep_next rep_next 0 0.9
vrep_sp rep_sp 0 0.9
vrep_sn rep_sn 0 0.9
vrep_rep rep_rep 0 0.9
vrep_loop rep_loop 0 0.9

* next stage's a node
xgl_next vdda 0 next_loop vmid nbias taphase_gl
xc1_next next_loop 0 sky130_fd_pr__cap_mim_m3_1 W=16.25 L=16.25 MF=1

.control
save b_loop inn_loop
ac dec 50 100k 1g
let loop_gain = -v(b_loop)/v(inn_loop)
let loop_db = db(loop_gain)
meas ac f_unity when loop_db=0 fall=1
let loop_phase = 180/pi*cph(loop_gain)
meas ac phase_unity find loop_phase at=f_unity
let pm_deg = 180 + phase_unity
print pm_deg
.endc
.end
