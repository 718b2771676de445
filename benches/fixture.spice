* taphase bench fixture
* The deck defines the drive nodes en_drive and code_drive6 .. code_drive0, each at 0 or {vdd}.

* supply
vdd vdd 0 {vdd}

* reference current, 10 uA at 27 C and proportional to absolute temperature
bref vdd iref_source I = 10u*(temper+273.15)/300.15
rref_out vdd iref_source 20meg
cref_out iref_source 0 0.5p
rref_series iref_source iref 1k

* enable and code through kit buffers
rdrive_en en_drive en_in 100
xbuf_en en_in 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
rdrive6 code_drive6 code_in6 100
xbuf6 code_in6 0 0 vdd vdd code6 sky130_fd_sc_hd__buf_2
rdrive5 code_drive5 code_in5 100
xbuf5 code_in5 0 0 vdd vdd code5 sky130_fd_sc_hd__buf_2
rdrive4 code_drive4 code_in4 100
xbuf4 code_in4 0 0 vdd vdd code4 sky130_fd_sc_hd__buf_2
rdrive3 code_drive3 code_in3 100
xbuf3 code_in3 0 0 vdd vdd code3 sky130_fd_sc_hd__buf_2
rdrive2 code_drive2 code_in2 100
xbuf2 code_in2 0 0 vdd vdd code2 sky130_fd_sc_hd__buf_2
rdrive1 code_drive1 code_in1 100
xbuf1 code_in1 0 0 vdd vdd code1 sky130_fd_sc_hd__buf_2
rdrive0 code_drive0 code_in0 100
xbuf0 code_in0 0 0 vdd vdd code0 sky130_fd_sc_hd__buf_2

* the macro, supplied through its own sense source
vsupply vdd vdda 0
xdut vdda 0 iref en code6 code5 code4 code3 code2 code1 code0
+ iout_p0 iout_p1 iout_p2 iout_n0 iout_n1 iout_n2 clk_osc taphase

* electrodes: 10 kOhm + 1 pF to the 0.9 V virtual ground
relectrode0 iout_p0 electrode0 10k
celectrode0 electrode0 ground0 1p
vsense0 ground0 0 0.9
relectrode1 iout_p1 electrode1 10k
celectrode1 electrode1 ground1 1p
vsense1 ground1 0 0.9
relectrode2 iout_p2 electrode2 10k
celectrode2 electrode2 ground2 1p
vsense2 ground2 0 0.9

* complements into the virtual ground
vsense_n0 iout_n0 0 0.9
vsense_n1 iout_n1 0 0.9
vsense_n2 iout_n2 0 0.9

* comparator load: one kit flip-flop
xload_ff clk_osc 0 0 0 vdd vdd load_q sky130_fd_sc_hd__dfxtp_1
