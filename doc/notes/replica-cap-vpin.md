# Balance servos rang through vpin

In the osc bench the three pins' common DC current flows through their legs into vpin, so vpin moves
with the pins during start-up (200 to 320 mV above vmid at tt). Each replica filter capacitor (0.8 pF)
went from r0 to vssa, so r0 followed vpin through 100 kOhm and 0.8 pF, about 80 ns late. The balance
integrator compares r0 with vpin, and it read that lag as a replica error. At the 300 kHz of the
servo loop the false error was about as large as the true one, and it cost phase. The pins rang
with a period of about 3 us and were still moving at the end of the 4 us osc run. Once vpin lost
the stiffening of the iout_n legs (see the note "Sensor pins rested 24 mV from vmid at 1.7 and
1.9 V"), pin_dc_err_mv at tt rose from 24.6 to 87.8 mV.

Two changes mend it. The replica capacitors now sit across the replica resistors (r0 to vpin), so
r0 moves with vpin and the integrator sees only the replica current. The vpin divider runs at half
the resistance of the vmid divider (45 kOhm segments, about 22 kOhm source), so the pins' common
current moves vpin less. vpin then costs 20 uA at tt instead of 10 uA. The pins now settle without
ringing, and pin_dc_err_mv at tt is 25.5 mV. With vpin replaced by an ideal copy of vmid they ended
11 mV from vmid, so the rest is the slow tail of the balance integrators.

In the servo bench the balance loop's phase margin rose from 65.1 to 73.9 degrees at tt and from
65.9 to 73.7 degrees at ff_cold. Its unity gain at ff_cold rose from 341 to 371 kHz against 400.
At the ff_hot_rc_high crossing the phase margin is now 68.4 degrees, where the recorded crossings
run had 57.4.

The ideal-vpin and trajectory figures come from scratch ngspice runs of the osc deck at tt, which
are not kept under runs/. The others come from the servo and osc benches.
