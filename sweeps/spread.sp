taphase spread bench: ring frequency at five codes in one transient
.include spice/taphase_core.spice
.include spice/taphase.spice
.include benches/fixture.spice

* enable at 100 ns; code 0 to 2.5 us, then 32, 64, 96 and 127 for 1 us each
ven en_drive 0 pwl(0 0 99.5n 0 100.5n {vdd})
vcode6 code_drive6 0 pwl(0 0 3.4995u 0 3.5005u {vdd})
vcode5 code_drive5 0 pwl(0 0 2.4995u 0 2.5005u {vdd} 3.4995u {vdd} 3.5005u 0 4.4995u 0 4.5005u {vdd})
vcode4 code_drive4 0 pwl(0 0 5.4995u 0 5.5005u {vdd})
vcode3 code_drive3 0 pwl(0 0 5.4995u 0 5.5005u {vdd})
vcode2 code_drive2 0 pwl(0 0 5.4995u 0 5.5005u {vdd})
vcode1 code_drive1 0 pwl(0 0 5.4995u 0 5.5005u {vdd})
vcode0 code_drive0 0 pwl(0 0 5.4995u 0 5.5005u {vdd})

.control
save i(vsense0)
tran 0.2n 6.5u

* Time four cycles of the stage 0 sensor current in the last 0.6 us of each code, after 1.8 us of
* start-up at code 0 and 0.4 us after each step. The drift compares the first two cycles with the
* last two, to show whether the loops had settled.
let codes = vector(5)
let codes[0] = 0
let codes[1] = 32
let codes[2] = 64
let codes[3] = 96
let codes[4] = 127
let starts = vector(5)
let starts[0] = 1.9e-6
let starts[1] = 2.9e-6
let starts[2] = 3.9e-6
let starts[3] = 4.9e-6
let starts[4] = 5.9e-6
let index = 0
while index < 5
  let start = starts[index]
  let code = codes[index]
  meas tran first when i(vsense0)=0 rise=1 td=$&start
  meas tran middle when i(vsense0)=0 rise=3 td=$&start
  meas tran last when i(vsense0)=0 rise=5 td=$&start
  let f_mhz = 4e-6/(last - first)
  let drift_pct = 100*((middle - first)/(last - middle) - 1)
  echo "spread_f_mhz_$&code = $&f_mhz"
  echo "spread_drift_pct_$&code = $&drift_pct"
  let index = index + 1
end
.endc
.end
