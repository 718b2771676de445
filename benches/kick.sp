taphase kick bench: the six clamped ring nodes while en is low
.include spice/taphase_core.spice
.include spice/taphase.spice
.include benches/fixture.spice

* en held low, code 64
ven en_drive 0 0
vcode6 code_drive6 0 {vdd}
vcode5 code_drive5 0 0
vcode4 code_drive4 0 0
vcode3 code_drive3 0 0
vcode2 code_drive2 0 0
vcode1 code_drive1 0 0
vcode0 code_drive0 0 0

.control
save xdut.a0 xdut.a1 xdut.a2 xdut.b0 xdut.b1 xdut.b2 xdut.vmid xdut.vkick iout_p0 iout_p1 iout_p2
tran 1n 300n

* Take every node at the end of the en-low interval, against vmid.
let last = length(time) - 1
let vmid_end = v(xdut.vmid)[$&last]
let kick_mv = 1e3*(v(xdut.a0)[$&last] - v(xdut.b0)[$&last])
let err_b0 = abs(v(xdut.b0)[$&last] - vmid_end)
let err_a1 = abs(v(xdut.a1)[$&last] - vmid_end)
let err_b1 = abs(v(xdut.b1)[$&last] - vmid_end)
let err_a2 = abs(v(xdut.a2)[$&last] - vmid_end)
let err_b2 = abs(v(xdut.b2)[$&last] - vmid_end)
let clamp_worst = err_b0
if err_a1 > clamp_worst
  let clamp_worst = err_a1
end
if err_b1 > clamp_worst
  let clamp_worst = err_b1
end
if err_a2 > clamp_worst
  let clamp_worst = err_a2
end
if err_b2 > clamp_worst
  let clamp_worst = err_b2
end
let clamp_err_mv = 1e3*clamp_worst
let pin_p0 = abs(v(iout_p0)[$&last] - vmid_end)
let pin_p1 = abs(v(iout_p1)[$&last] - vmid_end)
let pin_p2 = abs(v(iout_p2)[$&last] - vmid_end)
let pin_worst = pin_p0
if pin_p1 > pin_worst
  let pin_worst = pin_p1
end
if pin_p2 > pin_worst
  let pin_worst = pin_p2
end
let pin_rest_mv = 1e3*pin_worst
print kick_mv clamp_err_mv pin_rest_mv
.endc
.end
