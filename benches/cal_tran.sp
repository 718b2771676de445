taphase cal bench: transistors at the calibrated code and its neighbour
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/taphase_core.spice
.include @ROOT@/spice/taphase.spice
.include @ROOT@/benches/fixture.spice

* codes: the calibrated code from en, its neighbour from t_step, the calibrated code again from t_back
.param t_step=@T_STEP@ t_back=@T_BACK@
@CODES@

* enable at 100 ns
ven en_drive 0 pwl(0 0 99.5n 0 100.5n {vdd})
vcode6 code_drive6 0 pwl(0 {vdd*chosen6} {t_step} {vdd*chosen6} {t_step+1n} {vdd*neighbour6}
+ {t_back} {vdd*neighbour6} {t_back+1n} {vdd*chosen6})
vcode5 code_drive5 0 pwl(0 {vdd*chosen5} {t_step} {vdd*chosen5} {t_step+1n} {vdd*neighbour5}
+ {t_back} {vdd*neighbour5} {t_back+1n} {vdd*chosen5})
vcode4 code_drive4 0 pwl(0 {vdd*chosen4} {t_step} {vdd*chosen4} {t_step+1n} {vdd*neighbour4}
+ {t_back} {vdd*neighbour4} {t_back+1n} {vdd*chosen4})
vcode3 code_drive3 0 pwl(0 {vdd*chosen3} {t_step} {vdd*chosen3} {t_step+1n} {vdd*neighbour3}
+ {t_back} {vdd*neighbour3} {t_back+1n} {vdd*chosen3})
vcode2 code_drive2 0 pwl(0 {vdd*chosen2} {t_step} {vdd*chosen2} {t_step+1n} {vdd*neighbour2}
+ {t_back} {vdd*neighbour2} {t_back+1n} {vdd*chosen2})
vcode1 code_drive1 0 pwl(0 {vdd*chosen1} {t_step} {vdd*chosen1} {t_step+1n} {vdd*neighbour1}
+ {t_back} {vdd*neighbour1} {t_back+1n} {vdd*chosen1})
vcode0 code_drive0 0 pwl(0 {vdd*chosen0} {t_step} {vdd*chosen0} {t_step+1n} {vdd*neighbour0}
+ {t_back} {vdd*neighbour0} {t_back+1n} {vdd*chosen0})

.control
save en i(vsense0) i(vsense1) i(vsense2) i(vsupply) clk_osc
* 0.5 ns steps: the frequencies come from the sensor currents' crossings over ten whole cycles,
* which interpolate to picoseconds, not from the comparator's edges
tran 0.5n @T_END@
set wr_singlescale
set wr_vecnames
wrdata cal_tran.dat i(vsense0) i(vsense1) i(vsense2) i(vsupply) v(en) v(clk_osc)
.endc
.end
