# Wire loads took the ring below critical

The estimated wire loads (15 fF on each a node, 10 fF on each b node) were added after the first C1
sweep. They lowered C2/C1 by 2.5%, below the critical ratio, and the ring no longer started.

The C1 sweep is run on the netlist with the wire loads and the sensor pair in place (`make critical`),
and C1 is set from that.
