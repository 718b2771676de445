taphase cal bench: transistors at the calibrated code and its neighbour
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/taphase_core.spice
.include @ROOT@/spice/taphase.spice
.include @ROOT@/benches/fixture.spice

* codes: the neighbour from en, the calibrated code after t_step
.param t_step=@T_STEP@
@CODES@

* enable at 100 ns
ven en_drive 0 pwl(0 0 99.5n 0 100.5n {vdd})
vcode6 code_drive6 0 pwl(0 {vdd*first6} {t_step} {vdd*first6} {t_step+1n} {vdd*second6})
vcode5 code_drive5 0 pwl(0 {vdd*first5} {t_step} {vdd*first5} {t_step+1n} {vdd*second5})
vcode4 code_drive4 0 pwl(0 {vdd*first4} {t_step} {vdd*first4} {t_step+1n} {vdd*second4})
vcode3 code_drive3 0 pwl(0 {vdd*first3} {t_step} {vdd*first3} {t_step+1n} {vdd*second3})
vcode2 code_drive2 0 pwl(0 {vdd*first2} {t_step} {vdd*first2} {t_step+1n} {vdd*second2})
vcode1 code_drive1 0 pwl(0 {vdd*first1} {t_step} {vdd*first1} {t_step+1n} {vdd*second1})
vcode0 code_drive0 0 pwl(0 {vdd*first0} {t_step} {vdd*first0} {t_step+1n} {vdd*second0})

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
