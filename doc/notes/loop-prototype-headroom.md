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

The first reading was that the sensor mirror units, at 1.75 times their old current, left their
cascode range. Scaling every sensor mirror and cascode width with the tail (W=7 and W=3.5 for 14 units)
did not help: the pins still sat at 1.44 V. Neither did going back to the old sensor stage (8 units,
W=4 and W=2) with the loops in place (pins at 1.47 V). Two faults in the prototype caused it.

- The sensor servo sourced its trim current into one sensor diode node. When the pair switches hard,
  that diode carries nothing for half the cycle and cannot take a sourced current, so the node ran up
  and the trim acted only part of the time. The servo then wound up, and through the pin legs the pins
  pulled vmid with them, which moved every reference in the ring.
- The detector's rectifier nodes had no clamp. Each swung about 1 V every half cycle on about 130 fF
  with a few microamps, so it took most of a cycle to slew and the detector read far below the real
  amplitude. The loop turned the aux off.

The servo fix is in doc/notes/servo-vmid-coupling.md. The detector needs a rectifier whose input node
stays within a few tens of millivolts (a common-gate class-B input); that is not built yet, so the
amplitude loops stay in signoff/pending.

The figures come from scratch ngspice runs of the prototype at tt, which are not kept under runs/.
