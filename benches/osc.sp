taphase osc bench: whole circuit at code 64
.include spice/taphase_core.spice
.include spice/taphase.spice
.include benches/fixture.spice

* enable at 100 ns, code 64
ven en_drive 0 pwl(0 0 99.5n 0 100.5n {vdd})
vcode6 code_drive6 0 {vdd}
vcode5 code_drive5 0 0
vcode4 code_drive4 0 0
vcode3 code_drive3 0 0
vcode2 code_drive2 0 0
vcode1 code_drive1 0 0
vcode0 code_drive0 0 0

.control
save en iout_p0 iout_p1 iout_p2 i(vsense0) i(vsense1) i(vsense2) i(vsupply) xdut.a0 xdut.a1 xdut.a2 xdut.b0 xdut.vmid clk_osc xdut.vagc0 xdut.vagc1 xdut.vagc2 xdut.r0 xdut.pass0 xdut.vpin
* 0.5 ns steps, 100 a 20 MHz cycle: against 0.2 ns the tt figures moved by under 0.05% (THD by
* 0.02 dB) and the run took 58% of the time
tran 0.5n 4u
let supply_ma = i(vsupply)*1e3
meas tran supply_mean_ma avg supply_ma from=3u to=4u

* The ring swing is measured whether or not the ring runs, so a stopped ring fails its row.
let ring_difference = v(xdut.a0) - v(xdut.b0)
meas tran ring_pp pp ring_difference from=3u to=4u
let ring_swing_mv = 1e3*ring_pp
print ring_swing_mv

* Take the comparator's input, and r0 against vpin.
let comp_input = v(xdut.pass0) - v(xdut.vpin)
meas tran comp_pp pp comp_input from=3u to=4u
let replica_offset = v(xdut.r0) - v(xdut.vpin)
meas tran replica_mean avg replica_offset from=3u to=4u
let comp_swing_mv = 1e3*comp_pp
let replica_dc_mv = 1e3*replica_mean
print comp_swing_mv replica_dc_mv
set wr_singlescale
set wr_vecnames
wrdata osc.dat i(vsense0) i(vsense1) i(vsense2) v(en) v(iout_p0) v(iout_p1) v(iout_p2) v(xdut.a0) v(xdut.a1) v(xdut.a2) v(xdut.b0) v(xdut.vmid) v(clk_osc) v(xdut.vagc0) v(xdut.vagc1) v(xdut.vagc2) v(xdut.r0) v(xdut.pass0) v(xdut.vpin)
.endc
.end
