# Sensor pins rested 24 mV from vmid at 1.7 and 1.9 V

While en was low the iout_p pins rested at vpin, and vpin sat 23.4 to 23.8 mV from vmid at the four
corners away from 1.8 V (0.006 mV at tt). The three iout_n legs were the cause. The complements are
returned to the receiver's virtual ground, which stays at 0.9 V while vpin follows vdda / 2. Each
iout_n leg then carried (vdda / 2 - 0.9 V) / 150 kOhm, about 0.15 uA at ss_hot, into a divider of
about 45 kOhm source resistance, and the three legs pulled vpin about halfway to 0.9 V. With the
complements held at vdda / 2 instead, vpin came within 0.01 mV of vmid at ss_hot. Nothing else on vpin
(the iout_p legs, the replica resistors, the sensor outputs with their tails off) moved it by more
than 0.03 mV.

The iout_n legs now return to vreturn, a third divider in taphase_vmid that carries nothing else.
vpin keeps the iout_p legs and the replica resistors, and vmid is not touched. The pins rest within
0.04 mV of vmid at the five corners and the four crossings (kick bench).

Moving the legs took a stiffener off vpin, because the iout_n legs had tied it to the 0.9 V ground
through 50 kOhm. The note "Balance servos rang through vpin" covers what that exposed in the
balance servos.

The figures come from the kick bench and from scratch ngspice operating points of its deck, which
are not kept under runs/.
