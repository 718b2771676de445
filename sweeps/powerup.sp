taphase power-up bench: en at a delay after a 1 us supply ramp, code 64
.include spice/taphase_core.spice
.include spice/taphase.spice
.include benches/fixture.spice

* en low through the ramp and en_delay_us after it, code 64 rising with the supply
.param ramp = 1u
.param en_delay_us = 6
ven en_drive 0 pwl(0 0 {ramp + en_delay_us*1u - 0.5n} 0 {ramp + en_delay_us*1u + 0.5n} {vdd})
vcode6 code_drive6 0 pwl(0 0 {ramp} {vdd})
vcode5 code_drive5 0 0
vcode4 code_drive4 0 0
vcode3 code_drive3 0 0
vcode2 code_drive2 0 0
vcode1 code_drive1 0 0
vcode0 code_drive0 0 0

* The fixture's reference is on from t = 0. Take back the part of its current that the supply has not
* reached yet, so iref rises with vdda. The law repeats that of the fixture's bref and must follow it;
* scaling bref itself moved every bench's figures by solver noise.
bramp iref_source vdd I = 10u*(temper+273.15)/300.15*(1 - min(1, max(0, v(vdd))/{vdd}))

.csparam ramp = {ramp}
.csparam en_edge = {ramp + en_delay_us*1u}
.csparam stop = {ramp + en_delay_us*1u + 3u}

.control
save en vdd i(vsense0) i(vsense1) i(vsense2) xdut.vmid xdut.vpin
set wr_singlescale
set wr_vecnames

* Ramp the fixture's supply and the receiver's virtual grounds from 0 V
let supply = @vdd[dc]
let ground = @vsense0[dc]
alter @vdd[pwl] = [ 0 0 $&ramp $&supply ]
alter @vsense0[pwl] = [ 0 0 $&ramp $&ground ]
alter @vsense1[pwl] = [ 0 0 $&ramp $&ground ]
alter @vsense2[pwl] = [ 0 0 $&ramp $&ground ]
alter @vsense_n0[pwl] = [ 0 0 $&ramp $&ground ]
alter @vsense_n1[pwl] = [ 0 0 $&ramp $&ground ]
alter @vsense_n2[pwl] = [ 0 0 $&ramp $&ground ]

* Keep the record from 0.1 us before en, because the measurement takes the oscillation's level from
* the second half of the record. 3 us after en, not the osc bench's 4, keeps the longest run under
* 10 minutes.
let record = en_edge - 1e-7
tran 0.5n $&stop $&record

* Take vmid and vpin at the en edge against their mean over the last microsecond
let tail = stop - 1e-6
meas tran vmid_edge find v(xdut.vmid) at=$&en_edge
meas tran vmid_end avg v(xdut.vmid) from=$&tail to=$&stop
meas tran vpin_edge find v(xdut.vpin) at=$&en_edge
meas tran vpin_end avg v(xdut.vpin) from=$&tail to=$&stop
let vmid_change_mv = 1e3*(vmid_end - vmid_edge)
let vpin_change_mv = 1e3*(vpin_end - vpin_edge)
print vmid_change_mv vpin_change_mv
wrdata powerup.dat i(vsense0) i(vsense1) i(vsense2) v(en) v(vdd) v(xdut.vmid) v(xdut.vpin)
.endc
.end
