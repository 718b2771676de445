# First amplitude-loop prototype: sensor copies out of headroom

The first prototype of the amplitude and DC loops was a scratch SPICE netlist, not the committed
cells. Each stage had an aux pair (W=4 L=0.5) whose tail was a steered fraction of two nbias units, a
full-wave current rectifier on two unit replicas of the sensor pair against one sbias unit, a PI
controller (about 29 kOhm and a 3.2 pF MIM) preset to vmid while en is low, and one servo on each a node
and on each sensor replica. To lower the sensor pair's own distortion its tail went from 8 to 14 sbias
units with the mirror units left at W=4 (PMOS) and W=2 (NMOS). C1 was 15.6 um on a side.

The osc bench at tt (3 us, code 64) did not settle:

| figure | value |
|---|---|
| sensor peak | 24.9 uA |
| sensor THD | -13.4 dBc |
| pin DC | 1.38 V (swing 1.03 to 1.61 V) |
| vmid | 1.088 V |
| loop control against vmid | -140 mV (aux nearly off) |
| a0 - b0 | 159 mV peak to peak at 0.3 us, 67 mV at 2.9 us |

The sensor mirror units carried 1.75 times their old current, so the PMOS copies left their
wide-swing cascode range and sourced more than the NMOS copies sank. Every pin then carried a DC
excess of about 2 uA, and the six 150 kOhm legs pulled vmid up by 190 mV. The same excess reached both
rectifier inputs with one sign, so the detector read the amplitude low and the loop turned the aux off.
The clipped pins made the THD.

The fix is to keep the mirror units at their old current density when the tail grows: scale every
sensor mirror and cascode unit width with the tail (W=7 and W=3.5 for 14 units), so the cascode bias
still fits. That run has not been made yet. The loops, the servos and the new cells stay in
`signoff/pending` until the osc bench settles with them at every corner.

The figures come from one scratch ngspice run of the prototype at tt, which is not kept under runs/.
