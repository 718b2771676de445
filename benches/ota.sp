taphase ota bench: follower loop, stage lag and k at code 64
.include spice/taphase_core.spice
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
xvmid vdda 0 vmid vpin vkick b_loop b_lag b_spare s0 s1 s2 s3 s4 s5 taphase_vmid
vs0 s0 0 0.9
vs1 s1 0 0.9
vs2 s2 0 0.9
vs3 s3 0 0.9
vs4 s4 0 0.9
vs5 s5 0 0.9
cspare b_spare 0 1p

* Loop 1: the follower loop of one stage, broken at inn by a DC-closed, AC-open pair.
xota_loop vdda 0 a_loop inn_loop nbias sbias b_loop next_loop sp_loop sn_loop rep_loop e1_loop e2_loop taphase_ota
xgl_loop vdda 0 a_loop vmid nbias taphase_gl
xc1_loop a_loop 0 sky130_fd_pr__cap_mim_m3_1 W=16.25 L=16.25 MF=1
xc2_loop b_loop 0 sky130_fd_pr__cap_mim_m3_1 W=28.4 L=28.4 MF=1
lbreak b_loop inn_loop 1e3
cinject inn_loop inject 1e3
vinject inject 0 dc 0 ac 1
* inn replica keeps the b node loaded by the input it drives in the ring
xota_replica vdda 0 vmid b_loop nbias sbias rep_fb rep_next rep_sp rep_sn rep_rep e1_rep e2_rep taphase_ota
vrep_fb rep_fb 0 0.9
vrep_next rep_next 0 0.9
vrep_sp sp_loop 0 0.9
vrep_sn sn_loop 0 0.9
vrep_sp2 rep_sp 0 0.9
vrep_sn2 rep_sn 0 0.9
vrep_rep rep_rep 0 0.9
vrep_loop rep_loop 0 0.9
vrep_lag rep_lag 0 0.9
* next stage's a node
xgl_next vdda 0 next_loop vmid nbias taphase_gl
xc1_next next_loop 0 sky130_fd_pr__cap_mim_m3_1 W=16.25 L=16.25 MF=1

* Stage 2: the stage driven at a, with its own follower closed, o_next into a virtual ground
xota_lag vdda 0 a_lag b_lag nbias sbias b_lag next_lag sp_lag sn_lag rep_lag e1_lag e2_lag taphase_ota
xc2_lag b_lag 0 sky130_fd_pr__cap_mim_m3_1 W=28.4 L=28.4 MF=1
va_lag a_lag vmid dc 0 ac 1
vnext_lag next_lag 0 0.9
vsp_lag sp_lag 0 0.9
vsn_lag sn_lag 0 0.9

* Stage 3: the a-node load alone
xgl_k vdda 0 a_k vmid nbias taphase_gl
va_k a_k vmid dc 0 ac 1

.control
ac dec 50 100k 1g
let loop_gain = -v(b_loop)/v(inn_loop)
let loop_db = db(loop_gain)
meas ac f_unity when loop_db=0 fall=1
let loop_phase = 180/pi*cph(loop_gain)
meas ac phase_unity find loop_phase at=f_unity
let pm_deg = 180 + phase_unity
print pm_deg
* lag of o_next against the ideal integrator -gm (a - b) at 20 MHz
let stage = i(vnext_lag)/(v(a_lag)-v(b_lag))
let stage_phase = 180/pi*cph(stage)
meas ac phase_low find stage_phase at=100e3
meas ac phase_20 find stage_phase at=20e6
let lag_deg = phase_low - phase_20
print lag_deg
let g_next = real(i(vnext_lag)/(v(a_lag)-v(b_lag)))
let g_a = real(-i(va_k))
meas ac gm_low find g_next at=100e3
meas ac ga_low find g_a at=100e3
let k = -ga_low/gm_low
print k
.endc
.end
