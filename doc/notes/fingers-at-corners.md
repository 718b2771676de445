# Multi-finger devices at the process corners

k varied from 0.155 at ss to 0.188 at ff, so the critical C2/C1 moved by 11% over the corners. The ring
died at ff_cold and ran far over critical at ss_hot. The cause is the kit's ngspice models: a device
drawn with nf > 1 does not carry nf times the current of a unit finger at the ss and ff corners, although
it does at tt. An nfet W=8 nf=8 L=1 carried 10% more than eight W=1 fingers at ss, -20 C and 5% less at
ff, 85 C, so the main tail and the a-node load tails no longer kept their 8:1 ratio.

Every ratio in the cells is now built from separate unit instances with nf=1. k then moves from 0.167 to
0.174 over the five corners (ota-style AC run at 100 kHz).

The figures come from scratch ngspice runs of the schematic netlists at the corners named, which are not kept under runs/.
