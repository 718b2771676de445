# DC servos: the pin current moved vmid

The first servos (an integrator on MIM into a trim transconductor, one on each a node and one on each
sensor replica) settled at DC but ran away in the osc bench at tt. In a 3 us run the pins drifted to
0.2 to 0.5 V, vmid fell from 0.90 to about 0.65 V, and the ring amplitude rose and collapsed in a slow
cycle of about 2 us.

Two couplings made it. The trim current went into one sensor diode, which a hard-switching pair leaves
without current for half of each cycle (doc/notes/loop-prototype-headroom.md). And the pin legs and
the replica resistors returned their DC to vmid, whose divider has a Thevenin resistance of about
45 kOhm. During start-up the replica carries up to 1 uA of DC before its servo has acted, the pins
four times that, so vmid moved by a hundred millivolts. The a nodes and b nodes follow vmid only
through their slow loads, so a - b took a DC step, the sensor pair turned it into more pin current,
and the loop through vmid closed with a gain above one.

A 5T follower on vmid (10 uA tail from bias_comp) lowered the movement but did not stop it (vmid still
swung from 0.77 to 1.01 V). With vmid held by an ideal source the servos settled, which showed that
the coupling, not the servo loops themselves, was at fault.

The fix separates the two references. taphase_vmid now has a second divider of the same resistors
for vpin, with its own 3.6 pF. The six pin legs and the three replica resistors return to vpin; vmid
keeps the ring's loads (gl, the b legs, the a-node servos and the kick). The sensor servo compares
its replica with vpin, so it holds the replica current, not a voltage, at zero, and vpin carries no
signal back into the ring. The trim is a pair that sinks from both sensor diodes (taphase_balance),
so neither diode can be driven off. With both changes the prototype settled at tt: vmid within 20 mV
of its rest value through start-up, the a nodes within 10 mV of vmid and the pins within 25 mV
of 0.9 V after 2 us.

These figures come from scratch ngspice runs of a prototype netlist at tt, which are not kept under
runs/. The committed cells are measured by the osc and servo benches.
