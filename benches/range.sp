taphase range bench: code 0 and code 127
.include spice/taphase_core.spice
.include spice/taphase.spice
.include benches/fixture.spice

* enable at 100 ns, code 0 first
ven en_drive 0 pwl(0 0 99.5n 0 100.5n {vdd})
vcode6 code_drive6 0 0
vcode5 code_drive5 0 0
vcode4 code_drive4 0 0
vcode3 code_drive3 0 0
vcode2 code_drive2 0 0
vcode1 code_drive1 0 0
vcode0 code_drive0 0 0

.control
save clk_osc vdd en i(vsense0) i(vsense1) i(vsense2)
set wr_singlescale
set wr_vecnames

* code 0
tran 0.5n 2.5u
let clk_fraction = v(clk_osc)/v(vdd)
wrdata range_code0.dat clk_fraction i(vsense0) i(vsense1) i(vsense2) v(en)

* code 127, from a fresh start
let vsup = v(vdd)[0]
alter vcode6 dc = $&vsup
alter vcode5 dc = $&vsup
alter vcode4 dc = $&vsup
alter vcode3 dc = $&vsup
alter vcode2 dc = $&vsup
alter vcode1 dc = $&vsup
alter vcode0 dc = $&vsup
tran 0.5n 2.5u
let clk_fraction = v(clk_osc)/v(vdd)
wrdata range_code127.dat clk_fraction i(vsense0) i(vsense1) i(vsense2) v(en)
.endc
.end
