# k rose with the tail current

With doublet devices of 1.5 um fingers the a-node load ran at a fifth of the main pair's current
density. Its transconductance was proportional to its tail, while the main pair's gm/I fell as the tail
grew, so k went from 0.181 at 6 uA to 0.197 at 14 uA of nbias current (AC at 100 kHz, tt). A higher
code then raises the critical ratio and can stop the ring.

The doublet fingers were narrowed to 0.5 um, which brings the two current densities together. k now
moves from 0.168 to 0.176 over the same range.

The figures come from scratch ngspice runs of the schematic netlists at the corners named, which are not kept under runs/.
