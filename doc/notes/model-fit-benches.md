# Model fit benches: shared vmid and DC sweeps

Two of the model's block benches gave wrong or slow figures at first.

The stage admittance bench runs three copies of the stage, one driven at a, one at b and one at
o_next, in one AC analysis. Their vmid came from one mid-supply cell through a voltage follower, so
the b legs of the b-driven copy moved vmid, and through it the gl and aux reference of the other two
copies. The a copy read 3.3 uS from the b drive that belonged to b. vmid is now an ideal source at the
level the bias bench measures, the mid-supply cell's vmid port is tied to it, and each copy's b leg
comes from that cell.

A DC sweep of the stage needed gmin stepping at every point, at 1 mV steps as at 5 mV, with the aux
on or off, so a sweep of three codes took 65 s. A larger iteration limit, rshunt or looser tolerances
did not help. The sweep is now a staircase in a transient, each level held for 300 ns and sampled at
its end, which gives the same currents to five digits in 13 s.
