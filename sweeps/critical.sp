taphase critical bench: C1 side searched with the amplitude loops held off
.include build/sweep/critical/taphase_core.spice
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

* The scratch core reads c1_side (um) and gives each a node the capacitance that a C1 of that side adds.
.param c1_side = 13.4

.control
save xdut.a0 xdut.b0

* Halve the bracket of C1 sides five times. A run starts when a0 - b0 late is at least 0.8 of its
* early swing and at least 5 mV, so a ring that decays more slowly than about 0.28/us counts as
* started; the windows are 0.8 us apart to keep each run at 1.4 us.
let low = 13.4
let high = 18.2
let step = 0
while step < 5
  let side = (low + high)/2
  alterparam c1_side = $&side
  reset
  tran 0.2n 1.4u
  let ring = v(xdut.a0) - v(xdut.b0)
  meas tran early_pp pp ring from=0.4u to=0.6u
  meas tran late_pp pp ring from=1.2u to=1.4u
  let early_mv = 1e3*early_pp
  let late_mv = 1e3*late_pp
  let starts = 0
  if (late_mv >= 0.8*early_mv) & (late_mv >= 5)
    let starts = 1
    let low = side
  else
    let high = side
  end
  echo "critical_side_$&step = $&side"
  echo "critical_early_mv_$&step = $&early_mv"
  echo "critical_late_mv_$&step = $&late_mv"
  echo "critical_starts_$&step = $&starts"
  let step = step + 1
end
echo "critical_low_um = $&low"
echo "critical_high_um = $&high"
.endc
.end
